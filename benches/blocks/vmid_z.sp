vmid_z: tq_vmid output impedance, rejection and loop
* The RF2 network comes from a collector Thevenin source, so its current and supply ripple are
* the real ones.

* standalone corner, replaced by sim/crossings.py
.param vdd=3.3
.temp 27
.lib cornerMOShv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../../ip/tq_vmid.spice
.option method=gear reltol=1e-4

vdd   VDD 0 dc {vdd} ac 0
* bias stand-in, 25 mV across one Ru
* I_B tracks the rsil corner as VREF/R_B does; NB is a unit diode at 0.49 I_B.
vrb   RBT 0 dc 25m
xrb   RBT 0 0 rsil w=1u l=70u
fnb   VDD NB vrb -0.49
xmnb  NB NB 0 0 sg13_hv_nmos w=10u l=2u ng=2

vdiv  VDS 0 dc 1.5
rdiv  VDS VDIV 4.7k

vidd  VDD VDDA dc 0
xvmid VDIV VMID FB NB VDDA 0 tq_vmid
vinj  FB VMID dc 0 ac 0
iinj  0 FB dc 0 ac 0
* test current into VMID: AC for Zout, DC for the sink/source range
iz    0 VMID dc 0 ac 0
xwm   VMID 0 cparasitic c=2p

* RF2 network, 55 Ru (RL 3, RC 13, RF 39)
vtp   VDD OPT dc 0.83
virf  OPT OPS dc 0
xr1 OPS r1 0 rsil w=1u l=70u
xr2 r1 r2 0 rsil w=1u l=70u
xr3 r2 r3 0 rsil w=1u l=70u
xr4 r3 r4 0 rsil w=1u l=70u
xr5 r4 r5 0 rsil w=1u l=70u
xr6 r5 r6 0 rsil w=1u l=70u
xr7 r6 r7 0 rsil w=1u l=70u
xr8 r7 r8 0 rsil w=1u l=70u
xr9 r8 r9 0 rsil w=1u l=70u
xr10 r9 r10 0 rsil w=1u l=70u
xr11 r10 r11 0 rsil w=1u l=70u
xr12 r11 r12 0 rsil w=1u l=70u
xr13 r12 r13 0 rsil w=1u l=70u
xr14 r13 r14 0 rsil w=1u l=70u
xr15 r14 r15 0 rsil w=1u l=70u
xr16 r15 r16 0 rsil w=1u l=70u
xr17 r16 r17 0 rsil w=1u l=70u
xr18 r17 r18 0 rsil w=1u l=70u
xr19 r18 r19 0 rsil w=1u l=70u
xr20 r19 r20 0 rsil w=1u l=70u
xr21 r20 r21 0 rsil w=1u l=70u
xr22 r21 r22 0 rsil w=1u l=70u
xr23 r22 r23 0 rsil w=1u l=70u
xr24 r23 r24 0 rsil w=1u l=70u
xr25 r24 r25 0 rsil w=1u l=70u
xr26 r25 r26 0 rsil w=1u l=70u
xr27 r26 r27 0 rsil w=1u l=70u
xr28 r27 r28 0 rsil w=1u l=70u
xr29 r28 r29 0 rsil w=1u l=70u
xr30 r29 r30 0 rsil w=1u l=70u
xr31 r30 r31 0 rsil w=1u l=70u
xr32 r31 r32 0 rsil w=1u l=70u
xr33 r32 r33 0 rsil w=1u l=70u
xr34 r33 r34 0 rsil w=1u l=70u
xr35 r34 r35 0 rsil w=1u l=70u
xr36 r35 r36 0 rsil w=1u l=70u
xr37 r36 r37 0 rsil w=1u l=70u
xr38 r37 r38 0 rsil w=1u l=70u
xr39 r38 r39 0 rsil w=1u l=70u
xr40 r39 r40 0 rsil w=1u l=70u
xr41 r40 r41 0 rsil w=1u l=70u
xr42 r41 r42 0 rsil w=1u l=70u
xr43 r42 r43 0 rsil w=1u l=70u
xr44 r43 r44 0 rsil w=1u l=70u
xr45 r44 r45 0 rsil w=1u l=70u
xr46 r45 r46 0 rsil w=1u l=70u
xr47 r46 r47 0 rsil w=1u l=70u
xr48 r47 r48 0 rsil w=1u l=70u
xr49 r48 r49 0 rsil w=1u l=70u
xr50 r49 r50 0 rsil w=1u l=70u
xr51 r50 r51 0 rsil w=1u l=70u
xr52 r51 r52 0 rsil w=1u l=70u
xr53 r52 r53 0 rsil w=1u l=70u
xr54 r53 r54 0 rsil w=1u l=70u
xr55 r54 VMID 0 rsil w=1u l=70u

