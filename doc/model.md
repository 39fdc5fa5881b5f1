# tutquad: Verilog-A model

`model/tutquad.va`, module `tutquad`, ports as the top cell: `VDD VSS VREF X1 X2 Y1 Y2 OUT VMID`.
`make model` compiles it with OpenVAF into `build/model/tutquad.osdi`; ngspice loads it with
`osdi` and instantiates it as an N device:

    .model tqmodel tutquad rx=3932 ry=1980 ...
    ndut vdd 0 vref x1 x2 y1 y2 out vmid tqmodel

The parameters hold one corner's values. The model bench (`model/bench.py`, bench `model` in
signoff/tutquad.toml) fits them at each corner from the block benches and judges the model
against the whole circuit. The pairs' n·VT follows `$temperature` with the kit's npn13G2 emission
coefficient (nf, tnf) and carries no fitted factor. Every other parameter is the value fitted at
that corner.

## Equations

X and Y are the pin voltages `V(X1,X2)` and `V(Y1,Y2)`. I_X and I_Y follow VREF:
I_X = ix·V(VREF)/1.2 V and I_Y = iy·V(VREF)/1.2 V (both are VREF/R_B, scaled by the tail ratios).

| part | equation |
|---|---|
| X pair (degenerated, split tails), x on node `xn` | X − vos_x = u_X·(1 − tx·u_X²) + 2·n·VT·atanh(x), with u_X = (rx·I_X/2)·x and n = nf·(1 + tnf·(T − 27 °C)) |
| Y pair, y on node `yn` | Y − vos_y = u_Y·(1 − ty·u_Y²) + 2·n·VT·atanh(y), with u_Y = (ry·I_Y/2)·y |
| Y path pole (node `yp`) | y_p = y / (1 + s/(2π·fp_y)) |
| common-mode windows | w_X = ¼(1 + tanh((cm_X − x_cm_lo)/cm_edge))(1 + tanh((x_cm_hi − cm_X)/cm_edge)); w_Y likewise |
| diodes and quad | x_q = tanh(atanh(w_X·x) + dq·w_X·x) |
| | I(OP) − I(ON) = −gq·I_Y·x_q·w_Y·y_p − fx·w_X·x − fy·w_Y·y_p − i0 |
| converter, pole on node `wp` | W = [V(VMID) + vout_off + gconv·(I(ON) − I(OP))] / (1 + s/(2π·fp_w)) |
| output swing | OUT source = smooth min/max of W within out_lo … V(VDD) − out_hi_drop (knee out_knee), behind rout |
| VMID | V(VMID) = kvmid·V(VREF) + vmid_off, behind rvmid |
| input currents | I(X1) = I_X(1 + x)/(2β), I(X2) = I_X(1 − x)/(2β); Y likewise with I_Y. The differential input resistance follows: about β·rx |
| supply | I(VDD) = idd |

u_X is the drop across RX that ideal tails would give. tx and ty (1/V²) compress it, because the
split tails' output conductance grows as their VDS falls toward the knee (see Pair terms). n is
the kit's npn13G2 emission coefficient and is not fitted.

For small signals, K = gconv·gq·I_Y / ((rx·I_X/2 + 2·n·VT)·(ry·I_Y/2 + 2·n·VT)). Since I_X
and I_Y scale with VREF, K goes as 1/VREF, and VMID follows VREF. atanh is continued as a straight
line past |u| = 0.995, so that Newton steps outside (−1, 1) stay finite. The implicit equations
are written as currents on internal nodes, scaled by 1 mS.

## Parameters

These are the values fitted by the model bench at each corner, from
`signoff sim signoff/tutquad.toml model --corner C -j 1` on commit 10ae5fe (tq_bias with the PTAT
sink of cbcc1af). The drawn tq_xgm and tq_core were extracted (capacitance only); every other block is
from its schematic. Parameters without a corner value are not fitted: they keep the defaults in
the .va file.

