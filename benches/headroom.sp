* tutquad headroom: the worst VCE and VBC of every npn13G2 group at the grid's extremes, for the
* project's rows at the corner crossing -40 C at 3.6 V, where the 9 by 9 grid did not finish. Every pair's and the
* quad's currents are monotone in X and in Y (bilinear in the quad), so each device's VCE and VBC
* peak on the edges of the input square: one DC sweep of a path parameter s walks, in 125 mV
* steps, the rows Y = -0.5, 0 and +0.5 V (X from -0.5 to +0.5 V) and the edges between them, 37
* points from (0, -0.5), where OUT = 1.5 V and every stage is balanced (the only point solved from
* the start); every other point starts from its neighbour's solution. post/grid.py prints the
* worst VCE and VBC of each group (design-review R6). gmin = 100 pS (ngspice's default is 1 pS):
* with 1 pS the sweep at -40 C, 3.6 V fell into gmin stepping with NaN in an npn13G2 thermal node
* and did not finish in 35 minutes; with 100 pS (at most 0.36 nA a junction against a 25 uA
* smallest bias) it takes about a minute. (At 105 C and 3.3 V the same deck with 100 pS ran over
* 20 minutes, and without it under 2: that crossing is read from the 9 by 9 grid, which has no
* gmin of its own.)
* The bxd and byd lines (the walk) are typed out by benches/gen_walks.py; the rest is hand-written.
.include ../ip/tq_conv.spice
.include ../ip/tq_bias.spice
.include ../ip/tq_vd.spice
.include ../ip/tq_top.spice
.include ../ip/tutquad.spice
.include fixture.spice
.option gmin=1e-10
vdd vdd 0 {vdd}
vs s 0 0
bxd xd 0 v = pwl(v(s), 0,0, 1,-0.125, 2,-0.25, 3,-0.375, 4,-0.5, 5,-0.375, 6,-0.25, 7,-0.125, 8,0, 9,0.125, 10,0.25, 11,0.375, 12,0.5, 13,0.5, 14,0.5, 15,0.5, 16,0.5, 17,0.375, 18,0.25, 19,0.125, 20,0, 21,-0.125, 22,-0.25, 23,-0.375, 24,-0.5, 25,-0.5, 26,-0.5, 27,-0.5, 28,-0.5, 29,-0.375, 30,-0.25, 31,-0.125, 32,0, 33,0.125, 34,0.25, 35,0.375, 36,0.5)
byd yd 0 v = pwl(v(s), 0,-0.5, 1,-0.5, 2,-0.5, 3,-0.5, 4,-0.5, 5,-0.5, 6,-0.5, 7,-0.5, 8,-0.5, 9,-0.5, 10,-0.5, 11,-0.5, 12,-0.5, 13,-0.375, 14,-0.25, 15,-0.125, 16,0, 17,0, 18,0, 19,0, 20,0, 21,0, 22,0, 23,0, 24,0, 25,0.125, 26,0.25, 27,0.375, 28,0.5, 29,0.5, 30,0.5, 31,0.5, 32,0.5, 33,0.5, 34,0.5, 35,0.5, 36,0.5)
xenv xd yd vdd vref x1 x2 y1 y2 out vmid 0 tqb_env
xdut vdd 0 vref x1 x2 y1 y2 out vmid tutquad
.control
dc vs 0 36 1
write headroom.raw
shell sh $ROOT/sim/cpu_seconds.sh
.endc
.end
