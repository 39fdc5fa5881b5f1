* tutquad supply rejection by transient at X = Y = +0.5 V

.include ../ip/tq_conv.spice
.include ../ip/tq_bias.spice
.include ../ip/tq_vd.spice
.include ../ip/tq_top.spice
.include ../ip/tutquad.spice
.include fixture.spice

* one 100 kHz tone of amplitude {ripple} on VDD, and the same source as the .ac stimulus
vdd vdd 0 dc {vdd} ac 1 sin({vdd} {ripple} 100k)
vxd xd 0 0.5
vyd yd 0 0.5
xenv xd yd vdd vref x1 x2 y1 y2 out vmid 0 tqb_env
xdut vdd 0 vref x1 x2 y1 y2 out vmid tutquad

.control
op
let out_op_v = v(out)

* each node's response at 100 kHz, dB against VDD
ac lin 10 100k 1meg
let psr_ac_db = -db(v(out)[0])
let vd_ac_db = db(v(xdut.vd)[0])
let vmid_ac_db = db(v(vmid)[0])
let op_ac_db = db(v(xdut.xtop.op)[0])
let on_ac_db = db(v(xdut.xtop.on)[0])
let dif_ac_db = db(v(xdut.xtop.op)[0] - v(xdut.xtop.on)[0])
let nb_ac_db = db(v(xdut.xtop.nb)[0])
let pg_ac_db = db(v(xdut.pg)[0])
let nin_ac_db = db(v(xenv.nin)[0])

* 5 us to settle, then two periods; 100 points a period
tran 10n 25u 0 100n
wrdata psr_tran.txt v(vdd) v(out) v(xdut.vd) v(vmid) v(xdut.xtop.op) v(xdut.xtop.on) v(xdut.xtop.nb) v(xdut.pg) v(xenv.nin)
let out_op_v = op1.out_op_v
let psr_ac_db = ac1.psr_ac_db
let vd_ac_db = ac1.vd_ac_db
let vmid_ac_db = ac1.vmid_ac_db
let op_ac_db = ac1.op_ac_db
let on_ac_db = ac1.on_ac_db
let dif_ac_db = ac1.dif_ac_db
let nb_ac_db = ac1.nb_ac_db
let pg_ac_db = ac1.pg_ac_db
let nin_ac_db = ac1.nin_ac_db
print out_op_v psr_ac_db vd_ac_db vmid_ac_db op_ac_db on_ac_db dif_ac_db nb_ac_db pg_ac_db nin_ac_db
shell sh $ROOT/sim/cpu_seconds.sh
.endc
.end
