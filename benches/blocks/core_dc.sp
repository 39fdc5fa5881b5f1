* tq_xgm, tq_core and tq_tails DC
* benches/blocks/core_dc.py rewrites the corner lines and reads what the deck writes. The bias, VD
* and the converter network are bench stand-ins.
.lib cornerMOShv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
.param vdd=3.3 cvd=0.3 vcxs=1.70 vcm=1.5
.option method=gear reltol=1e-4 klu
* KLU, because each new grid row needs gmin stepping at fast_hot.

.include ../../ip/tq_xgm.spice
.include ../../ip/tq_core.spice
.include ../../ip/tq_tails.spice

* unit resistor strings for the load network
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

* supply
VDD VDD 0 {vdd}

* bias stand-in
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

* balanced inputs through 1 kOhm
VCM cm 0 {vcm}
VX xin 0 0
VY yin 0 0
EX1 x1s cm xin 0 0.5
EX2 x2s cm xin 0 -0.5
EY1 y1s cm yin 0 0.5
EY2 y2s cm yin 0 -0.5
RSX1 x1s X1 1k
RSX2 x2s X2 1k
RSY1 y1s Y1 1k
RSY2 y2s Y2 1k

* the blocks, with diode ammeters
xgm X1 X2 XCA XCB XEA XEB 0 tq_xgm
xcore VDD VD DA DB Y1 Y2 YEA YEB YCA YCB OP ON 0 tq_core
xtail XEA XEB YEA YEB XCA XCB DAT DBT NBX NBY VCX 0 tq_tails
VIA DA DAT 0
VIB DB DBT 0

* converter network stand-in
VMID vmid 0 1.5
xrca OP inp ru13
xrfa inp vmid ru39
xrcb ON inn ru13
xrfb inn vmid ru39

.save v(X1) v(X2) v(Y1) v(Y2) v(XCA) v(XCB) v(XEA) v(XEB) v(DA) v(DB) v(VD) v(YEA) v(YEB)
.save v(YCA) v(YCB) v(OP) v(ON) v(NBX) v(NBY) v(VCX) v(vbr)
.save i(VIA) i(VIB) i(VRB) i(VDD) i(VCXR) i(BVD)

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
* operating point at X = Y = 0
op
rusage time totiter
let ib = -i(VRB)
let ivdd = -i(VDD)
let ivd = -i(BVD)
print v(VD) v(DA) v(DB) v(YCA) v(YEA) v(XCA) v(XEA) v(OP) v(ON) v(NBX) v(NBY) v(VCX) v(vbr)
print ib ivdd ivd i(VIA) i(VIB)
wrdata op.txt v(VD) v(DA) v(YCA) v(YEA) v(XCA) v(XEA) v(OP) v(NBX) v(NBY) v(VCX) v(vbr) ib ivdd ivd i(VIA) i(VIB)
* 9 x 9 grid over +/-0.5 V
dc VX -0.5 0.5 0.125 VY -0.5 0.5 0.125
wrdata grid.txt v(X1) v(X2) v(Y1) v(Y2) v(XCA) v(XCB) v(XEA) v(XEB) v(DA) v(DB) v(VD) v(YEA) v(YEB) v(YCA) v(YCB) v(OP) v(ON) i(VIA) i(VIB)
* fine X sweep at Y = +0.5 V
alter VY dc=0.5
dc VX -0.5 0.5 0.0125
wrdata xsweep.txt v(OP) v(ON) i(VIA) i(VIB)
* fine Y sweep at X = +0.5 V
alter VX dc=0.5
dc VY -0.5 0.5 0.0125
wrdata ysweep.txt v(OP) v(ON) i(VIA) i(VIB)
rusage time
echo core_dc done
.endc
.end
