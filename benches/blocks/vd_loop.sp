* tq_vd loop gain
* standalone corner, replaced by signoff
.param vdd=3.3
.temp 27
.lib cornerMOShv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../../ip/tq_amp.spice
.include ../../ip/tq_bias.spice
.include ../../ip/tq_vd.spice
.option method=gear reltol=1e-4
.param yl=1

vsup SUP 0 {vdd}
rsup SUP VDD 1
vref0 VREF0 0 1.2
rref VREF0 VREF 1k
vmid0 VMID0 0 1.5
rmid VMID0 VMID 100
xbias VREF VDIV NBX NBY NB VCX VDD 0 VIA VIA tq_bias
vmr VDD VDDR 0
xvd VD VS VMID NB VDDR 0 tq_vd
* Tian probe at VS
vt VS VD dc 0 ac 1
it 0 VS dc 0 ac 0

* load: 8 diode units, then the tails
vil VD VDL 0
xd1 VDL VDL DL 0 npn13G2 Nx=1
xd2 VDL VDL DL 0 npn13G2 Nx=1
xd3 VDL VDL DL 0 npn13G2 Nx=1
xd4 VDL VDL DL 0 npn13G2 Nx=1
xd5 VDL VDL DL 0 npn13G2 Nx=1
xd6 VDL VDL DL 0 npn13G2 Nx=1
xd7 VDL VDL DL 0 npn13G2 Nx=1
xd8 VDL VDL DL 0 npn13G2 Nx=1
xwl VD 0 cparasitic c=1p
xtx1 DL NBX 0 0 sg13_hv_nmos w=60u l=8u ng=8
xtx2 DL NBX 0 0 sg13_hv_nmos w=60u l=8u ng=8
xtx3 DL NBX 0 0 sg13_hv_nmos w=60u l=8u ng=8
xtx4 DL NBX 0 0 sg13_hv_nmos w=60u l=8u ng=8
xtx5 DL NBX 0 0 sg13_hv_nmos w=60u l=8u ng=8
xtx6 DL NBX 0 0 sg13_hv_nmos w=60u l=8u ng=8
xtx7 DL NBX 0 0 sg13_hv_nmos w=60u l=8u ng=8
xtx8 DL NBX 0 0 sg13_hv_nmos w=60u l=8u ng=8
byl NBYL 0 V = {yl}*v(NBY)
xty01 DL NBYL 0 0 sg13_hv_nmos w=60u l=8u ng=8
xty02 DL NBYL 0 0 sg13_hv_nmos w=60u l=8u ng=8
xty03 DL NBYL 0 0 sg13_hv_nmos w=60u l=8u ng=8
xty04 DL NBYL 0 0 sg13_hv_nmos w=60u l=8u ng=8
xty05 DL NBYL 0 0 sg13_hv_nmos w=60u l=8u ng=8
xty06 DL NBYL 0 0 sg13_hv_nmos w=60u l=8u ng=8
xty07 DL NBYL 0 0 sg13_hv_nmos w=60u l=8u ng=8
xty08 DL NBYL 0 0 sg13_hv_nmos w=60u l=8u ng=8
xty09 DL NBYL 0 0 sg13_hv_nmos w=60u l=8u ng=8
xty10 DL NBYL 0 0 sg13_hv_nmos w=60u l=8u ng=8
xty11 DL NBYL 0 0 sg13_hv_nmos w=60u l=8u ng=8
xty12 DL NBYL 0 0 sg13_hv_nmos w=60u l=8u ng=8
xty13 DL NBYL 0 0 sg13_hv_nmos w=60u l=8u ng=8
xty14 DL NBYL 0 0 sg13_hv_nmos w=60u l=8u ng=8
xty15 DL NBYL 0 0 sg13_hv_nmos w=60u l=8u ng=8
xty16 DL NBYL 0 0 sg13_hv_nmos w=60u l=8u ng=8
xty17 DL NBYL 0 0 sg13_hv_nmos w=60u l=8u ng=8
xty18 DL NBYL 0 0 sg13_hv_nmos w=60u l=8u ng=8
xty19 DL NBYL 0 0 sg13_hv_nmos w=60u l=8u ng=8
xty20 DL NBYL 0 0 sg13_hv_nmos w=60u l=8u ng=8

.control
op
alter vt acmag=1
alter it acmag=0
ac dec 40 10 1g
set p1 = $curplot
alter vt acmag=0
alter it acmag=1
ac dec 40 10 1g
let tv = -{$p1}.v(vd)/{$p1}.v(vs)
let ti = i(vt)/(1-i(vt))
let tl = (tv*ti-1)/(tv+ti+2)
let tmag = mag(tl)
let tph = 180/pi*cph(tl)
let tdb = db(tl)
let t0_vd_db = tdb[0]
meas ac fc_vd_hz when tmag=1 fall=1
meas ac ph_at_fc find tph when tmag=1 fall=1
let pm_vd_deg = 180+ph_at_fc
print t0_vd_db fc_vd_hz pm_vd_deg
alterparam yl=0
reset
op
alter vt acmag=1
alter it acmag=0
ac dec 40 10 1g
set p1 = $curplot
alter vt acmag=0
alter it acmag=1
ac dec 40 10 1g
let tv = -{$p1}.v(vd)/{$p1}.v(vs)
let ti = i(vt)/(1-i(vt))
let tl = (tv*ti-1)/(tv+ti+2)
let tmag = mag(tl)
let tph = 180/pi*cph(tl)
let tdb = db(tl)
let t0_vd_light_db = tdb[0]
meas ac fc_vd_light_hz when tmag=1 fall=1
meas ac ph_at_fc_l find tph when tmag=1 fall=1
let pm_vd_light_deg = 180+ph_at_fc_l
print t0_vd_light_db fc_vd_light_hz pm_vd_light_deg
.endc
.end
