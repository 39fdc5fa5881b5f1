* tq_bias: bias generator of tutquad. Hand-written.
*   I_B = VREF/R_B, R_B = 48 Ru (Ru = rsil w=1u l=70u, ~490 Ohm at tt): ~51 uA at tt.
*   A tq_amp V-I loop holds the tap of the string at VREF; an NMOS follower inside the loop drives
*   the string top, VDIV = (60/48)*VREF = 1.5 V. The follower's drain current, exactly I_B, enters
*   a cascoded PMOS reference diode; cascoded copies feed the unit diodes NBX and NBY (the tails in
*   tq_tails copy them), the NB diode (25 uA, the op-amp sinks copy it) and, uncascoded, the VCX
*   replica (the X-pair cascode gate level).
*   Why a follower and not the amp on a PMOS gate: with the amp on the mirror gates the loop has
*   two high-impedance poles (all mirror gates; the string top, 29 kOhm) and needs ~50 pF on the
*   gates for 55 deg at tt (scratch run, build/h3/tian). Here the string is driven from a source
*   (low impedance), the only high-impedance node is the amp output, and 5 pF there gives 78-80 deg
*   (benches/blocks/bias_loop.sp, three corners and both crossings).
*   The mirror gate PG is a diode node that rides on VDD, so VDD ripple does not reach the copies.
*   Start-up (R7): a weak pull-up sets SU high while NB is dead; SU turns on an NMOS from VDD into
*   the follower gate VIG, so the follower conducts and the mirrors, NB and the amp come up. Once
*   NB carries current its copy pulls SU to VSS and the start device sits at VGS = -VIG ~ -2.5 V:
*   off (leakage < 1% of I_B). (A first cut that injected into NB instead rested, after a 1 us
*   ramp, with NB at 0.66 V, the amp starved and VIA low: I_B ~ 0.)
* Ports: VREF VDIV NBX NBY NB VCX VDD VSS VIA VIG
*   VIA (V-I amp output) and VIG (follower gate) are the V-I loop's break point, brought out so
*   the loop can be opened for Tian's loop-gain method; tutquad.spice joins them.
* Needs tq_amp (ip/tq_amp.spice).
.subckt tq_bias VREF VDIV NBX NBY NB VCX VDD VSS VIA VIG