| parameter | meaning | tt | slow_cold | fast_hot | source |
|---|---|---|---|---|---|
| ix | X tail sum at VREF = 1.2 V (µA) | 407.5 | 466.7 | 366.6 | xgm.sp, cascode currents at X = 0 |
| iy | Y tail sum (µA) | 1018.9 | 1126.0 | 952.7 | core.sp, Y tail ammeters |
| nf, tnf | npn13G2 emission coefficient at 27 °C, its temperature coefficient (1/K) | 1.018, 1.5e−4 | — | — | the kit's model card; not fitted |
| rx | X degeneration (Ω) | 3912 | 3529 | 4199 | xgm.sp, fit of x against X |
| tx | X tails' compression (1/V²) | 0.0043 | 0.0075 | 0.0017 | xgm.sp |
| vos_x | X offset (V) | 7.3e−06 | 1.1e−05 | 4.7e−06 | xgm.sp |
| ry | Y degeneration (Ω) | 1969 | 1777 | 2110 | core.sp, fit of the core's transfer |
| ty | Y tails' compression (1/V²) | 0.0024 | 0.0039 | 0.0007 | core.sp |
| vos_y | Y offset (V) | −1.2e−05 | −3.3e−05 | −4.1e−06 | core.sp |
| beta | pairs' current gain | 780 | 821 | 950 | xgm.sp, X1 base current at X = 0 |
| gq | quad gain, (β/(β+1))² | 0.99744 | 0.99757 | 0.99790 | from beta |
| dq | diodes' departure from inverse tanh | 0.0036 | 0.0072 | 0.0023 | core.sp |
| fx | X feedthrough current (A per unit x) | −1.1e−08 | −3.6e−08 | −3.6e−09 | core.sp |
| fy | Y feedthrough current (A per unit y) | −7.1e−11 | −1.6e−10 | −3.1e−11 | core.sp |
| i0 | core offset current (A) | 1.4e−11 | 3.3e−11 | 5.9e−12 | core.sp |
| gconv | converter transresistance (Ω = V/A) | 3578 | 3230 | 3838 | conv.sp, straight part of OUT against I(OP) − I(ON) |
| vout_off | converter offset (mV) | −0.80 | −0.68 | −1.04 | conv.sp |
| out_lo | lowest OUT (V) | 0.008 | 0.007 | 0.009 | conv.sp, end of the sweep |
| out_hi_drop | highest OUT below VDD (V) | 0.581 | 0.519 | 0.921 | conv.sp, end of the sweep |
| kvmid | VMID per VREF | 1.2482 | 1.2479 | 1.2486 | xgm.sp, VREF 1.1–1.3 V |
| vmid_off | VMID offset (mV) | 1.97 | 2.07 | 1.92 | xgm.sp |
| fp_y | Y path pole (MHz) | 60.0 | 64.2 | 58.5 | ypath.sp, −3 dB of V(OP) − V(ON) per volt of Y |
| fp_w | converter pole (MHz) | 31.8 | 40.9 | 24.7 | conv.sp, −3 dB of OUT per ampere |
| x_cm_lo, x_cm_hi | X window (V) | 1.28, 1.62 | — | — | default from doc/window.md (tt, VREF nominal); not fitted |
| y_cm_lo, y_cm_hi | Y window (V) | 1.25, 1.67 | — | — | as above |
| cm_edge | width of the window's gain loss (V) | 0.03 | — | — | default |
| rout, rvmid | OUT and VMID output resistance (Ω) | 5, 12 | — | — | defaults (rvmid from tq_vmid's head comment) |
| idd | supply current (mA) | 2.37 | — | — | default (power bench at tt on 1b421e8, 7.81 mW) |

I_X falls with temperature relative to VREF/R_B (the PTAT sink in tq_bias), so ix reads 466.7 µA
at slow_cold against 450.2 µA without the sink, and 366.6 µA at fast_hot against 380.9 µA.

## Pair terms

An earlier form of the model fitted a factor on VT in each pair (X − vos_x = (rx·I_X/2)·x +
2·nx·VT·atanh(x)). It read nx = 0.84 and ny = 0.77 at slow_cold and 1.00 at fast_hot. A factor
below 1 cannot come from the npn13G2 junction, so each candidate term was set against the X
record. The record of `xgm.sp` was rerun with ammeters between the emitters (XEA, XEB) and the
split tails and with the emitter voltages written out, then with the tails replaced by ideal
sinks of I_X/2, with self-heating off in the X pair (selft = 0), and with both. These were scratch
runs of the model bench's own `xgm.sp` deck and netlist on commit f975012 (not committed).

| term | test on the record | slow_cold | tt | fast_hot |
|---|---|---|---|---|
| factor, tails as built | nx of the old fit | 0.796 | 0.932 | 1.005 |
| factor, ideal tails | nx of the old fit | 1.015 | 1.026 | 1.040 |
| factor, self-heating off | nx of the old fit, tails as built | 0.804 | 0.940 | 1.008 |
| emission coefficient | VBE difference against n·VT·ln(I_A/I_B) + r·(I_A − I_B) | n = 1.011 | 1.023 | 1.037 |
| kit | nf·(1 + tnf·(T − 27 °C)), nf = 1.018, tnf = 1.5e−4 /K | 1.008 | 1.018 | 1.030 |
| series resistance | r of the same fit (linear in x, so it sits in rx) | 5.8 Ω | 4.7 Ω | 4.0 Ω |
| tails | tail A current from its lowest to its highest VDS | 232.2 µA at 0.39 V, 234.5 µA at 0.96 V | 203.1 µA at 0.48 V, 204.7 µA at 1.03 V | 182.9 µA at 0.59 V, 184.0 µA at 1.13 V |
| tails | conductance at the low end, at X = 0, at the high end (µA/V) | 9.8, 3.5, 2.3 | 5.6, 2.6, 1.8 | 3.3, 1.8, 1.4 |

Two terms remain. The junction itself carries the kit's emission coefficient, a little above 1
and rising with temperature: with ideal tails the factor equals it within 0.01. The split tails
pull the apparent factor below 1. Each tail is an NMOS sink whose output conductance grows as its
VDS falls toward the knee, so the tail under the falling emitter gives up current and the one
under the rising emitter takes more, which shortens the drop across RX for a given x. The
first-order part of that sits in rx, and the rest is a compression of the drop. At −40 °C the
npn13G2 VBE is largest, the emitters sit lowest and the tails work nearest their knee (0.39 V),
so the compression is largest there. At 105 °C the emitters sit 0.2 V higher and the
compression nearly cancels the emission coefficient, which is why the old factor read 1.00 there.
Self-heating moves the factor by under 0.01. High injection is absent (the kit's IKF is 2.25 mA a
unit against under 45 µA here).

The model therefore uses n·VT with the kit's emission coefficient (parameters nf and tnf, not
fitted) and fits the compression tx (ty for the Y pair). Fits of the X record (rms and worst
residual at the input, mV):

