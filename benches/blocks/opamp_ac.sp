opamp_ac: tq_opamp open loop
* A DC-only servo holds OUT at 1.5 V, so the AC runs see the open loop.

* standalone corner, replaced by sim/crossings.py
.param vdd=3.3
.temp 27
.lib cornerMOShv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../../ip/tq_opamp.spice
.option method=gear reltol=1e-4

* input common mode as in the converter
.param vcm='1.5 + (vdd - 2.33)*39/55'
vdd   VDD 0 dc {vdd} ac 0
* bias stand-in, 25 mV across one Ru
* I_B tracks the rsil corner as VREF/R_B does; NB is a unit diode at 0.49 I_B.
vrb   RBT 0 dc 25m
xrb   RBT 0 0 rsil w=1u l=70u
fnb   VDD NB vrb -0.49
xmnb  NB NB 0 0 sg13_hv_nmos w=10u l=2u ng=2

vinp  INP 0 dc {vcm} ac 1
* DC servo
efb   FBS SH OUT 0 1
esh   SH SH1 INP 0 1
vsh   SH1 0 dc -1.5
rdc   FBS INN 1G
cdc   INN CMAC 1
vcmac CMAC 0 dc 0 ac 0

vidd  VDD VDDA dc 0
xdut  INP INN OUT NB VDDA 0 tq_opamp

* load
cl    OUT 0 5p
vrf   RFE 0 dc {vcm}
xrf1   OUT r1 0 rsil w=1u l=70u
xrf2   r1 r2 0 rsil w=1u l=70u
xrf3   r2 r3 0 rsil w=1u l=70u
xrf4   r3 r4 0 rsil w=1u l=70u
xrf5   r4 r5 0 rsil w=1u l=70u
xrf6   r5 r6 0 rsil w=1u l=70u
xrf7   r6 r7 0 rsil w=1u l=70u
xrf8   r7 r8 0 rsil w=1u l=70u
xrf9   r8 r9 0 rsil w=1u l=70u
xrf10  r9 r10 0 rsil w=1u l=70u
xrf11  r10 r11 0 rsil w=1u l=70u
xrf12  r11 r12 0 rsil w=1u l=70u
xrf13  r12 r13 0 rsil w=1u l=70u
xrf14  r13 r14 0 rsil w=1u l=70u
xrf15  r14 r15 0 rsil w=1u l=70u
xrf16  r15 r16 0 rsil w=1u l=70u
xrf17  r16 r17 0 rsil w=1u l=70u
xrf18  r17 r18 0 rsil w=1u l=70u
xrf19  r18 r19 0 rsil w=1u l=70u
xrf20  r19 r20 0 rsil w=1u l=70u
xrf21  r20 r21 0 rsil w=1u l=70u
xrf22  r21 r22 0 rsil w=1u l=70u
xrf23  r22 r23 0 rsil w=1u l=70u
xrf24  r23 r24 0 rsil w=1u l=70u
xrf25  r24 r25 0 rsil w=1u l=70u
xrf26  r25 r26 0 rsil w=1u l=70u
xrf27  r26 r27 0 rsil w=1u l=70u
xrf28  r27 r28 0 rsil w=1u l=70u
xrf29  r28 r29 0 rsil w=1u l=70u
xrf30  r29 r30 0 rsil w=1u l=70u
xrf31  r30 r31 0 rsil w=1u l=70u
xrf32  r31 r32 0 rsil w=1u l=70u
xrf33  r32 r33 0 rsil w=1u l=70u
xrf34  r33 r34 0 rsil w=1u l=70u
xrf35  r34 r35 0 rsil w=1u l=70u
xrf36  r35 r36 0 rsil w=1u l=70u
xrf37  r36 r37 0 rsil w=1u l=70u
xrf38  r37 r38 0 rsil w=1u l=70u
xrf39  r38 RFE 0 rsil w=1u l=70u
rnx   OUT NXB 1k
* next stage's X pair stand-in
vnx2  NX2S 0 dc 1.5
rnx2  NX2S NX2B 1k
* X-pair collectors at 1.70 V, as the cascodes hold them
vxc   NXC 0 dc 1.70
xqa1  NXC NXB NXE 0 npn13G2 Nx=1
xqa2  NXC NXB NXE 0 npn13G2 Nx=1
xqa3  NXC NXB NXE 0 npn13G2 Nx=1
xqa4  NXC NXB NXE 0 npn13G2 Nx=1
xqb1  NXC NX2B NXF 0 npn13G2 Nx=1
xqb2  NXC NX2B NXF 0 npn13G2 Nx=1
xqb3  NXC NX2B NXF 0 npn13G2 Nx=1
xqb4  NXC NX2B NXF 0 npn13G2 Nx=1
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
let idd_ua = i(vidd)*1e6
set s_idd = "$&idd_ua"
print v(out) v(inn) v(inp) v(xdut.x) v(xdut.f1) v(xdut.tail) v(xdut.pc) v(xdut.pb)
* run 1: differential
ac dec 40 10 1G
let a = v(out)
let adb = db(a)
let aph = 180/pi*cph(a)
meas ac a0_db find adb at=10
meas ac ugf when adb=0
meas ac ph_u find aph at=ugf
let pm_unity_deg = 180 + ph_u
meas ac f_p1 when adb=a0_db-3
let ugf_mhz = ugf/1e6
let gbw_mhz = f_p1*10^(a0_db/20)/1e6
meas ac a100k_db find adb at=100k
set s_a0 = "$&a0_db"
set s_ugf = "$&ugf_mhz"
set s_pm = "$&pm_unity_deg"
set s_gbw = "$&gbw_mhz"
set s_a100k = "$&a100k_db"
* run 2: supply
alter vinp acmag=0
alter vdd acmag=1
ac dec 40 10 1G
let add = db(v(out))
meas ac add100k_db find add at=100k
let psr_100k_db = $s_a100k - add100k_db
set s_psr = "$&psr_100k_db"
* run 3: common mode
alter vdd acmag=0
alter vinp acmag=1
alter vcmac acmag=1
ac dec 40 10 1G
let acm = db(v(out))
meas ac acm100k_db find acm at=100k
let cmrr_100k_db = $s_a100k - acm100k_db
set s_cmrr = "$&cmrr_100k_db"
* gain at 2.0 and 2.8 V common mode
alter vcmac acmag=0
foreach tag 20 28
  let cmv = $tag/10
  alter vinp dc = $&cmv
  ac dec 10 10 100
  let adbc = db(v(out))
  meas ac a0c find adbc at=10
  set s_a0c = "$&a0c"
  echo "a0_cm{$tag}_db = $s_a0c"
end
echo "idd_ua = $s_idd"
echo "a0_db = $s_a0"
echo "ugf_mhz = $s_ugf"
echo "pm_unity_deg = $s_pm"
echo "gbw_mhz = $s_gbw"
echo "a100k_db = $s_a100k"
echo "psr_100k_db = $s_psr"
echo "cmrr_100k_db = $s_cmrr"
.endc
.end