* ---- V-I loop -------------------------------------------------------------------------------
* error amp: tap above VREF -> VIA falls -> less follower current (negative feedback)
xamp VREF TAP VIA NB VDD VSS tq_amp
* dominant pole of the V-I loop at the follower gate (amp Rout ~5 MOhm): crossover
* ~ gm1*0.72/(2 pi 5 pF) ~ 3 MHz; to VSS, so the follower gate is held to the (ground-referenced)
* string at high frequency
xcvi VIG VSS cap_cmim w=58u l=58u
* follower: I_B at J = 1.3 uA/um, L = 1 um: vdsat = 0.17/0.15/0.20 V tt/slow_cold/fast_hot
* (tables nmos_*.csv); its VDS = VPC - 1.5 V is 0.46/0.35/0.89 V (bias_dc)
xmf PC VIG VDIV VSS sg13_hv_nmos w=40u l=1u ng=4
* R_B string: VDIV -> 12 Ru -> TAP -> 48 Ru -> VSS, one Ru unit per instance (ratio-critical)
xrd01 VDIV d01 VSS rsil w=1u l=70u
xrd02 d01 d02 VSS rsil w=1u l=70u
xrd03 d02 d03 VSS rsil w=1u l=70u
xrd04 d03 d04 VSS rsil w=1u l=70u
xrd05 d04 d05 VSS rsil w=1u l=70u
xrd06 d05 d06 VSS rsil w=1u l=70u
xrd07 d06 d07 VSS rsil w=1u l=70u
xrd08 d07 d08 VSS rsil w=1u l=70u
xrd09 d08 d09 VSS rsil w=1u l=70u
xrd10 d09 d10 VSS rsil w=1u l=70u
xrd11 d10 d11 VSS rsil w=1u l=70u
xrd12 d11 TAP VSS rsil w=1u l=70u
xrb01 TAP b01 VSS rsil w=1u l=70u
xrb02 b01 b02 VSS rsil w=1u l=70u
xrb03 b02 b03 VSS rsil w=1u l=70u
xrb04 b03 b04 VSS rsil w=1u l=70u
xrb05 b04 b05 VSS rsil w=1u l=70u
xrb06 b05 b06 VSS rsil w=1u l=70u
xrb07 b06 b07 VSS rsil w=1u l=70u
xrb08 b07 b08 VSS rsil w=1u l=70u
xrb09 b08 b09 VSS rsil w=1u l=70u
xrb10 b09 b10 VSS rsil w=1u l=70u
xrb11 b10 b11 VSS rsil w=1u l=70u
xrb12 b11 b12 VSS rsil w=1u l=70u
xrb13 b12 b13 VSS rsil w=1u l=70u
xrb14 b13 b14 VSS rsil w=1u l=70u
xrb15 b14 b15 VSS rsil w=1u l=70u
xrb16 b15 b16 VSS rsil w=1u l=70u
xrb17 b16 b17 VSS rsil w=1u l=70u
xrb18 b17 b18 VSS rsil w=1u l=70u
xrb19 b18 b19 VSS rsil w=1u l=70u
xrb20 b19 b20 VSS rsil w=1u l=70u
xrb21 b20 b21 VSS rsil w=1u l=70u
xrb22 b21 b22 VSS rsil w=1u l=70u
xrb23 b22 b23 VSS rsil w=1u l=70u
xrb24 b23 b24 VSS rsil w=1u l=70u
xrb25 b24 b25 VSS rsil w=1u l=70u
xrb26 b25 b26 VSS rsil w=1u l=70u
xrb27 b26 b27 VSS rsil w=1u l=70u
xrb28 b27 b28 VSS rsil w=1u l=70u
xrb29 b28 b29 VSS rsil w=1u l=70u
xrb30 b29 b30 VSS rsil w=1u l=70u
xrb31 b30 b31 VSS rsil w=1u l=70u
xrb32 b31 b32 VSS rsil w=1u l=70u
xrb33 b32 b33 VSS rsil w=1u l=70u
xrb34 b33 b34 VSS rsil w=1u l=70u
xrb35 b34 b35 VSS rsil w=1u l=70u
xrb36 b35 b36 VSS rsil w=1u l=70u
xrb37 b36 b37 VSS rsil w=1u l=70u
xrb38 b37 b38 VSS rsil w=1u l=70u
xrb39 b38 b39 VSS rsil w=1u l=70u
xrb40 b39 b40 VSS rsil w=1u l=70u
xrb41 b40 b41 VSS rsil w=1u l=70u
xrb42 b41 b42 VSS rsil w=1u l=70u
xrb43 b42 b43 VSS rsil w=1u l=70u
xrb44 b43 b44 VSS rsil w=1u l=70u
xrb45 b44 b45 VSS rsil w=1u l=70u
xrb46 b45 b46 VSS rsil w=1u l=70u
xrb47 b46 b47 VSS rsil w=1u l=70u
xrb48 b47 VSS VSS rsil w=1u l=70u

