opamp_offset: tq_opamp input offset
* Run standalone with mos_tt_mismatch and one seed a sample. The NB diode has no mismatch of its
* own (mm_ok=0) because it belongs to tq_bias.

* standalone corner, replaced by sim/crossings.py
.param vdd=3.3
.temp 27
.lib cornerMOShv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../../ip/tq_opamp.spice
.option method=gear reltol=1e-4

.param vcm='1.5 + (vdd - 2.33)*39/55'
vdd   VDD 0 dc {vdd}
vrb   RBT 0 dc 25m
xrb   RBT 0 0 rsil w=1u l=70u
fnb   VDD NB vrb -0.49
xmnb  NB NB 0 0 sg13_hv_nmos w=10u l=2u ng=2 mm_ok=0
vinp  INP 0 dc {vcm}
efb   INN SH OUT 0 1
esh   SH SH1 INP 0 1
vsh   SH1 0 dc -1.5
vidd  VDD VDDA dc 0
xdut  INP INN OUT NB VDDA 0 tq_opamp
rl    OUT 0 20k
cl    OUT 0 5p

.control
set num_threads=1
op
let vos = (v(inp) - v(inn))*1000
let idd = i(vidd)*1e6
set s_vos = "$&vos"
set s_idd = "$&idd"
echo "vos_mv = $s_vos"
echo "idd_ua = $s_idd"
.endc
.end