* next stage's X2 input
rnx   VMID NXB 1k
vnx1  NX1S 0 dc 1.5
rnx1  NX1S NX1B 1k
* X-pair collectors at 1.70 V, as the cascodes hold them
vxc   NXC 0 dc 1.70
xqa1  NXC NXB NXE 0 npn13G2 Nx=1
xqa2  NXC NXB NXE 0 npn13G2 Nx=1
xqa3  NXC NXB NXE 0 npn13G2 Nx=1
xqa4  NXC NXB NXE 0 npn13G2 Nx=1
xqb1  NXC NX1B NXF 0 npn13G2 Nx=1
xqb2  NXC NX1B NXF 0 npn13G2 Nx=1
xqb3  NXC NX1B NXF 0 npn13G2 Nx=1
xqb4  NXC NX1B NXF 0 npn13G2 Nx=1
xrx1  NXE nx1 0 rsil w=1u l=70u
xrx2  nx1 nx2 0 rsil w=1u l=70u
xrx3  nx2 nx3 0 rsil w=1u l=70u
xrx4  nx3 nx4 0 rsil w=1u l=70u
xrx5  nx4 nx5 0 rsil w=1u l=70u
xrx6  nx5 nx6 0 rsil w=1u l=70u
xrx7  nx6 nx7 0 rsil w=1u l=70u
xrx8  nx7 NXF 0 rsil w=1u l=70u
fbx   VDD NBXS vrb -1
xmbx  NBXS NBXS 0 0 sg13_hv_nmos w=60u l=8u ng=8
xmx1  NXE NBXS 0 0 sg13_hv_nmos w=60u l=8u ng=8
xmx2  NXE NBXS 0 0 sg13_hv_nmos w=60u l=8u ng=8
xmx3  NXE NBXS 0 0 sg13_hv_nmos w=60u l=8u ng=8
xmx4  NXE NBXS 0 0 sg13_hv_nmos w=60u l=8u ng=8
xmx5  NXF NBXS 0 0 sg13_hv_nmos w=60u l=8u ng=8
xmx6  NXF NBXS 0 0 sg13_hv_nmos w=60u l=8u ng=8
xmx7  NXF NBXS 0 0 sg13_hv_nmos w=60u l=8u ng=8
xmx8  NXF NBXS 0 0 sg13_hv_nmos w=60u l=8u ng=8

.control
set num_threads=1
op
let vm = v(vmid)
let offs = (v(vmid) - 1.5)*1000
let irf = i(virf)*1e6
let idd = i(vidd)*1e6
set s_vm = "$&vm"
set s_off = "$&offs"
set s_irf = "$&irf"
set s_idd = "$&idd"
* sink and source range
dc iz -300u 2m 5u
let dv = v(vmid) - $s_vm
let sw = -300u + 5u*vector(length(dv))
let isink = (vecmax(sw*(dv lt 0.01)))*1e6 + $s_irf
let isource = -(vecmin(sw*(dv gt -0.01)))*1e6 - $s_irf
set s_isink = "$&isink"
set s_isource = "$&isource"
* output impedance
alter iz acmag=1
ac dec 40 100 1G
let zm = mag(v(vmid))
meas ac z100k find zm at=100k
meas ac z1m find zm at=1meg
set s_z100k = "$&z100k"
set s_z1m = "$&z1m"
* supply ripple
alter iz acmag=0
alter vdd acmag=1
ac dec 40 100 1G
let vs = mag(v(vmid))*1000
meas ac vs100k find vs at=100k
set s_vs = "$&vs100k"
* Tian run 1: voltage injection
alter vdd acmag=0
alter vinj acmag=1
ac dec 40 1k 1G
let tv = -v(vmid)/v(fb)
set p1 = $curplot
* Tian run 2: current injection
alter vinj acmag=0
alter iinj acmag=1
ac dec 40 1k 1G
let ti = i(vinj)/(1 - i(vinj))
let tv = {$p1}.tv
let t = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac fc when tdb=0 fall=1
meas ac phc find tph at=fc
meas ac t0db find tdb at=1k
let pm = 180 + phc
let fcm = fc/1e6
set s_fc = "$&fcm"
set s_pm = "$&pm"
set s_t0 = "$&t0db"
echo "vmid_v = $s_vm"
echo "offset_mv = $s_off"
echo "irf2_ua = $s_irf"
echo "idd_ua = $s_idd"
echo "zout_100k_ohm = $s_z100k"
echo "zout_1m_ohm = $s_z1m"
echo "vmid_supply_100k_mv_per_v = $s_vs"
echo "isink_max_ua = $s_isink"
echo "isource_max_ua = $s_isource"
echo "t_1k_db = $s_t0"
echo "fc_mhz = $s_fc"
echo "pm_deg = $s_pm"
.endc
.end