* ---- cascoded PMOS mirror (unit = I_B) ------------------------------------------------------
* main unit: J = 0.64 uA/um, L = 2 um: VSG = 0.94/1.04/0.83 V, gm/ID = 6.3/7.1/5.5 /V,
*   vdsat = 0.22/0.20/0.26 V, gm/gds = 1080 (tables pmos_*.csv); 160 um2 for matching
* cascode: w=20u l=0.5u (J = 2.6 uA/um): VSG = 0.89/1.00/0.77 V, vdsat = 0.22/0.20/0.25 V,
*   gm/gds = 180 (x ro of the main: > 500 MOhm). Small W on purpose: the cascode gate line PC
*   rides on VDD, and every fF from PC (or PG) to a ground-referenced node draws a VDD-ripple
*   current through the reference diode, which all copies repeat (IX ripple at 100 kHz: 0.39 %/V
*   with w=80u l=1u cascodes, a resistor RPC over the substrate and the PG wire to VSS; 0.13 %/V
*   now; budget 0.2 %/V)
* reference leg: diode over main + cascode; RPC (16 Ru length, I_B*RPC = 0.4 V, VREF-referred)
*   puts the cascode gates 0.4 V under PG, so every main device sits at
*   VSD = VSG_main - VSG_cas + 0.4 V = 0.32/0.31/0.33 V (sim.), the same in every leg (matched VDS)
* RPC is drawn over an n-well tied to VDD (its body terminal on VDD): its ~0.16 pF of parasitic
*   capacitance then rides with PC/PG instead of loading them to ground
xmr sr PG VDD VDD sg13_hv_pmos w=80u l=2u ng=8
xcr PG PC sr VDD sg13_hv_pmos w=20u l=0.5u ng=2
xrpc PG PC VDD rsil w=1u l=1120u
* NBX leg: unit diode (tq_tails' X tails are 4 copies a side)
xmx sx PG VDD VDD sg13_hv_pmos w=80u l=2u ng=8
xcx NBX PC sx VDD sg13_hv_pmos w=20u l=0.5u ng=2
xnx NBX NBX VSS VSS sg13_hv_nmos w=60u l=8u ng=8
* NBY leg: unit diode (Y tails are 10 copies a side)
xmy sy PG VDD VDD sg13_hv_pmos w=80u l=2u ng=8
xcy NBY PC sy VDD sg13_hv_pmos w=20u l=0.5u ng=2
xny NBY NBY VSS VSS sg13_hv_nmos w=60u l=8u ng=8
* NB leg: half unit (same finger, half the fingers) -> I_B/2 = 25 uA into the NB unit diode
xmb sb PG VDD VDD sg13_hv_pmos w=40u l=2u ng=4
xcb NB PC sb VDD sg13_hv_pmos w=10u l=0.5u ng=1
xnb NB NB VSS VSS sg13_hv_nmos w=10u l=2u ng=2
* VCX leg: uncascoded (VCX = 2.82 V at tt, bias_dc bench; about 130 mV below the 2.96/3.04/2.89 V
* of the former 70 Ru drop, which left 0.26 V at slow_cold: no room for a cascode;
* its copy error only moves VCX by mV); the replica of the X-pair
* cascodes (w=20u l=1u ng=2 at I_B, bulk at VSS like them) with its source on a 65 Ru drop:
* 65/48*VREF = 1.625 V, six segments of 10 Ru and one of 5 Ru (5*70 um + 5 um for the 8 heads a
* single piece leaves out; not ratio-critical: a bias level). 1.625 V centres the X input's
* common-mode window on 1.5 V: at 1.70 V it spanned 1.459-1.689 V at -40 C, 3.6 V, its low end
* set by the X pair's VCE (doc/window.md, doc/design-notes.md)
xmv VCX PG VDD VDD sg13_hv_pmos w=80u l=2u ng=8
xnv VCX VCX xs VSS sg13_hv_nmos w=20u l=1u ng=2
xrv1 xs v1 VSS rsil w=1u l=710u
xrv2 v1 v2 VSS rsil w=1u l=710u
xrv3 v2 v3 VSS rsil w=1u l=710u
xrv4 v3 v4 VSS rsil w=1u l=710u
xrv5 v4 v5 VSS rsil w=1u l=710u
xrv6 v5 v6 VSS rsil w=1u l=710u
xrv7 v6 VSS VSS rsil w=1u l=355u

* ---- start-up -------------------------------------------------------------------------------
* weak pull-up on SU: two PMOS w=0.5u l=10u in series, gate at VSS (~1-2 uA: the leg's only
* static current once running)
xpu1 su1 VSS VDD VDD sg13_hv_pmos w=0.5u l=10u
xpu2 SU VSS su1 VDD sg13_hv_pmos w=0.5u l=10u
* detector: NB unit copy; once NB carries current it sinks up to 25 uA and pulls SU to VSS
xsd SU NB VSS VSS sg13_hv_nmos w=10u l=2u ng=2
* start device: VDD -> VIG (follower gate) while SU is high: the follower conducts, I_B flows
* and NB comes up whatever the amp does. Once running, SU ~ 0 and VIG ~ 2.5 V: VGS = -2.5 V (off)
xss VDD SU VIG VSS sg13_hv_nmos w=1u l=2u

* ---- wire loads (schematic estimates) on the nets that leave the block ----------------------
xwx NBX VSS cparasitic c=50f
xwy NBY VSS cparasitic c=50f
xwb NB VSS cparasitic c=50f
xwv VCX VSS cparasitic c=50f
xwd VDIV VSS cparasitic c=30f
* PG runs over the mirror's n-well (VDD): its wire load is to VDD
xwg PG VDD cparasitic c=30f
.ends tq_bias
