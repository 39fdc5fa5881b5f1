* tq_bias and tq_vd start-up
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
.param tr=1u zs=0
* Ru replica at 25 mV
vrep REP 0 0.025
xrr REP 0 0 rsil w=1u l=70u

* VDD ramp, or a forced-zero start with zs = 1
vsup SUP 0 pwl(0 {zs*vdd} 1u {zs*vdd} {1u+tr} {vdd})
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
xty01 DL NBY 0 0 sg13_hv_nmos w=60u l=8u ng=8
xty02 DL NBY 0 0 sg13_hv_nmos w=60u l=8u ng=8
xty03 DL NBY 0 0 sg13_hv_nmos w=60u l=8u ng=8
xty04 DL NBY 0 0 sg13_hv_nmos w=60u l=8u ng=8
xty05 DL NBY 0 0 sg13_hv_nmos w=60u l=8u ng=8
xty06 DL NBY 0 0 sg13_hv_nmos w=60u l=8u ng=8
xty07 DL NBY 0 0 sg13_hv_nmos w=60u l=8u ng=8
xty08 DL NBY 0 0 sg13_hv_nmos w=60u l=8u ng=8
xty09 DL NBY 0 0 sg13_hv_nmos w=60u l=8u ng=8
xty10 DL NBY 0 0 sg13_hv_nmos w=60u l=8u ng=8
xty11 DL NBY 0 0 sg13_hv_nmos w=60u l=8u ng=8
xty12 DL NBY 0 0 sg13_hv_nmos w=60u l=8u ng=8
xty13 DL NBY 0 0 sg13_hv_nmos w=60u l=8u ng=8
xty14 DL NBY 0 0 sg13_hv_nmos w=60u l=8u ng=8
xty15 DL NBY 0 0 sg13_hv_nmos w=60u l=8u ng=8
xty16 DL NBY 0 0 sg13_hv_nmos w=60u l=8u ng=8
xty17 DL NBY 0 0 sg13_hv_nmos w=60u l=8u ng=8
xty18 DL NBY 0 0 sg13_hv_nmos w=60u l=8u ng=8
xty19 DL NBY 0 0 sg13_hv_nmos w=60u l=8u ng=8
xty20 DL NBY 0 0 sg13_hv_nmos w=60u l=8u ng=8

.control
* start r1
alterparam tr=1e-06
reset
tran 20n 62u 
let tap = v(xbias.tap)
let vdv = v(vd)
let idd = -i(vsup)
let n = length(time)
let tapf = tap[n-1]
let irepv = -i(vrep)
let irep = irepv[n-1]
let vdf = vdv[n-1]
let iddf = idd[n-1]
let b1 = abs(tap/tapf-1) gt 0.01
let b2 = abs(vdv/vdf-1) gt 0.01
let b3 = abs(idd/iddf-1) gt 0.01
let settle_ib_us_r1 = 1e6*(vecmax(time*b1)-2e-06)
if settle_ib_us_r1 < 0
  let settle_ib_us_r1 = 0
end
let settle_vd_us_r1 = 1e6*(vecmax(time*b2)-2e-06)
if settle_vd_us_r1 < 0
  let settle_vd_us_r1 = 0
end
let settle_idd_us_r1 = 1e6*(vecmax(time*b3)-2e-06)
if settle_idd_us_r1 < 0
  let settle_idd_us_r1 = 0
end
let ib_end_ua_r1 = 1e6*tapf*irep/1.2
let vd_end_v_r1 = vdf
let idd_end_ma_r1 = 1000*iddf
print settle_ib_us_r1 settle_vd_us_r1 settle_idd_us_r1 ib_end_ua_r1 vd_end_v_r1 idd_end_ma_r1
let worst = vecmax(settle_ib_us_r1)
if settle_vd_us_r1 > worst
  let worst = settle_vd_us_r1
end
if settle_idd_us_r1 > worst
  let worst = settle_idd_us_r1
end
set sw_r1 = "$&worst"
* start r100
alterparam tr=0.0001
reset
tran 20n 161u 
let tap = v(xbias.tap)
let vdv = v(vd)
let idd = -i(vsup)
let n = length(time)
let tapf = tap[n-1]
let irepv = -i(vrep)
let irep = irepv[n-1]
let vdf = vdv[n-1]
let iddf = idd[n-1]
let b1 = abs(tap/tapf-1) gt 0.01
let b2 = abs(vdv/vdf-1) gt 0.01
let b3 = abs(idd/iddf-1) gt 0.01
let settle_ib_us_r100 = 1e6*(vecmax(time*b1)-0.000101)
if settle_ib_us_r100 < 0
  let settle_ib_us_r100 = 0
end
let settle_vd_us_r100 = 1e6*(vecmax(time*b2)-0.000101)
if settle_vd_us_r100 < 0
  let settle_vd_us_r100 = 0
end
let settle_idd_us_r100 = 1e6*(vecmax(time*b3)-0.000101)
if settle_idd_us_r100 < 0
  let settle_idd_us_r100 = 0
end
let ib_end_ua_r100 = 1e6*tapf*irep/1.2
let vd_end_v_r100 = vdf
let idd_end_ma_r100 = 1000*iddf
print settle_ib_us_r100 settle_vd_us_r100 settle_idd_us_r100 ib_end_ua_r100 vd_end_v_r100 idd_end_ma_r100
let worst = vecmax(settle_ib_us_r100)
if settle_vd_us_r100 > worst
  let worst = settle_vd_us_r100
end
if settle_idd_us_r100 > worst
  let worst = settle_idd_us_r100
end
set sw_r100 = "$&worst"
* start z
alterparam tr=1e-09
alterparam zs=1
reset
tran 20n 60u uic
let tap = v(xbias.tap)
let vdv = v(vd)
let idd = -i(vsup)
let n = length(time)
let tapf = tap[n-1]
let irepv = -i(vrep)
let irep = irepv[n-1]
let vdf = vdv[n-1]
let iddf = idd[n-1]
let b1 = abs(tap/tapf-1) gt 0.01
let b2 = abs(vdv/vdf-1) gt 0.01
let b3 = abs(idd/iddf-1) gt 0.01
let settle_ib_us_z = 1e6*(vecmax(time*b1)-0)
if settle_ib_us_z < 0
  let settle_ib_us_z = 0
end
let settle_vd_us_z = 1e6*(vecmax(time*b2)-0)
if settle_vd_us_z < 0
  let settle_vd_us_z = 0
end
let settle_idd_us_z = 1e6*(vecmax(time*b3)-0)
if settle_idd_us_z < 0
  let settle_idd_us_z = 0
end
let ib_end_ua_z = 1e6*tapf*irep/1.2
let vd_end_v_z = vdf
let idd_end_ma_z = 1000*iddf
print settle_ib_us_z settle_vd_us_z settle_idd_us_z ib_end_ua_z vd_end_v_z idd_end_ma_z
let worst = vecmax(settle_ib_us_z)
if settle_vd_us_z > worst
  let worst = settle_vd_us_z
end
if settle_idd_us_z > worst
  let worst = settle_idd_us_z
end
set sw_z = "$&worst"
let settle_us = $sw_r1
if $sw_r100 > settle_us
  let settle_us = $sw_r100
end
if $sw_z > settle_us
  let settle_us = $sw_z
end
print settle_us
.endc
.end
