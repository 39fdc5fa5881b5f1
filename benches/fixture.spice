* one input balanced about 1.5 V through 1 kOhm
.subckt tqb_bal D P N VSS
vcm cm VSS 1.5
ep ps cm D VSS 0.5
en ns cm D VSS -0.5
rp ps P 1k
rn ns N 1k
.ends tqb_bal

* next stage's X input: its X pair, tails and own bias, on a supply VDDN
.subckt tqb_xin P N VDDN VSS
vrefn vrs VSS 1.2
rrefn vrs vrefn 1k
xgm P N xca xcb xea xeb VSS tq_xgm
xtl xea xeb VSS VSS xca xcb VDDN VDDN nbx nby vcx VSS tq_tails
xbi vrefn vdiv nbx nby nb vcx VDDN VSS pgn pgn tq_bias
.ends tqb_xin

* next stage's X input, X2 from REF through 1 kOhm
* Its supply copies the DUT's VDD, so it ramps and ripples with it, but draws nothing from the DUT's
* source, so power counts the DUT alone.
.subckt tqb_next IN REF VSUP VSS
esup vddn VSS VSUP VSS 1
rx2 REF x2n 1k
xin IN x2n vddn VSS tqb_xin
.ends tqb_next

* the next link and X input behind it, the load of a chained cell's OUT
* The link keeps the next X pair inside its window; the single-ended load above drives its X1 to
* 0.5 or 2.5 V, where ngspice can lose its time step (design note 50).
.subckt tqb_linked IN REF VSUP VSS
esup vddn VSS VSUP VSS 1
xlk IN REF p n a a vddn VSS tq_link
xin p n vddn VSS tqb_xin
.ends tqb_linked

* sources of one DUT, OUT into 5 pF and a chained load
.subckt tqb_env_linked XD YD VDD VREF X1 X2 Y1 Y2 OUT VMID VSS
vref vrs VSS 1.2
rref vrs VREF 1k
xbx XD X1 X2 VSS tqb_bal
xby YD Y1 Y2 VSS tqb_bal
cl OUT VSS 5p
xnext OUT VMID VDD VSS tqb_linked
.ends tqb_env_linked

* sources and loads of one DUT
.subckt tqb_env XD YD VDD VREF X1 X2 Y1 Y2 OUT VMID VSS
vref vrs VSS 1.2
rref vrs VREF 1k
xbx XD X1 X2 VSS tqb_bal
xby YD Y1 Y2 VSS tqb_bal
cl OUT VSS 5p
rl OUT nin 1k
xnext nin VMID VDD VSS tqb_next
.ends tqb_env

* tutquad with a Tian probe in each loop
* The probes carry AC magnitude 0 until a loop bench alters them, so the operating point is tutquad's.
.subckt tqb_open VDD VSS VREF X1 X2 Y1 Y2 OUT VMID
xtop VDD VSS VREF X1 X2 Y1 Y2 OUT VMID fb vms vd vds pg pgm tq_top
* converter
vpc fb OUT dc 0 ac 0
ipc VSS fb dc 0 ac 0
* VMID buffer
vpm vms VMID dc 0 ac 0
ipm VSS vms dc 0 ac 0
* VD regulator
vpd vds vd dc 0 ac 0
ipd VSS vds dc 0 ac 0
* V-I loop
vpg pgm pg dc 0 ac 0
ipg VSS pgm dc 0 ac 0
.ends tqb_open

* first guess at the X = Y = 0 levels
* With npn13G2 self-heating on, stepping from an all-off guess failed on 6 of 30 mismatch samples.
* The guesses expect the DUT as xdut and its environment as xenv.
.nodeset v(out)=1.5 v(vmid)=1.5 v(xdut.vd)=3.04 v(xdut.pg)=2.6 v(xdut.xtop.da)=2.33 v(xdut.xtop.db)=2.33 v(xdut.xtop.op)=2.48
+ v(xdut.xtop.on)=2.48 v(xdut.xtop.vdiv)=1.5 v(xdut.xtop.nb)=0.925 v(xdut.xtop.nbx)=0.965
+ v(xdut.xtop.nby)=0.965 v(xdut.xtop.vcx)=2.90 v(xdut.xtop.xea)=0.75 v(xdut.xtop.xeb)=0.75
+ v(xdut.xtop.yea)=0.72 v(xdut.xtop.yeb)=0.72 v(xdut.xtop.xca)=1.69 v(xdut.xtop.xcb)=1.69
+ v(xdut.xtop.yca)=1.65 v(xdut.xtop.ycb)=1.65 v(xdut.xtop.xvd.pgv)=2.52
+ v(xdut.xtop.xvd.fbn)=1.65 v(xdut.xtop.xvd.half)=1.65 v(xdut.xtop.xvd.tm)=2.74
+ v(xdut.xtop.xvd.qb)=2.38 v(xdut.xtop.xbias.pg)=2.355 v(xdut.xtop.xbias.pc)=1.96
+ v(xdut.xtop.xbias.tap)=1.2 v(xdut.xtop.xbias.su)=0.01 v(xdut.xtop.xconv.xop.x)=0.81
+ v(xdut.xtop.xconv.xop.pb)=2.33 v(xdut.xtop.xconv.xop.tail)=1.33 v(xdut.xtop.xvmid.x)=0.83
* start levels of the PTAT cell in the DUT's and the next stage's bias generators (tt)
* Without them the chain's first operating point sat in gmin stepping for over 12 CPU-minutes at
* slow_cold and fast_hot.
.nodeset v(xdut.xtop.xbias.qb)=0.70 v(xdut.xtop.xbias.qe)=0.037 v(xdut.xtop.xbias.qf)=1.10
+ v(xenv.xnext.xin.xbi.qb)=0.70 v(xenv.xnext.xin.xbi.qe)=0.037 v(xenv.xnext.xin.xbi.qf)=1.10
.nodeset v(xenv.xnext.xin.xca)=1.69 v(xenv.xnext.xin.xcb)=1.69 v(xenv.xnext.xin.xea)=0.75
+ v(xenv.xnext.xin.xeb)=0.75 v(xenv.xnext.xin.nbx)=0.965 v(xenv.xnext.xin.vcx)=2.90
+ v(xenv.xnext.xin.nb)=0.925 v(xenv.xnext.xin.vdiv)=1.5 v(xenv.xnext.xin.pgn)=2.6
+ v(xenv.xnext.xin.xbi.pg)=2.355 v(xenv.xnext.xin.xbi.pc)=1.96 v(xenv.xnext.xin.xbi.tap)=1.2
+ v(xenv.xnext.xin.xbi.su)=0.01
