* model record, the core's differential collector current against X and Y
* KLU: every operating point with the whole bias in place falls into gmin stepping, where
* Sparse's path is long and may not finish (design notes 79 and 82).
.option klu

* The walk is benches/grid.sp's staircase, copied by model/bench.py in place of the line
* "* walk": a DC sweep of the grid fell into gmin stepping at every point.
.include ../../ip/tq_bias.spice
.include ../../ip/tq_vd.spice

vdd VDD 0 {vdd}
vref vrs 0 1.2
rref vrs VREF 1k
xbias VREF VDIV NBX NBY NB VCX VDD 0 PG PG tq_bias
xvd VD VD vmid NB VDD 0 tq_vd
vmid vmid 0 1.5

* X and Y balanced about 1.5 V through 1 kOhm
* walk
vcm cm 0 1.5
ex1 x1s cm xd 0 0.5
ex2 x2s cm xd 0 -0.5
ey1 y1s cm yd 0 0.5
ey2 y2s cm yd 0 -0.5
rsx1 x1s X1 1k
rsx2 x2s X2 1k
rsy1 y1s Y1 1k
rsy2 y2s Y2 1k

* the blocks, with ammeters between the cascode drains and the diodes, the Y pair and its tails
xgm X1 X2 XCA XCB XEA XEB 0 tq_xgm
xtail XEA XEB YEAT YEBT XCA XCB DAT DBT NBX NBY VCX 0 tq_tails
xcore VDD VD DA DB Y1 Y2 YEA YEB YCA YCB OP ON 0 tq_core
vida DA DAT 0
vidb DB DBT 0
viya YEA YEAT 0
viyb YEB YEBT 0
vop OP 0 {vdd - 0.83}
von ON 0 {vdd - 0.83}

.save i(vop) i(von) i(vida) i(vidb) i(viya) i(viyb) v(X1) v(X2) v(Y1) v(Y2)

.control
set wr_singlescale
set wr_vecnames
option numdgt=8
tran 20u 1700u 0 2.5u
linearize
let iop = i(vop)
let ion = i(von)
let ida = i(vida)
let idb = i(vidb)
let iya = i(viya)
let iyb = i(viyb)
let x1 = v(X1)
let x2 = v(X2)
let y1 = v(Y1)
let y2 = v(Y2)
wrdata core.txt x1 x2 y1 y2 iop ion ida idb iya iyb
echo model_block_done
.endc
.end
