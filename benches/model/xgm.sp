* model record, the X V-I converter, the bias and VMID
.include ../../ip/tq_bias.spice
* KLU: every operating point with the whole bias in place falls into gmin stepping, where
* Sparse's path is long and may not finish (design notes 79 and 82).
.option klu

vdd VDD 0 {vdd}
vref vrs 0 1.2
rref vrs VREF 1k
xbias VREF VDIV NBX NBY NB VCX VDD 0 PG PG tq_bias

* X balanced about 1.5 V through 1 kOhm
vcm cm 0 1.5
vx xin 0 0
ex1 x1s cm xin 0 0.5
ex2 x2s cm xin 0 -0.5
rsx1 x1s X1 1k
rsx2 x2s X2 1k

* the block
xgm X1 X2 XCA XCB XEA XEB 0 tq_xgm
xtail XEA XEB YEA YEB XCA XCB DA DB NBX NBY VCX 0 tq_tails

* cascode drains and Y tails on sources (the ammeters of x, IX and IY)
vda DA 0 {vdd/2 + 0.68}
vdb DB 0 {vdd/2 + 0.68}
vya YEA 0 0.72
vyb YEB 0 0.72

* VMID and its load
xvmid VDIV VMID VMID NB VDD 0 tq_vmid
irf2 0 VMID 36u
rnx VMID nx2 1k
xnx nx2 nx2 nxc nxc nxe nxe 0 tq_xgm
vnxc nxc 0 {vdd}
inxe nxe 0 200u

.control
set wr_singlescale
set wr_vecnames
option numdgt=8
op
let ia = -i(vda)
let ib = -i(vdb)
let ix = ia + ib
let iy = -i(vya) - i(vyb)
let vmid = v(VMID)
let vrefv = v(VREF)
let ibase = (v(x1s) - v(X1)) / 1k
wrdata bias.txt ix iy vmid vrefv ibase
dc vx -0.6 0.6 0.025
let ia = -i(vda)
let ib = -i(vdb)
let x1 = v(X1)
let x2 = v(X2)
wrdata xgm.txt x1 x2 ia ib
dc vref 1.1 1.3 0.05
let vmid = v(VMID)
let vrefv = v(VREF)
let iyv = -i(vya) - i(vyb)
wrdata vmid.txt vrefv vmid iyv
echo model_block_done
.endc
.end
