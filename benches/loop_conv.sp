* tutquad converter loop

.include ../ip/tq_conv.spice
.include ../ip/tq_bias.spice
.include ../ip/tq_vd.spice
.include ../ip/tq_top.spice
.include fixture.spice

* KLU: every operating point of the whole circuit falls into gmin stepping (design note 79), and
* KLU takes a tenth to a third of Sparse's time there; the mismatch benches stay on Sparse.
.option klu

vdd vdd 0 {vdd}
vxd xd 0 0.5
vyd yd 0 -0.5
xenv xd yd vdd vref x1 x2 y1 y2 out vmid 0 tqb_env
xdut vdd 0 vref x1 x2 y1 y2 out vmid tqb_open

.control
* OUT = 0.5 V
op
let out_lo_v = v(out)
print out_lo_v
alter v.xdut.vpc acmag = 1
alter i.xdut.ipc acmag = 0
ac dec 20 1 1g
let tv = -v(out)/v(xdut.fb)
alter v.xdut.vpc acmag = 0
alter i.xdut.ipc acmag = 1
ac dec 20 1 1g
let ti = i(v.xdut.vpc)/(1 - i(v.xdut.vpc))
let t = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac fc_lo when tdb=0 fall=1
meas ac ph_lo find tph at=fc_lo
let pm_lo_deg = 180 + ph_lo
let fc_lo_mhz = fc_lo/1e6
let t0_lo_db = tdb[0]
print pm_lo_deg fc_lo_mhz t0_lo_db
alter i.xdut.ipc acmag = 0

* OUT = 1.5 V
alter vxd dc = 0
alter vyd dc = 0
op
let out_mid_v = v(out)
print out_mid_v
alter v.xdut.vpc acmag = 1
alter i.xdut.ipc acmag = 0
ac dec 20 1 1g
let tv = -v(out)/v(xdut.fb)
alter v.xdut.vpc acmag = 0
alter i.xdut.ipc acmag = 1
ac dec 20 1 1g
let ti = i(v.xdut.vpc)/(1 - i(v.xdut.vpc))
let t = (ac3.tv*ti - 1)/(ac3.tv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac fc_mid when tdb=0 fall=1
meas ac ph_mid find tph at=fc_mid
let pm_mid_deg = 180 + ph_mid
let fc_mid_mhz = fc_mid/1e6
let t0_mid_db = tdb[0]
print pm_mid_deg fc_mid_mhz t0_mid_db
alter i.xdut.ipc acmag = 0

* OUT = 2.5 V
alter vxd dc = 0.5
alter vyd dc = 0.5
op
let out_hi_v = v(out)
print out_hi_v
alter v.xdut.vpc acmag = 1
alter i.xdut.ipc acmag = 0
ac dec 20 1 1g
let tv = -v(out)/v(xdut.fb)
alter v.xdut.vpc acmag = 0
alter i.xdut.ipc acmag = 1
ac dec 20 1 1g
let ti = i(v.xdut.vpc)/(1 - i(v.xdut.vpc))
let t = (ac5.tv*ti - 1)/(ac5.tv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac fc_hi when tdb=0 fall=1
meas ac ph_hi find tph at=fc_hi
let pm_hi_deg = 180 + ph_hi
let fc_hi_mhz = fc_hi/1e6
let t0_hi_db = tdb[0]
print pm_hi_deg fc_hi_mhz t0_hi_db
alter i.xdut.ipc acmag = 0

compose pms values ac2.pm_lo_deg ac4.pm_mid_deg pm_hi_deg
let pm_deg = vecmin(pms)
print pm_deg
shell sh $ROOT/sim/cpu_seconds.sh
.endc
.end
