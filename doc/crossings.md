# Crossing runs

Each block's shortest block bench (benches/blocks/) run once, outside CI, at the crossings of
process, supply and temperature that the three sign-off corners leave out, beside the same bench
at those three corners. Source of every figure: schematic (nothing is drawn yet).

| crossing | MOS | npn13G2 | rsil, cap_cmim | temperature | VDD |
|---|---|---|---|---|---|
| cold_3v6 (slow and cold, high supply) | ss | wcs | wcs | −40 °C | 3.6 V |
| hot_3v3 (fast and hot, low supply) | ff | bcs | bcs | 105 °C | 3.3 V |
| cold_passives (passives against transistors) | ss | wcs | bcs | −40 °C | 3.3 V |
| hot_passives (passives against transistors) | ff | bcs | wcs | 105 °C | 3.6 V |

The passive crossings keep the supply of the sign-off corner at the same temperature (slow_cold
3.3 V, fast_hot 3.6 V).

Commands, on commit 9462b75 (2026-12-25, the converter's nulling resistor at 8 Ru), one
thread a run, three runs at a time:

    make crossings                                       # the four crossings, build/crossings/
    .venv/bin/python sim/crossings.py --out build/crossings_regular --corners tt slow_cold fast_hot
    .venv/bin/python sim/crossings.py --table build/crossings_regular/figures.csv \
        build/crossings/figures.csv --corners tt slow_cold fast_hot cold_3v6 hot_3v3 \
        cold_passives hot_passives                       # the table below

sim/crossings.py copies each deck with its corner lines set and runs it with sim/run_ngspice.sh;
tq_core's bench runs through benches/blocks/core_dc.py with the crossings added to its corners. All
63 runs finished and printed their figures. The rows of the benches that hold tq_bias (bias_amp,
bias_dc, bias_loop, vd_dc, vd_loop) were run again after the PTAT sink went into tq_bias, with
`--benches` naming them (one thread, one run at a time): bias_dc and bias_loop on commit cbcc1af,
the other three on f975012, which differs from cbcc1af only in the PTAT cell's feed resistor and
self-heating (the scale bench read K = 3.9980 and 3.9985 /V at tt on the two). Some operating points
print ngspice's 'singular matrix' warning on the kit resistors' inner nodes and then converge; the
converter's block bench at fast_hot (58.37°) agrees with the sign-off bench loop_conv there (58.32°
in the CI run on 939ee5a that the README reports).

## Figures

