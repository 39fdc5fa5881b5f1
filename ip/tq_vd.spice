.subckt tq_vd VD VS VMID NB VDD VSS
* VMID is unused because the reference is VDD/2. NB is unused because every current here must flow
* before the bias is up.

* VDD/2 divider, 15 uA at 3.3 V
xrh1 VDD h1 VSS rsil w=1u l=2000u
xrh2 h1 h2 VSS rsil w=1u l=2000u
xrh3 h2 h3 VSS rsil w=1u l=2000u
xrh4 h3 h4 VSS rsil w=1u l=2000u
xrh5 h4 h5 VSS rsil w=1u l=2000u
xrh6 h5 h6 VSS rsil w=1u l=2000u
xrh7 h6 h7 VSS rsil w=1u l=2000u
xrh8 h7 HALF VSS rsil w=1u l=2000u
xrl1 HALF l1 VSS rsil w=1u l=2000u
xrl2 l1 l2 VSS rsil w=1u l=2000u
xrl3 l2 l3 VSS rsil w=1u l=2000u
xrl4 l3 l4 VSS rsil w=1u l=2000u
xrl5 l4 l5 VSS rsil w=1u l=2000u
xrl6 l5 l6 VSS rsil w=1u l=2000u
xrl7 l6 l7 VSS rsil w=1u l=2000u
xrl8 l7 VSS VSS rsil w=1u l=2000u

* divider compensation, 5.3 pF over 4.0 pF
* The string's own 4.5 pF to the substrate held HALF near 0.9 V for 0.1 us after a 10 ns supply
* step, and the amp pulled VD down to 2.6 V after it. The upper capacitor is the larger by about
* the string's share, so HALF lands within 0.15 V of VDD/2 at the step.
xch VDD HALF cap_cmim w=60u l=60u
xcl HALF VSS cap_cmim w=52u l=52u

* sense leg
* RC = 21 Ru and RS = 132 Ru: c = 0.2625 V at 3.3 V; 21 Ru centres the Y input's common-mode window
* The leg is sunk by RS rather than an NB copy, so that FBN sits at its regulated fraction of VD from
* the first instant of a ramp and CFF charges with VD; c then scales with VDD (+24 mV at 3.6 V).
xrc1 VS rc1 VSS rsil w=1u l=840u
xrc2 rc1 TM VSS rsil w=1u l=630u

* VBE multiplier, 1.5 VBE
* R1 = 47 kOhm takes 15.5 uA, leaving the npn13G2 about 10 uA; its VCE stays at 1.1-1.2 V.
xq1 TM QB FBN VSS npn13G2 Nx=1
xr21 TM r21 VSS rsil w=1u l=1120u
xr22 r21 r22 VSS rsil w=1u l=1120u
xr23 r22 QB VSS rsil w=1u l=1120u
xr11 QB r11 VSS rsil w=1u l=1120u
xr12 r11 r12 VSS rsil w=1u l=1120u
xr13 r12 r13 VSS rsil w=1u l=1120u
xr14 r13 r14 VSS rsil w=1u l=1120u
xr15 r14 r15 VSS rsil w=1u l=1120u
xr16 r15 FBN VSS rsil w=1u l=1120u

* speed-up capacitor, 3 pF
* It carries the charge of R2 and R1 to the substrate in a supply step, which otherwise left QB
* 1.9 V under FBN (reverse VBE) and then TM 1.5 V over it.
xcq TM QB cap_cmim w=45u l=45u

* sink RS, 25 uA at 3.3 V
xrs1 FBN rs1 VSS rsil w=1u l=1540u
xrs2 rs1 rs2 VSS rsil w=1u l=1540u
xrs3 rs2 rs3 VSS rsil w=1u l=1540u
xrs4 rs3 rs4 VSS rsil w=1u l=1540u
xrs5 rs4 rs5 VSS rsil w=1u l=1540u
xrs6 rs5 VSS VSS rsil w=1u l=1540u

* feed-forward capacitor, 8 pF
* The sense path (about 16 kOhm into 1.5 pF) made a pole near 5 MHz that left 31-37 deg of
* margin; CFF makes the path capacitive above about 1 MHz.
xcff VS FBN cap_cmim w=73u l=73u

