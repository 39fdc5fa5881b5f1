# npn_vce_ramp, attempt 7: VD that follows a supply step to its target

What was tried (committed as 79c83c1): attempt 6 with five changes to tq_vd, so that in the
forced-zero start VD reaches its target within the 10 ns step and the amplifier then regulates it
from the first instant:
- a 1 pF capacitor from the pass gate PGV to VSS, which sets the gate's share of the step so that
  the pass device conducts about 2 mA while VD is still low;
- a tap TH at 5/16 of VDD from its own high-ohmic string (rhigh, 1.9 uA), compensated by 0.2 and
  0.44 pF, in place of the tap of the VDD/2 string for the gate pull-down's release;
- 5.3 pF from VDD to HALF and 4.0 pF from HALF to VSS across the VDD/2 string;
- 6.8 pF from FBN to VSS, the lower capacitor of the sense divider under CFF;
- 3 pF across R2 of the VBE multiplier (TM to QB).

Run: `signoff sim signoff/tutquad.toml startup --corner slow_cold --at vdd=3.6` on 79c83c1
(extracted tq_xgm and tq_core, schematic rest). The operating point is the live state (OUT
0.465 V, supply current 2.725 mA).

Figure (worst VCE, -40 C, 3.6 V):
| start | worst quad | worst Y pair |
|---|---|---|
| 1 us ramp | 1.268 V (5.53 us) | 1.340 V (13.6 us) |
| 100 us ramp | 1.292 V (52.4 us) | 1.341 V (105 us) |
| forced-zero start | 1.335 V (0.012 us) | 1.333 V |
| dip | inside the rules | 1.362 V (52.0 us, the dip's rising edge) |

Every row of the start-up bench is met: npn_vce_ramp 1.362 V, npn_vbe_rev 0.797 V, startup
5.44 us. The 100 us ramp now runs to its end with the bench's settings (the same trapezoidal
integration and 0.2 us maximum step). The VBE multiplier's npn13G2 in tq_vd stays at 1.283 V of
VCE and 0.529 V of reverse VBE. On 3890524 it reached 1.94 V of reverse VBE at 10 ns of the
forced-zero start (QB on the slow R1 and R2 string under FBN, which CFF lifts with VD); the
record of attempt 6 gives 0.797 V, the worst of the other groups.

The steps on the way were scratch runs of the forced-zero start alone (0 to 3 us, slow_cold,
3.6 V, extracted tq_xgm and tq_core from the run on 3890524, the rest from the working copy). Each
row adds to the one above unless it says otherwise:
| change | worst quad | worst Y pair | what the waveforms show |
|---|---|---|---|
| none (3890524) | 1.872 V | 1.565 V | VD 2.66 V at 15 ns, then held at VDD by the pull-down until 0.3 us |
| a 60 fF kick capacitor on PD (then removed) | 1.490 V | 1.577 V | VD faster, still held at VDD until 0.3 us |
| 1 pF from PGV to VSS, 0.5 and 1.1 pF across the VDD/2 string's tap | 1.258 V | 1.593 V | VD 3.3 V at 15 ns; the tap still lags 0.3 us under the string's own capacitance, and PD rises through its pull-up |
| a weak pull-down, w=1u l=40u (then restored) | 1.336 V | 1.334 V | the forced-zero start passes, but in the 1 us ramp VD lags VDD by 0.5 V (quad 1.88 V) |
| the pull-down under a 12 uA NBV copy (then restored) | 1.334 V | 1.334 V | 1 us ramp quad 1.635 V: CC feeds about 14 uA into PGV as VD ramps |
| TH from its own string, uncompensated | 1.258 V | 1.554 V | TH lags 30 ns, PD still rises |
| TH compensated | 1.419 V (0.46 us) | 1.334 V | PD stays low; FBN lands at 2.8 V (CFF) and HALF at 0.03 V, and the amp pulls VD down to 2.65 V |
| 6.8 pF from FBN to VSS, 4 pF on both sides of HALF | 1.515 V | 1.332 V | FBN right, HALF sags to 1.42 V under the string's own capacitance |
| 5.3 pF above HALF | 1.330 V | 1.333 V | the multiplier's npn13G2 at 1.46 V of VCE and 1.15 V of reverse VBE |
| 1 pF across R2 | 1.335 V | 1.333 V | the multiplier's npn13G2 at 1.51 V of VCE |
| 3 pF across R2 (79c83c1) | 1.337 V | 1.333 V | every npn13G2 inside its rules; 1 us ramp quad 1.268 V, Y pair 1.340 V |

What bounds it: the Y pair at the operating point (1.33 to 1.34 V at -40 C with 3.6 V) is the
margin that is left, and any overshoot of VD costs it one for one. The dip's rising edge takes the
Y pair to 1.362 V because the upper capacitor of the VDD/2 string is larger than the lower one.
