# npn_vce_ramp, attempt 4: the pre-load hold as first drawn, released by a ratio detector

What was tried (committed as 786864a and b36761b): tq_hold with matched pre-loads of 16 Ru and an
NMOS switch on OP and ON, matched 16 Ru bleeds on YCA and YCB, on a line HOLD pulled up from VDD
by a weak PMOS pair (about 1 uA) and pulled down by an NBY copy (10 uA) against 0.75 of an NB copy;
tq_vd with its sense leg sunk by RS = 132 Ru, its amplifier biased from a resistor into a diode,
and a gate pull-down that acts below about 2.3 V of VDD. The start-up bench adds a 0.5 V, 10 us
dip after the forced-zero start.

Run: `signoff sim signoff/tutquad.toml startup --corner slow_cold --at vdd=3.6` on b36761b
(extracted tq_xgm and tq_core, schematic rest).

Figure (worst VCE, -40 C, 3.6 V):
| start | worst quad | worst Y pair |
|---|---|---|
| 1 us ramp | 1.310 V (5.78 us) | 1.340 V (7.45 us) |
| 100 us ramp (stopped at 80.6 us) | 1.400 V (52.7 us, VDD 1.72 V) | 0.75 V |
| forced-zero start | 1.262 V | 2.099 V (0.06 us) |
| dip | inside the rules | inside the rules |

Worst reverse VBE 0.796 V. The 1 us ramp and the dip are inside the rules. In the 100 us ramp the
bias starts at VDD = 1.6 V and the detector, which compares IY with the present bias rather than
with its final value, releases the hold at 1.72 V while the Y pair saturates (YCA 0.23 V). In the
forced-zero start the weak pull-up needs about 0.5 us to raise HOLD, so the bleeds are off while
VD rises and the Y tails are still dead. The 100 us ramp stopped with 'timestep too small' at
80.6 us in an npn13G2 of the fixture's next-stage X input (OUT near 0.15 V).
