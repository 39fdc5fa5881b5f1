# npn_vce_ramp, attempt 9: the hold of attempt 8 at every corner, and beside the PTAT sink

What was tried: the circuit and start-up bench of attempt 8 (commit 392dc2b, plot
npn_vce_ramp-8.png), first joined with the scale factor's PTAT sink in tq_bias (merge 1ee7fd6),
then alone on the circuit without the sink. Both ran `signoff sim signoff/tutquad.toml startup
--corner tt,slow_cold,fast_hot` (which also runs the rows at 3.6 V) and `loop_bias` at the three
corners, extracted tq_xgm and tq_core, schematic rest.

Figures:
| circuit | tt | tt, 3.6 V | slow_cold | slow_cold, 3.6 V | fast_hot |
|---|---|---|---|---|---|
| hold with the PTAT sink (1ee7fd6) | met, 1.191 V, settled in 4.32 us | not finished | DC walk in gmin stepping at every point, stopped after 12 CPU-minutes | as slow_cold | no value: the unpowered operating point failed (singular matrix in an npn13G2 of the next stage's bias, then 'timestep too small' in its X pair) |
| hold alone | met, 1.191 V, 4.32 us | met, 1.352 V, 5.32 us | no value: 'timestep too small' at 41.6 us in the next stage's X pair | met, 1.363 V, 5.67 us | no value: the unpowered operating point failed as above |

loop_bias with the hold and the sink stalled at tt in gmin stepping (stopped after 12 CPU-minutes)
and gave 72.69 deg at slow_cold and 70.94 deg at fast_hot; with the hold alone it gave 70.94 deg at
fast_hot after 447 CPU-seconds.

What bounds it: the hold meets the rows wherever the bench finishes (worst 1.363 V, the Y pair at
-40 C with 3.6 V), but the start-up bench does not finish at fast_hot or at slow_cold with 3.3 V.
Both failures are in the fixture's next-stage X pair, which the bench drives far out of its window
while the hold is asserted (OUT near 0 V), and in the unpowered operating point that each start
now begins from. The hold is therefore not adopted: the circuit stands as before it (revert
b55dd6b), and the rows stay pending with the figures of the circuit as it is. The next step is
the bench's unpowered state reached by a transient from all sources at zero, so that no
operating point is solved with the inputs present and VDD at 0 V, and a next-stage load that
stays inside its window during power-up.
