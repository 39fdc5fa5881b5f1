* tq_core full-scale gain and linearity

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

.option gmin=1e-10
vdd vdd 0 {vdd}

* bias stand-in
vrb rbt 0 25m
xrb rbt 0 0 rsil w=1u l=70u
ibr vdd vbr 10u
xqbr vbr vbr 0 0 npn13G2 Nx=1
bvd vd 0 v = {vdd}/2 + 1.5*v(vbr) + 0.3

* the walk over x and Y
vs s 0 0
bx xs 0 v = pwl(v(s), 0,0, 1,0.3, 2,0.6, 3,0.6, 4,0.6, 5,0.6, 6,0.6, 7,0.3, 8,0, 9,-0.3, 10,-0.6, 11,-0.6, 12,-0.6, 13,-0.6, 14,-0.6)
by ys 0 v = pwl(v(s), 0,0.5, 1,0.5, 2,0.5, 3,0.25, 4,0, 5,-0.25, 6,-0.5, 7,-0.5, 8,-0.5, 9,-0.5, 10,-0.5, 11,-0.25, 12,0, 13,0.25, 14,0.5)

* diode currents and Y tails
bda da 0 i = -4*i(vrb)*(1 + v(xs))
bdb db 0 i = -4*i(vrb)*(1 - v(xs))
bya yea 0 i = -10*i(vrb)
byb yeb 0 i = -10*i(vrb)

* balanced Y inputs
vcm cm 0 1.5
ey1 y1s cm ys 0 0.5
ey2 y2s cm ys 0 -0.5
ry1 y1s y1 1k
ry2 y2s y2 1k

* converter network at DC, RC = 13 Ru and RF = 39 Ru as tq_conv is built
vref15 r15 0 1.5
xrcp op rcp ru13
xrfp rcp r15 ru39
xrcn on rcn ru13
xrfn rcn r15 ru39

xcore vdd vd da db y1 y2 yea yeb yca ycb op on 0 tq_core

.control
dc vs 0 14 1
let w = v(op) - v(on)
let g_fs = (w[2] - w[6] + w[10] - w[14]) / (4 * 0.6 * 0.5)
let lin_err_pct = 100 * abs((w[2] - w[0]) / (2 * (w[1] - w[0])) - 1)
print g_fs lin_err_pct
shell sh $ROOT/sim/cpu_seconds.sh
.endc
.end
