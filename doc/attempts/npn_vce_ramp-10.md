# npn_vce_ramp, attempt 10: the hold of attempt 8 again, with the KLU solver

What was tried: the hold of attempts 7 and 8 as merged in 1ee7fd6 (ip/tq_hold.spice, ip/tq_vd.spice
and the tq_hold line of ip/tq_top.spice of that commit, its start levels in benches/fixture.spice)
on the circuit of d44ef2d, that is beside the PTAT sink, with the start-up bench of d44ef2d (KLU,
the 0.5 V, 10 us supply dip as a fourth transient from the live state) and VDD's DC value set to
0 V after the DC walk, so that each start begins from the unpowered state (note 76). KLU was the
new part: it let loop_conv, the grid walk and the chain bench finish where Sparse stalled (design
note 79), so the bench failures of attempt 9 were tried again with it. Run: `signoff sim
signoff/tutquad.toml startup --corner tt,slow_cold,fast_hot` in a scratch worktree (extracted
tq_xgm and tq_core, schematic rest; the run also takes each corner at its other supply).

Figures:
| corner | result |
|---|---|
| tt, 3.3 V | no value: 'timestep too small' at 2.88 us of the 1 us ramp, in an npn13G2 of the next stage's X pair |
| tt, 3.6 V | the three starts finished: worst VCE 1.332 V (Y pair, YCA side), reverse VBE 0.775 V, settled in 5.28 us; the dip's operating point (live state at full supply) failed with 'timestep too small' in the same X pair |
| slow_cold, 3.3 V | no value: 'timestep too small' at 9.52 us of the 1 us ramp, the same device |
| slow_cold, 3.6 V | stopped after 6 CPU-minutes in the second start's gmin stepping |
| fast_hot, 3.3 and 3.6 V | no value: the DC walk's first point failed (gmin, source stepping and the transient operating point), 'timestep too small' in the same device |

What bounds it: as in attempt 9, the hold keeps every npn13G2 inside its rules where the bench
finishes (1.332 V at tt with 3.6 V), and the solver was not what stopped the bench: every failure
sits in one unit of the fixture's next-stage X pair, which the hold's asserted state drives far
out of its window (OUT near 0 V against the next stage's reference), and with the hold the
operating points at full scale are not found at fast_hot. The hold is not adopted; the rows stay
pending with the circuit as it is. A next-stage load that stays in its window while OUT is held
low, and an operating point of the hold's circuit at full scale, are what a further attempt needs.
