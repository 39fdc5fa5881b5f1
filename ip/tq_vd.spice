* tq_vd: VD regulator of tutquad (supply of the linearizing diodes). Hand-written.
*   VD = VDD/2 + 1.5*VBE + c, c = RC*I_NB = (21 Ru)*(I_B/2) = (21/96)*VREF = 0.2625 V.
*   The excess of supply and temperature splits between the quad and the Y pair (R6); VD stays
*   >= 100 mV under VDD at slow_cold 3.3 V, where VBE is largest. Simulated (benches/blocks/vd_dc.sp):
*   VD = 3.00 V tt; 3.13 V slow_cold (171 mV under VDD); 3.01 V fast_hot 3.6 V, 2.85 V at 105 C
*   3.3 V; 3.28 V at -40 C 3.6 V (vd_dc through sim/crossings.py); dVD/dVDD = 0.505; own current
*   67 uA at tt (divider 15, sense 26, amp 25). Loop phase margin 72-75 deg, crossover 1.8-4.1 MHz
*   (vd_loop.sp, full and IX-only load).
*   Sense leg from VS: RC, then a VBE multiplier (npn13G2 unit, R2/R1 = 1/2 -> 1.5*VBE), then an NB
*   unit sink: FBN = VS - c - 1.5*VBE. tq_amp compares FBN with VDD/2 from a matched rsil divider
*   and drives a PMOS pass device VDD -> VD.
*   The load (the diodes, ~IX + base currents, or IX + IY as the plan budgets) is a current sink,
*   so VD is a high-impedance node: the loop is Miller-compensated (CC from VD to the pass gate),
*   which puts the dominant pole at the amp output and leaves VD's pole at gm_pass/C_VD; a
*   feed-forward capacitor across the sense leg removes the sense path's pole (CFF below).
* Ports: VD VS VMID NB VDD VSS
*   VS is the sense of VD (the regulator's feedback input), joined to VD in tutquad.spice and
*   brought out so the loop can be opened for Tian's loop-gain method.
*   VMID is not used by this target (the reference is VDD/2 by design); the port is kept.
* Needs tq_amp (ip/tq_amp.spice).
.subckt tq_vd VD VS VMID NB VDD VSS

* ---- reference: VDD/2 from a matched rsil divider (8 + 8 segments of 13.9 kOhm, 15 uA at 3.3 V) ----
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

* ---- sense leg: VS -> RC -> VBE multiplier -> FBN -> NB unit sink (I_B/2 = 25 uA at tt) ----
* RC: segments of 12 and 9 Ru length = 21 Ru: c = 21 Ru * I_B/2 = 0.2625 V, VREF-referred (no
* tempco). 21 Ru, not 24: the Y collectors 37 mV lower centre the Y input's common-mode window
* (its low end at -40 C, 3.6 V was 1.453 V, set by the Y pair's VCE; doc/window.md)
xrc1 VS rc1 VSS rsil w=1u l=840u
xrc2 rc1 TM VSS rsil w=1u l=630u
* VBE multiplier: VCE = VBE*(1 + R2/R1) = 1.5*VBE. R1 = 6, R2 = 3 segments of 16 Ru length
* (7.8 kOhm): R1 = 47 kOhm carries VBE/R1 = 15.5 uA at tt, the npn the rest, ~10 uA:
* VBE(10 uA) = 0.73/0.81/0.62 V tt/slow_cold/fast_hot (tables npn_*.csv); VCE = 1.1-1.2 V < 1.4 V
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
* sink: NB unit copy
xms FBN NB VSS VSS sg13_hv_nmos w=10u l=2u ng=2
* feed-forward capacitor VS -> FBN: the sense path is ~16 kOhm (RC, multiplier) into ~1.5 pF
* (amp input, rsil parasitics of R1/R2), a pole near 5 MHz that left 31-37 deg of margin; 8 pF
* across it makes the path capacitive above ~1 MHz (ratio CFF/(CFF + C_FBN) ~ 0.85)
xcff VS FBN cap_cmim w=73u l=73u

* ---- error amp and pass device ----
* FBN above VDD/2 -> PGV rises -> less pass current (negative feedback)
xamp FBN HALF PGV NB VDD VSS tq_amp
* pass PMOS: 1.4-1.8 mA. At slow_cold, VSD = 0.12 V (VD 3.18 V), it is in triode and needs
* VSG ~ 1.0 V for 2 mA (own sweep, build/h3/pass); at tt it saturates at J = 3.6 uA/um, L = 0.5 um
xmp VD PGV VDD VDD sg13_hv_pmos w=400u l=0.5u ng=40
* Miller capacitor VD -> PGV: loop crossover ~ gm1/(2 pi CC) = 0.16 mS/(2 pi 4 pF) ~ 6 MHz;
* RHP zero at gm_pass/CC > 300 MHz
xcc VD PGV cap_cmim w=52u l=52u

* wire load on VD (runs to the core's diodes)
xwd VD VSS cparasitic c=100f
.ends tq_vd
