# npn_vce_ramp, attempt 3: attempt 2 with guesses for the new nodes, and the bounds it must meet

What was tried (not adopted, not committed): attempt 2's circuit (tail hold below 2.4 V, faster
start device, NBY leg at 4 I_B and NBX leg at 2 I_B) with .nodeset guesses for the new nodes (HOLD
at 0 V, the comparator output high, the divider tap at VDD/2, in the DUT's bias and the next
stage's) in the scratch copy of benches/startup.sp.

Figure: none. The DC walk to the start-up target again fell into gmin stepping with NaN in an
npn13G2 thermal node; stopped after 6 minutes (`signoff sim ... --corner slow_cold --at vdd=3.6`,
schematic). The best figure of the three attempts stays attempt 1's: 2.608 V (quad, 1 us ramp)
against 2.611 V before, and 1.425 V in the 100 us ramp against 1.489 V.

The bounds, from the records of attempt 1 and the operating points at -40 C with 3.6 V (quad VCE
1.19 V, Y pair 1.35 V at the end of the 100 us ramp):
- With IY on, VCE(quad) + VCE(Y) = VDD - RL*IY/2 - (Y1 - VBE): about 2.54 V at full IY, against
  2.8 V allowed for the pair of rules; every 10 % of IY missing adds about 0.08 V, so below about
  70 % of IY no VD meets both. With full IY, VD must lie within about VDD - 0.55 V (quad) and
  VD(target) + 0.05 V (Y pair: its margin is 50 mV at DC).
- With IY off, the Y pair's collector is set by the quad's capacitances to OP (about VD - 0.25 V)
  and its emitter floats near 1.25 V: 1.6-1.7 V once VD is above about 2.9 V. So in the 1 us ramp IY
  must be at about 70 % or more before VDD passes about 3 V, i.e. within 0.3 us of VDD = 2.4 V.
- The VD regulator leaves dropout near VDD = 3.15 V at -40 C. In a 1 us ramp (3.6 V/us) VD follows
  VDD there; a 3-4 MHz loop whose amplifier must slew the pass gate by about 2 V overshoots far more
  than 50 mV, and the 8 pF feed-forward capacitor (24 uA at that slope) takes the whole sense
  current, so the amplifier turns the pass device off instead.
What a fix needs (not built): the tail gates charged within about 0.2 us of the release; VD
brought out of dropout on a soft-started reference (VDD/2 through an RC) so that it approaches its
target from below with no more than 0.3 V of lag; and a sense leg whose current is not taken by
CFF in a fast ramp (a stiffer leg with a smaller CFF, which needs the loop's margin re-verified).
