* tutquad bias loops

.include ../ip/tq_conv.spice
.include ../ip/tq_bias.spice
.include ../ip/tq_vd.spice
.include ../ip/tq_top.spice
.include fixture.spice

* KLU: every operating point of the whole circuit falls into gmin stepping (design note 79), and
* KLU takes a tenth to a third of Sparse's time there; the mismatch benches stay on Sparse.
.option klu

vdd vdd 0 {vdd}
vxd xd 0 0
vyd yd 0 0
xenv xd yd vdd vref x1 x2 y1 y2 out vmid 0 tqb_env
xdut vdd 0 vref x1 x2 y1 y2 out vmid tqb_open

.control
* V-I loop
alter v.xdut.vpg acmag = 1
alter i.xdut.ipg acmag = 0
ac dec 20 1 1g
let tv = -v(xdut.pg)/v(xdut.pgm)
alter v.xdut.vpg acmag = 0
alter i.xdut.ipg acmag = 1
ac dec 20 1 1g
let ti = i(v.xdut.vpg)/(1 - i(v.xdut.vpg))
let t = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac fc_vi when tdb=0 fall=1
meas ac ph_vi find tph at=fc_vi
let pm_vi_deg = 180 + ph_vi
let fc_vi_mhz = fc_vi/1e6
let t0_vi_db = tdb[0]
print pm_vi_deg fc_vi_mhz t0_vi_db
alter i.xdut.ipg acmag = 0

* VMID buffer
alter v.xdut.vpm acmag = 1
alter i.xdut.ipm acmag = 0
ac dec 20 1 1g
let tv = -v(vmid)/v(xdut.vms)
alter v.xdut.vpm acmag = 0
alter i.xdut.ipm acmag = 1
ac dec 20 1 1g
let ti = i(v.xdut.vpm)/(1 - i(v.xdut.vpm))
let t = (ac3.tv*ti - 1)/(ac3.tv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac fc_vmid when tdb=0 fall=1
meas ac ph_vmid find tph at=fc_vmid
let pm_vmid_deg = 180 + ph_vmid
let fc_vmid_mhz = fc_vmid/1e6
let t0_vmid_db = tdb[0]
print pm_vmid_deg fc_vmid_mhz t0_vmid_db
alter i.xdut.ipm acmag = 0

* VD regulator
alter v.xdut.vpd acmag = 1
alter i.xdut.ipd acmag = 0
ac dec 20 1 1g
let tv = -v(xdut.vd)/v(xdut.vds)
alter v.xdut.vpd acmag = 0
alter i.xdut.ipd acmag = 1
ac dec 20 1 1g
let ti = i(v.xdut.vpd)/(1 - i(v.xdut.vpd))
let t = (ac5.tv*ti - 1)/(ac5.tv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac fc_vd when tdb=0 fall=1
meas ac ph_vd find tph at=fc_vd
let pm_vd_deg = 180 + ph_vd
let fc_vd_mhz = fc_vd/1e6
let t0_vd_db = tdb[0]
print pm_vd_deg fc_vd_mhz t0_vd_db
alter i.xdut.ipd acmag = 0

compose pms values ac2.pm_vi_deg ac4.pm_vmid_deg pm_vd_deg
let pm_min_deg = vecmin(pms)
print pm_min_deg
shell sh $ROOT/sim/cpu_seconds.sh
.endc
.end
