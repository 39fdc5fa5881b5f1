.subckt tq_vd VD VS VMID NB VDD VSS
* VMID is unused because the reference is VDD/2.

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

* sense leg
* RC = 21 Ru: c = 0.2625 V, VREF-referred; 21 Ru centres the Y input's common-mode window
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

* reverse-VBE clamp of the VBE multiplier, one diode-connected unit
* In a 10 ns supply step CFF lifts FBN faster than the R1/R2 string lifts QB, and Q1's emitter stood
* up to 2.27 V over its base (start-up bench, forced-zero start, fast_hot). The clamp conducts once
* FBN passes QB by about 0.7 V; in operation it sits in reverse at Q1's VBE (0.75 V) with no current,
* and its junction adds a few fF to QB.
xqc FBN FBN QB VSS npn13G2 Nx=1

* sink, NB unit copy
xms FBN NB VSS VSS sg13_hv_nmos w=10u l=2u ng=2

* feed-forward capacitor, 8 pF
* The sense path (about 16 kOhm into 1.5 pF) made a pole near 5 MHz that left 31-37 deg of
* margin; CFF makes the path capacitive above about 1 MHz.
xcff VS FBN cap_cmim w=73u l=73u

* error amp, FBN above VDD/2 raises PGV
xamp FBN HALF PGV NB VDD VSS tq_amp

* pass device, 1.4-1.8 mA
* At slow_cold the pass device runs in triode at VSD = 0.12 V and needs VSG near 1.0 V for 2 mA,
* hence the large W.
xmp VD PGV VDD VDD sg13_hv_pmos w=400u l=0.5u ng=40

* Miller capacitor, crossover ~6 MHz
xcc VD PGV cap_cmim w=52u l=52u

* wire load, runs to the core diodes
xwd VD VSS cparasitic c=100f
.ends tq_vd
