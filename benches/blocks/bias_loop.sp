* tq_bias V-I loop gain
* standalone corner, replaced by signoff
.param vdd=3.3
.temp 27
.lib cornerMOShv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../../ip/tq_amp.spice
.include ../../ip/tq_bias.spice
.option method=gear reltol=1e-4

vsup SUP 0 {vdd}
rsup SUP VDD 1
vref0 VREF0 0 1.2
rref VREF0 VREF 1k
xbias VREF VDIV NBX NBY NB VCX VDD 0 VIA VIG tq_bias
vt VIG VIA dc 0 ac 1
it 0 VIG dc 0 ac 0
* VMID buffer gate load
xwl VDIV 0 cparasitic c=1p

vex EX 0 0.78
xtx1 EX NBX 0 0 sg13_hv_nmos w=60u l=8u ng=8
xtx2 EX NBX 0 0 sg13_hv_nmos w=60u l=8u ng=8
xtx3 EX NBX 0 0 sg13_hv_nmos w=60u l=8u ng=8
xtx4 EX NBX 0 0 sg13_hv_nmos w=60u l=8u ng=8
xtx5 EX NBX 0 0 sg13_hv_nmos w=60u l=8u ng=8
xtx6 EX NBX 0 0 sg13_hv_nmos w=60u l=8u ng=8
xtx7 EX NBX 0 0 sg13_hv_nmos w=60u l=8u ng=8
xtx8 EX NBX 0 0 sg13_hv_nmos w=60u l=8u ng=8
xty1 EX NBY 0 0 sg13_hv_nmos w=60u l=8u ng=8
xty2 EX NBY 0 0 sg13_hv_nmos w=60u l=8u ng=8
xty3 EX NBY 0 0 sg13_hv_nmos w=60u l=8u ng=8
xty4 EX NBY 0 0 sg13_hv_nmos w=60u l=8u ng=8
xty5 EX NBY 0 0 sg13_hv_nmos w=60u l=8u ng=8
xty6 EX NBY 0 0 sg13_hv_nmos w=60u l=8u ng=8
xty7 EX NBY 0 0 sg13_hv_nmos w=60u l=8u ng=8
xty8 EX NBY 0 0 sg13_hv_nmos w=60u l=8u ng=8
xty9 EX NBY 0 0 sg13_hv_nmos w=60u l=8u ng=8
xty10 EX NBY 0 0 sg13_hv_nmos w=60u l=8u ng=8
xty11 EX NBY 0 0 sg13_hv_nmos w=60u l=8u ng=8
xty12 EX NBY 0 0 sg13_hv_nmos w=60u l=8u ng=8
xty13 EX NBY 0 0 sg13_hv_nmos w=60u l=8u ng=8
xty14 EX NBY 0 0 sg13_hv_nmos w=60u l=8u ng=8
xty15 EX NBY 0 0 sg13_hv_nmos w=60u l=8u ng=8
xty16 EX NBY 0 0 sg13_hv_nmos w=60u l=8u ng=8
xty17 EX NBY 0 0 sg13_hv_nmos w=60u l=8u ng=8
xty18 EX NBY 0 0 sg13_hv_nmos w=60u l=8u ng=8
xty19 EX NBY 0 0 sg13_hv_nmos w=60u l=8u ng=8
xty20 EX NBY 0 0 sg13_hv_nmos w=60u l=8u ng=8
vda DA 0 2.3
xcx1 DA VCX XC 0 sg13_hv_nmos w=20u l=1u ng=2
xcx2 DA VCX XC 0 sg13_hv_nmos w=20u l=1u ng=2
xcx3 DA VCX XC 0 sg13_hv_nmos w=20u l=1u ng=2
xcx4 DA VCX XC 0 sg13_hv_nmos w=20u l=1u ng=2
xcx5 DA VCX XC 0 sg13_hv_nmos w=20u l=1u ng=2
xcx6 DA VCX XC 0 sg13_hv_nmos w=20u l=1u ng=2
xcx7 DA VCX XC 0 sg13_hv_nmos w=20u l=1u ng=2
xcx8 DA VCX XC 0 sg13_hv_nmos w=20u l=1u ng=2
xtc1 XC NBX 0 0 sg13_hv_nmos w=60u l=8u ng=8
xtc2 XC NBX 0 0 sg13_hv_nmos w=60u l=8u ng=8
xtc3 XC NBX 0 0 sg13_hv_nmos w=60u l=8u ng=8
xtc4 XC NBX 0 0 sg13_hv_nmos w=60u l=8u ng=8
xtc5 XC NBX 0 0 sg13_hv_nmos w=60u l=8u ng=8
xtc6 XC NBX 0 0 sg13_hv_nmos w=60u l=8u ng=8
xtc7 XC NBX 0 0 sg13_hv_nmos w=60u l=8u ng=8
xtc8 XC NBX 0 0 sg13_hv_nmos w=60u l=8u ng=8
vsk SK 0 1.5
xsk1 SK NB 0 0 sg13_hv_nmos w=10u l=2u ng=2
xsk2 SK NB 0 0 sg13_hv_nmos w=10u l=2u ng=2
xsk3 SK NB 0 0 sg13_hv_nmos w=10u l=2u ng=2
xsk4 SK NB 0 0 sg13_hv_nmos w=10u l=2u ng=2
xsk5 SK NB 0 0 sg13_hv_nmos w=10u l=2u ng=2
xsk6 SK NB 0 0 sg13_hv_nmos w=10u l=2u ng=2

.control
op
alter vt acmag=1
alter it acmag=0
ac dec 40 10 1g
set p1 = $curplot
alter vt acmag=0
alter it acmag=1
ac dec 40 10 1g
let tv = -{$p1}.v(via)/{$p1}.v(vig)
let ti = i(vt)/(1-i(vt))
let tl = (tv*ti-1)/(tv+ti+2)
let tmag = mag(tl)
let tph = 180/pi*cph(tl)
let tdb = db(tl)
let t0_vi_db = tdb[0]
meas ac fc_vi_hz when tmag=1 fall=1
meas ac ph_at_fc find tph when tmag=1 fall=1
let pm_vi_deg = 180+ph_at_fc
* gain margin, 200 when the phase stays above -180 deg
let sel = tph lt -180
let gmv = tdb*sel-200*(1-sel)
let gm_vi_db = -vecmax(gmv)
print t0_vi_db fc_vi_hz pm_vi_deg gm_vi_db
.endc
.end
