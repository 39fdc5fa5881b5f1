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

Commands, on commit 4e142be (2026-12-25), one thread a run, two runs at a time (1 min 41 s wall
for the crossings, 1 min 9 s for the three corners):

    make crossings                                       # the four crossings, build/crossings/
    .venv/bin/python sim/crossings.py --out build/crossings_regular --corners tt slow_cold fast_hot
    .venv/bin/python sim/crossings.py --table build/crossings_regular/figures.csv \
        build/crossings/figures.csv --corners tt slow_cold fast_hot cold_3v6 hot_3v3 \
        cold_passives hot_passives                       # the table below

sim/crossings.py copies each deck with its corner lines set and runs it with sim/run_ngspice.sh;
tq_core's bench runs through benches/blocks/core_dc.py with the crossings added to its corners.
All 63 runs finished and printed their figures. Some operating points print ngspice's
'singular matrix' warning on the kit resistors' inner nodes and then converge; the converter's
block bench at fast_hot (58.37°) agrees with the sign-off bench loop_conv there (58.32° in the CI
run on 939ee5a that the README reports).

## Figures

| block (bench) | figure | tt | slow_cold | fast_hot | cold_3v6 | hot_3v3 | cold_passives | hot_passives | row or budget |
|---|---|---|---|---|---|---|---|---|---|
| tq_opamp (opamp_ac) | a0_db (dB) | 84.58 | 86.42 | 81.95 | 86.77 | 81.54 | 85.78 | 82.53 |  |
| tq_opamp (opamp_ac) | ugf_mhz (MHz) | 41.26 | 51.01 | 33.99 | 52.66 | 33.21 | 62.38 | 26.01 |  |
| tq_opamp (opamp_ac) | pm_unity_deg (deg) | 61.35 | 63.49 | 57.72 | 64.11 | 56.83 | 52.09 | 70.48 | open loop |
| tq_opamp (opamp_ac) | psr_100k_db (dB) | 100.9 | 102.9 | 95.36 | 101.3 | 98.15 | 104.4 | 93.7 |  |
| tq_opamp (opamp_ac) | idd_ua (uA) | 390.1 | 430.2 | 367.6 | 433.6 | 364.8 | 564.1 | 280.9 |  |
| tq_amp (bias_amp) | a0_cm1p2_db (dB) | 58.37 | 59.35 | 57.56 | 59.86 | 57.16 | 60.02 | 55.97 |  |
| tq_amp (bias_amp) | gbw_cm1p2_hz (Hz) | 4.782e+06 | 5.5e+06 | 4.057e+06 | 5.434e+06 | 4.103e+06 | 6.628e+06 | 3.285e+06 |  |
| tq_amp (bias_amp) | vos_sys_mv (mV) | 0.06759 | 0.1141 | -0.162 | -0.03114 | 0.001928 | 0.1501 | -0.1734 |  |
| tq_bias (bias_dc) | i_b_ua (uA) | 51.08 | 56.58 | 47.63 | 56.59 | 47.62 | 74.6 | 36.12 | tracks VREF/R_B |
| tq_bias (bias_dc) | ix_over_ib | 7.988 | 7.979 | 8 | 7.979 | 7.999 | 7.978 | 8.002 | 8 |
| tq_bias (bias_dc) | iy_over_ib | 19.97 | 19.95 | 20 | 19.95 | 20 | 19.94 | 20 | 20 |
| tq_bias (bias_dc) | vcx_v (V) | 2.909 | 2.992 | 2.828 | 3.005 | 2.821 | 3.012 | 2.8 |  |
| tq_bias (bias_dc) | xc_v (V) | 1.695 | 1.691 | 1.703 | 1.702 | 1.697 | 1.679 | 1.708 | 1.70 V |
| tq_bias (bias_dc) | vsd_vcx_v (V) | 0.3905 | 0.3078 | 0.7714 | 0.595 | 0.4787 | 0.2878 | 0.8001 |  |
| tq_bias (bias_dc) | vds_follower_v (V) | 0.4616 | 0.3542 | 0.885 | 0.6539 | 0.5853 | 0.312 | 0.9299 |  |
| tq_vmid (vmid_z) | vmid_v (V) | 1.5 | 1.5 | 1.5 | 1.5 | 1.5 | 1.5 | 1.5 | 1.5 V |
| tq_vmid (vmid_z) | offset_mv (mV) | -0.04478 | -0.05825 | 0.02417 | -0.01837 | -0.03354 | -0.0739 | 0.03561 | systematic (mismatch budget σ <= 2 mV) |
| tq_vmid (vmid_z) | zout_100k_ohm (ohm) | 12.78 | 9.814 | 15.35 | 8.946 | 16.84 | 6.068 | 25.83 |  |
| tq_vmid (vmid_z) | pm_deg (deg) | 76.03 | 76.95 | 75.59 | 78.56 | 74.15 | 72.22 | 79.91 | >= 55 deg, as the loops |
| tq_vd (vd_dc) | vd_v (V) | 3.042 | 3.164 | 3.044 | 3.316 | 2.892 | 3.169 | 3.034 |  |
| tq_vd (vd_dc) | headroom_mv (mV) | 256.1 | 133.8 | 554.6 | 282.1 | 406.1 | 128.3 | 564.9 | >= 100 mV (plan: VD below VDD) |
| tq_vd (vd_dc) | vce_q_v (V) | 1.091 | 1.214 | 0.9421 | 1.214 | 0.9417 | 1.221 | 0.9294 | <= 1.4 V |
| tq_conv (conv_loop) | pm_min_deg (deg) | 59.62 | 58.75 | 58.37 | 59.18 | 58.1 | 49.74 | 66.97 | >= 55 deg (pm_converter) |
| tq_conv (conv_loop) | pm_05_deg (deg) | 61.3 | 62.25 | 60.02 | 62.45 | 59.83 | 53.68 | 68.32 |  |
| tq_conv (conv_loop) | pm_15_deg (deg) | 59.64 | 60.6 | 58.37 | 60.89 | 58.1 | 51.76 | 66.97 |  |
| tq_conv (conv_loop) | pm_25_deg (deg) | 59.62 | 58.75 | 64.08 | 59.18 | 63.98 | 49.74 | 71.71 |  |
| tq_conv (conv_loop) | fc_min_mhz (MHz) | 10.91 | 13.03 | 8.204 | 13.19 | 8.044 | 18.42 | 5.335 |  |
| tq_conv (conv_loop) | f3db_min_mhz (MHz) | 20.01 | 23.34 | 14.46 | 23.55 | 14.22 | 34.46 | 8.071 | >= 5 MHz (Y bandwidth) |
| tq_core (core_dc) | k_four_point (/V) | 3.968 | 4.102 | 3.83 | 4.103 | 3.83 | 4.096 | 3.832 | 3.8-4.2 (row on the whole circuit; here an ideal converter) |
| tq_core (core_dc) | grid_err_mv (mV) | 8 | 25.5 | 42.5 | 25.9 | 42.6 | 23.9 | 42.1 | <= 80 mV (function_corners) |
| tq_core (core_dc) | vce_max_x_pair_v (V) | 1.247 | 1.331 | 1.148 | 1.332 | 1.147 | 1.345 | 1.132 | <= 1.4 V |
| tq_core (core_dc) | vce_max_quad_v (V) | 1.019 | 1.087 | 1.066 | 1.215 | 0.938 | 1.098 | 1.047 | <= 1.4 V |
| tq_core (core_dc) | vce_max_y_pair_v (V) | 1.185 | 1.198 | 1.317 | 1.348 | 1.167 | 1.193 | 1.326 | <= 1.4 V |
| tq_core (core_dc) | vbc_max_y_pair_v (V) | 0.112 | 0.169 | -0.109 | 0.019 | 0.041 | 0.18 | -0.127 | <= 0.3 V |
| tq_core (core_dc) | vbc_max_x_pair_v (V) | 0.107 | 0.106 | 0.109 | 0.104 | 0.111 | 0.113 | 0.102 | <= 0.3 V |
| tq_core (core_dc) | tail_headroom_v (V) | 0.491 | 0.412 | 0.588 | 0.412 | 0.588 | 0.406 | 0.598 | >= 0.35 V (core_dc flag) |
| V-I loop (bias_loop) | pm_vi_deg (deg) | 78.91 | 79.41 | 78.6 | 79.48 | 78.52 | 77.7 | 80.5 | >= 55 deg (pm_bias) |
| V-I loop (bias_loop) | fc_vi_hz (Hz) | 2.929e+06 | 3.054e+06 | 2.763e+06 | 3.049e+06 | 2.782e+06 | 4.403e+06 | 1.85e+06 |  |
| VD loop (vd_loop) | pm_vd_deg (deg) | 74.89 | 75.27 | 73.68 | 75.29 | 73.78 | 73.24 | 76.26 | >= 55 deg (pm_bias) |
| VD loop (vd_loop) | pm_vd_light_deg (deg) | 73.17 | 74.2 | 72.04 | 73.64 | 72.11 | 71.81 | 74.66 | >= 55 deg |

