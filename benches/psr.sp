* tutquad supply rejection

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

vdd vdd 0 dc {vdd} ac 1
vxd xd 0 0
vyd yd 0 0
xenv xd yd vdd vref x1 x2 y1 y2 out vmid 0 tqb_env
xdut vdd 0 vref x1 x2 y1 y2 out vmid tutquad

.control
* X = Y = 0
ac lin 10 100k 1meg
let psr_100k_zero_db = -db(v(out)[0])
let psr_1m_zero_db = -db(v(out)[9])

* X = Y = +0.5 V
alter vxd dc = 0.5
alter vyd dc = 0.5
op
let out_full_v = v(out)
ac lin 10 100k 1meg
let psr_100k_full_db = -db(v(out)[0])
let psr_1m_full_db = -db(v(out)[9])

* worst of the two
let psr_100k_zero_db = ac1.psr_100k_zero_db
let psr_1m_zero_db = ac1.psr_1m_zero_db
let out_full_v = op1.out_full_v
let psr_100k_db = psr_100k_zero_db
if psr_100k_full_db < psr_100k_zero_db
  let psr_100k_db = psr_100k_full_db
end
let psr_1m_db = psr_1m_zero_db
if psr_1m_full_db < psr_1m_zero_db
  let psr_1m_db = psr_1m_full_db
end
print out_full_v psr_100k_zero_db psr_1m_zero_db psr_100k_full_db psr_1m_full_db psr_100k_db psr_1m_db
write psr.raw ac1.v(out) ac2.v(out)
shell sh $ROOT/sim/cpu_seconds.sh
.endc
.end
