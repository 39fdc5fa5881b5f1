* npn13G2 avalanche at low current
* The avalanche current is the fall of base current from its value at VCB = 0, over IC.
.param ie=0.3u

vb b 0 1.0
vc c 0 1.0
ie e 0 {ie}
xq c b e 0 npn13G2 Nx=1

.control
save all

* quad, 0.3 uA
dc vc 1.0 2.5 0.005
let ib = -i(vb)
let ic = -i(vc)
let vce = v(c) - v(e)
let ratio = (ib[0] - ib) / ic
meas dc vbe_v find vce at=1.0
meas dc vce_01pct_v find vce when ratio=1e-3
meas dc aval_1v4 find ratio when vce=1.4
let aval_1v4_pct = 100 * aval_1v4
print aval_1v4_pct

* X pair, 8 uA
alterparam ie=8u
reset
dc vc 1.0 2.5 0.005
let ib = -i(vb)
let ic = -i(vc)
let vce = v(c) - v(e)
let ratio = (ib[0] - ib) / ic
meas dc vce_01pct_xpair_v find vce when ratio=1e-3

* Y pair, 32 uA
alterparam ie=32u
reset
dc vc 1.0 2.5 0.005
let ib = -i(vb)
let ic = -i(vc)
let vce = v(c) - v(e)
let ratio = (ib[0] - ib) / ic
meas dc vce_01pct_ypair_v find vce when ratio=1e-3
shell sh $ROOT/sim/cpu_seconds.sh
.endc
.end
