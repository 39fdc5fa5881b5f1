* tutquad total error on a 9 by 9 DC grid over +-0.5 V: worst abs(OUT - 1.5 - 4XY). One DC sweep
* of a path parameter s walks the 81 grid points in 125 mV steps, row by row of Y, X alternating in
* direction, from (0, -0.5), where OUT = 1.5 V and every stage is balanced (the only point solved
* from the start); every other point starts from its neighbour's solution (a cold operating point
* at OUT = 0.5 or 2.5 V is not reliably found with npn13G2 self-heating on, doc/design-notes.md).
* post/grid.py prints the worst VCE and VBC of each npn13G2 group over the grid (design-review R6).
* The bxd and byd lines (the walk) are typed out by benches/gen_walks.py; the rest is hand-written.
.include ../ip/tq_conv.spice
.include ../ip/tq_bias.spice
.include ../ip/tq_vd.spice
.include ../ip/tq_top.spice
.include ../ip/tutquad.spice
.include fixture.spice
vdd vdd 0 {vdd}
vs s 0 0
bxd xd 0 v = pwl(v(s), 0,0, 1,-0.125, 2,-0.25, 3,-0.375, 4,-0.5, 5,-0.375, 6,-0.25, 7,-0.125, 8,0, 9,0.125, 10,0.25, 11,0.375, 12,0.5, 13,0.5, 14,0.375, 15,0.25, 16,0.125, 17,0, 18,-0.125, 19,-0.25, 20,-0.375, 21,-0.5, 22,-0.5, 23,-0.375, 24,-0.25, 25,-0.125, 26,0, 27,0.125, 28,0.25, 29,0.375, 30,0.5, 31,0.5, 32,0.375, 33,0.25, 34,0.125, 35,0, 36,-0.125, 37,-0.25, 38,-0.375, 39,-0.5, 40,-0.5, 41,-0.375, 42,-0.25, 43,-0.125, 44,0, 45,0.125, 46,0.25, 47,0.375, 48,0.5, 49,0.5, 50,0.375, 51,0.25, 52,0.125, 53,0, 54,-0.125, 55,-0.25, 56,-0.375, 57,-0.5, 58,-0.5, 59,-0.375, 60,-0.25, 61,-0.125, 62,0, 63,0.125, 64,0.25, 65,0.375, 66,0.5, 67,0.5, 68,0.375, 69,0.25, 70,0.125, 71,0, 72,-0.125, 73,-0.25, 74,-0.375, 75,-0.5, 76,-0.5, 77,-0.375, 78,-0.25, 79,-0.125, 80,0, 81,0.125, 82,0.25, 83,0.375, 84,0.5)
byd yd 0 v = pwl(v(s), 0,-0.5, 1,-0.5, 2,-0.5, 3,-0.5, 4,-0.5, 5,-0.5, 6,-0.5, 7,-0.5, 8,-0.5, 9,-0.5, 10,-0.5, 11,-0.5, 12,-0.5, 13,-0.375, 14,-0.375, 15,-0.375, 16,-0.375, 17,-0.375, 18,-0.375, 19,-0.375, 20,-0.375, 21,-0.375, 22,-0.25, 23,-0.25, 24,-0.25, 25,-0.25, 26,-0.25, 27,-0.25, 28,-0.25, 29,-0.25, 30,-0.25, 31,-0.125, 32,-0.125, 33,-0.125, 34,-0.125, 35,-0.125, 36,-0.125, 37,-0.125, 38,-0.125, 39,-0.125, 40,0, 41,0, 42,0, 43,0, 44,0, 45,0, 46,0, 47,0, 48,0, 49,0.125, 50,0.125, 51,0.125, 52,0.125, 53,0.125, 54,0.125, 55,0.125, 56,0.125, 57,0.125, 58,0.25, 59,0.25, 60,0.25, 61,0.25, 62,0.25, 63,0.25, 64,0.25, 65,0.25, 66,0.25, 67,0.375, 68,0.375, 69,0.375, 70,0.375, 71,0.375, 72,0.375, 73,0.375, 74,0.375, 75,0.375, 76,0.5, 77,0.5, 78,0.5, 79,0.5, 80,0.5, 81,0.5, 82,0.5, 83,0.5, 84,0.5)
xenv xd yd vdd vref x1 x2 y1 y2 out vmid 0 tqb_env
xdut vdd 0 vref x1 x2 y1 y2 out vmid tutquad
.control
dc vs 0 84 1
let err = abs(v(out) - 1.5 - 4 * v(xd) * v(yd))
let err_mv = 1000 * vecmax(err)
print err_mv
write grid.raw
shell sh $ROOT/sim/cpu_seconds.sh
.endc
.end
