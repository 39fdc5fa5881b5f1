* tq_bias DC levels and line sensitivity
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

vsup SUP 0 dc {vdd} ac 1
rsup SUP VDD 1
vref0 VREF0 0 1.2
rref VREF0 VREF 1k
vmeas VDD VDDB 0
xbias VREF VDIV NBX NBY NB VCX VDDB 0 VIA VIA tq_bias

* Ru replica at 25 mV, for the string current
vrep REP 0 0.025
xrr REP 0 0 rsil w=1u l=70u

* IX, 8 tail units on NBX
vex EX 0 0.78
vix EX EXI 0
xtx1 EXI NBX 0 0 sg13_hv_nmos w=60u l=8u ng=8
xtx2 EXI NBX 0 0 sg13_hv_nmos w=60u l=8u ng=8
xtx3 EXI NBX 0 0 sg13_hv_nmos w=60u l=8u ng=8
xtx4 EXI NBX 0 0 sg13_hv_nmos w=60u l=8u ng=8
xtx5 EXI NBX 0 0 sg13_hv_nmos w=60u l=8u ng=8
xtx6 EXI NBX 0 0 sg13_hv_nmos w=60u l=8u ng=8
xtx7 EXI NBX 0 0 sg13_hv_nmos w=60u l=8u ng=8
xtx8 EXI NBX 0 0 sg13_hv_nmos w=60u l=8u ng=8
* IY, 20 tail units on NBY
viy EX EYI 0
xty01 EYI NBY 0 0 sg13_hv_nmos w=60u l=8u ng=8
xty02 EYI NBY 0 0 sg13_hv_nmos w=60u l=8u ng=8
xty03 EYI NBY 0 0 sg13_hv_nmos w=60u l=8u ng=8
xty04 EYI NBY 0 0 sg13_hv_nmos w=60u l=8u ng=8
xty05 EYI NBY 0 0 sg13_hv_nmos w=60u l=8u ng=8
xty06 EYI NBY 0 0 sg13_hv_nmos w=60u l=8u ng=8
xty07 EYI NBY 0 0 sg13_hv_nmos w=60u l=8u ng=8
xty08 EYI NBY 0 0 sg13_hv_nmos w=60u l=8u ng=8
xty09 EYI NBY 0 0 sg13_hv_nmos w=60u l=8u ng=8
xty10 EYI NBY 0 0 sg13_hv_nmos w=60u l=8u ng=8
xty11 EYI NBY 0 0 sg13_hv_nmos w=60u l=8u ng=8
xty12 EYI NBY 0 0 sg13_hv_nmos w=60u l=8u ng=8
xty13 EYI NBY 0 0 sg13_hv_nmos w=60u l=8u ng=8
xty14 EYI NBY 0 0 sg13_hv_nmos w=60u l=8u ng=8
xty15 EYI NBY 0 0 sg13_hv_nmos w=60u l=8u ng=8
xty16 EYI NBY 0 0 sg13_hv_nmos w=60u l=8u ng=8
xty17 EYI NBY 0 0 sg13_hv_nmos w=60u l=8u ng=8
xty18 EYI NBY 0 0 sg13_hv_nmos w=60u l=8u ng=8
xty19 EYI NBY 0 0 sg13_hv_nmos w=60u l=8u ng=8
xty20 EYI NBY 0 0 sg13_hv_nmos w=60u l=8u ng=8
* VCX load, one side of X-pair cascodes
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
* NB, op-amp sink copies
vsk SK 0 1.5
vinb SK SKI 0
xsk1 SKI NB 0 0 sg13_hv_nmos w=10u l=2u ng=2
xsk2 SK NB 0 0 sg13_hv_nmos w=10u l=2u ng=2
xsk3 SK NB 0 0 sg13_hv_nmos w=10u l=2u ng=2
xsk4 SK NB 0 0 sg13_hv_nmos w=10u l=2u ng=2
xsk5 SK NB 0 0 sg13_hv_nmos w=10u l=2u ng=2
xsk6 SK NB 0 0 sg13_hv_nmos w=10u l=2u ng=2

.control
op
let irep = -i(vrep)
let i_b_ua = 1e6*v(xbias.tap)*irep/1.2
let ix_ua = 1e6*i(vix)
let iy_ua = 1e6*i(viy)
let inb_ua = 1e6*i(vinb)
let ix_over_ib = ix_ua/i_b_ua
let iy_over_ib = iy_ua/i_b_ua
let inb_over_ib = inb_ua/i_b_ua
let vdiv_v = v(vdiv)
let vcx_v = v(vcx)
let xc_v = v(xc)
let nb_v = v(nb)
let nbx_v = v(nbx)
let nby_v = v(nby)
let vsd_main_v = v(vddb)-v(xbias.sx)
let vsd_ref_v = v(vddb)-v(xbias.sr)
let vsd_vcx_v = v(vddb)-v(vcx)
let vds_follower_v = v(xbias.pc)-v(vdiv)
let su_v = v(xbias.su)
let start_vgs_v = v(xbias.su)-v(via)
* start device current
* The device probe needs the schematic netlist.
let istart_na = 1e9*@n.xbias.xss.nsg13_hv_nmos[ids]
let start_leak_pct = 100*1e-3*istart_na/i_b_ua
let ibias_ua = 1e6*i(vmeas)
print i_b_ua ix_ua iy_ua inb_ua ix_over_ib iy_over_ib inb_over_ib
set ixdc = "$&ix_ua"
set iydc = "$&iy_ua"
print vdiv_v vcx_v xc_v nb_v nbx_v nby_v vsd_main_v vsd_ref_v vsd_vcx_v vds_follower_v su_v start_vgs_v istart_na start_leak_pct ibias_ua
dc vsup 3.3 3.6 0.3
let ibd = v(xbias.tap)
let ixd = i(vix)
let iyd = i(viy)
let dix_pct_per_v = 100*(ixd[1]-ixd[0])/0.3/ixd[0]
let diy_pct_per_v = 100*(iyd[1]-iyd[0])/0.3/iyd[0]
let dib_pct_per_v = 100*(ibd[1]-ibd[0])/0.3/ibd[0]
print dib_pct_per_v dix_pct_per_v diy_pct_per_v
* supply ripple at 100 kHz
ac lin 1 100k 100k
let dix_100k_pct_per_v = 100*mag(i(vix))/($ixdc*1e-6)
let diy_100k_pct_per_v = 100*mag(i(viy))/($iydc*1e-6)
print dix_100k_pct_per_v diy_100k_pct_per_v
.endc
.end
