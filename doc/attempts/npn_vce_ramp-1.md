# npn_vce_ramp, attempt 1: a faster bias start and a tail hold below 2.4 V

What was tried (tq_bias only; not adopted, not committed):
- the start device xss w=1u l=2u -> w=10u l=1u, so that the follower gate's 5 pF charges sooner;
- a hold of both tail lines: a 16-segment rsil divider gives VDD/2, an NMOS comparator on an NB
  copy compares it with VREF, and until VDD/2 > VREF (VDD = 2.4 V) a node HOLD (weak pull-up, as
  SU) turns on two NMOS that short NBX and NBY to VSS. Aim: keep IX and IY off in the
  low-supply state where the Y pair saturates and the starved quad sees VDD - 0.3 V.

Run: a copy of benches/startup.sp with the 1 us and 100 us ramps and the bias nodes recorded
(scratch configuration with signoff/tutquad.toml's kit, corners, cells and [spice] options;
`signoff sim ... --corner slow_cold --at vdd=3.6`), schematic.

Figure (worst VCE, -40 C, 3.6 V):
| ramp | before | attempt 1 |
|---|---|---|
| 1 us: quad | 2.611 V (6.42 us) | 2.608 V (6.24 us) |
| 1 us: Y pair | 1.707 V (6.00 us) | 1.630 V (6.00 us) |
| 100 us: quad | 1.489 V (VDD 1.74 V) | 1.425 V (VDD 2.41 V, at the release) |
| 100 us: X pair, Y pair | 1.343 / 1.350 V | 1.343 / 1.350 V |

Why it is not enough:
- In the 1 us ramp the bias still comes up late: NB at VDD = 2.5 V, the comparator releases at
  2.86 V, and the tail gates (about 46 pF on NBY, 20 pF on NBX, charged by I_B) take 0.6-0.7 us,
  so IY is at about 35 % when VDD reaches 3.6 V. Before that the Y pair, with no current, sees its
  collector lifted by the quad's capacitances to VD - 0.25 V against an emitter near 1.25 V: 1.63 V.
- The VD amplifier still turns the pass device off at the end of the fast ramp: the feed-forward
  capacitor CFF (8 pF, VS -> FBN) carries 8 pF x 3 V/us = 24 uA, the whole of the sense sink's
  current, so FBN follows VD and looks above VDD/2. VD is at 2.63 V when VDD reaches 3.6 V and
  droops to 2.18 V as the X tails come on; the quad reaches 2.61 V.
- In the 100 us ramp the release brings IX before IY (NBX has less capacitance), and for about
  0.2 us the quad carries no current while the diodes do: 1.425 V.
