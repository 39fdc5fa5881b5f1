* avalanche: one npn13G2 unit (Nx=1), the VCE at which its avalanche current reaches 0.1% of IC
* The emitter current is forced and the base held at 1.0 V; the collector is swept from VCB = 0.
* The avalanche current is the fall of base current from its value at VCB = 0 (holes made in the
* base-collector junction leave by the base), over the collector current at that VCE.
* The VBIC model's avalanche term (avc1, avc2) depends on the internal VCB alone, so at a given
* VCE the unit with the least VBE, the one at the least current, multiplies most: the quad's
* 0.3 uA is the worst operating current and gives vce_01pct_v. The lowest currents of the X pair
* (8 uA) and the Y pair (32 uA) are printed beside it. The diodes sit at VCB = 0.
* Prints: vce_01pct_v, vbe_v, aval_1v4_pct (avalanche current at VCE = 1.4 V, % of IC) at 0.3 uA;
* vce_01pct_xpair_v, vce_01pct_ypair_v. {vdd} plays no part: one device, its own sources.
.param ie=0.3u

vb b 0 1.0
vc c 0 1.0
ie e 0 {ie}
xq c b e 0 npn13G2 Nx=1

.control
save all

* quad, 0.3 uA (the worst)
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
