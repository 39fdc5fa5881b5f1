# npn_vce_ramp, attempt 6: the kick capacitor and a series gate on a supply tap

What was tried (committed as 661c91f): attempt 4 with a 1 pF capacitor from VDD to HOLD and an
NMOS (40/0.5 um) in series with the detector unit, its gate on a 6/19 tap of VDD, so that the
hold stays asserted until VDD passes about 2.7 V at slow_cold. (The first cut of the series gate,
20/1 um on a 5/19 tap, left the detector unit out of saturation and the hold asserted at the
operating point, 3.64 mA of supply current in place of 2.71 mA.)

Run: `signoff sim signoff/tutquad.toml startup --corner slow_cold --at vdd=3.6` on 661c91f
(extracted tq_xgm and tq_core, schematic rest). The operating point is the live state (OUT
0.465 V, the same as before the hold; supply current 2.723 mA).

Figure (worst VCE, -40 C, 3.6 V):
| start | worst quad | worst Y pair |
|---|---|---|
| 1 us ramp | 1.271 V (5.53 us) | 1.340 V (11.95 us) |
| 100 us ramp (stopped at 80.65 us, VDD 2.72 V) | 1.292 V (52.5 us) | under 1.2 V |
| forced-zero start | 1.872 V (0.015 us) | 1.565 V (0.63 us) |
| dip | inside the rules | inside the rules |

The 1 us ramp, the 100 us ramp up to its stop and the dip are inside the rules (reverse VBE
0.797 V). In the forced-zero start the kick capacitor now asserts the hold within the step, and
the bleeds pull YCA to 1.38 V while VD is still at 2.64 V (10 ns): VD's pass gate is held off for
about 40 ns, until the pull-down node PD of tq_vd rises through its weak pull-up, so the quad
carries OP - YCA. The 100 us ramp still stops with 'timestep too small' in the fixture's
next-stage X pair (OUT at 0.01-0.2 V drives its X1 far out of its window), so the bench gives no
value and the rows stay unjudged.

What bounds it: the bleeds must not act faster than VD can follow a supply step. A kick
capacitor on tq_vd's PD node (as on HOLD), so that the pass gate is pulled down within the step,
is the next change; the 100 us ramp needs the chained load of note 54 or a bench change so that
the next X pair stays inside its window.
