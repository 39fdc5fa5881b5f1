* tutquad scale factor
* The walk is a staircase in time read at the end of each hold. A cold operating point at OUT = 0.5
* or 2.5 V is not reliably found with npn13G2 self-heating on, and a DC sweep fell into gmin
* stepping at slow_cold on the extracted core.

.include ../ip/tq_conv.spice
.include ../ip/tq_bias.spice
.include ../ip/tq_vd.spice
.include ../ip/tq_top.spice
.include ../ip/tutquad.spice
.include fixture.spice

* KLU: every operating point of the whole circuit falls into gmin stepping (design note 79), and
* KLU takes a tenth to a third of Sparse's time there; the mismatch benches stay on Sparse.
.option gmin=1e-10 klu
vdd vdd 0 {vdd}

* walk (vs, bxd, byd from benches/gen_walks.py)
vs s 0 pwl(0 0 20u 0 25u 1 40u 1 45u 2 60u 2 65u 3 80u 3 85u 4 100u 4 105u 5 120u 5 125u 6 140u 6 145u 7 160u 7 165u 8 180u 8 185u 9 200u 9 205u 10 220u 10 225u 11 240u 11 245u 12 260u 12 265u 13 280u 13 285u 14 300u 14 305u 15 320u 15 325u 16 340u 16 345u 17 360u 17 365u 18 380u 18 385u 19 400u 19 405u 20 420u 20 425u 21 440u 21 445u 22 460u 22 465u 23 480u 23 485u 24 500u 24 505u 25 520u 25 525u 26 540u 26 545u 27 560u 27 565u 28 580u 28)
bxd xd 0 v = pwl(v(s), 0,0, 1,0.125, 2,0.25, 3,0.375, 4,0.5, 5,0.5, 6,0.5, 7,0.5, 8,0.5, 9,0.5, 10,0.5, 11,0.5, 12,0.5, 13,0.375, 14,0.25, 15,0.125, 16,0, 17,-0.125, 18,-0.25, 19,-0.375, 20,-0.5, 21,-0.5, 22,-0.5, 23,-0.5, 24,-0.5, 25,-0.5, 26,-0.5, 27,-0.5, 28,-0.5)
byd yd 0 v = pwl(v(s), 0,0.5, 1,0.5, 2,0.5, 3,0.5, 4,0.5, 5,0.375, 6,0.25, 7,0.125, 8,0, 9,-0.125, 10,-0.25, 11,-0.375, 12,-0.5, 13,-0.5, 14,-0.5, 15,-0.5, 16,-0.5, 17,-0.5, 18,-0.5, 19,-0.5, 20,-0.5, 21,-0.375, 22,-0.25, 23,-0.125, 24,0, 25,0.125, 26,0.25, 27,0.375, 28,0.5)

xenv xd yd vdd vref x1 x2 y1 y2 out vmid 0 tqb_env
xdut vdd 0 vref x1 x2 y1 y2 out vmid tutquad

.control
tran 20u 580u 0 2.5u

* sample k + 1 is point k
linearize v(out)
let w = v(out)
let k_per_v = (w[5] - w[13] - w[29] + w[21]) / (4 * 0.5 * 0.5)
print k_per_v
shell sh $ROOT/sim/cpu_seconds.sh
.endc
.end
