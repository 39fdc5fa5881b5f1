# tutquad design notes: failures met, their causes, their fixes

Each entry: what failed, why, what was changed. Figures name the run that made them; all are from
the schematic unless stated otherwise (the drawn tq_xgm and tq_core are named extracted where
they were).

## Converter op-amp (tq_opamp) and converter (tq_conv)

1. Low phase margin at OUT = 2.5 V. With a nulling resistor of 2 Ru, the converter loop had
   57–58° (benches/blocks/conv_loop.sp). Cause: the zero sat near 150 MHz, too high to offset the
   output pole, whose gm falls as RF draws current out of OUT at the high output level. Fix:
   Rz = 4 Ru puts the zero near 50 MHz: 64–66° at the three corners.
2. A smaller Cc for more bandwidth cost margin. Cc = 1.8 pF cut the margin by 6° (to 57° at
   fast_hot); 50 µA more in the second stage won back only 2.5°. Fix: Cc kept at 2.1 pF.
3. Fold-source headroom. A cascode-gate diode of w = 20 µm, l = 4 µm left the folding PMOS only
   0.29–0.35 V of VSD against a saturation voltage of 0.20–0.27 V. Fix: w = 12 µm, l = 4 µm,
   giving 0.41–0.49 V.
4. A bench load in avalanche. The first next-stage stand-in of the block bench had its X-pair
   collectors on VDD (VCE 2.6 V, above BVCEO): base current flowed out (−6.8 µA) and spoiled the
   measured supply rejection (85–97 dB instead of 95–103 dB). Fix: the stand-in's collectors sit
   at 1.75 V, where tq_tails's cascodes hold them in the real next stage.
5. Bench convergence. Moving two DC sources one after the other failed to converge at fast_hot
   at the 2.8 V common-mode point ('timestep too small'), and a stale figure was printed. Fix: the
   level shift follows INP through a controlled source, so one source moves.
6. A bench measurement that could fail silently: the sink/source range `meas` of
   benches/blocks/vmid_z.sp went out of its interval. Fix: the figures are computed from the
   sweep vector.

## Core (tq_xgm, tq_core, tq_tails)

7. A DC grid that stalled. The first block bench of the core swept X inside Y as one nested DC
   sweep; at fast_hot every new row, where X jumps back from +0.5 to −0.5 V, failed plain Newton
   and fell into gmin stepping at ~30 ms an iteration; it was stopped after 15 minutes. Fix in the
   block bench: the KLU solver (46 s). The whole-circuit benches walk a path instead (item 16).
8. X-pair VCE 1.38 V at −40 °C, 3.6 V, against 1.34 V estimated: the cascode's VGS falls with its
   current, so the low-current collector rises to 1.82 V. The 1.4 V rule holds with 18 mV to
   spare (benches/blocks/core_dc.sp); moving the VCX replica's source from 1.75 V to 1.70 V would
   give 1.33 V (run once in the block bench; adopted in note 24).
9. Reverse base-emitter voltage of the quad at power-up (design-review R11). With X and Y present
   before VDD, the startup bench read 1.026 V at tt (schematic, `signoff sim ... startup --corner
   tt`), past BVEBO (1.0 V minimum): the Y pair's forward base-collector junctions lift YCA/YCB to
   about Y − 0.6 V while DA/DB sit near 0 V with VD off. Fix: four diode-connected npn13G2 clamps
   from YCA/YCB to DA/DB in tq_core (ip/gen_units.py); in operation they sit at −0.7 V.

## Bias generator (tq_bias, tq_amp) and VD regulator (tq_vd)

10. The V-I loop as planned (amplifier on the PMOS mirror gates) was unstable: 12° with 5 pF on the
    gates, 40° with 20 pF, 61° with 50 pF (scratch bench at tt). Cause: two high-impedance poles,
    the gates of every mirror and the 29 kΩ string top. Fix: the amplifier drives an NMOS source
    follower that drives the string top inside the loop; its drain current (I_B) feeds a cascoded
    PMOS reference diode that the copies mirror: 78.5–79.5° with 5 pF (benches/blocks/bias_loop.sp).
