* tq_xgm, tq_core and tq_tails CPU time
.lib cornerMOShv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
.param vdd=3.3 cvd=0.3 vcxs=1.70 vcm=1.5
.option method=gear reltol=1e-4 klu

.include ../../ip/tq_xgm.spice
.include ../../ip/tq_core.spice
.include ../../ip/tq_tails.spice

.subckt ru3 a b
xr1 a n1 0 rsil w=1u l=70u
xr2 n1 n2 0 rsil w=1u l=70u
xr3 n2 b 0 rsil w=1u l=70u
.ends ru3
.subckt ru9 a b
x1 a n1 ru3
x2 n1 n2 ru3
x3 n2 b ru3
.ends ru9
.subckt ru13 a b
x1 a n1 ru9
x2 n1 n2 ru3
xr1 n2 b 0 rsil w=1u l=70u
.ends ru13
.subckt ru39 a b
x1 a n1 ru9
x2 n1 n2 ru9
x3 n2 n3 ru9
x4 n3 n4 ru9
x5 n4 b ru3
.ends ru39

VDD VDD 0 {vdd}
VRB rbt 0 25m
xrb rbt 0 0 rsil w=1u l=70u
FNBX VDD NBX VRB -1
xmnbx NBX NBX 0 0 sg13_hv_nmos w=60u l=8u ng=8
FNBY VDD NBY VRB -1
xmnby NBY NBY 0 0 sg13_hv_nmos w=60u l=8u ng=8
FVCX VDD VCX VRB -1
xmvcx VCX VCX vcxr 0 sg13_hv_nmos w=20u l=1u ng=2
VCXR vcxr 0 {vcxs}
IBR VDD vbr 10u
xqbr vbr vbr 0 0 npn13G2 Nx=1
BVD VD 0 V = {vdd}/2 + 1.5*V(vbr) + {cvd}

* full-scale X sine, Y = +0.5 V
VCM cm 0 {vcm}
VX xin 0 sin(0 0.5 10k)
VY yin 0 0.5
EX1 x1s cm xin 0 0.5
EX2 x2s cm xin 0 -0.5
EY1 y1s cm yin 0 0.5
EY2 y2s cm yin 0 -0.5
RSX1 x1s X1 1k
RSX2 x2s X2 1k
RSY1 y1s Y1 1k
RSY2 y2s Y2 1k

xgm X1 X2 XCA XCB XEA XEB 0 tq_xgm
xcore VDD VD DA DB Y1 Y2 YEA YEB YCA YCB OP ON 0 tq_core
xtail XEA XEB YEA YEB XCA XCB DA DB NBX NBY VCX 0 tq_tails

VMID vmid 0 1.5
xrca OP inp ru13
xrfa inp vmid ru39
xrcb ON inn ru13
xrfb inn vmid ru39

.save v(OP) v(ON) v(X1) v(X2)

.control
op
rusage time totiter
tran 20n 100u 0 100n
rusage time totiter traniter tranpoints accept rejected
let dv = v(OP) - v(ON)
meas tran dvmax max dv
meas tran dvmin min dv
echo core_tran done
.endc
.end
