* model record, the Y path's pole at X = +0.5 V
.include ../../ip/tq_bias.spice
.include ../../ip/tq_vd.spice
* Sparse with gmin = 100 pS: the operating point falls into gmin stepping (design note 79); with
* the default gmin Sparse did not finish it at fast_hot, and KLU reached NaN at slow_cold (note 82).
.option gmin=1e-10

vdd VDD 0 {vdd}
vref vrs 0 1.2
rref vrs VREF 1k
xbias VREF VDIV NBX NBY NB VCX VDD 0 PG PG tq_bias
xvd VD VD vmid NB VDD 0 tq_vd
vmid vmid 0 1.5

* X = +0.5 V and Y = 0 (AC 1 V) balanced about 1.5 V through 1 kOhm
vcm cm 0 1.5
vx xd 0 0.5
vy yd 0 dc 0 ac 1
ex1 x1s cm xd 0 0.5
ex2 x2s cm xd 0 -0.5
ey1 y1s cm yd 0 0.5
ey2 y2s cm yd 0 -0.5
rsx1 x1s X1 1k
rsx2 x2s X2 1k
rsy1 y1s Y1 1k
rsy2 y2s Y2 1k

xgm X1 X2 XCA XCB XEA XEB 0 tq_xgm
xtail XEA XEB YEA YEB XCA XCB DA DB NBX NBY VCX 0 tq_tails
xcore VDD VD DA DB Y1 Y2 YEA YEB YCA YCB OP ON 0 tq_core

* the converter's network stand-in: RC and RF of unit resistors, in series, to 1.5 V
.subckt ru13 a b
xr1 a n1 0 rsil w=1u l=70u
xr2 n1 n2 0 rsil w=1u l=70u
xr3 n2 n3 0 rsil w=1u l=70u
xr4 n3 n4 0 rsil w=1u l=70u
xr5 n4 n5 0 rsil w=1u l=70u
xr6 n5 n6 0 rsil w=1u l=70u
xr7 n6 n7 0 rsil w=1u l=70u
xr8 n7 n8 0 rsil w=1u l=70u
xr9 n8 n9 0 rsil w=1u l=70u
xr10 n9 n10 0 rsil w=1u l=70u
xr11 n10 n11 0 rsil w=1u l=70u
xr12 n11 n12 0 rsil w=1u l=70u
xr13 n12 b 0 rsil w=1u l=70u
.ends ru13
xrcp OP inp ru13
xrfp1 inp f1 ru13
xrfp2 f1 f2 ru13
xrfp3 f2 vmid ru13
xrcn ON inn ru13
xrfn1 inn g1 ru13
xrfn2 g1 g2 ru13
xrfn3 g2 vmid ru13

.save v(OP) v(ON)

.control
set wr_singlescale
set wr_vecnames
option numdgt=8
ac dec 10 100k 10g
let gy = mag(v(OP) - v(ON))
wrdata ypath_ac.txt gy
echo model_block_done
.endc
.end