## What stops or misses

**Converter phase margin at cold_passives: missed.** conv_loop gives 49.7° (OUT = 2.5 V), 51.8°
and 53.7° at OUT = 1.5 and 0.5 V, against the locked row pm_converter ≥ 55°. The row's own bench
confirms it: `signoff sim` of loop_conv on a scratch copy of signoff/tutquad.toml with the corner
cold_passives added (process ss, hbt wcs, res bcs, cap bcs, −40 °C, 3.3 V) gives pm_deg =
51.6° (53.8°, 51.6°, 55.7° at OUT = 0.5, 1.5, 2.5 V), "row pm_converter, missed on the
schematic". Split runs of conv_loop at ss, −40 °C, 3.3 V: res bcs with cap wcs 58.0°; res wcs
with cap bcs 50.4°. The cap_cmim corner (bcs: 0.9 × 1.5 fF/µm²) is the cause: Cc falls 10%, so
GBW = gm1/Cc rises (opamp_ac: 68 MHz against 47 MHz at slow_cold; its own phase margin at unity
gain falls to 52.1°) while the output pole, slow with ss MOS, stays. The bcs resistors add the
rest: I_B = VREF/R_B rises 32% (74.6 against 56.6 µA) and with it gm1.

Everything else works at every crossing and keeps its row or budget. The thinnest: the X pair's
VCE 1.345 V at cold_passives and the Y pair's 1.348 V at cold_3v6 (≤ 1.4 V); VD's headroom to
VDD 128 mV at cold_passives (≥ 100 mV); the core's four-point K 3.83 /V at both hot crossings,
as at fast_hot (temperature sets it, not the supply or the passives). bias_dc's VCX source's
VSD falls to 0.288 V and the follower's VDS to 0.312 V at cold_passives (0.308 and 0.354 V at
slow_cold): no row, but the least of any corner.

Not run at the crossings: the whole-circuit sign-off benches (only loop_conv, at cold_passives).