| block (bench) | figure | tt | slow_cold | fast_hot | cold_3v6 | hot_3v3 | cold_passives | hot_passives | row or budget |
|---|---|---|---|---|---|---|---|---|---|
| tq_opamp (opamp_ac) | a0_db (dB) | 84.58 | 86.42 | 81.95 | 86.77 | 81.54 | 85.78 | 82.53 |  |
| tq_opamp (opamp_ac) | ugf_mhz (MHz) | 76.64 | 96.79 | 58.92 | 100.1 | 56.67 | 106.4 | 53.41 |  |
| tq_opamp (opamp_ac) | pm_unity_deg (deg) | 33.25 | 24.74 | 43.12 | 23.14 | 44.28 | 30.32 | 39.69 | open loop |
| tq_opamp (opamp_ac) | psr_100k_db (dB) | 100.9 | 102.8 | 95.36 | 101.3 | 98.14 | 104.4 | 93.7 |  |
| tq_opamp (opamp_ac) | idd_ua (uA) | 390.1 | 430.2 | 367.6 | 433.6 | 364.8 | 564.1 | 280.9 |  |
| tq_amp (bias_amp) | a0_cm1p2_db (dB) | 58.37 | 59.35 | 57.56 | 59.86 | 57.16 | 60.02 | 55.97 |  |
| tq_amp (bias_amp) | gbw_cm1p2_hz (Hz) | 4.782e+06 | 5.5e+06 | 4.057e+06 | 5.434e+06 | 4.103e+06 | 6.628e+06 | 3.285e+06 |  |
| tq_amp (bias_amp) | vos_sys_mv (mV) | 0.06761 | 0.1141 | -0.1619 | -0.03112 | 0.001951 | 0.1502 | -0.1734 |  |
| tq_bias (bias_dc) | i_b_ua (uA) | 51.08 | 56.58 | 47.63 | 56.59 | 47.62 | 74.6 | 36.12 | tracks VREF/R_B |
| tq_bias (bias_dc) | ix_over_ib | 7.993 | 8.272 | 7.7 | 8.273 | 7.698 | 8.255 | 7.717 | 8 at 27 °C, falling with temperature (PTAT sink) |
| tq_bias (bias_dc) | iy_over_ib | 19.97 | 19.95 | 20 | 19.95 | 20 | 19.94 | 20 | 20 |
| tq_bias (bias_dc) | vcx_v (V) | 2.824 | 2.909 | 2.741 | 2.917 | 2.735 | 2.935 | 2.712 |  |
| tq_bias (bias_dc) | xc_v (V) | 1.623 | 1.619 | 1.634 | 1.626 | 1.63 | 1.612 | 1.638 | 1.70 V |
| tq_bias (bias_dc) | vsd_vcx_v (V) | 0.4756 | 0.3906 | 0.859 | 0.6824 | 0.5647 | 0.3646 | 0.888 |  |
| tq_bias (bias_dc) | vds_follower_v (V) | 0.4616 | 0.3541 | 0.885 | 0.6538 | 0.5852 | 0.3119 | 0.9298 |  |
| tq_vmid (vmid_z) | vmid_v (V) | 1.5 | 1.5 | 1.5 | 1.5 | 1.5 | 1.5 | 1.5 | 1.5 V |
| tq_vmid (vmid_z) | offset_mv (mV) | -0.04478 | -0.05825 | 0.02417 | -0.01837 | -0.03354 | -0.0739 | 0.03561 | systematic (mismatch budget σ <= 2 mV) |
| tq_vmid (vmid_z) | zout_100k_ohm (ohm) | 12.78 | 9.814 | 15.35 | 8.946 | 16.84 | 6.068 | 25.83 |  |
| tq_vmid (vmid_z) | pm_deg (deg) | 76.03 | 76.95 | 75.59 | 78.56 | 74.15 | 72.22 | 79.91 | >= 55 deg, as the loops |
| tq_vd (vd_dc) | vd_v (V) | 3.005 | 3.127 | 3.006 | 3.278 | 2.855 | 3.132 | 2.996 |  |
| tq_vd (vd_dc) | headroom_mv (mV) | 293.7 | 171.4 | 592.4 | 319.9 | 443.7 | 165.6 | 603 | >= 100 mV (plan: VD below VDD) |
| tq_vd (vd_dc) | vce_q_v (V) | 1.091 | 1.214 | 0.9421 | 1.214 | 0.9417 | 1.221 | 0.9294 | <= 1.4 V |
| tq_conv (conv_loop) | pm_min_deg (deg) | 71.47 | 71.5 | 69.45 | 71.97 | 69.08 | 60.92 | 79.54 | >= 55 deg (pm_converter) |
| tq_conv (conv_loop) | pm_05_deg (deg) | 73.47 | 75.16 | 71.07 | 75.38 | 70.79 | 65.02 | 80.86 |  |
| tq_conv (conv_loop) | pm_15_deg (deg) | 71.79 | 73.45 | 69.45 | 73.77 | 69.08 | 63.06 | 79.54 |  |
| tq_conv (conv_loop) | pm_25_deg (deg) | 71.47 | 71.5 | 73.68 | 71.97 | 73.44 | 60.92 | 82.14 |  |
| tq_conv (conv_loop) | fc_min_mhz (MHz) | 12.1 | 15.11 | 8.619 | 15.38 | 8.425 | 20.54 | 5.64 |  |
| tq_conv (conv_loop) | f3db_min_mhz (MHz) | 22.51 | 30.39 | 13.1 | 31.13 | 12.86 | 43.05 | 6.719 | >= 5 MHz (Y bandwidth) |
| tq_core (core_dc) | k_four_point (/V) | 3.968 | 4.102 | 3.83 | 4.103 | 3.83 | 4.096 | 3.832 | 3.8-4.2 (row on the whole circuit; here an ideal converter) |
| tq_core (core_dc) | grid_err_mv (mV) | 8 | 25.5 | 42.5 | 25.9 | 42.6 | 23.9 | 42.1 | <= 80 mV (function_corners) |
| tq_core (core_dc) | vce_max_x_pair_v (V) | 1.247 | 1.331 | 1.148 | 1.332 | 1.147 | 1.345 | 1.132 | <= 1.4 V |
| tq_core (core_dc) | vce_max_quad_v (V) | 1.019 | 1.087 | 1.066 | 1.215 | 0.938 | 1.098 | 1.047 | <= 1.4 V |
| tq_core (core_dc) | vce_max_y_pair_v (V) | 1.185 | 1.198 | 1.317 | 1.348 | 1.167 | 1.193 | 1.326 | <= 1.4 V |
| tq_core (core_dc) | vbc_max_y_pair_v (V) | 0.112 | 0.169 | -0.109 | 0.019 | 0.041 | 0.18 | -0.127 | <= 0.3 V |
| tq_core (core_dc) | vbc_max_x_pair_v (V) | 0.107 | 0.106 | 0.109 | 0.104 | 0.111 | 0.113 | 0.102 | <= 0.3 V |
| tq_core (core_dc) | tail_headroom_v (V) | 0.491 | 0.412 | 0.588 | 0.412 | 0.588 | 0.406 | 0.598 | >= 0.35 V (core_dc flag) |
| V-I loop (bias_loop) | pm_vi_deg (deg) | 78.92 | 79.41 | 78.61 | 79.48 | 78.53 | 77.7 | 80.5 | >= 55 deg (pm_bias) |
| V-I loop (bias_loop) | fc_vi_hz (Hz) | 2.929e+06 | 3.054e+06 | 2.763e+06 | 3.049e+06 | 2.782e+06 | 4.403e+06 | 1.85e+06 |  |
| VD loop (vd_loop) | pm_vd_deg (deg) | 74.33 | 74.89 | 73.15 | 74.78 | 73.23 | 72.22 | 75.84 | >= 55 deg (pm_bias) |
| VD loop (vd_loop) | pm_vd_light_deg (deg) | 72.69 | 73.54 | 71.46 | 73.27 | 71.53 | 71.01 | 74.2 | >= 55 deg |

