* tq_vd DC levels
* The load is a stand-in for the core: 8 diode units over 28 tail units, and yl = 0 turns the 20
* NBY units off.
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
xvd VD VD VMID NB VDDR 0 tq_vd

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
let vd_v = v(vd)
let headroom_mv = 1000*(v(vdd)-v(vd))
let iload_ma = 1000*i(vil)
let pgv_v = v(xvd.pgv)
let vsg_pass_v = v(vdd)-v(xvd.pgv)
let fbn_v = v(xvd.fbn)
let half_v = v(xvd.half)
let vce_q_v = v(xvd.tm)-v(xvd.fbn)
let ireg_ua = 1e6*(i(vmr)-i(vil))
print vd_v headroom_mv iload_ma pgv_v vsg_pass_v fbn_v half_v vce_q_v ireg_ua
dc vsup 3.3 3.6 0.3
let vdv = v(vd)
let vdd_v = v(vdd)
let vd_33_v = vdv[0]
let vd_36_v = vdv[1]
let headroom_33_mv = 1000*(vdd_v[0]-vdv[0])
let headroom_36_mv = 1000*(vdd_v[1]-vdv[1])
let dvd_dvdd = (vdv[1]-vdv[0])/(vdd_v[1]-vdd_v[0])
print vd_33_v vd_36_v headroom_33_mv headroom_36_mv dvd_dvdd
alterparam yl=0
reset
op
let vd_light_v = v(vd)
let headroom_light_mv = 1000*(v(vdd)-v(vd))
let iload_light_ma = 1000*i(vil)
print vd_light_v headroom_light_mv iload_light_ma
alterparam yl=1
reset
* temperature sweep last, since it changes the temperature
option temp=-40
op
let vd_m40_v = v(vd)
print vd_m40_v
option temp=27
op
let vd_27_v = v(vd)
print vd_27_v
option temp=105
op
let vd_105_v = v(vd)
print vd_105_v
.endc
.end
