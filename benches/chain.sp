* tutquad chain: two cells and tq_link forming W2 = 1.5 + 8 X Y1 Y2, worst abs(W2 - 1.5 - 8 X Y1 Y2) over a staircase walk
* W1 = VMID + K X Y1 from the first cell, driven as in the fixture; tq_link gives the second cell
* X = (W1 - VMID)/2 at common mode VMID; W2 = VMID + K X Y2. The three sources walk the 27
* points of X, Y1, Y2 in {-0.5, 0, +0.5} V, one input stepping 0.5 V at a time, 20 us a point (a
* 5 us ramp, then the hold; each point read at the end of its hold), from (0, 0, -0.5), where
* both cells' X sides are balanced. No path through all 27 points can start at X = Y1 = Y2 = 0
* (the grid is bipartite with 14 and 13 points, and the centre is in the smaller part).
.include ../ip/tq_conv.spice
.include ../ip/tq_bias.spice
.include ../ip/tq_vd.spice
.include ../ip/tq_top.spice
.include ../ip/tutquad.spice
.include fixture.spice
.include chain_fixture.spice
vdd vdd 0 {vdd}
vxd xd 0 pwl(0 0 20u 0 25u -0.5 40u -0.5 45u -0.5 60u -0.5 65u 0 80u 0 85u 0.5 100u 0.5 105u 0.5 120u 0.5 125u 0.5 140u 0.5 145u 0 160u 0 165u -0.5 180u -0.5 185u -0.5 200u -0.5 205u 0 220u 0 225u 0.5 240u 0.5 245u 0.5 260u 0.5 265u 0 280u 0 285u -0.5 300u -0.5 305u -0.5 320u -0.5 325u 0 340u 0 345u 0.5 360u 0.5 365u 0.5 380u 0.5 385u 0 400u 0 405u -0.5 420u -0.5 425u -0.5 440u -0.5 445u 0 460u 0 465u 0.5 480u 0.5 485u 0.5 500u 0.5 505u 0 520u 0 525u -0.5 540u -0.5)
vy1d y1d 0 pwl(0 0 20u 0 25u 0 40u 0 45u -0.5 60u -0.5 65u -0.5 80u -0.5 85u -0.5 100u -0.5 105u 0 120u 0 125u 0.5 140u 0.5 145u 0.5 160u 0.5 165u 0.5 180u 0.5 185u 0.5 200u 0.5 205u 0.5 220u 0.5 225u 0.5 240u 0.5 245u 0 260u 0 265u 0 280u 0 285u 0 300u 0 305u -0.5 320u -0.5 325u -0.5 340u -0.5 345u -0.5 360u -0.5 365u -0.5 380u -0.5 385u -0.5 400u -0.5 405u -0.5 420u -0.5 425u 0 440u 0 445u 0 460u 0 465u 0 480u 0 485u 0.5 500u 0.5 505u 0.5 520u 0.5 525u 0.5 540u 0.5)
vy2d y2d 0 pwl(0 -0.5 20u -0.5 25u -0.5 40u -0.5 45u -0.5 60u -0.5 65u -0.5 80u -0.5 85u -0.5 100u -0.5 105u -0.5 120u -0.5 125u -0.5 140u -0.5 145u -0.5 160u -0.5 165u -0.5 180u -0.5 185u 0 200u 0 205u 0 220u 0 225u 0 240u 0 245u 0 260u 0 265u 0 280u 0 285u 0 300u 0 305u 0 320u 0 325u 0 340u 0 345u 0 360u 0 365u 0.5 380u 0.5 385u 0.5 400u 0.5 405u 0.5 420u 0.5 425u 0.5 440u 0.5 445u 0.5 460u 0.5 465u 0.5 480u 0.5 485u 0.5 500u 0.5 505u 0.5 520u 0.5 525u 0.5 540u 0.5)
xenv xd y1d y2d vdd vref x1 x2 y1 y2 yb1 yb2 out out2 vmid2 0 tqc_env
xdut vdd 0 vref x1 x2 y1 y2 out vmid tutquad
xlink out vmid xb1 xb2 la la vdd 0 tq_link
xdut2 vdd 0 vref xb1 xb2 yb1 yb2 out2 vmid2 tutquad
.control
save out vmid out2 vmid2 xb1 xb2 xd y1d y2d
tran 20u 540u 0 5u
linearize out vmid out2 vmid2 xb1 xb2 xd y1d y2d

* the chain against its ideal, and each part alone
let err = abs(v(out2) - 1.5 - 8 * v(xd) * v(y1d) * v(y2d))
let err_mv = 1000 * vecmax(err)
let err1 = abs(v(out) - 1.5 - 4 * v(xd) * v(y1d))
let err1_mv = 1000 * vecmax(err1)
let link = abs(v(xb1) - v(xb2) - (v(out) - v(vmid)) / 2)
let link_err_mv = 1000 * vecmax(link)
let cm = (v(xb1) + v(xb2)) / 2
let cm_min_v = vecmin(cm)
let cm_max_v = vecmax(cm)
print err_mv err1_mv link_err_mv cm_min_v cm_max_v
shell sh $ROOT/sim/cpu_seconds.sh
.endc
.end