11. A plain five-transistor amplifier gave I_B a line sensitivity of 0.19 %/V (IX 0.20 %/V, the
    budget's edge): the diode side's drain follows VDD, an input error of 1/(gm1·ro1). A longer
    input pair only reached 0.14 %/V. Fix: self-biased NMOS cascodes on the pair: 0.05 %/V.
12. The first start-up leg (injecting into NB) locked at I_B ≈ 0 after a 1 µs ramp and after a
    forced-zero start (NB 0.66 V, amplifier output 0.24 V, VD 1.83 V): the start device and its
    detector balanced at about 2 µA, and the amplifier's tail current all came from its
    cascode-bias diode, starving the input pair. Fix: the start device pulls up the follower gate;
    settles in 1.1–1.3 µs (benches/blocks/startup.sp).
13. VD loop phase margin 31–37°: the sense leg (about 16 kΩ) into about 1.5 pF of amplifier input
    and resistor parasitics put a pole near 5 MHz. Fix: 8 pF feed-forward from VS to the sense
    node: 72–75° (benches/blocks/vd_loop.sp).
14. IX ripple at 100 kHz of 0.39 %/V: the cascode-gate and mirror-gate lines ride on VDD, and
    their capacitance to ground pulled ripple current through the reference diode, which every copy
    repeats. Fix: the cascode-bias resistor over an n-well tied to VDD, narrower cascodes, the
    mirror-gate wire load to VDD: 0.10–0.15 %/V.
15. A bench error: an I_B replica made of one 48-Ru-long rsil left out 47 pairs of resistor heads,
    so IX/I_B read 7.84. Fix: a one-Ru replica at 25 mV: 7.99.

## Whole circuit: simulation

16. Operating points that ngspice could not find. The whole circuit has 740 npn13G2 units with
    self-heating; from ngspice's all-off first guess plain Newton does not converge, and during
    gmin stepping a device's thermal equation receives NaN ('The temperature limiting function
    received NaN'): with KLU, 3 of 30 mismatch samples of the offset bench found no operating point
    at tt; with KLU and `rshunt`, 6 of 30; a cold operating point at OUT = 0.5 or 2.5 V failed at
    tt as well. With self-heating off every one converged, so the cause is the thermal node, which
    stays on (it is real). Fix, in the benches only: (a) `.nodeset` guesses of the X = Y = 0 levels
    (benches/fixture.spice), (b) `rshunt=1e12` and the Sparse solver in signoff/tutquad.toml
    (30 of 30 samples of the offset bench found their operating point at tt), (c) no cold
    operating point away from X = 0: the scale, grid and start-up benches walk X and Y from an
    X = 0 point in 125 mV steps, each point starting from its neighbour's solution.
17. A wrong bench: the first next-stage stand-in of benches/fixture.spice named a bias cell that
    did not exist (tq_bias_closed) and was mended to tq_bias with its loop ports joined.

## Scale factor

18. K not centred. With G = RF/(RC + RL) = 29/12, K was 3.968/V at tt, 4.104/V at slow_cold and
    3.827/V at fast_hot (`signoff sim ... scale`, schematic): −4.3 % at fast_hot against the ±5 %
    row, 0.7 % from failing, because the 4VT·m loss of both pairs (≈ 11.6 % at 27 °C) grows with
    temperature. Fix: RC = 13 Ru, RF = 39 Ru (G = 39/16, +0.86 %) centres K between the two
    corners (expected ±3.5 %); a tempco of IX (≈ −345 ppm/K against VREF/R_B) would shrink the
    spread itself and is not built yet.
19. A start-up run that lost its time step. With X = Y = +0.5 V (OUT = 2.5 V) the 1 µs ramp from
    all-zero nodes stopped at 42.7 µs with 'timestep too small' in the next stage's X pair
    (`signoff sim ... startup --corner tt`): its X1 follows OUT to 2.5 V while its collector is
    held near 1.75 V, so it sits in deep saturation (VBC ≈ +0.75 V), where self-heating and the
    forward base-collector junction stall the step. The next stage is only a load here; a legal
    chain drives it through a balanced link (second review C1, pending). Fix in the bench: start
    with X = +0.5 V, Y = −0.5 V (OUT = 0.5 V, as far from VMID), where that transistor is off.
20. The 100 µs ramp of the startup bench stopped at 42.7 µs (VDD = 1.41 V) with 'timestep too
    small' in an npn13G2 unit, with gear integration at a maximum step of 0.5 µs or 0.1 µs and
    with either solver (tt, run by hand from the bench's deck). Trapezoidal integration ran
    through; the startup deck sets it for itself.
21. Start-ups from all-zero nodes (uic) were not usable. At tt the inputs' zero-time edge, applied
    to a chip whose every node starts at 0 V, pulled VD to −0.76 V and DA to +1.0 V for a few
    hundred nanoseconds (a reverse VBE of 1.6–1.8 V on the diodes that no real power-up has); at
    fast_hot ngspice lost the time step at the initial time point in the next stage's X pair, in
    every one of the three starts, with gear or trap. Holding the bias nodes at 0 V by .ic instead
    failed too (no initial point at tt and at fast_hot). Now: every start begins at the operating
    point with VDD at 0 V and the inputs driven (the state R11 asks about, where every bias node
    sits at 0 V); the ramps take 1 µs and 100 µs, the forced-zero start steps VDD in 10 ns. The
    next stage's supply in the bench copies the DUT's VDD, as a stage on the same chip would,
    through its own source. At slow_cold the bench still stopped (note 22).
22. The start-up bench did not run at slow_cold: the 100 µs ramp stopped at 52 µs (VDD ≈ 1.5 V)
    with 'timestep too small' in the next stage's X pair, with trapezoidal integration at
    ngspice's default gmin of 1 pS. The step was tried with more iterations a time point
    (itl4 = 100, trap and gear order 2), a smaller maximum step (0.2 µs) and trap's damping
    (xmu = 0.4), each on a trimmed copy of the deck with the 100 µs ramp alone (`signoff sim ...
    startup --corner slow_cold`): all four were still running when stopped after about four
    minutes, where the same copy with gmin = 100 pS had run to its end in under two. Fix, in the start-up deck: gmin = 1e-10, at most 0.36 nA a junction
    against the smallest bias current of 25 µA. The whole bench then settles in 1.10 / 1.08 /
    1.10 µs at tt / slow_cold / fast_hot (`signoff sim`, schematic).
23. The project's npn rows could not be run at −40 °C with 3.6 V: the 9 by 9 grid there did not
    finish within 30 minutes in the CI run, and a 37-point walk of the grid's extremes (benches/headroom.sp)
    had not finished after 35 minutes, falling into gmin stepping with NaN in an npn13G2 thermal
    node. With gmin = 100 pS it finished in about a minute; with more DC iterations a point
    (itl2 = 200) and the default gmin it was still running when stopped after four minutes. Fix: the headroom deck sets gmin = 1e-10 and carries the rows at the two crossings
    (−40 °C at 3.6 V, 105 °C at 3.3 V); the worst VCE there is 1.391 V, X pair, at −40 °C and 3.6 V
    (`signoff sim ... headroom --corner slow_cold --at vdd=3.6`, schematic), 9 mV inside the
    1.4 V rule: the X pair's collector level follows VDD (1.371 V at 3.3 V), which a cascode
    bias tied to the input common mode would remove (not built).
24. The X pair's VCE came within 9 mV of the 1.4 V rule at −40 °C and 3.6 V (1.391 V, note 23): its
    collectors sat at the VCX replica's 1.75 V while its low-side emitter fell to 1.25 V − VBE at
    cold. Fix: the replica's source on a 68 Ru drop (1.70 V) in place of 70 Ru: 1.343 V there, the
    Y pair now the worst at 1.349 V; the X pair's VBC rises to +0.107 V at most (slow_cold) and
    the grid error and K do not move (35.60 mV at slow_cold, 35.97 mV at fast_hot, K 4.0018/V at
    tt; `signoff sim` of headroom, grid and scale, schematic).
25. The quad's VCE over the VDD ramps exceeds the 1.4 V rule: 2.38 / 2.52 / 2.27 V at tt /
    slow_cold / fast_hot, 2.61 V at −40 °C with 3.6 V (startup bench, `signoff sim`, schematic).
    At slow_cold, in the 1 µs ramp (read from a copy of the bench with the bias nodes and the VD
    pass gate recorded at a 20 ns step): VD follows VDD about 0.55 V below it while no bias current
    flows (2.74 V when VDD reaches 3.3 V at 6.0 µs). The start-up brings NB up at 6.0 µs and NBX,
    NBY over the next 0.3–0.6 µs. The VD regulator's sense leg (RC, the 1.5·VBE multiplier, an NB
    sink) carries no current until NB is up, so its amplifier first sees FBN near VD, above VDD/2,
    and drives the pass gate PGV up (2.64 V to 2.83 V at 6.2 µs): the pass device turns off just
    as the X tails start to draw IX out of VD. VD droops to 2.02 V at 6.4 µs and recovers by 7 µs;
    DA/DB fall to 1.2–1.5 V and the quad's emitters to 0.8 V while OP/ON stay near 3.1 V: VCE above
    1.4 V from 6.31 to 6.88 µs, 2.52 V at most, with the quad conducting (OP 2.74 V at 6.6 µs, about
    0.4 mA a collector). In the 100 µs ramp the excess is 1.475 V for 6 µs at VDD = 1.7 V (the
    regulator in dropout). A second bound stands even without the droop: with VDD at its level and
    no quad current yet, VCE = VDD − (VD − 2·VBE), about 1.6 V at −40 °C, because RL returns to VDD
    and VD sits below it. Not fixed yet: the fix needs the pass device held on until the sense leg
    conducts (for example from the bias start-up's SU signal, a new port of tq_vd) and IY brought up
    with VD, and it touches tq_bias, tq_vd and tq_top; the rows stand on signoff/pending with these
    figures. Tried once, not adopted: a hold inside tq_vd (a weak pull-up on a node HG, an NB unit
    copy pulling it down once NB conducts, and an NMOS from PGV to VSS gated by HG) keeps the pass
    device on while NB is dead, so VD sits at VDD until 6.6 µs; on release the amplifier, now
    seeing VD above its target, drives PGV up to 2.36 V within 0.3 µs and VD droops to 2.63 V at
    6.8 µs. The quad's worst fell from 2.515 V to 1.769 V but the Y pair's rose from 1.573 V to
    1.878 V (slow_cold, 1 µs ramp, a copy of the start-up bench with the bias nodes recorded).
26. DC walks that ran for tens of minutes. After the VCX move (note 24) the scale bench's walk at
    slow_cold took 25 minutes in the CI run (gmin stepping at nine points; it had taken about three),
    and the headroom walk at 105 °C and 3.3 V with gmin = 100 pS ran past 24 minutes, where the
    same walk without it took 108 s and the 9 by 9 grid there under 4 minutes (`signoff sim`).
    Which points fall into gmin stepping, with NaN in an npn13G2 thermal node, moves with small
    changes of the circuit and of gmin. Fix, per bench and checked at the corners each runs: the
    scale deck sets gmin = 100 pS (53 s at slow_cold, K 4.1371 / 4.0006 / 3.8589 /V at
    slow_cold / tt / fast_hot); the rows at 105 °C and 3.3 V read the 9 by 9 grid (no gmin of its
    own); the headroom walk, with 100 pS, serves −40 °C at 3.6 V alone. A DC characteristic traced
    by a slow transient, which cuts its own step where Newton fails, would not depend on such
    choices; it is not built.
27. Power-up order at −40 °C with 3.6 V not reached (rows npn_vce_ramp, npn_vce_ramp_cold_high).
    Holding both tails until VDD = 2.4 V, with a faster bias start, lowered the 100 µs ramp's
    worst VCE from 1.489 V to 1.425 V but left the 1 µs ramp at 2.608 V (quad). Cause: the bias
    comes up only near VDD = 2.5 V and the tail gates (about 46 pF on NBY) take 0.7 µs, so IY is
    near 35 % when VDD reaches 3.6 V, and with IY that low no VD keeps both the quad and the Y pair
    under 1.4 V. The VD regulator's 8 pF feed-forward capacitor also takes the whole sense current
    at 3.6 V/µs, so its amplifier turns the pass device off. Faster tail legs (4 I_B and 2 I_B)
    sent the start-up bench's DC walk into gmin stepping with NaN in a thermal node. Not fixed;
    the three attempts and the bounds a fix must meet are in doc/attempts/npn_vce_ramp-1.md to -3.md.
28. Thin input common-mode window. The X input's low end reaches 1.459 V at −40 °C with 3.6 V and
    VREF 1 % high, 41 mV under the 1.5 V common mode, because the X pair's VCE grows one for one as
    its emitters follow the input down while the cascodes hold its collectors. The Y input at
    slow_cold spans 1.350–1.636 V, its low end set by the product error as the Y tails run out of
    VDS (doc/window.md, schematic). Widening the window (an X-cascode level that follows the input
    common mode, tails with less VDS) is not built.

## Verification

29. The npn rows missed five devices. The rows read the npn13G2 groups from a typed table of nets
    (X pair, diodes, quad, Y pair), which left out the four power-up clamps of tq_core and the VD
    sense transistor of tq_vd; the clamps sit reverse-biased by a quad VBE in operation. Fix: the
    post scripts read every npn13G2 instance under the DUT from the deck that ran (meas/netlist.py,
    run.sp and its cells file, which hold the extracted blocks once they are drawn) and every node
    from the bench's raw file: 741 devices at tt (`signoff sim ... grid --corner tt`, schematic),
    the clamps' reverse VBE 0.70 V there. Two rows were added on the reverse VBE in the operating
    range (npn_vbe_rev_grid, npn_vbe_rev_cold_high_grid).
30. The supply-rejection transient was the longest run of CI (about 20 to 33 minutes at fast_hot,
    almost all at X = Y = +0.5 V, where OUT = 2.46 V saturates the next stage's X pair). Fix: the
    rejection is a small-signal figure, now an .ac run at each operating point: 92 CPU-seconds at
    tt. The two methods agree within 1 dB at tt (55.56 dB by .ac against 54.72 dB in the CI run of
    939ee5a) and within 1.6 dB at slow_cold (55.30 against 53.7 dB). At fast_hot the .ac figure at
    X = Y = +0.5 V is 51.09 dB where the transient's worst of both points was 56.4 dB; the cause of
    that 5 dB was not found, and the lower, small-signal figure is the one judged.
31. Converter phase margin at the crossing of passives against transistors. With ss MOS, bcs
    resistors and capacitors and −40 °C, the converter loop had 49.7° (benches/blocks/conv_loop.sp
    through sim/crossings.py, schematic) and 51.6° on the row's own bench, against 55°. Cause: the
    bcs MIM capacitor lowers Cc by 10 % and the bcs resistors raise I_B = VREF/R_B by 32 %, so the
    op-amp's GBW rises while its output pole, slow with ss MOS, stays. Fix: the nulling resistor
    from 4 Ru to 8 Ru, which moves the left-half-plane zero from about 50 MHz to about 22 MHz:
    60.9° at that crossing, 69–72° at the three corners (doc/crossings.md), 69.5° on loop_conv at
    fast_hot (`signoff sim`), where the Y bandwidth rose from 19.9 to 23.5 MHz. A 2.6 pF Cc gave
    58.6° but cut the converter's bandwidth at the hot passive crossing to 5.9 MHz.
32. The 1.4 V rows did not hold the avalanche rule at 105 °C. The avalanche bench (one unit at the
    quad's least current, 0.3 µA) reaches 0.1 % of IC at VCE = 1.294 V at fast_hot (1.458 V at
    tt, 1.597 V at slow_cold; `signoff sim ... avalanche`), because the model's avalanche grows with
    temperature (tavc < 0) and a unit at low current multiplies most at a given VCE. Fix: the
    quad's own VCE bound of 1.25 V at fast_hot and at 105 °C with 3.3 V (rows npn_vce_quad_hot,
    npn_vce_quad_hot_low) beside the avalanche row (at least 1.25 V): the quad reaches 1.083 V
    and 0.951 V there (grid bench, schematic).

## Layout (tq_xgm, tq_core)

33. Shorted dummy transistors stayed in the extracted netlist at zero bias, and 244 of them went
    singular in gmin stepping: an offset sample stalled for over 18 minutes. LVS drops shorted
    dummies, but the netlist that is simulated keeps them. Fix: the dummy slots hold the npn13G2
    outline (its Activ ring in pSD) without the transistor, and the rsil dummies are bare poly
    strips; all 30 offset samples then ran on the extracted core at tt.
34. Coupling between the matched tracks. The first drawing had OP against ON and DA against DB on
    adjacent tracks over 20 rows: 608 fF and 674 fF of coupling (extracted). Fix: an empty track
    between the two of each pair, the pair swapped from row to row: 179 fF and 277 fF, with OP and
    ON at 654 and 660 fF to everything.
35. RY's longest link measured 0.112 % of its string, against 0.1 %, with 0.96 µm stubs and a 2 µm
    lane. Fix: 1.3 µm stubs and a 2.5 µm lane: 0.094 % (the layout bench of signoff/tq_core.toml).
36. Extraction shorted DB to VSS when the DB base track moved to the outer band: the quad row's base
    stubs met the dummy row's VSS Metal2 columns. Fix: that band at −3.3 µm and the dummy Metal2
    ending 0.1 µm past its via; a later move of the dummy vias off the strip centre merged them
    with the next row's vias (V1.a), and they went back to the centre.
37. DRC errors on the end rules of via arrays at track and lead ends (M3.c1, V4.c1) and on off-grid
    widths. Fix: tracks run 1.3 µm past the last unit, Metal4 leads run past their vias, and every
    coordinate snaps to the 5 nm grid.
38. LVS counted the VSS-shorted rsil dummies as one more resistor in parallel (shorted resistor
    dummies are not dropped). Fix: poly-strip dummies, as in note 33.
39. The wire figures were first printed by a command bench that never read the extracted netlist,
    which signoff refused. Fix: the layout bench checks the extracted netlist's npn13G2 and rsil
    counts against the drawing and that the built GDS is the one measured, byte for byte.
40. Lead resistance that the extraction leaves out. The links inside each resistor string meet
    their rows (at most 0.1 % of the string), but the leads from the strings to the block's ports
    add about 13.4 Ω to each RL leg, 16.7 Ω to RY and 10.8 Ω to RX (layout/draw.py). From the
    script's figures this moves K by about −0.55 %, to about 3.84 /V at fast_hot against 3.8 /V.
    Not simulated (capacitance-only extraction); the legs are equal within 0.013 Ω, so the offset
    does not move.
41. Benches that stalled on the extracted core. With tq_xgm and tq_core extracted (the same devices
    in another order, with their wiring capacitance), three runs fell into gmin stepping with NaN in
    an npn13G2 thermal node: the headroom walk at −40 °C with 3.6 V passed its 30-minute cap, the
    Y-bandwidth operating point at X = +0.5 V took 746 CPU-seconds at tt, and the start-up bench's
    DC walk took about 13 minutes at fast_hot (CI run on 4bc0bae). Changing gmin or the iteration
    limit moved the stall from one corner to another. Fix: the headroom walk is a slow transient
    (54 s, the same 1.349 V and 0.094 V as the DC walk on the schematic); the Y-bandwidth deck
    gives starting guesses of the X = +0.5 V levels and uses the KLU solver (6 to 16 s at the
    three corners, the same low-frequency gain as the Sparse runs that converged); the start-up
    walk takes up to 200 iterations a point (34 s at fast_hot). An operating point by transient
    (ngspice's optran) and source stepping alone converged to levels 3 to 9 % off in gain and were
    not used. After the window change of note 42 the grid and scale walks stalled the same way at
    slow_cold; they became staircases in time (a 5 µs step to each point, read at the end of a
    15 µs hold), which gave the DC walks' figures to the last digit printed (K 4.1370 / 4.0005 /
    3.8589 /V, grid error 35.60 / 4.62 / 36.07 mV at slow_cold / tt / fast_hot) at 28 to 570
    CPU-seconds a run; the window bench's DC walk (outside CI) runs with KLU.
42. Input common-mode windows off centre, and a centring that was not adopted. At −40 °C with
    3.6 V the X input's window is 1.459–1.689 V and the Y input's 1.453–1.788 V (narrowest of VREF
    nominal and ±1 %, doc/window.md), each low end within 50 mV of the 1.5 V common mode and set by
    the pair's VCE, because the X collectors (1.70 V, the VCX replica) and the Y collectors
    (VD − 2 VBE) sit high for the inputs' common mode while the high ends (set by VBC) have
    190–290 mV to spare. Tried: the VCX replica's drop from 68 to 65 Ru (X collectors at 1.625 V)
    and the VD regulator's offset c from 24 to 21 Ru (VD 37 mV lower). The windows then held at
    least 85 mV either side of 1.5 V at every corner (X 1.376–1.608 V at slow_cold, Y 1.415–1.751 V
    at −40 °C with 3.6 V; `make window` on 3b23199, schematic), the worst VCE at −40 °C with 3.6 V
    fell from 1.349 V to 1.312 V, and scale, grid and headroom rows held (`signoff sim`, extracted
    core). Not adopted: the start-up bench's transient then stopped with 'timestep too small' in
    an X-pair unit of the next stage while VDD was still held at 0 V (slow_cold at gmin 100 pS; tt
    and fast_hot at 1 nS; with the VCX change alone undone, the start-up walk at −40 °C with 3.6 V
    ran past nine minutes), so the start-up rows could not be judged. Both changes were undone.
43. The centring of note 42, adopted with the forced-zero start integrated by gear. With the
    centred levels the start-up bench stopped in its third start (VDD stepped in 10 ns from every
    bias node at 0 V), 0.38 µs after the step, with 'timestep too small' in an X-pair unit of the
    next stage, at slow_cold; the two ramps ran through. A deck with that start alone ran through
    at slow_cold with gear integration and with gmin 1 nS, and stopped at the same point with trap
    at a 0.05 µs maximum step (`signoff sim` on scratch decks, extracted core). gmin 1 nS had lost
    other corners before (note 41), so the third start is integrated by gear and the two ramps by
    trap as before (gear lost the 100 µs ramp, note 20). `signoff sim signoff/tutquad.toml startup`
    on 73f8bcd then ran at all four points: settling 1.065 / 1.14 / 1.09 µs at tt / slow_cold /
    fast_hot; the worst VCE over the ramps rose from 2.38 / 2.50 / 2.27 V to 2.39 / 2.53 / 2.28 V,
    and at −40 °C with 3.6 V from 2.61 V to 2.69 V (rows npn_vce_ramp and npn_vce_ramp_cold_high,
    still unmet and listed). `make window` on 73f8bcd (schematic): every window holds at least
    85 mV either side of 1.5 V at every corner and at VREF ± 1 % (X 1.376–1.608 V at slow_cold,
    Y 1.415–1.751 V at −40 °C with 3.6 V). The widths are unchanged (232 mV for X cold), because
    they are set by the 1.4 V VCE rule at one end and the +0.3 V VBC rule at the other against
    collector levels that do not follow the input common mode.

## Model, chain link, datasheet

44. The model bench's core record by a DC sweep. A DC sweep of the core (tq_xgm, tq_tails and
    tq_core with tq_bias and tq_vd) over the 9 by 9 grid fell into dynamic gmin stepping at every
    point and had not finished after 10 minutes at tt on the extracted core. Fix: the core record
    walks the grid bench's staircase in time (benches/model/core.sp takes the vs, bxd and byd lines
    of benches/grid.sp), 14 to 27 CPU-seconds at the three corners.
