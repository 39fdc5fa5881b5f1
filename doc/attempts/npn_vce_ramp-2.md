# npn_vce_ramp, attempt 2: attempt 1 with faster tail gates

What was tried (tq_bias only; not adopted, not committed): attempt 1 (faster start device, tail
hold below VDD = 2.4 V) and the tail diode legs widened so that their gates charge faster after
the release: the NBY leg as four copies of the cascoded PMOS unit into four unit diodes (4 I_B),
the NBX leg as two (2 I_B). Same current density in the diodes, so IX and IY do not change; the
46 pF of Y-tail gates would charge in about 0.2 us instead of 0.7 us, and IX and IY would arrive
together. Cost: 5 I_B more, about 0.85 mW at tt.

Run: the same scratch copy of benches/startup.sp as attempt 1 (`signoff sim ... --corner
slow_cold --at vdd=3.6`), schematic.

Figure: none. The DC walk to the start-up target (the operating point at full VDD with
X = +0.5 V, Y = -0.5 V) fell into gmin stepping with 'The temperature limiting function received
NaN' (an npn13G2 thermal node, doc/design-notes.md notes 16 and 26) at every point; the run was
stopped after 8 minutes with no ramp simulated. The fixture's .nodeset lines have no guess for the
new nodes (HOLD, the comparator output, the divider tap).