| corner | nx free (old form) | n·VT alone | n·VT with tx, tails as built | n·VT with tx, ideal tails |
|---|---|---|---|---|
| slow_cold | 0.003 / 0.010 | 0.22 / 0.59 | tx = 0.0076 /V², 0.025 / 0.072 | tx = −0.0003 /V², 0.0003 / 0.0008 |
| tt | 0.005 / 0.012 | 0.12 / 0.30 | tx = 0.0045 /V², 0.008 / 0.021 | tx = −0.0004 /V², 0.0008 / 0.0021 |
| fast_hot | 0.005 / 0.013 | 0.047 / 0.11 | tx = 0.0018 /V², 0.0002 / 0.0004 | tx = −0.0007 /V², 0.0018 / 0.0046 |

With ideal tails the compression fitted is zero within 0.001 /V² at every corner, and with the
tails as built it is positive and falls as the tails' headroom grows. The Y pair and its tails
follow the same pattern (ty in the parameter table).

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
2. The fit (`model/fit.py`, scipy least squares), with n·VT from the corner's temperature: x
   against X gives rx, tx and vos_x. The core's
   I(OP) − I(ON) against its own x and Y gives ry, ty, vos_y, dq, fx, fy and i0, with gq held at
   (β/(β+1))² and the residual weighted by gconv so that it reads in output volts. The converter's
   straight part (|OUT − VMID| ≤ 1.05 V) gives gconv and vout_off, and its ends give the swing.
   VMID against VREF gives kvmid and vmid_off. Each pole is the −3 dB frequency of its record.
   A fit that does not converge, or leaves an rms residual above 2 to 3 mV, fails the bench, and
   so does a tail compression beyond ±0.5 /V², where the pair equation would stop being
   monotonic. The residuals were all under 0.1 mV.