45. The Y path's pole read with the collectors held. With OP and ON on sources the core's
    collector-current difference per volt of Y fell by 3 dB only at 8.3 GHz, because holding the
    collectors removes the node that sets the pole. Fix: benches/model/ypath.sp loads OP and ON
    with RC + RF and reads V(OP) − V(ON) (60 / 64 / 58 MHz at tt / slow_cold / fast_hot); with the
    converter's pole (32 / 41 / 25 MHz) the model's Y bandwidth comes within 0.6 MHz of the ybw row
    (`make model-maps`).
46. Fitted VT factors below 1. The X and Y pairs' fits give nx = 0.84 and ny = 0.77 at slow_cold
    (0.93 and 0.90 at tt, 1.00 at fast_hot): the ln term of the pairs' transfer is smaller than
    2·VT·atanh(x). The cause has not been traced; the model's DC error against the transistors
    stays at 2.0 to 2.2 mV at the three corners with these values (bench model).
47. The chain link's amplifier lost margin at low input. With its output device at 50 µA, at
    IN = 0.5 V the feedback string took about 26 µA of it and left about 24 µA in the second-stage
    device, whose 1/gm then exceeded the nulling resistor (1.97 kΩ): the compensation zero moved
    to the right half plane and the margin fell to 59.2° at tt (68.5° at IN = VMID). Fix: the
    output device at 100 µA (four bias copies) and the second-stage device at 2.5 µA/µm, so that
    its VGS matches the mirror's: 70.7° to 72.9° at the corners, 70.5° to 73.6° at the crossings
    (benches/loop_link.sp).
