# tutquad: Verilog-A model

`model/tutquad.va`, module `tutquad`, ports as the top cell: `VDD VSS VREF X1 X2 Y1 Y2 OUT VMID`.
`make model` compiles it with OpenVAF into `build/model/tutquad.osdi`; ngspice loads it with
`osdi` and instantiates it as an N device:

    .model tqmodel tutquad rx=3932 ry=1980 ...
    ndut vdd 0 vref x1 x2 y1 y2 out vmid tqmodel

The parameters hold one corner's values. The model bench (`model/bench.py`, bench `model` in
signoff/tutquad.toml) fits them at each corner from the block benches and judges the model
against the whole circuit. VT follows `$temperature`. Every other parameter is the value fitted at
that corner.

## Equations

X and Y are the pin voltages `V(X1,X2)` and `V(Y1,Y2)`. I_X and I_Y follow VREF:
I_X = ix·V(VREF)/1.2 V and I_Y = iy·V(VREF)/1.2 V (both are VREF/R_B, scaled by the tail ratios).

| part | equation |
|---|---|
| X pair (degenerated, split tails), x on node `xn` | X − vos_x = (rx·I_X/2)·x + 2·nx·VT·atanh(x) |
| Y pair, y on node `yn` | Y − vos_y = (ry·I_Y/2)·y + 2·ny·VT·atanh(y) |
| Y path pole (node `yp`) | y_p = y / (1 + s/(2π·fp_y)) |
| common-mode windows | w_X = ¼(1 + tanh((cm_X − x_cm_lo)/cm_edge))(1 + tanh((x_cm_hi − cm_X)/cm_edge)); w_Y likewise |
| diodes and quad | x_q = tanh(atanh(w_X·x) + dq·w_X·x) |
| | I(OP) − I(ON) = −gq·I_Y·x_q·w_Y·y_p − fx·w_X·x − fy·w_Y·y_p − i0 |
| converter, pole on node `wp` | W = [V(VMID) + vout_off + gconv·(I(ON) − I(OP))] / (1 + s/(2π·fp_w)) |
| output swing | OUT source = smooth min/max of W within out_lo … V(VDD) − out_hi_drop (knee out_knee), behind rout |
| VMID | V(VMID) = kvmid·V(VREF) + vmid_off, behind rvmid |
| input currents | I(X1) = I_X(1 + x)/(2β), I(X2) = I_X(1 − x)/(2β); Y likewise with I_Y. The differential input resistance follows: about β·rx |
| supply | I(VDD) = idd |

For small signals, K = gconv·gq·I_Y / ((rx·I_X/2 + 2·nx·VT)·(ry·I_Y/2 + 2·ny·VT)). Since I_X
and I_Y scale with VREF, K goes as 1/VREF, and VMID follows VREF. atanh is continued as a straight
line past |u| = 0.995, so that Newton steps outside (−1, 1) stay finite. The implicit equations
are written as currents on internal nodes, scaled by 1 mS.

## Parameters

These are the values fitted by the model bench at each corner. They come from the three runs of
`make model-maps` on commit c724d6e (build/model/bench_CORNER.log).
The drawn tq_xgm and tq_core
were extracted (capacitance only); every other block is from its schematic. Parameters without a
corner value are not fitted: they keep the defaults in the .va file.

