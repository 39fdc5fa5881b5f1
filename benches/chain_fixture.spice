* tqc_env: both cells' sources and loads
* The first cell's X and Y and the second cell's Y are driven balanced through 1 kOhm, one VREF
* serves both cells, and each OUT carries 5 pF.
.subckt tqc_env XD Y1D Y2D VDD VREF X1 X2 Y1 Y2 YB1 YB2 W1 W2 VMID2 VSS
vref vrs VSS 1.2
rref vrs VREF 1k
xbx XD X1 X2 VSS tqb_bal
xby Y1D Y1 Y2 VSS tqb_bal
xbyb Y2D YB1 YB2 VSS tqb_bal
cl1 W1 VSS 5p
cl2 W2 VSS 5p
xnext W2 VMID2 VDD VSS tqb_linked
.ends tqc_env

* start levels of the second cell and the link at X = Y = 0 (the first cell's are the fixture's)
.nodeset v(out2)=1.5 v(vmid2)=1.5 v(xb1)=1.5 v(xb2)=1.5 v(la)=1.5 v(xlink.pb)=2.34
+ v(xlink.t)=2.4 v(xlink.x)=0.83 v(xlink.d)=0.83 v(xlink.inn)=1.5
.nodeset v(xdut2.vd)=3.04 v(xdut2.pg)=2.6 v(xdut2.xtop.da)=2.33 v(xdut2.xtop.db)=2.33 v(xdut2.xtop.op)=2.48
+ v(xdut2.xtop.on)=2.48 v(xdut2.xtop.vdiv)=1.5 v(xdut2.xtop.nb)=0.925 v(xdut2.xtop.nbx)=0.965
+ v(xdut2.xtop.nby)=0.965 v(xdut2.xtop.vcx)=2.90 v(xdut2.xtop.xea)=0.75 v(xdut2.xtop.xeb)=0.75
+ v(xdut2.xtop.yea)=0.72 v(xdut2.xtop.yeb)=0.72 v(xdut2.xtop.xca)=1.69 v(xdut2.xtop.xcb)=1.69
+ v(xdut2.xtop.yca)=1.65 v(xdut2.xtop.ycb)=1.65 v(xdut2.xtop.xvd.pgv)=2.52
+ v(xdut2.xtop.xvd.fbn)=1.65 v(xdut2.xtop.xvd.half)=1.65 v(xdut2.xtop.xvd.tm)=2.74
+ v(xdut2.xtop.xvd.qb)=2.38 v(xdut2.xtop.xbias.pg)=2.355 v(xdut2.xtop.xbias.pc)=1.96
+ v(xdut2.xtop.xbias.tap)=1.2 v(xdut2.xtop.xbias.su)=0.01 v(xdut2.xtop.xconv.xop.x)=0.81
+ v(xdut2.xtop.xconv.xop.pb)=2.33 v(xdut2.xtop.xconv.xop.tail)=1.33 v(xdut2.xtop.xvmid.x)=0.83

* start levels of the second cell's PTAT cell (the first cell's and the next stage's are the fixture's)
.nodeset v(xdut2.xtop.xbias.qb)=0.70 v(xdut2.xtop.xbias.qe)=0.037 v(xdut2.xtop.xbias.qf)=1.10
