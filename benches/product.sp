* tutquad four-quadrant product
.include ../ip/tq_conv.spice
.include ../ip/tq_bias.spice
.include ../ip/tq_vd.spice
.include ../ip/tq_top.spice
.include ../ip/tutquad.spice
.include fixture.spice

* KLU: every operating point of the whole circuit falls into gmin stepping (design note 79), and
* KLU takes a tenth to a third of Sparse's time there; the mismatch benches stay on Sparse.
.option klu

vdd vdd 0 {vdd}
vxd xd 0 dc 0 sin(0 0.5 10k)
* Y starts at its crest, so half a Y period meets every (X, Y) pair of a full one.
vyd yd 0 dc 0.5 sin(0 0.5 1k 0 0 90)
xenv xd yd vdd vref x1 x2 y1 y2 out vmid 0 tqb_env
xdut vdd 0 vref x1 x2 y1 y2 out vmid tutquad

.control
tran 0.1u 0.5m 0 0.5u
let err = abs(v(out) - 1.5 - 4 * v(xd) * v(yd))
let err_mv = 1000 * vecmax(err)
print err_mv
shell sh $ROOT/sim/cpu_seconds.sh
.endc
.end