48. The link's loop opened inside the two-cell chain cost 426 CPU-seconds at tt, in AC sweeps over
    both whole cells. Fix: benches/loop_link.sp, IN and REF from sources with OUT's 5 pF and the
    next cell's X input as the load, about 3 CPU-seconds; on the link's first cut it agreed with
    the loop opened in the chain within 0.2°.
49. The chain walk first cost about 150 CPU-seconds at tt, with 30 points of 0.5 V steps and three
    approach points from X = Y1 = Y2 = 0. Fix: a 27-point path from (0, 0, −0.5) (no path through
    all 27 points can start at the centre: the grid splits 14 and 13 and the centre lies in the
    smaller part) and a 5 µs maximum step: about 80 CPU-seconds at tt and slow_cold, 156 at fast_hot.
50. The chain bench stopped in the fixture's load. On the links' first runs it stopped at 105 °C
    with 3.3 V, and after the window centring (note 43) at slow_cold and fast_hot as well (CI run on
    adc6462): 'timestep too small' near 484 µs, in an npn13G2 of the next-stage load on the second
    cell's OUT, the fixture's single-ended X input, whose X1 goes to 0.5 or 2.5 V, far outside its
    window. Time-PWL sources and a 10 µs ramp did not mend it. Fix: the chain's last OUT drives
    what a chained cell drives, a tq_link and the next X input behind it (tqc_next in
    benches/chain_fixture.spice), so the next pair stays inside its window. The bench then ran at
    the three corners and both crossings: 4.79 / 67.27 / 72.87 mV at tt / slow_cold / fast_hot,
    67.31 mV at −40 °C with 3.6 V and 72.99 mV at 105 °C with 3.3 V, 61 to 163 CPU-seconds
    (`signoff sim ... chain`, extracted tq_xgm and tq_core).
