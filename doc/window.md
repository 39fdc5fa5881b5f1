# tutquad: input common-mode windows

From the four runs of `make window`, `signoff sim sim/window.toml window -D part=P --corner C`
(with `--at vdd=3.6` for −40 °C, 3.6 V; benches/window.sp, benches/post/window.py) on commit
0e9d310; source: schematic (sim/window.toml simulates every block from its schematic).
Each entry: the input common mode (V) over which the product error at the four corners of the
full-scale grid (X, Y = ±0.5 V) stays within 80 mV and every npn13G2 of the X pair, diodes,
quad and Y pair (meas.tqmeas.NPN_GROUPS) has VCE ≤ 1.4 V and VBC ≤ +0.3 V, the other input at
1.5 V; walked from 1.2 to 1.8 V in 50 mV steps, the ends placed where the first criterion to
fail crosses its limit (linear between two steps; ≤ or ≥ marks an end at the walk's edge).
VREF 1 % low and high: 1.188 and 1.212 V. Narrowest: the common part of the three.

| input | corner | VREF nominal | VREF 1 % low | VREF 1 % high | narrowest | set by (low, high; nominal) |
|---|---|---|---|---|---|---|
| X | tt (27 °C, 3.3 V) | 1.350 … 1.695 V | 1.334 … 1.679 V | 1.365 … 1.710 V | 1.365 … 1.679 V (314 mV) | VCE, VBC |
| X | slow_cold (−40 °C, 3.3 V) | 1.430 … 1.693 V | 1.416 … 1.678 V | 1.445 … 1.708 V | 1.445 … 1.678 V (233 mV) | VCE, VBC |
| X | fast_hot (105 °C, 3.6 V) | 1.259 … 1.702 V | 1.243 … 1.685 V | 1.276 … 1.718 V | 1.276 … 1.685 V (409 mV) | VCE, VBC |
| X | −40 °C, 3.6 V (slow_cold) | 1.443 … 1.706 V | 1.427 … 1.689 V | 1.459 … 1.722 V | 1.459 … 1.689 V (230 mV) | VCE, VBC |
| Y | tt (27 °C, 3.3 V) | 1.288 … 1.702 V | 1.285 … 1.699 V | 1.291 … 1.706 V | 1.291 … 1.699 V (408 mV) | VCE, VBC |
| Y | slow_cold (−40 °C, 3.3 V) | 1.323 … 1.640 V | 1.350 … 1.636 V | 1.329 … 1.643 V | 1.350 … 1.636 V (286 mV) | error, VBC |
| Y | fast_hot (105 °C, 3.6 V) | 1.428 … ≥ 1.800 V | 1.425 … ≥ 1.800 V | 1.431 … ≥ 1.800 V | 1.431 … ≥ 1.800 V (369 mV) | VCE, walk edge |
| Y | −40 °C, 3.6 V (slow_cold) | 1.449 … 1.791 V | 1.446 … 1.788 V | 1.453 … 1.795 V | 1.453 … 1.788 V (335 mV) | VCE, VBC |