* lower capacitor of the sense divider, 6.8 pF
* With CFF alone a supply step put FBN at 2.8 V, a volt over its level, and the amp turned the pass
* device off until CFF charged through RS. With this capacitor FBN lands at 0.54 VD, where it
* settles, and CFF keeps its lead.
xcfb FBN VSS cap_cmim w=68u l=68u

* amplifier bias, 25 uA at 3.3 V and tt
* A resistor into a diode biases the error amp from VDD alone, so it regulates while NB is still dead.
xrb1 VDD rb1 VSS rsil w=1u l=1940u
xrb2 rb1 rb2 VSS rsil w=1u l=1940u
xrb3 rb2 rb3 VSS rsil w=1u l=1940u
xrb4 rb3 rb4 VSS rsil w=1u l=1940u
xrb5 rb4 rb5 VSS rsil w=1u l=1940u
xrb6 rb5 rb6 VSS rsil w=1u l=1940u
xrb7 rb6 NBV VSS rsil w=1u l=1940u
xnbv NBV NBV VSS VSS sg13_hv_nmos w=10u l=2u ng=2

* error amp, FBN above VDD/2 raises PGV
xamp FBN HALF PGV NBV VDD VSS tq_amp

* gate pull-down while VDD is low
* Under about 2.3 V of VDD the amp has no input range, and the pull-down then holds the pass device
* on so that VD follows VDD. TH at 5/16 of VDD turns it off above that, so it adds no offset.

* tap TH, 5/16 of VDD, 1.9 uA, compensated
* TH has its own high-ohmic string because the tap of the VDD/2 string lagged a 10 ns step by
* 0.3 us, and the pull-down then held VD at VDD while the Y tails came on.
xrt01 VDD t01 VSS rhigh w=0.5u l=40u
xrt02 t01 t02 VSS rhigh w=0.5u l=40u
xrt03 t02 t03 VSS rhigh w=0.5u l=40u
xrt04 t03 t04 VSS rhigh w=0.5u l=40u
xrt05 t04 t05 VSS rhigh w=0.5u l=40u
xrt06 t05 t06 VSS rhigh w=0.5u l=40u
xrt07 t06 t07 VSS rhigh w=0.5u l=40u
xrt08 t07 t08 VSS rhigh w=0.5u l=40u
xrt09 t08 t09 VSS rhigh w=0.5u l=40u
xrt10 t09 t10 VSS rhigh w=0.5u l=40u
xrt11 t10 TH VSS rhigh w=0.5u l=40u
xrt12 TH t12 VSS rhigh w=0.5u l=40u
xrt13 t12 t13 VSS rhigh w=0.5u l=40u
xrt14 t13 t14 VSS rhigh w=0.5u l=40u
xrt15 t14 t15 VSS rhigh w=0.5u l=40u
xrt16 t15 VSS VSS rhigh w=0.5u l=40u
xct VDD TH cap_cmim w=11.6u l=11.6u
xcb TH VSS cap_cmim w=17.2u l=17.2u

* pull-down
xpg1 pg1 VSS VDD VDD sg13_hv_pmos w=0.5u l=10u
xpg2 PD VSS pg1 VDD sg13_hv_pmos w=0.5u l=10u
xpk PD TH VSS VSS sg13_hv_nmos w=2u l=2u
xpd PGV PD VSS VSS sg13_hv_nmos w=2u l=1u

* pass device, 1.4-1.8 mA
* At slow_cold the pass device runs in triode at VSD = 0.12 V and needs VSG near 1.0 V for 2 mA,
* hence the large W.
xmp VD PGV VDD VDD sg13_hv_pmos w=400u l=0.5u ng=40

* gate capacitor to VSS, 1 pF
* In a supply step the gate's charge is shared between Cgs, CC and this capacitor, which sets VSG
* near 1 V while VD is still low, so VD reaches 3.3 V within 10 ns, before the amp is biased.
xcg PGV VSS cap_cmim w=26u l=26u

* Miller capacitor, crossover ~6 MHz
xcc VD PGV cap_cmim w=52u l=52u

* wire load, runs to the core diodes
xwd VD VSS cparasitic c=100f
xwb NBV VSS cparasitic c=20f
xwp PD VSS cparasitic c=10f
.ends tq_vd
