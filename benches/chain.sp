* tutquad chain, two cells and tq_link
* No path through all 27 points starts at X = Y1 = Y2 = 0 (the grid splits 14 and 13 and the centre
* is in the smaller part), so the walk starts at (0, 0, -0.5), where both cells' X sides balance.
* The vs, bxd, by1 and by2 lines are typed out by benches/gen_walks.py.
.include ../ip/tq_conv.spice
.include ../ip/tq_bias.spice
.include ../ip/tq_vd.spice
.include ../ip/tq_top.spice
.include ../ip/tutquad.spice
.include fixture.spice
.include chain_fixture.spice

* KLU: every operating point of the whole circuit falls into gmin stepping (design note 79), and
* KLU takes a tenth to a third of Sparse's time there; the mismatch benches stay on Sparse.
.option klu
vdd vdd 0 {vdd}
vs s 0 pwl(0 0 20u 0 25u 1 40u 1 45u 2 60u 2 65u 3 80u 3 85u 4 100u 4 105u 5 120u 5 125u 6 140u 6 145u 7 160u 7 165u 8 180u 8 185u 9 200u 9 205u 10 220u 10 225u 11 240u 11 245u 12 260u 12 265u 13 280u 13 285u 14 300u 14 305u 15 320u 15 325u 16 340u 16 345u 17 360u 17 365u 18 380u 18 385u 19 400u 19 405u 20 420u 20 425u 21 440u 21 445u 22 460u 22 465u 23 480u 23 485u 24 500u 24 505u 25 520u 25 525u 26 540u 26)
bxd xd 0 v = pwl(v(s), 0,0, 1,-0.5, 2,-0.5, 3,0, 4,0.5, 5,0.5, 6,0.5, 7,0, 8,-0.5, 9,-0.5, 10,0, 11,0.5, 12,0.5, 13,0, 14,-0.5, 15,-0.5, 16,0, 17,0.5, 18,0.5, 19,0, 20,-0.5, 21,-0.5, 22,0, 23,0.5, 24,0.5, 25,0, 26,-0.5)
by1 y1d 0 v = pwl(v(s), 0,0, 1,0, 2,-0.5, 3,-0.5, 4,-0.5, 5,0, 6,0.5, 7,0.5, 8,0.5, 9,0.5, 10,0.5, 11,0.5, 12,0, 13,0, 14,0, 15,-0.5, 16,-0.5, 17,-0.5, 18,-0.5, 19,-0.5, 20,-0.5, 21,0, 22,0, 23,0, 24,0.5, 25,0.5, 26,0.5)
by2 y2d 0 v = pwl(v(s), 0,-0.5, 1,-0.5, 2,-0.5, 3,-0.5, 4,-0.5, 5,-0.5, 6,-0.5, 7,-0.5, 8,-0.5, 9,0, 10,0, 11,0, 12,0, 13,0, 14,0, 15,0, 16,0, 17,0, 18,0.5, 19,0.5, 20,0.5, 21,0.5, 22,0.5, 23,0.5, 24,0.5, 25,0.5, 26,0.5)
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
