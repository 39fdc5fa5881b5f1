* tutquad power
.include ../ip/tq_conv.spice
.include ../ip/tq_bias.spice
.include ../ip/tq_vd.spice
.include ../ip/tq_top.spice
.include ../ip/tutquad.spice
.include fixture.spice

* KLU: every operating point of the whole circuit falls into gmin stepping (design note 79), and
* KLU takes a tenth to a third of Sparse's time there; the mismatch benches stay on Sparse.
* gmin = 100 pS, as in the scale and start-up benches: with KLU and tq_vd's clamp unit this
* bench's first operating point failed at one corner (the CI run on 19fe1e8).
.option klu gmin=1e-10

vdd vdd 0 {vdd}
vxd xd 0 0
vyd yd 0 0
xenv xd yd vdd vref x1 x2 y1 y2 out vmid 0 tqb_env
xdut vdd 0 vref x1 x2 y1 y2 out vmid tutquad

.control
tran 10n 5u 0 50n
let pw = -v(vdd) * i(vdd)
meas tran pavg avg pw from=1u to=5u
let power_mw = 1000 * pavg
let idd_ma = power_mw / v(vdd)[0]
print power_mw idd_ma
shell sh $ROOT/sim/cpu_seconds.sh
.endc
.end
