# tutquad: input common-mode windows

From the four runs of `make window`, `signoff sim sim/window.toml window -D part=P --corner C`
(with `--at vdd=3.6` for −40 °C, 3.6 V; benches/window.sp, benches/post/window.py) on commit
73f8bcd; source: schematic (sim/window.toml simulates every block from its schematic).
Each entry: the input common mode (V) over which the product error at the four corners of the
full-scale grid (X, Y = ±0.5 V) stays within 80 mV and every npn13G2 under the DUT (read from
the deck that ran) has VCE ≤ 1.4 V and VBC ≤ +0.3 V, the other input at
1.5 V; walked from 1.2 to 1.8 V in 50 mV steps, the ends placed where the first criterion to
fail crosses its limit (linear between two steps; ≤ or ≥ marks an end at the walk's edge).
VREF 1 % low and high: 1.188 and 1.212 V. Narrowest: the common part of the three.

| input | corner | VREF nominal | VREF 1 % low | VREF 1 % high | narrowest | set by (low, high; nominal) |
|---|---|---|---|---|---|---|
| X | tt (27 °C, 3.3 V) | 1.279 … 1.623 V | 1.265 … 1.608 V | 1.294 … 1.639 V | 1.294 … 1.608 V (314 mV) | VCE, VBC |
| X | slow_cold (−40 °C, 3.3 V) | 1.362 … 1.624 V | 1.347 … 1.608 V | 1.376 … 1.639 V | 1.376 … 1.608 V (232 mV) | VCE, VBC |
| X | fast_hot (105 °C, 3.6 V) | ≤ 1.200 … 1.628 V | ≤ 1.200 … 1.612 V | 1.202 … 1.644 V | 1.202 … 1.612 V (410 mV) | walk edge, VBC |
| X | −40 °C, 3.6 V (slow_cold) | 1.370 … 1.632 V | 1.355 … 1.617 V | 1.385 … 1.648 V | 1.385 … 1.617 V (232 mV) | VCE, VBC |
| Y | tt (27 °C, 3.3 V) | 1.250 … 1.665 V | 1.247 … 1.662 V | 1.253 … 1.668 V | 1.253 … 1.662 V (409 mV) | VCE, VBC |
| Y | slow_cold (−40 °C, 3.3 V) | 1.323 … 1.602 V | 1.350 … 1.599 V | 1.329 … 1.605 V | 1.350 … 1.599 V (249 mV) | error, VBC |
| Y | fast_hot (105 °C, 3.6 V) | 1.390 … ≥ 1.800 V | 1.387 … ≥ 1.800 V | 1.393 … ≥ 1.800 V | 1.393 … ≥ 1.800 V (407 mV) | VCE, walk edge |
| Y | −40 °C, 3.6 V (slow_cold) | 1.412 … 1.753 V | 1.408 … 1.751 V | 1.415 … 1.756 V | 1.415 … 1.751 V (336 mV) | VCE, VBC |
