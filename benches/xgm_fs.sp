* tq_xgm full-scale modulation index

.option gmin=1e-10
vdd vdd 0 {vdd}

* bias stand-in
vrb rbt 0 25m
xrb rbt 0 0 rsil w=1u l=70u

* tails, collectors at 1.70 V
bta xea 0 i = -4*i(vrb)
btb xeb 0 i = -4*i(vrb)
vcx cx 0 1.70
vca cx xca 0
vcb cx xcb 0

* balanced X, walked to +0.5 and -0.5 V
vs s 0 0
bx xs 0 v = pwl(v(s), 0,0, 1,0.25, 2,0.5, 3,0.25, 4,0, 5,-0.25, 6,-0.5)
vcm cm 0 1.5
ex1 x1s cm xs 0 0.5
ex2 x2s cm xs 0 -0.5
rx1 x1s x1 1k
rx2 x2s x2 1k

xgm x1 x2 xca xcb xea xeb 0 tq_xgm

.control
dc vs 0 6 1
let ia = i(vca)
let ib = i(vcb)
let m = (ia - ib) / (ia + ib)
let m_fs = (m[2] - m[6]) / 2
let ix_ua = 1e6 * (ia[0] + ib[0])
print m_fs ix_ua
shell sh $ROOT/sim/cpu_seconds.sh
.endc
.end
