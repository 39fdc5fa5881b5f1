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
     - held for the plan: every bench drives the DUT balanced and uses the next stage only as a load. Not built yet: a balanced link VMID ± (OUT − VMID)/4 and a two-cell product bench; on signoff/pending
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
