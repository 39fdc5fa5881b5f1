* tutquad headroom at the grid's edges
* The walk is a slow transient because a DC sweep of it fell into gmin stepping at every point on
* the extracted core. gmin = 100 pS draws at most 0.36 nA a junction against a 25 uA smallest bias.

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

* walk (bxd, byd from benches/gen_walks.py)
vs s 0 pwl(0 0 10u 0 730u 36)
bxd xd 0 v = pwl(v(s), 0,0, 1,-0.125, 2,-0.25, 3,-0.375, 4,-0.5, 5,-0.375, 6,-0.25, 7,-0.125, 8,0, 9,0.125, 10,0.25, 11,0.375, 12,0.5, 13,0.5, 14,0.5, 15,0.5, 16,0.5, 17,0.375, 18,0.25, 19,0.125, 20,0, 21,-0.125, 22,-0.25, 23,-0.375, 24,-0.5, 25,-0.5, 26,-0.5, 27,-0.5, 28,-0.5, 29,-0.375, 30,-0.25, 31,-0.125, 32,0, 33,0.125, 34,0.25, 35,0.375, 36,0.5)
byd yd 0 v = pwl(v(s), 0,-0.5, 1,-0.5, 2,-0.5, 3,-0.5, 4,-0.5, 5,-0.5, 6,-0.5, 7,-0.5, 8,-0.5, 9,-0.5, 10,-0.5, 11,-0.5, 12,-0.5, 13,-0.375, 14,-0.25, 15,-0.125, 16,0, 17,0, 18,0, 19,0, 20,0, 21,0, 22,0, 23,0, 24,0, 25,0.125, 26,0.25, 27,0.375, 28,0.5, 29,0.5, 30,0.5, 31,0.5, 32,0.5, 33,0.5, 34,0.5, 35,0.5, 36,0.5)

xenv xd yd vdd vref x1 x2 y1 y2 out vmid 0 tqb_env
xdut vdd 0 vref x1 x2 y1 y2 out vmid tutquad

.control
tran 0.1u 730u 0 0.5u
write headroom.raw
shell sh $ROOT/sim/cpu_seconds.sh
.endc
.end
