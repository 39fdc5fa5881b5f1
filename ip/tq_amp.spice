.subckt tq_amp INP INN OUT NB VDD VSS

* input pair
* Weak inversion (0.16 uA/um, L = 4 um) keeps the tail node at 0.3 V or more with a 1.2 V input
* at slow_cold; 320 um2 a side for offset.
xm1 n1 INP tail VSS sg13_hv_nmos w=80u l=4u ng=8
xm2 n2 INN tail VSS sg13_hv_nmos w=80u l=4u ng=8

* cascodes, 0.64 uA/um
* Without them the diode side's drain follows VDD and the pair turns that into 2.3 mV/V of input
* error, 0.19 %/V of I_B in the V-I loop.
xm1c na CB n1 VSS sg13_hv_nmos w=20u l=1u ng=2
xm2c OUT CB n2 VSS sg13_hv_nmos w=20u l=1u ng=2

* cascode bias
* CB sits one weak diode above the tail node, so it follows input common modes of 1.2-1.8 V
* without a port; the pull-up current returns through the tail.
xpc1 cb1 VSS VDD VDD sg13_hv_pmos w=0.5u l=10u
xpc2 CB VSS cb1 VDD sg13_hv_pmos w=0.5u l=10u
xmd CB CB tail VSS sg13_hv_nmos w=1u l=6u

* mirror load, same density as the bias mirror
xm3 na na VDD VDD sg13_hv_pmos w=20u l=2u ng=2
xm4 OUT na VDD VDD sg13_hv_pmos w=20u l=2u ng=2

* tail, NB unit copy (25 uA)
xm5 tail NB VSS VSS sg13_hv_nmos w=10u l=2u ng=2
.ends tq_amp
