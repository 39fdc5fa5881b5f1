.subckt tq_vmid IN OUT FB NB VDD VSS

* PB bias
* one NB unit into a PMOS diode, 0.69 uA/um at L = 2 um; 9 um fingers shared with the tail and M7
xmbb  PB NB VSS VSS sg13_hv_nmos w=10u l=2u ng=2
xmpb  PB PB VDD VDD sg13_hv_pmos w=36u l=2u ng=4

* tail, one PB unit (25 uA)
xmt   T  PB VDD VDD sg13_hv_pmos w=36u l=2u ng=4

* input pair
* PMOS for the 1.5 V input, bodies on their own source (no body effect); 60 um2 for 0.82 mV
xm1   X  IN T  T  sg13_hv_pmos w=60u l=1u ng=6
xm2   D  FB T  T  sg13_hv_pmos w=60u l=1u ng=6

* NMOS mirror, 64 um2 for 0.72 mV at the input
* X is referred to VSS, so the Miller capacitor brings no supply ripple to OUT.
xm3   D  D  VSS VSS sg13_hv_nmos w=16u l=4u ng=2
xm4   X  D  VSS VSS sg13_hv_nmos w=16u l=4u ng=2

* stage 2
* M6 sinks the RF2 current: about 106 uA at 2.6 uA/um, its VGS matched to the mirror's
xm6   OUT X VSS VSS sg13_hv_nmos w=40u l=1u ng=4
* M7: two PB units (50 uA), what the buffer can source
xm7   OUT PB VDD VDD sg13_hv_pmos w=72u l=2u ng=8

* compensation
* Cc 2.5 pF for a GBW near 10 MHz; Rz = 4 Ru, above 1/gm6, puts the zero in the left half plane
xcc   OUT CZ cap_cmim w=40.8u l=40.8u
xrz1  CZ  CZ1 VSS rsil w=1u l=70u
xrz2  CZ1 CZ2 VSS rsil w=1u l=70u
xrz3  CZ2 CZ3 VSS rsil w=1u l=70u
xrz4  CZ3 X   VSS rsil w=1u l=70u

* wire loads (schematic estimate)
xw1   X   VSS cparasitic c=15f
xw2   FB  VSS cparasitic c=15f
xw3   T   VSS cparasitic c=10f
.ends tq_vmid