51. The chain bench's figure went unjudged at first: signoff took err_mv = 4.85 against 160 mV as a
    figure missing its unit prefix. Fix: `as_printed = ["err_mv"]` on the chain bench.
52. The datasheet's supply-rejection reader found no v(out) in psr.raw, because ngspice writes a
    vector of a named plot as v(ac1.v(out)). Fix: doc/mkdatasheet.py looks a vector up by either
    name and checks the curve at 100 kHz against the psr figures the same run printed.
53. The npn13G2 group table took the summary lines of the grid post (vbe_rev_max_v,
    vce_max_quad_v) for a group called "max", because they share the group lines' pattern. Fix: a
    group must name a block and three nets.
54. The VMID fault went uncaught because a run stopped. In the CI run on adc6462 the fault
    vmid_divider_unit_missing moved the model bench's VMID figure to 1.4748 / 1.4752 V at tt and
    fast_hot (row vmid_level, 1.495 V at least), but at slow_cold the bench's whole-circuit walk
    stopped with 'timestep too small' at 1.68 ms in an npn13G2 of the fixture's single-ended
    next-stage load (X1 at 2.5 V, as in note 50), and signoff counts a run that gives no value as
    no catch. The clean walk at slow_cold had run through, in 490 CPU-seconds. Fix: the model
    bench runs the whole circuit and the model with OUT into the chained load (tqb_env_linked in
    benches/fixture.spice: 5 pF and a tq_link with the next X input behind it); the locked rows'
    benches keep the load the plan names.
55. CI over its 30-minute aim. The CI run on c724d6e took 2014 s on 8 cores: the spec stage 943 s,
    the faults' stage 987 s, nearly all of it the VMID fault's model bench at slow_cold (959
    CPU-s, of which the core record's staircase walk took most; 15 s on the product, 234 s at tt
    under the same patch in an earlier run). A KLU solver in the core record stopped its operating
    point at slow_cold, patched or not, and was not adopted. Not mended: the walk's step control
    on the patched bias is where the time goes, and the fault still catches its row within the
    bench's 30-minute cap.
