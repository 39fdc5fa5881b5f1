.subckt tq_bias VREF VDIV NBX NBY NB VCX VDD VSS VIA VIG

* V-I loop
* error amp, tap above VREF lowers VIA
xamp VREF TAP VIA NB VDD VSS tq_amp

* dominant pole of the loop, crossover ~3 MHz
* The capacitor goes to VSS so that the follower gate is held to the ground-referenced string at
* high frequency.
xcvi VIG VSS cap_cmim w=58u l=58u

* follower: 1.3 uA/um at L = 1 um, vdsat 0.15-0.20 V against a VDS of 0.35 V or more
xmf PC VIG VDIV VSS sg13_hv_nmos w=40u l=1u ng=4

* R_B string, 12 + 48 unit Ru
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

* cascoded PMOS mirror
* main unit: 0.64 uA/um at L = 2 um, gm/gds 1080; 160 um2 for matching
* Cascodes are kept small (w=20u l=0.5u) because every fF from PC or PG to a ground-referenced
* node draws a VDD-ripple current that all copies repeat (0.39 %/V of IX at 100 kHz with w=80u l=1u).

* reference leg
* RPC (16 Ru, 0.4 V) puts the cascode gates under PG so that every main device sits at the same
* VSD of about 0.32 V. RPC is drawn over an n-well tied to VDD, so its parasitic capacitance rides
* with PC and PG instead of loading them to ground.
xmr sr PG VDD VDD sg13_hv_pmos w=80u l=2u ng=8
xcr PG PC sr VDD sg13_hv_pmos w=20u l=0.5u ng=2
xrpc PG PC VDD rsil w=1u l=1120u

* NBX leg, 20/16 unit into a unit diode
* The PTAT sink below takes the extra 4/16 back at 27 C, so IX = 8 I_B there.
xmx sx PG VDD VDD sg13_hv_pmos w=80u l=2u ng=8
xmxe sx PG VDD VDD sg13_hv_pmos w=20u l=2u ng=2
xcx NBX PC sx VDD sg13_hv_pmos w=20u l=0.5u ng=2
xnx NBX NBX VSS VSS sg13_hv_nmos w=60u l=8u ng=8

* PTAT sink on NBX
* IX must fall with temperature as the pairs' 4VT*m loss rises, or K drifts 7 % over the range. The
* Widlar cell is fed from the mirror, and its current over I_B depends on VT alone because R_P and
* R_B are both rsil. The sink has twice the feed's area, which holds its current below I_B at any
* bias level, so NBX keeps at least I_B / 4 (with 16:2 the sink could take all of NBX below 6 % of
* I_B, and the operating point stalled there).
* Self-heating is off in Q1 and Q2, which dissipate under 3 uW each (under 0.03 K), because their
* thermal nodes stalled the operating point from zero current.
* feed, half unit (25 uA), through R_F into 8 units
xmp sp PG VDD VDD sg13_hv_pmos w=40u l=2u ng=4
xcp qf PC sp VDD sg13_hv_pmos w=10u l=0.5u ng=1
* R_F (32 Ru, 0.4 V) makes the feed need more supply than the NBX diode, so that QB lags NBX in a
* slow supply ramp. Without it the start-up bench lost its time step in the next stage's X pair.
xrf01 qf f01 VSS rsil w=1u l=70u
xrf02 f01 f02 VSS rsil w=1u l=70u
xrf03 f02 f03 VSS rsil w=1u l=70u
xrf04 f03 f04 VSS rsil w=1u l=70u
xrf05 f04 f05 VSS rsil w=1u l=70u
xrf06 f05 f06 VSS rsil w=1u l=70u
xrf07 f06 f07 VSS rsil w=1u l=70u
xrf08 f07 f08 VSS rsil w=1u l=70u
xrf09 f08 f09 VSS rsil w=1u l=70u
xrf10 f09 f10 VSS rsil w=1u l=70u
xrf11 f10 f11 VSS rsil w=1u l=70u
xrf12 f11 f12 VSS rsil w=1u l=70u
xrf13 f12 f13 VSS rsil w=1u l=70u
xrf14 f13 f14 VSS rsil w=1u l=70u
xrf15 f14 f15 VSS rsil w=1u l=70u
xrf16 f15 f16 VSS rsil w=1u l=70u
xrf17 f16 f17 VSS rsil w=1u l=70u
xrf18 f17 f18 VSS rsil w=1u l=70u
xrf19 f18 f19 VSS rsil w=1u l=70u
xrf20 f19 f20 VSS rsil w=1u l=70u
xrf21 f20 f21 VSS rsil w=1u l=70u
xrf22 f21 f22 VSS rsil w=1u l=70u
xrf23 f22 f23 VSS rsil w=1u l=70u
xrf24 f23 f24 VSS rsil w=1u l=70u
xrf25 f24 f25 VSS rsil w=1u l=70u
xrf26 f25 f26 VSS rsil w=1u l=70u
xrf27 f26 f27 VSS rsil w=1u l=70u
xrf28 f27 f28 VSS rsil w=1u l=70u
xrf29 f28 f29 VSS rsil w=1u l=70u
xrf30 f29 f30 VSS rsil w=1u l=70u
xrf31 f30 f31 VSS rsil w=1u l=70u
xrf32 f31 QB VSS rsil w=1u l=70u
xq1_01 QB QB VSS VSS npn13G2 Nx=1 selft=0
xq1_02 QB QB VSS VSS npn13G2 Nx=1 selft=0
xq1_03 QB QB VSS VSS npn13G2 Nx=1 selft=0
xq1_04 QB QB VSS VSS npn13G2 Nx=1 selft=0
xq1_05 QB QB VSS VSS npn13G2 Nx=1 selft=0
xq1_06 QB QB VSS VSS npn13G2 Nx=1 selft=0
xq1_07 QB QB VSS VSS npn13G2 Nx=1 selft=0
xq1_08 QB QB VSS VSS npn13G2 Nx=1 selft=0
* sink, 16 units at a quarter of the feed's density; collector on NBX, VBC -0.28 V
xq2_01 NBX QB qe VSS npn13G2 Nx=1 selft=0
xq2_02 NBX QB qe VSS npn13G2 Nx=1 selft=0
xq2_03 NBX QB qe VSS npn13G2 Nx=1 selft=0
xq2_04 NBX QB qe VSS npn13G2 Nx=1 selft=0
xq2_05 NBX QB qe VSS npn13G2 Nx=1 selft=0
xq2_06 NBX QB qe VSS npn13G2 Nx=1 selft=0
xq2_07 NBX QB qe VSS npn13G2 Nx=1 selft=0
xq2_08 NBX QB qe VSS npn13G2 Nx=1 selft=0
xq2_09 NBX QB qe VSS npn13G2 Nx=1 selft=0
xq2_10 NBX QB qe VSS npn13G2 Nx=1 selft=0
xq2_11 NBX QB qe VSS npn13G2 Nx=1 selft=0
xq2_12 NBX QB qe VSS npn13G2 Nx=1 selft=0
xq2_13 NBX QB qe VSS npn13G2 Nx=1 selft=0
xq2_14 NBX QB qe VSS npn13G2 Nx=1 selft=0
xq2_15 NBX QB qe VSS npn13G2 Nx=1 selft=0
xq2_16 NBX QB qe VSS npn13G2 Nx=1 selft=0
* R_P, 6 Ru: VT ln 4 (36 mV at 27 C) at I_B / 4
xrp1 qe p1 VSS rsil w=1u l=70u
xrp2 p1 p2 VSS rsil w=1u l=70u
xrp3 p2 p3 VSS rsil w=1u l=70u
xrp4 p3 p4 VSS rsil w=1u l=70u
xrp5 p4 p5 VSS rsil w=1u l=70u
xrp6 p5 VSS VSS rsil w=1u l=70u