3. The model runs in benches/fixture.spice on the walk of benches/grid.sp, and so does tutquad,
   each with OUT into 5 pF and a chained load (tqb_env_linked: a tq_link with the next X input
   behind it), which keeps the load's X pair inside its window (design note 54).
   The bench prints `max_err_mv`: the worst abs(W_model − W_transistors) over the 81 points.
   It also prints the parameters and these figures: `k_blocks_per_v` (the four-point K of the
   fitted equations), `offset_mv` (the model's W − 1.5 V at X = Y = 0) and `vmid_v`.

Results of the model bench (row model_dc, limit 20 mV), `signoff sim signoff/tutquad.toml model
--corner C -j 1` on commit 10ae5fe (extracted tq_xgm and tq_core, schematic rest). A corner took 97
to 166 ngspice CPU-s (`ngspice_cpu_s`), of which the whole circuit's walk was 45 to 98.

| figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| max_err_mv (model against transistors) | 1.81 | 2.06 | 1.81 |
| worst point (X, Y) | (−0.5, 0.5) | (−0.5, 0.5) | (−0.5, 0.5) |
| transistors' error against 1.5 V + 4XY (mV) | 4.33 | 4.38 | 4.26 |
| model's error against 1.5 V + 4XY (mV) | 5.82 | 6.34 | 5.58 |
| k_blocks_per_v (scale row, transistors: 3.999, 4.004, 3.990) | 4.016 | 4.023 | 4.006 |
| offset_mv | −1.05 | −1.09 | −0.84 |
| rms residual of the X fit, the core fit (mV) | 0.010, 0.004 | 0.027, 0.009 | 0.004, 0.002 |

On the same circuit with VT alone and tx, ty fitted (commit f975012), the bench read max_err_mv =
1.75, 1.97 and 1.77, with tx = −0.0004 /V² at fast_hot standing in for the emission coefficient.

## What the model alone gives

These maps come from `make model-maps`, outside CI: its three model bench runs and `model/maps.py`
on commit 7f41c48 (the circuit of the CI run on 8806210, with the PTAT sink in tq_bias and the pair
terms above). Every run is the compiled model
alone, with each corner's fitted card (build/model/card_CORNER.spice). The inputs are balanced
about 1.5 V through 1 kΩ and OUT drives 5 pF. The numbers are in build/model/model_map_CORNER.csv
and build/model/model_thd_feedthrough.csv.

![error maps](img/model_error_maps.png)

The error map is W − (1.5 V + 4XY) over the 41 by 41 grid on ±0.5 V. The worst is 6.06 mV at tt,
6.37 mV at slow_cold and 5.89 mV at fast_hot, at the corners of the square: with K within 0.26 % of
4.0/V at every corner the map is the cell's remaining nonlinearity, where before the sink it was
K's departure (37.5 mV at slow_cold, 34.3 mV at fast_hot).

![THD](img/model_thd.png)

THD at X = 0.5 V, 10 kHz, Y = +0.5 V (model): −52.1 dB at tt, −54.2 dB at slow_cold and −49.6 dB
at fast_hot. The transistors' thd row in the CI run on 8806210 gives −53.16, −55.53 and
−50.38 dB. The model reads about 1 dB worse.

![X feedthrough](img/model_feedthrough.png)

The model's Y bandwidth at X = +0.5 V, from an AC run of the model alone, is 25.83 MHz at tt,
31.32 MHz at slow_cold and 21.25 MHz at fast_hot. The transistors' ybw row gives 25.68, 31.6 and
21.71 MHz.

X feedthrough at Y = 0 stays below −153 dB at every corner. A corner's fit carries no mismatch,
so this is a matched circuit's feedthrough. The transistors' row (−46 dB worst) comes from the
mismatch samples, which the model does not hold.