56. The start-up bench's DC walk stalled. At −40 °C with 3.6 V, in 125 mV steps, every point fell
    into gmin stepping with NaN in an npn13G2 thermal node, and the walk was stopped after more than
    ten minutes. The fixture's guesses for YCA and YCB named the old internal nodes, which have not
    existed since tq_core took them as ports, and the hold's new nodes had no guess. Fix: the names
    corrected, guesses for HOLD, dy, PD and NBV, and the walk in 62.5 mV steps. The walk now takes
    about a minute and the whole bench about 4 minutes.
57. The hold was released at VDD = 1.72 V in the 100 µs ramp. The detector compares an NBY copy with
    an NB copy, that is, IY with the present bias, and the bias already flows at 1.6 V. The hold
    fell while the Y pair saturated (YCA 0.23 V) and the quad reached 1.400 V. Fix: an NMOS in
    series with the detector unit, its gate on a 6/19 tap of VDD, holds the release until VDD is
    about 2.7 V at slow_cold. The quad fell to 1.292 V (up to 80.65 µs of the ramp).
58. The forced-zero start asserted the hold too late. The weak pull-up needed about 0.5 µs to raise
    HOLD, and the Y pair reached 2.10 V with its tails off. Fix: a 1 pF capacitor from VDD to HOLD,
    which brought the Y pair to 1.565 V. The quad then reached 1.872 V, because the bleeds act
    before VD's pass-gate pull-down (PD) rises; note 70 mends that.
59. The supply-level term first kept the hold on at the operating point. A 20/1 µm series gate on a
    5/19 tap pushed the detector unit out of saturation, and supply current rose from 2.71 to 3.64
    mA. An earlier version through a CMOS inverter stalled the DC walk in gmin stepping. Fix: no
    inverter, and a 40/0.5 µm series gate on a 6/19 tap, which gives the live state at 2.723 mA. The
    switches were later driven through two inverters after all (note 74).
60. The first PTAT sink in tq_bias (16 sink units on a 2-unit feed, R_P 17.5 Ru) held K at 3.999 /
    4.013 / 3.990 /V. However, loop_bias at fast_hot stayed in dynamic gmin stepping for 850 s and
    was stopped; the same deck without the sink ran in 142 s (71.5°). The start-up bench at tt also
    lost its time step at 47 µs of the 100 µs ramp, in the next stage's X pair; without the sink it
    ran. Cause: at low bias a Widlar cell's current tends to its area ratio times the feed. Here
    that is 8 × I_B/2 = 4 I_B, against the NBX leg's 19/16 I_B. So below about 6 % of I_B the sink
    saturates and takes all of NBX, and both the operating-point search and the ramp pass through
    that state. Fix: the sink at twice the feed's area (8 feed units, 16 sink units), a 20/16 NBX
    leg and R_P = 6 Ru (VT ln 4 at I_B/4). The sink then stays below I_B at any bias level and NBX
    keeps at least I_B/4. loop_bias at fast_hot then ran in 179 s (71.4°).
61. With the 2:1 cell the start-up bench at tt stalled in its first operating point: over 6 min in
    gmin stepping, then stopped. A .nodeset on QB and qe inside tq_bias mended tt. But it stalled
    the third operating point at slow_cold (VDD = 0), which was stopped after 10 min. Cause: the
    self-heating thermal nodes of the new npn13G2, which stall at zero current. Fix: selft = 0 on Q1
    and Q2, which dissipate under 3 µW each (under 0.03 K), and no .nodeset. The operating points
    then converge as they did before the sink (start-up 153 s at tt, 162 s at slow_cold).
62. The start-up bench lost its time step ('timestep too small') in the next stage's X pair
    (xenv.xnext.xgm) in four of seven runs with the sink. This happened at tt at 47 µs, at tt with
    3.6 V at 44 µs, and at slow_cold at 6.5 µs of the 1 µs ramp. It did not happen in either run
    without the sink (tt, tt with 3.6 V). Cause: in a supply ramp the Widlar feed reaches QB (0.75
    V) before the NBX diode (0.9 V) conducts. Q2 then saturates (forward VBC 0.61–0.70 V), holds the
    next stage's NBX low, then lets it go. Fix: R_F (32 Ru, 0.4 V) between the feed's cascode and
    QB, so that the feed needs more supply than the NBX diode. Three of three runs then ran through
    (tt, slow_cold, tt with 3.6 V). Q2 still reaches a forward VBC of 0.52–0.59 V in the fast ramps
    (printed, not judged).
63. The model's VT factors (nx = 0.80 and ny = 0.77 at slow_cold, 1.00 at fast_hot) were traced. The
    X record re-run with ideal tail sinks gave nx = 1.015 / 1.026 / 1.040 at slow_cold / tt /
    fast_hot. That is the junction's emission coefficient: a VBE-difference fit gives n = 1.011 /
    1.023 / 1.037, and the kit's nf(T) is 1.008 / 1.018 / 1.030. Self-heating off moved nx by under
    0.01. Series resistance (4–6 Ω a side) is linear and sits in rx. The split tails' output
    conductance pulls the factor below 1 (9.8 µA/V at 0.39 V VDS and 2.3 µA/V at 0.96 V, at
    slow_cold). Fix: the pair equations use n·VT with the kit's nf and tnf, not fitted, and fit the
    tails' compression tx and ty. With ideal tails the fitted tx is zero within 0.001 /V² at every
    corner. model_dc reads 1.81 / 2.06 / 1.81 mV.
64. Stale first guesses after tq_core brought out YCA and YCB, in the other benches (as note 56
    found for the start-up bench). The fixtures' nodesets still named `v(xdut.xtop.xcore.yca)` and
    `v(xdut.xtop.xcore.ycb)`, and ngspice ignored them with a warning. Without them a mismatch
    sample's operating point failed gmin and source stepping and fell back to a transient one: 358
    CPU-s for one offset sample at tt. Fix: the names are retyped to `v(xdut.xtop.yca)` and
    `v(xdut.xtop.ycb)` in both fixtures. Two samples then took 9.3 and 12.1 CPU-s and read 1.89 and
    30.26 mV.
65. The converter fault on a long bench. The product bench takes 302 CPU-s at tt. With the patch,
    the whole-circuit offset bench's operating point stayed in gmin stepping for over 13 CPU-minutes
    at slow_cold. Fix: row conv_offset on the VMID bench, abs(OUT − VMID) of tq_conv with equal
    currents in matched RL strings, at most 2 mV. That is the systematic room left by the 16 mV
    sigma offset budget. It reads 0.79 / 0.67 / 1.01 mV unpatched and 46.6 / 46.7 / 59.9 mV patched,
    under a CPU-second a corner.