* NBY leg, unit diode
xmy sy PG VDD VDD sg13_hv_pmos w=80u l=2u ng=8
xcy NBY PC sy VDD sg13_hv_pmos w=20u l=0.5u ng=2
xny NBY NBY VSS VSS sg13_hv_nmos w=60u l=8u ng=8

* NB leg, half unit (25 uA)
xmb sb PG VDD VDD sg13_hv_pmos w=40u l=2u ng=4
xcb NB PC sb VDD sg13_hv_pmos w=10u l=0.5u ng=1
xnb NB NB VSS VSS sg13_hv_nmos w=10u l=2u ng=2

* VCX replica
* The leg is uncascoded because VCX (2.82 V at tt) leaves no room for a cascode at slow_cold; its copy
* error moves VCX by millivolts only. The source sits on a 65 Ru drop (1.625 V, not ratio-critical),
* which centres the X input's common-mode window on 1.5 V.
xmv VCX PG VDD VDD sg13_hv_pmos w=80u l=2u ng=8
xnv VCX VCX xs VSS sg13_hv_nmos w=20u l=1u ng=2
xrv1 xs v1 VSS rsil w=1u l=710u
xrv2 v1 v2 VSS rsil w=1u l=710u
xrv3 v2 v3 VSS rsil w=1u l=710u
xrv4 v3 v4 VSS rsil w=1u l=710u
xrv5 v4 v5 VSS rsil w=1u l=710u
xrv6 v5 v6 VSS rsil w=1u l=710u
xrv7 v6 VSS VSS rsil w=1u l=355u

* start-up
* weak pull-up, 1-2 uA
xpu1 su1 VSS VDD VDD sg13_hv_pmos w=0.5u l=10u
xpu2 SU VSS su1 VDD sg13_hv_pmos w=0.5u l=10u

* detector, NB unit copy
xsd SU NB VSS VSS sg13_hv_nmos w=10u l=2u ng=2

* start device
* It pulls the follower gate up while NB is dead, so I_B flows whatever the amp does; once running
* it sits at VGS = -2.5 V.
xss VDD SU VIG VSS sg13_hv_nmos w=1u l=2u

* wire loads (schematic estimate)
xwx NBX VSS cparasitic c=50f
xwy NBY VSS cparasitic c=50f
xwb NB VSS cparasitic c=50f
xwv VCX VSS cparasitic c=50f
xwq QB VSS cparasitic c=30f
xwf qf VSS cparasitic c=30f
xwe qe VSS cparasitic c=30f
xwd VDIV VSS cparasitic c=30f
* PG runs over the mirror's n-well, so its load is to VDD
xwg PG VDD cparasitic c=30f
.ends tq_bias
