.subckt tq_link IN REF P N A FB VDD VSS

* divider: 6 Rk over 2 Rk, 1/4 of IN - REF; 8 Rk (39 kOhm) to REF loads OUT with 26 uA at 1 V
xrp1 IN p1 VSS rsil w=1u l=700u
xrp2 p1 p2 VSS rsil w=1u l=700u
xrp3 p2 p3 VSS rsil w=1u l=700u
xrp4 p3 p4 VSS rsil w=1u l=700u
xrp5 p4 p5 VSS rsil w=1u l=700u
xrp6 p5 P VSS rsil w=1u l=700u
xrp7 P p7 VSS rsil w=1u l=700u
xrp8 p7 REF VSS rsil w=1u l=700u

* inverting stage: R1 = 8 Rk from IN, R2 = 2 Rk to the output, gain -1/4, loop factor 0.8
xri1 IN i1 VSS rsil w=1u l=700u
xri2 i1 i2 VSS rsil w=1u l=700u
xri3 i2 i3 VSS rsil w=1u l=700u
xri4 i3 i4 VSS rsil w=1u l=700u
xri5 i4 i5 VSS rsil w=1u l=700u
xri6 i5 i6 VSS rsil w=1u l=700u
xri7 i6 i7 VSS rsil w=1u l=700u
xri8 i7 INN VSS rsil w=1u l=700u
xrf1 INN f1 VSS rsil w=1u l=700u
xrf2 f1 FB VSS rsil w=1u l=700u

* source balance: 1.5 Rk from A to N, the divider's Thevenin resistance at P (6 Rk || 2 Rk), so
* the next pair's base currents drop the same on both sides and leave X alone
xrs1 A s1 VSS rsil w=1u l=700u
xrs2 s1 N VSS rsil w=1u l=700u
xrs3 s1 N VSS rsil w=1u l=700u

* bias: PMOS diode PB fed from VSS by 19 Rk (93 kOhm): 25 uA at tt and 3.3 V, since tutquad
* brings out no bias line. (VDD - VSG)/Rb moves +13 % at 3.6 V and with rsil's +3100 ppm/K about
* -20 % at 105 C; the loop only needs its margin: 72.0 / 72.9 / 70.7 deg at tt / slow_cold /
* fast_hot, 73.6 deg at -40 C with 3.6 V and 70.5 deg at 105 C with 3.3 V (loop_link; the link
* from its schematic)
xmpb PB PB VDD VDD sg13_hv_pmos w=36u l=2u ng=4
xrb01 PB b01 VSS rsil w=1u l=700u
xrb02 b01 b02 VSS rsil w=1u l=700u
xrb03 b02 b03 VSS rsil w=1u l=700u
xrb04 b03 b04 VSS rsil w=1u l=700u
xrb05 b04 b05 VSS rsil w=1u l=700u
xrb06 b05 b06 VSS rsil w=1u l=700u
xrb07 b06 b07 VSS rsil w=1u l=700u
xrb08 b07 b08 VSS rsil w=1u l=700u
xrb09 b08 b09 VSS rsil w=1u l=700u
xrb10 b09 b10 VSS rsil w=1u l=700u
xrb11 b10 b11 VSS rsil w=1u l=700u
xrb12 b11 b12 VSS rsil w=1u l=700u
xrb13 b12 b13 VSS rsil w=1u l=700u
xrb14 b13 b14 VSS rsil w=1u l=700u
xrb15 b14 b15 VSS rsil w=1u l=700u
xrb16 b15 b16 VSS rsil w=1u l=700u
xrb17 b16 b17 VSS rsil w=1u l=700u
xrb18 b17 b18 VSS rsil w=1u l=700u
xrb19 b18 VSS VSS rsil w=1u l=700u

* stage 1
* tail: one PB copy, 25 uA; input CM 1.5 V leaves it 0.9-1.1 V of VSD
xmt T PB VDD VDD sg13_hv_pmos w=36u l=2u ng=4
* pair: 12.5 uA in 60u/1u = 0.21 uA/um, gm/ID ~ 13 /V (pmos_tt.csv, L = 1), gm1 ~ 0.16 mS;
* bodies on their common source (own n-well, no body effect); REF on the non-inverting side
xm1 X REF T T sg13_hv_pmos w=60u l=1u ng=6
xm2 D INN T T sg13_hv_pmos w=60u l=1u ng=6
* NMOS mirror: 0.78 uA/um at L = 4, gm/ID ~ 7.4, VGS ~ 0.83 V (nmos_tt.csv): near M6's VGS
xm3 D D VSS VSS sg13_hv_nmos w=16u l=4u ng=2
xm4 X D VSS VSS sg13_hv_nmos w=16u l=4u ng=2

* stage 2
* M6: 100 uA at 2.5 uA/um, L = 1: VGS 0.84 V, the mirror's (nmos_tt.csv), so X sits where M6
* needs it; R2 takes up to 26 uA of it at full scale, which leaves gm6 >= 0.6 mS (1/gm6 < Rz)
xm6 A X VSS VSS sg13_hv_nmos w=40u l=1u ng=4
* M7: four PB copies, 100 uA. With two (50 uA) M6 is left 24 uA at W1 = 0.5 V, 1/gm6 passes Rz
* and the zero moved to the right half plane: 59 deg there against 69 deg at W1 = VMID (loop_link, tt)
xm7 A PB VDD VDD sg13_hv_pmos w=144u l=2u ng=16

* compensation: Cc 2.5 pF (GBW = gm1/Cc ~ 10 MHz tt, 8 MHz loop crossover at 0.8), Rz 1.96 kOhm
* above 1/gm6 (0.8-1.6 kOhm) keeps the zero in the left half plane; Cc returns to X, a node referred
* to VSS, so supply ripple does not reach A through it
xcc A CZ cap_cmim w=40.8u l=40.8u
xrz CZ X VSS rsil w=1u l=280u

* wire loads (schematic estimate)
xwp P VSS cparasitic c=30f
xwn N VSS cparasitic c=30f
xwa A VSS cparasitic c=15f
xwi INN VSS cparasitic c=15f
xwx X VSS cparasitic c=15f
xwt T VSS cparasitic c=10f
.ends tq_link
