tutquad design review
=====================

Each row is a fault found in the plan or the circuit, with the case that shows it, its severity, the
fix or the reason for none, and the test or run that covers it. Figures come from the schematic
unless a row says extracted, and name their run: ``signoff run`` is the CI run whose table is in the
README; ``sim BENCH C`` is ``signoff sim signoff/tutquad.toml BENCH --corner C``; block benches
are plain ngspice decks under benches/blocks/, run outside CI.

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - covered by, status
   * - R1
     - linearizing diodes too dense
     - high
     - D1/D2 = 32 units a side (series re 0.89 Ω at tt, 1.26 Ω at hbt_wcs −40 °C), emitters tapped at DA/DB
     - scale and thd rows at every corner (signoff run); benches/blocks/core_dc.sp prints the predistortion error per corner (≤ 0.04 % of full scale at five corners); built; scale and THD measured at all corners
   * - R2
     - offset budget too thin
     - high
     - N_Q = 160 units per quad transistor (σ ≈ 12.7 mV by the budget formula at mX = 0.62, mY = 0.5); op-amp σVos 1.0 mV (40 samples, block bench); VMID σ 1.0 mV
     - offset row, 30 samples (signoff run), which prints the σ of OUT − VMID; built; worst sample 35.3 mV against 50 mV
   * - R3
     - collector capacitance misread
     - low
     - quad sized by offset, not capped for bandwidth
     - ybw row at every corner (signoff run); built; the collector node's capacitance is not printed yet
   * - R4
     - supply rejection through IX
     - high
     - cascoded PMOS mirrors in tq_bias; IX line sensitivity 0.05–0.08 %/V at DC, 0.10–0.15 %/V at 100 kHz
     - psr row at X = Y = +0.5 V (signoff run); benches/blocks/bias_dc.sp prints ∂ln IX/∂VDD; built
   * - R5
     - supply rejection through VMID
     - high
     - own VMID buffer (tq_vmid): 10–15 Ω at 100 kHz; op-amp PSR 95–103 dB, CMRR 97–100 dB at 100 kHz (benches/blocks/opamp_ac.sp, vmid_z.sp)
     - psr row at both points (signoff run); built
   * - R6
     - VD regulator in dropout; breakdown at −40 °C, 3.6 V
     - high
     - VD = VDD/2 + 1.5·VBE + c (tq_vd): 3.16 V at slow_cold 3.3 V (134 mV below VDD), 3.32 V at −40 °C 3.6 V; the X collectors at 1.70 V (VCX replica on 68 Ru)
     - pm_bias at every corner (signoff run); the grid bench prints every npn13G2 group's worst VCE and VBC per corner, the grid also at 105 °C/3.3 V and the headroom bench at −40 °C/3.6 V (rows npn_vce, npn_vbc and their crossings, signoff run); built; worst VCE in the operating range 1.349 V (Y pair, −40 °C, 3.6 V, signoff run)
   * - R7
     - bias generator can rest at zero current
     - high
     - start-up device pulls up the V-I follower gate until NB conducts; off afterwards (VGS −2.5 V)
     - startup row: 1 µs and 100 µs ramps and a forced-zero start (VDD stepped in 10 ns from the VDD = 0 operating point, where every bias node is at 0 V), all corners (signoff run); built; 1.086–1.107 µs at every corner (signoff run)
   * - R8
     - CI time
     - medium
     - next-stage load = tq_xgm + tq_tails + its own tq_bias and supply; transients from the operating point over one or two periods, fixed maximum step
     - CI log: wall time; each bench's CPU seconds in the README; built
   * - R9
     - feedthrough margin at fast_hot
     - medium
     - N_Y = 8 units a side; Y tails of 10 long-L units each
     - x_feedthrough row, 30 samples at tt (signoff run); built; the same bench with samples at fast_hot has not been run
   * - R10
     - K centred at tt
     - high
     - converter ratio RF/(RC + RL) = 39/16 centres K between slow_cold and fast_hot
     - scale row at every corner (signoff run): 4.001 / 4.137 / 3.859 /V at tt / slow_cold / fast_hot, −3.5 % to +3.4 %, 1.5 % reserve; built; the IX tempco that would shrink the spread is not built
   * - R11
     - reverse VBE at power-up
     - high
     - four diode-connected clamps YCA/YCB → DA/DB in tq_core
     - startup bench prints vbe_rev_max_v and each group's worst; row npn_vbe_rev (≤ 1.0 V) at every corner and at −40 °C/3.6 V; built; 0.564–0.718 V, 0.667 V at −40 °C/3.6 V (signoff run); was 1.026 V at tt without the clamps
   * - R12
     - op-amp worst corner is fast_hot
     - medium
     - op-amp sized at fast_hot: loop crossover 9.5 MHz, 64.7° there (block bench)
     - ybw and pm_converter at fast_hot (signoff run); built

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 47

   * - id
     - failing case
     - severity
     - fix and coverage
   * - C1
     - OUT and VMID cannot drive the next multiplier's input directly: OUT = 1.0 V puts the next X1 at 1.0 V, below the input window, and full scale gives X = −1 V
     - medium
     - held for the plan; fixed: tq_link drives the next X input balanced about VMID, P = VMID + (OUT − VMID)/4 from a unit-resistor divider and N = VMID − (OUT − VMID)/4 from an inverting amplifier (PMOS-input two-stage, 70.5–73.6° at the corners and crossings). benches/chain.sp joins two cells into W2 = 1.5 + 8·X·Y1·Y2 over 27 points, the second cell's OUT into 5 pF and a further link with the next X input behind it: worst 4.79 / 67.27 / 72.87 mV at tt / slow_cold / fast_hot, 67.31 mV at −40 °C with 3.6 V and 72.99 mV at 105 °C with 3.3 V, against the chain_error row's 160 mV (80 mV per cell, the first carried at K·|Y2|/2 = 1); the common mode of P and N within 1.4976–1.4988 V (`signoff sim ... chain`, extracted tq_xgm and tq_core; design note 50)
     - rows chain_error and pm_link (CI)
   * - C2
     - the start-up figure could pass a circuit that never starts
     - high
     - held for the plan; fixed: the startup bench ramps with X = +0.5 V, Y = −0.5 V and VREF present, times settling to OUT and I(VDD) of the corner's operating point (reached from X = Y = 0), checks that this OUT is within 0.25 V of 0.5 V (a core with IX or IY missing gives VMID), and fails when a record ends unsettled (pytest: a start still 10 % off at the end fails). OUT = 0.5 V rather than 2.5 V keeps the next stage's X pair out of saturation, where ngspice lost its time step (doc/design-notes.md, 19); the bench runs at every corner since gmin = 100 pS in its deck (note 22)
   * - C3
     - quad VCE can pass the 1.4 V rule at −40 °C, 3.6 V, and no bench read it
     - high
     - held for the plan. Over the input grid, fixed: the grid bench prints each group's worst VCE and VBC at every corner (rows npn_vce ≤ 1.4 V, npn_vbc ≤ +0.3 V), the headroom bench at −40 °C/3.6 V and 105 °C/3.3 V (npn_*_cold_high, npn_*_hot_low); the X collectors moved from 1.75 V to 1.70 V for margin (worst 1.349 V, Y pair, −40 °C/3.6 V). Over the VDD ramps, still open and listed: the startup bench reads every group's VCE (rows npn_vce_ramp, npn_vce_ramp_cold_high) and finds the quad at 2.27–2.61 V in the 1 µs ramp, while VD droops as the tails come on (doc/design-notes.md, 25); both rows are on signoff/pending. The forward VBC over the ramps is printed, not judged (the inputs precede VDD)
   * - C4
     - converter phase margin was measured at one output level
     - medium
     - held for the plan; fixed: loop_conv measures OUT = 0.5, 1.5 and 2.5 V, set by X and Y with the real load, and reports the lowest

