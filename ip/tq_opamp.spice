.subckt tq_opamp INP INN OUT NB VDD VSS

* PB bias: fold sources and stage-2 load
* 0.69 uA/um at L = 2 um; 9 um fingers shared with MP1, MP2 and M7 so that the ratios are exact
xmbb  PB NB VSS VSS sg13_hv_nmos w=10u l=2u ng=2
xmpb  PB PB VDD VDD sg13_hv_pmos w=36u l=2u ng=4

* PC bias: cascode gate
* 2.1 uA/um at L = 4 um gives VSG 1.45 V, which leaves the fold sources 0.41-0.49 V of VSD
xmbc  PC NB VSS VSS sg13_hv_nmos w=10u l=2u ng=2
xmpc  PC PC VDD VDD sg13_hv_pmos w=12u l=4u ng=2

* tail, two NB units (50 uA)
xmt1  TAIL NB VSS VSS sg13_hv_nmos w=10u l=2u ng=2
xmt2  TAIL NB VSS VSS sg13_hv_nmos w=10u l=2u ng=2

* input pair
* An NMOS pair because the input common mode is 2.0-2.8 V. 0.125 uA/um at L = 1 um, gm/ID 21.8 /V;
* 200 um2 for sigma dVT 0.70 mV.
xm1   F1 INP TAIL VSS sg13_hv_nmos w=200u l=1u ng=20
xm2   F2 INN TAIL VSS sg13_hv_nmos w=200u l=1u ng=20

* fold sources, 62.5 uA each
* Above the 50 uA tail, so no branch starves at full steer; 180 um2 for 0.33 mV at the input.
xmp1  F1 PB VDD VDD sg13_hv_pmos w=90u l=2u ng=10
xmp2  F2 PB VDD VDD sg13_hv_pmos w=90u l=2u ng=10

* PMOS cascodes, short L for the fold-node pole
xmc1  X  PC F1 VDD sg13_hv_pmos w=24u l=0.5u ng=4
xmc2  D  PC F2 VDD sg13_hv_pmos w=24u l=0.5u ng=4

* NMOS mirror, 96 um2 for 0.37 mV
* X is referred to VSS, so the Miller capacitor brings no supply ripple to OUT.
xm3   D  D  VSS VSS sg13_hv_nmos w=24u l=4u ng=4
xm4   X  D  VSS VSS sg13_hv_nmos w=24u l=4u ng=4

* stage 2
* M6: 200 uA at 1.54 uA/um, gm6 2 mS for an output pole near 50 MHz into 5 pF
xm6   OUT X VSS VSS sg13_hv_nmos w=130u l=1u ng=13
* M7: eight PB units (200 uA), OUT up to VDD - 0.4 V
xm7   OUT PB VDD VDD sg13_hv_pmos w=288u l=2u ng=32

* compensation
* Cc 2.1 pF for a loop crossover of 9.5-13.5 MHz. Rz = 8 Ru moves the zero into the left half
* plane near 22 MHz; 4 Ru left 49.7 deg with bcs passives at -40 C.
xcc   OUT CZ cap_cmim w=37.4u l=37.4u
xrz1  CZ  CZ1 VSS rsil w=1u l=70u
xrz2  CZ1 CZ2 VSS rsil w=1u l=70u
xrz3  CZ2 CZ3 VSS rsil w=1u l=70u
xrz4  CZ3 CZ4 VSS rsil w=1u l=70u
xrz5  CZ4 CZ5 VSS rsil w=1u l=70u
xrz6  CZ5 CZ6 VSS rsil w=1u l=70u
xrz7  CZ6 CZ7 VSS rsil w=1u l=70u
xrz8  CZ7 X   VSS rsil w=1u l=70u

* wire loads (schematic estimate)
xw1   X   VSS cparasitic c=20f
xw2   OUT VSS cparasitic c=30f
xw3   F1  VSS cparasitic c=15f
xw4   F2  VSS cparasitic c=15f
.ends tq_opamp