66. Supply rejection at full scale, `.ac` against transient. At fast_hot with X = Y = +0.5 V the
    `.ac` reads 52.02 dB and a transient 57.26 dB (57.27 dB at 1 mV). They part only in OP − ON:
    −59.66 dB by `.ac` against −68.15 dB by transient, and −68.9 dB as a DC slope. Cause: ngspice's
    `.ac` linearises npn13G2 self-heating wrongly. One unit reads 1.060 by `.ac` against 0.624 as a
    DC slope and 0.624 by transient with selft=1, and 0.820 by all three with selft=0. The quad's
    halves heat unequally at full scale. The psr row still judges the `.ac` figure.
67. The transient bench's first runs lost their `.ac` figures. In ngspice-45, `ac lin 1` and `ac lin
    2` give a single point, so `v(out)[0]` fails with 'indexing a scalar'. Fix: `ac lin 10 100k
    1meg`, as in the psr bench.
68. The start-up bench's DC walk at tt with 3.6 V stops ('timestep too small' in the next stage's X
    pair) once the Y-collector guesses are active. With the stale guesses it ran through. CI does
    not run that combination, and slow_cold at 3.6 V runs in 175.6 CPU-s. Not mended.
69. `signoff run signoff/tutquad.toml --only faults` first runs every row unpatched, so it is no
    short way to see one fault's catch. A fault's effect is seen by `signoff sim` of its row's bench
    on a patched copy under build/.
70. Forced-zero start, quad VCE 1.87 V at 15 ns. Cause: in a 10 ns step the pass gate follows VDD
    through Cgs while CC holds it to the low VD, so the pass device conducted little and VD stalled
    near 2.6 V. The gate pull-down only acted after 30 ns. Fix: 1 pF from PGV to VSS. It sets VSG
    near 1 V during the step, so VD reaches 3.3 V within it.
71. Forced-zero start, Y-pair VCE 1.57 V at 0.6 µs. Cause: the pull-down's release tap on the VDD/2
    string lagged the step by 0.3 µs under the string's own 4.5 pF to the substrate. PGV went to 0 V
    and VD to VDD, and the amplifier (25 µA into 5 pF) took 0.5 µs to recover while the Y tails came
    on. Fix: compensate the VDD/2 string (5.3 pF over 4.0 pF) and release the pull-down from a
    compensated high-ohmic tap TH.
72. Forced-zero start, VD pulled down to 2.6 V by its own amplifier (quad 1.42–1.52 V). Cause: CFF
    lifted FBN to 2.8 V, a volt over its level, while HALF lagged. Fix: 6.8 pF from FBN to VSS, so
    FBN lands at 0.54·VD. The VD loop keeps 71–73°.
73. Forced-zero start, the VBE-multiplier npn13G2 in tq_vd at 1.94 V of reverse VBE, then 1.5 V of
    VCE. Cause: QB sits on the R2/R1 string, whose capacitance to the substrate holds it back while
    CFF lifts the emitter. Fix: 3 pF across R2.
74. HOLD rests at 0.25 V once released, and the OP and ON switches leak 27 and 31 nA at fast_hot (5
    µV across RL before mismatch). Cause: the detector is a single current comparator, whose low
    level is its triode stack. Fix: two inverters drive SWITCH to VSS (about 0.2 nA a switch at 105
    °C). The second inverter releases through a 0.3 µA NBY copy.
75. Start-up bench, tt 3.3 V: ngspice lost its time step at 8.84 µs of the 1 µs ramp in the next
    stage's X pair, at the first inverter's edge. Cause: that X pair sits far out of its window
    while the hold is asserted, so any nanosecond edge drives the time step into trouble. Slowing
    the inverter (w=0.5u l=20u, or 2 pF on HOLDB) stalled the slow_cold DC walk. Fix: gear
    integration for the 1 µs ramp (bench setting).
76. Start-up bench, fast_hot: every start failed before it began, in the next stage's X pair. Cause:
    VDD kept its DC value at the supply level, so ngspice solved the live state at full scale before
    each start. Fix: the bench sets VDD's DC value to 0 V after the walk. Run at fast_hot
    afterwards, the unpowered operating point itself failed (note 77).
77. The pre-load hold was not adopted. Joined with the PTAT sink in tq_bias, the start-up bench's DC
    walk at slow_cold fell into gmin stepping at every point and was stopped after 12 CPU-minutes,
    the unpowered operating point at fast_hot failed (a singular matrix in an npn13G2 of the next
    stage's bias, then 'timestep too small' in its X pair), and loop_bias at tt stalled in gmin
    stepping. Without the sink the hold met the rows at tt (1.191 V, and 1.352 V at 3.6 V) and at
    −40 °C with 3.6 V (1.363 V), but the bench found no value at fast_hot (the same unpowered
    operating point) or at slow_cold with 3.3 V ('timestep too small' at 41.6 µs in the next stage's
    X pair). Both failures sit in the bench's state, not in a row: the fixture's next-stage X pair
    is driven far out of its window while OUT is near 0 V, and each start solves an operating point
    with the inputs present and VDD at 0 V. The circuit stands as before the hold (revert b55dd6b),
    the rows stay pending with attempts 4 to 9, and the scale factor's sink stays. Not mended.
78. With the PTAT sink in tq_bias, the chain bench's first operating point sat in dynamic gmin
    stepping for over 12 CPU-minutes at slow_cold and at fast_hot, and the grid walk at 105 °C with
    3.3 V ran over 17 CPU-minutes against under 3 before, after its operating point had passed a
    singular matrix in an npn13G2 of the next stage's PTAT cell (CI run on 108d2f4, stopped). Cause:
    the new cell's nodes (QB, its emitter node and the feed) had no start level, and the search
    passed through the cell's zero-current state. Fix: start levels from the tt operating point of
    tq_bias (QB 0.70 V, emitter node 0.037 V, feed 1.10 V) for the DUT's and the next stage's cell
    in benches/fixture.spice and for the second cell's in benches/chain_fixture.spice. With them in
    benches/chain_fixture.spice alone, the chain bench ran in 126 CPU-s at slow_cold and 265 CPU-s
    at fast_hot, chain_error 2.63 and 9.51 mV (`signoff sim ... chain --corner slow_cold,fast_hot`).
    They did not shorten the grid walk at 105 °C with 3.3 V, the loop_conv bench at slow_cold or the
    start-up bench at −40 °C with 3.6 V, each over 10 CPU-minutes in the CI run on 5f112e3. Not
    mended.
79. CI over its time and a bench without a value: in the CI run on a9402f7 the ngspice CPU time was
    11227 s against 9000, the grid walk at 105 °C with 3.3 V took 1859 CPU-s, the chain bench 850
    CPU-s at tt, and loop_conv at slow_cold never finished (its first operating point sat in
    dynamic gmin stepping, with NaN in an npn13G2 thermal node, for over 40 CPU-minutes), so the
    row pm_converter had no value there. Cause, found by cutting the circuit down (decks run by
    hand, outside the repository): plain Newton never converges on any whole-circuit deck, at any
    corner, even started from every node's exact solution, so every operating point pays about
    1300 iterations of gmin stepping at ~22 ms each with the Sparse solver, and at slow_cold that
    search stalled. Three things each stop it. (a) An npn13G2 whose base-emitter junction sits at
    zero or in reverse does not converge by plain Newton even alone between two ideal sources
    (about 245 iterations of gmin stepping; 8 to 9 iterations forward-biased, self-heating on or
    off): the kit's VBIC card in ngspice, and the four power-up clamps of tq_core sit there, in
    reverse by a quad VBE; without them the core, X pair and tails converge in 13 iterations at
    X = Y = 0. (b) tq_bias and tq_vd converge only from start levels on their PMOS cascode nodes and
    tq_amp's inner nodes, which the fixtures do not give (tq_bias alone: 0.03 s with them, gmin
    stepping without). (c) At full-scale X the off side of the X pair leaves its cascode's source
    held by femtoamperes (the pair with its emitter string, MOS tails and cascodes fails; without
    the cascodes or the string it converges in 11 iterations). Fix, in the benches: the KLU solver,
    which takes a third to a tenth of Sparse's time over the same gmin stepping. KLU was kept out
    after it lost 3 to 6 of 30 mismatch samples (note 73), and it still does (3 of 30 offset
    samples at tt with no operating point, and 5 of 30 with gmin = 100 pS beside it, tried on
    cc72646), so the mismatch benches (offset, feedthrough) stay on
    Sparse and the others take `.option klu`, as ybw already did. With KLU (`signoff sim ... BENCH
    --corner tt,slow_cold,fast_hot` on d44ef2d, extracted tq_xgm and tq_core, schematic rest)
    loop_conv ran at slow_cold in 132 CPU-s (pm 73.03°), the grid walk at 105 °C with 3.3 V in 70
    CPU-s and the chain bench at tt in 86 CPU-s; where the Sparse runs of the CI run on 5f112e3
    gave a figure, KLU gave the same to the digits printed (pm_bias 72.67 / 73.55 / 71.41°, K
    3.9985 / 4.0043 / 3.9897 /V, chain_error 5.79 / 2.63 / 9.51 mV). KLU is not robust either: one
    more reverse-biased unit (the clamp first tried for note 80) cost the operating points of psr
    and power at tt and of the grid at fast_hot in the CI run on 19fe1e8; with gmin = 100 pS, as
    the scale, headroom and start-up benches already had, those three converged (psr 55.60 dB,
    power 7.8226 mW, grid error 4.197 mV at fast_hot against 4.333 mV without clamp and gmin; decks
    of that CI run rerun by hand), so those benches take it too. Not mended at the root:
    the core's clamps as a kit diode or a MOS device, and start levels for (b), would let plain
    Newton converge; the clamps are drawn in the core, so that is a layout change.
80. Reverse VBE of tq_vd's VBE multiplier in the forced-zero start: 1.938 / 1.826 / 2.265 V at tt /
    slow_cold / fast_hot against the 1.0 V rule, once the start-up bench's rows read that start too
    (`signoff sim ... startup --corner tt,slow_cold,fast_hot` on d44ef2d with the forced-zero
    record added to the report). Before, the rows read the two ramps only, and the forced-zero start
    was judged for settling alone. Cause: in a 10 ns supply step CFF (8 pF) lifts FBN with VS at
    once, while QB follows through R1 and R2 (72 kOhm with their substrate capacitance), so Q1's
    emitter stands above its base. Fix: a diode-connected npn13G2 unit from FBN to QB, which
    conducts once FBN passes QB by about 0.7 V and otherwise sits in reverse at Q1's VBE with no
    current (the hold of attempt 8 had used a 3 pF capacitor from TM to QB, which moves a zero near
    the VD loop's crossover). Reverse VBE with it: 0.803 / 0.870 / 0.723 V, 0.874 V at -40 C with
    3.6 V; pm_bias unchanged (71.41 deg at fast_hot; same runs on the tree of 34d1616). Tried
    instead, each with `signoff sim ... startup,loop_bias,psr,power,grid` at the three corners: a
    3 pF capacitor from TM to QB (the hold's fix of attempt 8) left 1.34 to 1.67 V of reverse VBE;
    1 pF from FBN to QB held it to 0.82 to 0.94 V (0.06 V of margin at tt with 3.6 V) and raised
    pm_bias to 72.13 deg, but the start-up bench lost its time step at fast_hot. The clamp unit
    stays; it is one more reverse-biased npn13G2 of note 79's kind (a).
81. The supply dip as a transient of its own, started from the live state at full supply and full
    scale: its operating point failed at tt with 3.3 V, with Sparse and with KLU ('timestep too
    small' in an npn13G2 of the next stage's X pair; `signoff sim ... startup --corner tt` on
    d44ef2d). Cause: a cold operating point at X = +0.5 V, Y = −0.5 V, the kind note 73 (c) keeps
    the benches away from. Fix: the dip follows the forced-zero start in the same transient (from
    40 µs), whose operating point is the unpowered one, and the post script reads the two parts of
    that record apart (benches/post/startup.py).
82. The model bench's Y-path record at fast_hot did not finish: its first operating point sat in
    dynamic gmin stepping on Sparse for over 25 CPU-minutes (`.ci/run` on 7ce8e2a), where the same
    deck with the tq_core extraction of 6efaa9d, which differs only in a few wire capacitances of
    the YEA lead, took 34 s. Cause: note 79's; every operating point pays gmin stepping, and the
    path Sparse takes through it moved with that small change of the netlist (not traced further).
    Fix: three block records of the model bench (benches/model/xgm.sp, core.sp, conv.sp) take
    KLU, as every other bench without mismatch samples. The Y-path record with KLU ran in 6 s at
    fast_hot but its operating point went to NaN at slow_cold ('timestep too small' in tq_bias's
    xq1_01; `.ci/run` on f9b31fd), as it also did at tt with KLU and gmin = 100 pS; it stays on
    Sparse with gmin = 100 pS, which finished at all three corners in 6 to 33 s (the extracted
    decks of that run, by hand). model_dc read 2.076 / 2.017 mV at tt / fast_hot in that run, as
    before.