## What stops or misses

**Converter phase margin at cold_passives: missed with the first nulling resistor, mended.** With
Rz = 4 Ru, conv_loop gave 49.7° (OUT = 2.5 V), 51.8° and 53.7° at OUT = 1.5 and 0.5 V, against
the locked row pm_converter ≥ 55°, and the row's own bench agreed: `signoff sim` of loop_conv on
a scratch copy of signoff/tutquad.toml with the corner cold_passives added gave 51.6°. Split runs
at ss, −40 °C, 3.3 V: res bcs with cap wcs 58.0°; res wcs with cap bcs 50.4°. The cap_cmim corner
(bcs: 0.9 × 1.5 fF/µm²) lowers Cc by 10 %, so GBW = gm1/Cc rises (opamp_ac with 4 Ru: 62 MHz against
51 MHz at slow_cold) while the output pole, slow with ss MOS, stays, and the bcs resistors raise
I_B = VREF/R_B by 32 % and with it gm1. Fix: Rz = 8 Ru moves the left-half-plane zero from
about 50 MHz to about 22 MHz, against the output pole: 60.9° at cold_passives and 69–72° at the
three corners (table above). Rz = 5 to 7 Ru and a larger Cc were also run (conv_loop at five
corners): a 2.6 pF Cc gave 58.6° but cut the converter's bandwidth at hot_passives to 5.9 MHz;
8 Ru keeps it at 6.7 MHz. The converter's bandwidth at hot_passives is the thinnest figure of the
Y path at any crossing (Y bandwidth row ≥ 5 MHz, judged at the three corners only). The crossing
stays outside CI: a configuration's corners apply to every locked row, so it cannot be a row of
signoff/tutquad.toml alone; `make crossings` reruns it.

Everything else works at every crossing and keeps its row or budget. The thinnest: the X pair's
VCE 1.345 V at cold_passives and the Y pair's 1.348 V at cold_3v6 (≤ 1.4 V); VD's headroom to
VDD 166 mV at cold_passives (≥ 100 mV); the core's four-point K 3.83 /V at both hot crossings,
as at fast_hot (temperature sets it, not the supply or the passives). bias_dc's VCX source's
VSD falls to 0.365 V and the follower's VDS to 0.312 V at cold_passives (0.391 and 0.354 V at
slow_cold): no row, but the least of any corner.

Not run at the crossings: the whole-circuit sign-off benches, apart from loop_conv at
cold_passives (before the fix) and the scale bench below.

## Scale factor at the passive crossings

The PTAT sink in tq_bias makes IX / (8 I_B) follow temperature alone (bias_dc's ix_over_ib above:
8.27, 7.99 and 7.70 at −40, 27 and 105 °C, and 8.26 and 7.72 with the passives crossed), so
the scale factor of the whole circuit is printed at the two passive crossings as well. These come
from `signoff sim build/cross/tutquad_cross.toml scale --corner C -j 1`, a scratch copy of
signoff/tutquad.toml with the two corners added and the scale_flat crossing rows left out (not
committed), on commit cbcc1af, extracted tq_xgm and tq_core, schematic rest, beside
`signoff sim signoff/tutquad.toml scale --corner C -j 1` at the three corners on the same commit.
They are printed, not judged.

| figure | tt | slow_cold | fast_hot | cold_passives | hot_passives |
|---|---|---|---|---|---|
| scale.k_per_v (/V) | 3.9985 | 4.0043 | 3.9897 | 4.0062 | 3.9859 |

A temperature term cannot correct what the passives move against the transistors, and K stays
within 0.4 % of 4.0 /V at both passive crossings.