| parameter | meaning | tt | slow_cold | fast_hot | source |
|---|---|---|---|---|---|
| ix | X tail sum at VREF = 1.2 V (µA) | 407.3 | 450.2 | 380.9 | xgm.sp, cascode currents at X = 0 |
| iy | Y tail sum (µA) | 1018.9 | 1126.0 | 952.7 | core.sp, Y tail ammeters |
| rx | X degeneration (Ω) | 3933 | 3560 | 4209 | xgm.sp, fit of x against X |
| nx | X pair's VT factor | 0.933 | 0.837 | 0.996 | xgm.sp |
| vos_x | X offset (V) | 3.2e−11 | 1.4e−10 | 3.5e−11 | xgm.sp |
| ry | Y degeneration (Ω) | 1980 | 1794 | 2114 | core.sp, fit of the core's transfer |
| ny | Y pair's VT factor | 0.903 | 0.768 | 1.002 | core.sp |
| vos_y | Y offset (V) | −4.8e−6 | −1.7e−5 | −2.4e−6 | core.sp |
| beta | pairs' current gain | 780 | 820 | 951 | xgm.sp, X1 base current at X = 0 |
| gq | quad gain, (β/(β+1))² | 0.99744 | 0.99756 | 0.99790 | from beta |
| dq | diodes' departure from inverse tanh | 0.0036 | 0.0067 | 0.0024 | core.sp |
| fx | X feedthrough current (A per unit x) | −4.6e−9 | −1.9e−8 | −2.1e−9 | core.sp |
| fy | Y feedthrough current (A per unit y) | −3.4e−11 | −9.2e−11 | −1.9e−11 | core.sp |
| i0 | core offset current (A) | 6.6e−12 | 1.8e−11 | 3.6e−12 | core.sp |
| gconv | converter transresistance (Ω = V/A) | 3578 | 3230 | 3838 | conv.sp, straight part of OUT against I(OP) − I(ON) |
| vout_off | converter offset (mV) | −0.80 | −0.68 | −1.04 | conv.sp |
| out_lo | lowest OUT (V) | 0.008 | 0.007 | 0.009 | conv.sp, end of the sweep |
| out_hi_drop | highest OUT below VDD (V) | 0.581 | 0.513 | 0.926 | conv.sp, end of the sweep |
| kvmid | VMID per VREF | 1.2482 | 1.2479 | 1.2486 | xgm.sp, VREF 1.1–1.3 V |
| vmid_off | VMID offset (mV) | 1.97 | 2.07 | 1.92 | xgm.sp |
| fp_y | Y path pole (MHz) | 60.0 | 64.2 | 58.6 | ypath.sp, −3 dB of V(OP) − V(ON) per volt of Y |
| fp_w | converter pole (MHz) | 31.8 | 40.9 | 24.7 | conv.sp, −3 dB of OUT per ampere |
| x_cm_lo, x_cm_hi | X window (V) | 1.28, 1.62 | — | — | default from doc/window.md (tt, VREF nominal); not fitted |
| y_cm_lo, y_cm_hi | Y window (V) | 1.25, 1.67 | — | — | as above |
| cm_edge | width of the window's gain loss (V) | 0.03 | — | — | default |
| rout, rvmid | OUT and VMID output resistance (Ω) | 5, 12 | — | — | defaults (rvmid from tq_vmid's head comment) |
| idd | supply current (mA) | 2.3 | — | — | default (power row at tt, 7.7 mW) |

The fit puts nx and ny below 1 at −40 °C. The fit absorbs whatever makes the pairs' ln term smaller
than 2·VT·atanh(x). That cause has not been traced.

## How the fit works

`model/bench.py` runs as the command of bench `model`. `$SIGNOFF_HEADER` gives the corner and
`$SIGNOFF_NETLIST` gives the leaf cells (the drawn tq_xgm and tq_core extracted). The bench runs
at most two ngspice runs at a time, each on one thread.

1. Block decks from benches/model/, each fed by the real tq_bias from VREF = 1.2 V through 1 kΩ:
   - `xgm.sp`: tq_xgm with tq_tails, with the cascode drains on sources at the diodes' level.
     It records x = (I_A − I_B)/(I_A + I_B) against X from −0.6 to 0.6 V, I_X, I_Y (Y tails on
     sources), the X1 base current, and VMID (tq_vmid with its RF2 current) against VREF from
     1.1 to 1.3 V.
   - `core.sp`: tq_core on tq_xgm and tq_tails with tq_vd. OP and ON are held at VDD − 0.83 V by
     sources, and their current difference is the quad's. Ammeters read the diode currents (x as
     the diodes see it) and the Y tails. The inputs walk the 9 by 9 grid of benches/grid.sp, the
     same staircase (a DC sweep of this grid fell into gmin stepping at every point).
   - `conv.sp`: tq_conv with tq_vmid. The quad is stood in for by IY/2 sinks on RL legs of 3 Ru.
     A current source from OP to ON sweeps I(OP) − I(ON) over ±600 µA. OUT drives the fixture's
     load (5 pF, and through 1 kΩ the next stage's X input). An AC run gives the pole.
   - `ypath.sp`: the core at X = +0.5 V, Y = 0, with the converter's RC + RF network on OP and
     ON. It records the AC of V(OP) − V(ON) per volt of Y.
2. The fit (`model/fit.py`, scipy least squares): x against X gives rx, nx and vos_x. The core's
   I(OP) − I(ON) against its own x and Y gives ry, ny, vos_y, dq, fx, fy and i0, with gq held at
   (β/(β+1))² and the residual weighted by gconv so that it reads in output volts. The converter's
   straight part (|OUT − VMID| ≤ 1.05 V) gives gconv and vout_off, and its ends give the swing.
   VMID against VREF gives kvmid and vmid_off. Each pole is the −3 dB frequency of its record.
   A fit that does not converge, or leaves an rms residual above 2 to 3 mV, fails the bench.
   The residuals were all under 0.05 mV.
3. The model runs in benches/fixture.spice on the walk of benches/grid.sp, and so does tutquad,
   each with OUT into 5 pF and a chained load (tqb_env_linked: a tq_link with the next X input
   behind it), which keeps the load's X pair inside its window (design note 54).
   The bench prints `max_err_mv`: the worst abs(W_model − W_transistors) over the 81 points.
   It also prints the parameters and these figures: `k_blocks_per_v` (the four-point K of the
   fitted equations), `offset_mv` (the model's W − 1.5 V at X = Y = 0) and `vmid_v`.

Results of the model bench (row model_dc, limit 20 mV), `signoff sim signoff/tutquad.toml model
--corner C -j 1` (extracted tq_xgm and tq_core, schematic rest), inside `make model-maps` on
commit c724d6e. A corner takes 72 to 160 ngspice CPU-s (`ngspice_cpu_s`), of which the whole
circuit's walk is 43 to 109.

| figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| max_err_mv (model against transistors) | 1.72 | 1.88 | 1.80 |
| worst point (X, Y) | (0.5, −0.5) | (0.375, −0.5) | (0.5, −0.5) |
| transistors' error against 1.5 V + 4XY (mV) | 4.62 | 35.6 | 35.9 |
| model's error against 1.5 V + 4XY (mV) | 6.15 | 37.5 | 34.3 |
| k_blocks_per_v (scale row, transistors: 4.001, 4.137, 3.859) | 4.018 | 4.156 | 3.875 |
| offset_mv | −1.05 | −1.09 | −0.84 |

## What the model alone gives

These come from `make model-maps`, outside CI: its three bench runs on commit c724d6e, then
`model/maps.py` on e70ab10 (the same circuit and benches) with those cards. Every run is the compiled model
alone, with each corner's fitted card (build/model/card_CORNER.spice). The inputs are balanced
about 1.5 V through 1 kΩ and OUT drives 5 pF. The numbers are in build/model/model_map_CORNER.csv
and build/model/model_thd_feedthrough.csv.

![error maps](img/model_error_maps.png)

The error map is W − (1.5 V + 4XY) over the 41 by 41 grid on ±0.5 V. The worst is 6.4 mV at tt,
37.5 mV at slow_cold and 34.3 mV at fast_hot, at the corners of the square. It is K's departure
from 4.0/V at each corner (+0.4 %, +3.9 %, −3.1 % four-point), as in the transistors' grid row.

![THD](img/model_thd.png)

THD at X = 0.5 V, 10 kHz, Y = +0.5 V (model): −52.0 dB at tt, −53.0 dB at slow_cold and −50.7 dB
at fast_hot. The transistors' thd row gives −53.2, −54.5 and −51.6 dB. The model reads 1 to
1.5 dB worse.

![X feedthrough](img/model_feedthrough.png)

The model's Y bandwidth at X = +0.5 V, from an AC run of the model alone, is 26.18 MHz at tt,
31.83 MHz at slow_cold and 21.48 MHz at fast_hot. The transistors' ybw row gives 26.16, 32.37 and
21.98 MHz.

X feedthrough at Y = 0 stays below −159 dB at every corner. A corner's fit carries no mismatch,
so this is a matched circuit's feedthrough. The transistors' row (−46 dB worst) comes from the
mismatch samples, which the model does not hold.
