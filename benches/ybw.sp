* tutquad Y bandwidth

.include ../ip/tq_conv.spice
.include ../ip/tq_bias.spice
.include ../ip/tq_vd.spice
.include ../ip/tq_top.spice
.include ../ip/tutquad.spice
.include fixture.spice

* Guesses at the X = +0.5 V levels and KLU are used because with Sparse the operating point on the
* extracted core fell into gmin stepping with NaN in an npn13G2 thermal node.
.nodeset v(xdut.xtop.xea)=0.985 v(xdut.xtop.xeb)=0.522 v(xdut.xtop.da)=2.31 v(xdut.xtop.db)=2.352
+ v(xdut.xtop.xca)=1.645 v(xdut.xtop.xcb)=1.771
.option klu

vdd vdd 0 {vdd}
vxd xd 0 0.5
vyd yd 0 dc 0 ac 1
xenv xd yd vdd vref x1 x2 y1 y2 out vmid 0 tqb_env
xdut vdd 0 vref x1 x2 y1 y2 out vmid tutquad

.control
ac dec 40 1k 200meg
write ybw.raw v(out)
let g = vdb(out) - vdb(out)[0]
meas ac f3 when g=-3 fall=1
let f3db_mhz = f3 / 1e6
let gain_lf = abs(v(out)[0])
let peak_db = vecmax(g)
print f3db_mhz gain_lf peak_db
shell sh $ROOT/sim/cpu_seconds.sh
.endc
.end