Review of the first circuit
---------------------------

Findings of the review of the whole circuit on its schematic, and the faults found while closing
them (D rows). ``CI`` is the ``signoff run`` of the README's table.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - covered by, status
   * - F1
     - quad VCE 2.27–2.61 V for about 0.6 µs in the 1 µs VDD ramp: the VD sense leg has no current until NB is up, the pass device turns off as the tails come on, VD droops
     - high
     - none adopted after three recorded attempts (doc/attempts/npn_vce_ramp-1.md to -3.md): holding both tails below VDD = 2.4 V with a faster bias start left the 1 µs ramp at 2.608 V (100 µs ramp 1.425 V) at −40 °C with 3.6 V. The bias arrives near VDD = 2.5 V and the tail gates take 0.7 µs, so IY is near a third of its value when VDD reaches its level, and no VD then keeps both the quad and the Y pair under 1.4 V (design notes 25, 27)
     - startup bench, rows npn_vce_ramp and npn_vce_ramp_cold_high (CI); open, on signoff/pending with the best figure; followed up as F12
   * - F2
     - mismatch judged at tt alone; feedthrough at fast_hot never sampled
     - medium
     - none needed: every sample meets its row at both corners. Offset: slow_cold worst 35.12 mV (sample 11), σ of OUT − VMID 14.4 mV; fast_hot worst 30.17 mV (sample 2), σ 14.6 mV. Feedthrough: slow_cold worst −48.37 dB (sample 14), σ of the tone 1.06 mV; fast_hot worst −44.74 dB (sample 9), σ 1.73 mV
     - ``signoff sim ... offset|feedthrough --corner C --samples 30`` (make mismatch), once, outside CI: slow_cold on the schematic (commit a55c785), fast_hot on the extracted tq_xgm and tq_core (commit 4bc0bae); on the schematic 2 of 30 offset samples at fast_hot found no operating point, all 30 ran extracted
   * - F3
     - the crossings of passives against transistors never simulated
     - medium
     - each block's shortest bench at four crossings (make crossings, doc/crossings.md). The converter loop had 49.7° at ss MOS, bcs passives, −40 °C; the nulling resistor went from 4 to 8 Ru: 60.9° there, 69–72° at the corners (design note 31)
     - doc/crossings.md (schematic, commit 9462b75); pm_converter at every corner (CI)
   * - F4
     - input common-mode window thin at both ends
     - medium
     - measured per input, corner and VREF (benches/window.sp, make window) and centred: the X collectors at 1.625 V (VCX replica on 65 Ru) and the VD offset c = 21 Ru put at least 85 mV either side of 1.5 V at every corner and at VREF ± 1 % (X 1.376–1.608 V at slow_cold, Y 1.415–1.751 V at −40 °C with 3.6 V). The start-up bench's forced-zero start is integrated by gear, with which it runs at every corner (design notes 42, 43). The widths (232 mV for X when cold) are set by the 1.4 V VCE rule and the +0.3 V VBC rule against fixed collector levels. An X-cascode level that follows the input common mode is not built: by hand, the X pair's emitters at X = ±0.5 V sit 0.41 V above VSS at 1.5 V and −40 °C, so the tails' VDS would then set the low end near today's, and the gain would be at the high end only
     - doc/window.md (schematic, commit 73f8bcd); the datasheet's window table
   * - F5
     - LU.b and the wide-metal spacing rules need an own measurement
     - medium
     - layout/rules.py on the drawn GDS: LU.b (N+ outside a well within 20 µm of a substrate tie), Metal1 to Metal5 and TopMetal2 wide spacing, and every via from Via1 to TopVia2 wholly inside the metals below and above it (the kit's enclosure rules V1.c to TV2.d do not see a via drawn beside its metal); 0 violations on tq_xgm and tq_core, farthest N+ 2.1 µm from a tie
     - ``make rules`` in CI; tests/test_rules.py (GDS cases typed out at test time by tests/cases/gen_rules_gds.py, each rule violated, a clean case, each limit from just inside and 1 nm outside, unreadable and missing files)
   * - F6
     - CI time near its cap: psr at fast_hot over 20 minutes; extraction to come
     - medium
     - supply rejection by .ac at both operating points (92 CPU-s at tt against about 680 for the transient); product bench over half a Y period; the headroom walk as a slow transient; each deck prints the CPU seconds of its own ngspice process (sim/cpu_seconds.sh), summed per bench with the longest run by sim/bench_times.py (design notes 30, 41)
     - CI log
   * - F7
     - K ∝ 1/VREF and VMID = 1.25·VREF; no bench moved VREF
     - low
     - the window bench runs at VREF nominal and 1 % low and high; the model carries IX, IY ∝ VREF and VMID = kvmid·VREF (kvmid fitted from a VREF sweep of the VMID block, 1.248 at the three corners); the datasheet states both dependences
     - doc/window.md; doc/model.md; doc/datasheet.md
   * - F8
     - the npn rows left out the four power-up clamps and the VD sense transistor
     - medium
     - the posts read every npn13G2 under the DUT from the deck that ran (meas/netlist.py) and every node from the bench's raw file: 741 devices; new rows on the reverse VBE in the operating range (clamps 0.70 V at tt, 0.79 V at −40 °C with 3.6 V) (design note 29)
     - rows npn_* (CI); tests/test_netlist.py, tests/test_post.py
   * - F9
     - capacitance-only extraction hides the links of the resistor strings
     - high
     - serpentine strings of straight PCell units joined by short Metal1 links; the layout script measures each string's links: RY 0.094 %, RL 0.060 % a leg, RX 0.027 % of the string
     - rows ry_link, rla_link, rlb_link of signoff/tq_core.toml (CI, kit typical sheet resistances); tests/test_layout.py
   * - F10
     - feed resistance along the quad's buses adds systematic offset
     - high
     - YCA, YCB, VD, OP and ON fed from Metal4 spines at the array's centre; load leads equal: RL-leg difference 0.013 Ω, current-weighted feed-drop difference between the OP-side and ON-side quad transistors 0.0036 µV
     - rows rl_legs and feed_drop of signoff/tq_core.toml (CI); offset row on the extracted core (CI)
   * - F11
     - product bench about 565 CPU-s at tt, near a single run's cap once extracted
     - medium
     - half the record: Y from its crest over 0.5 ms, which meets every (X, Y) pair of the full record
     - product bench: 40 CPU-s at tt on the extracted core (CI)
   * - D1
     - converter phase margin 49.7° with ss MOS, bcs passives, −40 °C
     - high
     - as F3: nulling resistor 8 Ru
     - doc/crossings.md; pm_converter (CI)
   * - D2
     - the quad's least-current unit reaches 0.1 % avalanche at VCE = 1.29 V at 105 °C, below the 1.4 V rows
     - medium
     - the quad's own VCE bound of 1.25 V at fast_hot and at 105 °C with 3.3 V, beside the avalanche bench's row (design note 32)
     - rows npn_avalanche, npn_vce_quad_hot, npn_vce_quad_hot_low (CI)
   * - D3
     - DC walks and one operating point fell into gmin stepping on the extracted core (headroom over 30 minutes, Y bandwidth 12 minutes, the start-up walk 13 minutes at fast_hot)
     - medium
     - the headroom, grid and scale walks as slow transients, the Y-bandwidth operating point from X = +0.5 V guesses with KLU, the start-up walk at up to 200 iterations a point, the window walk with KLU (design note 41)
     - CI: every bench finished
   * - D4
     - the model bench's core record by a DC sweep fell into gmin stepping at every point (over 10 minutes at tt, extracted core)
     - medium
     - the core record walks the grid bench's staircase in time (design note 44)
     - bench model (CI); its block runs take 2 to 27 CPU-s, the whole-circuit walk 38 to 490 CPU-s
   * - D5
     - the chain link's amplifier had 59.2° at IN = 0.5 V: the feedback string took half the output device's current and the compensation zero moved to the right half plane
     - medium
     - output device at 100 µA, second-stage device at 2.5 µA/µm (design note 47)
     - row pm_link (CI)
   * - D6
     - two slips in schematic blocks must be caught: one unit left out of the converter's RC+ string (57.7 mV of product error at tt against 5.5 mV), one left out of the VMID divider (VMID 25 mV low at every corner)
     - medium
     - [[fault]] entries tests/faults/conv_rc_unit_missing.patch (row function_tt) and vmid_divider_unit_missing.patch (row vmid_level on the model bench's VMID figure, 1.5 V ± 5 mV); the layout fault quad_base_on_db.patch stays in signoff/tq_core.toml
     - CI: each fault's row fails on the patched copy

Review of the drawn core and of the plan's revision 3
-----------------------------------------------------

Findings of the review of the landing with the drawn core and the model, of the plan's revision 3
(H rows) and of its nine start-up experiments (E rows). The H1 and H2 figures come from scratch
copies of commit bd43a22 with both RL strings returned from VDD to VD, run once outside CI and not
committed.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - covered by, status
   * - F12
     - power-up rows still missed: quad VCE 2.39 / 2.53 / 2.28 V in the 1 µs ramp, 2.69 V at −40 °C with 3.6 V; the quad holds VDD − VD + VBE_D + VBE_Q whenever IY is low
     - high
     - tried as the pre-load hold (tq_hold): matched pre-loads of 16 Ru from OP and ON to VSS (about 0.37 mA) and matched bleeds of 16 Ru from YCA and YCB (about 0.2 mA), switched at the collector end by a line pulled up from VDD and kicked by 1 pF, released through two inverters once IY passes about 80 % of an NB copy and VDD passes about 2.7 V; VD that follows a supply step to its target with no NB (tq_vd: sense leg sunk by a resistor, amplifier biased from a resistor, compensated dividers, a gate pull-down released from a compensated tap). Attempts 4 to 8 (doc/attempts/npn_vce_ramp-4.md to -8.md) record the steps; on commit 392dc2b every npn13G2 stayed inside its rules wherever the start-up bench finished (1.363 V at −40 °C with 3.6 V, 1.191 V at tt, 1.352 V at tt with 3.6 V), but the bench found no value at fast_hot and at slow_cold with 3.3 V, alone or beside the PTAT sink of F13 (attempt 9, design note 77), nor with the KLU solver (attempt 10: no value at tt, slow_cold and fast_hot with 3.3 V, 1.332 V at tt with 3.6 V, each failure in the fixture's next-stage X pair). Not adopted: the circuit as it stands reaches 2.280 / 2.492 / 2.228 V and 2.661 V at −40 °C with 3.6 V over both ramps, the forced-zero start and the 0.5 V, 10 µs dip (``sim startup`` at the three corners on the tree of 34d1616). Reading the forced-zero start also showed 1.83–2.27 V of reverse VBE in tq_vd's VBE multiplier, now clamped by a diode-connected unit to 0.72–0.87 V (design note 80)
     - rows npn_vce_ramp, npn_vce_ramp_cold_high, npn_vbe_rev, npn_vbe_rev_cold_high and startup over both ramps, the forced-zero start and a 0.5 V, 10 µs dip (CI); open, on signoff/pending with the best figure; the 1 µs ramp at −40 °C with 3.6 V in doc/img/powerup.png (``make powerup``), the hold's in doc/attempts/npn_vce_ramp-8.png
   * - F13
     - K spread over temperature, 3.859 / 4.000 / 4.137 /V: every configuration inherits ±3.5 %
     - medium
     - a PTAT Widlar sink in rsil on the NBX leg of tq_bias (8 feed units through R_F, 16 sink units, R_P 6 Ru), so that IX falls with the pairs' 4VT·m loss (design notes 60 to 62, 78). K reads 3.9985 / 4.0043 / 3.9897 /V at tt / slow_cold / fast_hot, 4.0049 /V at −40 °C with 3.6 V and 3.9904 /V at 105 °C with 3.3 V (``sim scale`` on cbcc1af), against 4.000 / 4.137 / 3.859 /V before; 4.0062 and 3.9859 /V at the passive crossings (printed, not judged)
     - row scale_flat, 3.94 to 4.06 /V at every corner and both crossings (CI); the passive crossings in doc/crossings.md
   * - F14
     - the VMID fault reran the model bench, 959–1092 CPU-s at slow_cold, over the 10-minute single-run cap, and CI took 2014 s
     - medium
     - both circuit faults aimed at benches/vmid.sp, one operating point: the VMID divider fault at row vmid_level (1.4748 / 1.4746 / 1.4752 V patched against 1.4998 / 1.4996 / 1.5002 V), the converter fault at row conv_offset, the converter's balance with equal currents in matched RL strings (46.6 / 46.7 / 59.9 mV patched against 0.79 / 0.67 / 1.01 mV, limit 2 mV, the systematic room the 16 mV σ offset budget leaves); under a CPU-second a corner against 302 CPU-s of the product bench at tt (``signoff sim ... vmid`` on a patched copy, schematic, commit 94f8e83). With the PTAT sink of F13 the CI run on a9402f7 then took 11227 CPU-s and loop_conv at slow_cold never finished: every whole-circuit operating point pays gmin stepping, because a reverse-biased npn13G2 (the core's four power-up clamps) never converges by plain Newton with the kit's card (design note 79); the benches without mismatch samples now take the KLU solver, psr, power and grid also gmin = 100 pS, and the model bench's Y-path record stays on Sparse with gmin = 100 pS (design note 82). CI on a clean clone of 8806210: 765 s wall on 8 cores, 4281 ngspice CPU-s, longest run 253 s; on 89d6467: 1049 s wall on 8 cores, 6301 ngspice CPU-s, longest run 408 s (a feedthrough sample, Sparse); on 51cdfcb, the same figures, 1450 s, 8942 CPU-s, longest 565 s: the room under 9000 CPU-s depends on the machine's load while offset and feedthrough stay on Sparse
     - CI: each fault's row fails on the patched copy; sim/bench_times.py prints the sum of ngspice CPU over every configuration and the longest single run
   * - F15
     - leads outside the strings added 13.4 Ω to each RL leg, 16.7 Ω to RY and 10.8 Ω to RX (about −0.55 % on K), unseen by capacitance-only extraction
     - medium
     - leads redrawn as wide pads at each bank's ends stacked to TopMetal1, TopMetal1 bands over the array and Metal5 landings on the spines; layout/draw.py prints each lead against its string: RL 0.0544 %, RY 0.0670 %, RX 0.0212 % (``signoff run signoff/tq_core.toml`` and ``tq_xgm.toml`` on 94f8e83, SIGNOFF PASS)
     - rows rl_lead, ry_lead, rx_lead of signoff/tq_core.toml and tq_xgm.toml (CI); pytest case on a small known geometry
   * - F16
     - benches/core_fs.sp judged core_gain against a converter of 9/29 Ru where the circuit has 13/39 Ru; benches/blocks/ used the first converter
     - medium
     - the stand-in as built (RC 13 Ru, RF 39 Ru): core_gain 1.320 / 1.338 / 1.304 V/V at tt / slow_cold / fast_hot, extracted (``signoff run signoff/tq_core.toml`` on 94f8e83); every block bench brought to the circuit as built, with tq_core's YCA and YCB ports, and runnable on its own
     - row core_gain (CI); ``make blocks`` runs the 12 block benches (run on cd6ca75)
   * - F17
     - supply rejection at fast_hot, X = Y = +0.5 V: .ac 52.0 dB where a transient read at least 56.4 dB
     - low
     - cause found: ngspice's .ac linearises npn13G2 self-heating wrongly. One unit at fast_hot gives a collector response of 1.060 by .ac against 0.624 by DC slope and by transient with self-heating on, and 0.820 by all three with it off; the quad's halves heat unequally at full scale. The whole circuit gives 52.02 dB by .ac and 57.26 dB by transient (57.27 dB with a 1 mV tone), parting only in OP − ON (``make psr-tran`` on a0ffb21, extracted tq_xgm and tq_core, schematic rest). The psr row keeps the .ac figure, the lower of the two here
     - psr row (CI); ``make psr-tran`` (sim/psr_tran.toml, outside CI)
   * - F18
     - model VT factors 0.84 and 0.77 at slow_cold stood in for a physical term
     - low
     - traced (design note 63): with ideal tails the factor is the junction's emission coefficient (1.015 / 1.026 / 1.040), self-heating moves it under 0.01, series resistance is linear and sits in rx, high injection is absent (IKF 2.25 mA a unit against under 45 µA), and the split tails' output conductance pulls it below 1. The model uses n·VT with the kit's nf and tnf, not fitted, and fits the tails' compression tx, ty (0.0043 / 0.0075 / 0.0017 and 0.0024 / 0.0039 / 0.0007 /V² at tt / slow_cold / fast_hot, ``sim model`` on 10ae5fe); model_dc 1.81 / 2.06 / 1.81 mV
     - row model_dc at every corner (CI); doc/model.md
   * - H1
     - RL returned to VD saturates the quad hot: IY/2·RL = 0.75 V, and at full scale the heavier collector drops about 0.97 V
     - high
     - RL stays on VDD. The scratch copy with RL on VD gave a quad VBC of +0.399 V at fast_hot and +0.391 V at 105 °C with 3.3 V against +0.3 V (``sim grid fast_hot --schematic`` and the same with ``--at vdd=3.3``)
     - rows npn_vbc and npn_vbc_hot_low (CI) on the circuit with RL on VDD; the dead end is not built
   * - H2
     - RL on VD is not safe at −40 °C either: with IX on and IY at a few per cent the quad holds VBE_D + VBE_Q − IC·RL, and two VBE cold are 1.59–1.68 V
     - high
     - RL stays on VDD; a current carries the RL drop while IY is low (H7). The scratch copy with RL on VD reached 1.41 V on the quad and 1.834 V on the Y pair over the ramps (``sim startup slow_cold --at vdd=3.6 --schematic``)
     - start-up bench at −40 °C with 3.6 V, row npn_vce_ramp_cold_high (CI)
   * - H5
     - the VD loop had 31–37° without its feed-forward capacitor
     - medium
     - CFF (8 pF) kept in tq_vd; in the hold of attempt 8 the sense leg's resistor sink and 6.8 pF under CFF put FBN at its share of VD from the first instant (design note 72), not adopted (F12)
     - row pm_bias at every corner (CI): 72.67 / 73.55 / 71.41° at tt / slow_cold / fast_hot (``sim loop_bias`` on 20ff2f2)
   * - H6
     - currents before VDD passes 2.4 V cannot be had: the V-I loop needs about 3 V at −40 °C, and the 1 µs ramp covers 3.0 → 3.6 V in 0.17 µs
     - high
     - no race with VDD: the hold carries the RL drop and holds the Y collectors until the bias is up; its release waits for VDD near 2.7 V as well as for IY (design note 57)
     - start-up bench at −40 °C with 3.6 V, row npn_vce_ramp_cold_high (CI); built in attempt 8, not adopted (F12)
   * - H7
     - no VD serves while IY is low: in the forced-zero start IY rises from zero at full VDD, and below 60–65 % of IY the quad and the Y pair need VD on opposite sides
     - high
     - the pre-loads on OP and ON with the bleeds on YCA and YCB, asserted within a 10 ns supply step by the kick capacitor on the hold line (design notes 58, 70 to 73); forced-zero start at −40 °C with 3.6 V: quad 1.335 V, Y pair 1.333 V (``sim startup slow_cold --at vdd=3.6``, commit 79c83c1, extracted tq_xgm and tq_core, schematic rest)
     - rows npn_vce_ramp and npn_vce_ramp_cold_high over the forced-zero start (CI); built in attempt 8, not adopted (F12)
   * - H8
     - a voltage hold of OP at DA and ON at DB turns D1 off, hands the stack to the Y pair (1.5–2.0 V) and latches Q3, Q4 at Y = −0.5 V
     - high
     - hold with a current, not a voltage (the pre-loads); the voltage hold is not built
     - — (dead end, not built)
   * - H9
     - CFF read as a slope load; a slope-limited VD target left the quad near 2.5 V for 3 µs
     - medium
     - no slope limit on VD's target; the sense leg carries current from the first instant without NB, so VD does not droop as NB comes up
     - start-up bench; VD and the worst quad VCE of attempt 8 in doc/attempts/npn_vce_ramp-8.png; not adopted (F12)
   * - H10
     - stack figures taken at mid-scale: at full scale the stack is 3.19 V and the margin about 0.21 V
     - medium
     - the hold's currents sized at X = +0.5 V, Y = −0.5 V; the Y pair's YCA side (Y1 = 1.25 V) is the worst group, 1.340 V in the 1 µs ramp and 1.363 V on the dip's rising edge at −40 °C with 3.6 V (``make powerup`` on ef6d729)
     - start-up bench at X = +0.5 V, Y = −0.5 V (CI); not adopted (F12)
   * - E1–E9
     - the power-up mapped by nine always-on start-up runs on scratch copies (the plan's table): pre-loads alone 2.33 V; a sense leg needing no NB 1.29 V but the Y pair 2.08 V; bleeds on YCA and YCB; a weak pass-gate pull-down; an amplifier biased from a resistor; both together met the rows as a demonstration
     - high
     - all three parts built as switched circuits sized together in attempts 7 and 8 (F12), not adopted: VD following VDD while its target is out of reach and regulating without overshoot once reachable, with no NB; pre-loads on OP and ON; switched bleeds on YCA and YCB, released once IY is established. The nine runs themselves are the plan's and were not repeated
     - npn_vce_ramp rows (CI), open; doc/attempts/npn_vce_ramp-8.png
