conv_loop: tq_conv loop gain and bandwidth
* The quad collectors are VDD-referenced Thevenin sources behind RL, so the op-amp inputs sit at
* their real common mode and follow VDD as on the chip.

* standalone corner, replaced by sim/crossings.py
.param vdd=3.3
.temp 27
.lib cornerMOShv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../../ip/tq_opamp.spice
.include ../../ip/tq_conv.spice
.option method=gear reltol=1e-4

vdd   VDD 0 dc {vdd} ac 0
* bias stand-in, 25 mV across one Ru
* I_B tracks the rsil corner as VREF/R_B does; NB is a unit diode at 0.49 I_B.
vrb   RBT 0 dc 25m
xrb   RBT 0 0 rsil w=1u l=70u
fnb   VDD NB vrb -0.49
xmnb  NB NB 0 0 sg13_hv_nmos w=10u l=2u ng=2
* VMID behind 20 Ohm
vmid  VMS 0 dc 1.5
rmid  VMS VMID 20

* collector sources and RL
vtp   VDD OPT dc 0.83
vtn   VDD ONT dc 0.83
vacp  OPT OPA dc 0 ac 0
vacn  ONT ONA dc 0 ac 0
xrlp1 OPA p1 0 rsil w=1u l=70u
xrlp2 p1 p2 0 rsil w=1u l=70u
xrlp3 p2 OP 0 rsil w=1u l=70u
xrln1 ONA n1 0 rsil w=1u l=70u
xrln2 n1 n2 0 rsil w=1u l=70u
xrln3 n2 ON 0 rsil w=1u l=70u
* quad collector capacitance
cop   OP 0 1.5p
con   ON 0 1.5p

vidd  VDD VDDA dc 0
xconv OP ON VMID OUT FB NB VDDA 0 tq_conv
* Tian probe at FB
vinj  FB OUT dc 0 ac 0
iinj  0 FB dc 0 ac 0

* load
cl    OUT 0 5p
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
let g = 39/16
let pmmin = 1000
let fcmin = 1e12
let f3min = 1e12
foreach tag 05 15 25
  let vout = $tag/10
  let vd = (vout - 1.5)/g
  let vp = 0.83 - vd/2
  let vn = 0.83 + vd/2
  alter vtp dc = $&vp
  alter vtn dc = $&vn
  op
  let outdc = v(out)
  let idd = i(vidd)*1e6
  set s_out = "$&outdc"
  set s_idd = "$&idd"
  echo "out_{$tag}_v = $s_out"
  echo "idd_{$tag}_ua = $s_idd"
  * Tian run 1: voltage injection
  alter vacp acmag=0
  alter vacn acmag=0
  alter iinj acmag=0
  alter vinj acmag=1
  ac dec 40 1k 1G
  let tv = -v(out)/v(fb)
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
  let pm = 180 + phc
  let fcm = fc/1e6
  set s_fc = "$&fcm"
  set s_pm = "$&pm"
  echo "fc_{$tag}_mhz = $s_fc"
  echo "pm_{$tag}_deg = $s_pm"
  if pm < pmmin
    let pmmin = pm
  end
  if fcm < fcmin
    let fcmin = fcm
  end
  * closed loop: 1 V differential between the collector sources
  alter iinj acmag=0
  alter vacp acmag=0.5
  alter vacn acmag=0.5
  alter vacn acphase=180
  ac dec 40 1k 1G
  let gdb = db(v(out))
  meas ac g0db find gdb at=1k
  let g0 = 10^(g0db/20)
  let g3 = g0db - 3
  meas ac f3 when gdb=g3 fall=1
  let f3m = f3/1e6
  set s_g0 = "$&g0"
  set s_f3 = "$&f3m"
  echo "gain_{$tag} = $s_g0"
  echo "f3db_{$tag}_mhz = $s_f3"
  if f3m < f3min
    let f3min = f3m
  end
  alter vacn acphase=0
end
* output swing error
foreach tag 04 26
  let vout = $tag/10
  let vd = (vout - 1.5)/g
  let vp = 0.83 - vd/2
  let vn = 0.83 + vd/2
  alter vtp dc = $&vp
  alter vtn dc = $&vn
  op
  let err = (v(out) - v(vmid) - g*vd)*1000
  set s_err = "$&err"
  echo "err_{$tag}_mv = $s_err"
end
set s_pmmin = "$&pmmin"
set s_fcmin = "$&fcmin"
set s_f3min = "$&f3min"
echo "pm_min_deg = $s_pmmin"
echo "fc_min_mhz = $s_fcmin"
echo "f3db_min_mhz = $s_f3min"
.endc
.end
