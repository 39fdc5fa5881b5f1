* tutquad scale factor: four-point K = [W(+,+) - W(+,-) - W(-,+) + W(-,-)] / (4 * 0.5 * 0.5) at DC.
* One DC sweep of a path parameter s walks (X, Y) in 125 mV steps from (0, +0.5), where OUT = 1.5 V
* and every stage is balanced (the only point solved from the start), through (+,+), (+,-), (-,-)
* and (-,+); every other point starts from its neighbour's solution. A cold operating point at
* OUT = 0.5 or 2.5 V is not reliably found by ngspice with npn13G2 self-heating on
* (doc/design-notes.md). The B sources are the bench's signal generator.
* gmin = 100 pS (ngspice's default is 1 pS): with 1 pS the walk at slow_cold fell into gmin stepping
* and ran over 20 minutes; with 100 pS (at most 0.36 nA a junction against a 25 uA smallest bias)
* it takes about a minute at each corner, K within 0.002 /V of the 1 pS runs (doc/design-notes.md).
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
bxd xd 0 v = pwl(v(s), 0,0, 1,0.125, 2,0.25, 3,0.375, 4,0.5, 5,0.5, 6,0.5, 7,0.5, 8,0.5, 9,0.5, 10,0.5, 11,0.5, 12,0.5, 13,0.375, 14,0.25, 15,0.125, 16,0, 17,-0.125, 18,-0.25, 19,-0.375, 20,-0.5, 21,-0.5, 22,-0.5, 23,-0.5, 24,-0.5, 25,-0.5, 26,-0.5, 27,-0.5, 28,-0.5)
byd yd 0 v = pwl(v(s), 0,0.5, 1,0.5, 2,0.5, 3,0.5, 4,0.5, 5,0.375, 6,0.25, 7,0.125, 8,0, 9,-0.125, 10,-0.25, 11,-0.375, 12,-0.5, 13,-0.5, 14,-0.5, 15,-0.5, 16,-0.5, 17,-0.5, 18,-0.5, 19,-0.5, 20,-0.5, 21,-0.375, 22,-0.25, 23,-0.125, 24,0, 25,0.125, 26,0.25, 27,0.375, 28,0.5)
xenv xd yd vdd vref x1 x2 y1 y2 out vmid 0 tqb_env
xdut vdd 0 vref x1 x2 y1 y2 out vmid tutquad
.control
dc vs 0 28 1
let w = v(out)
let k_per_v = (w[4] - w[12] - w[28] + w[20]) / (4 * 0.5 * 0.5)
print k_per_v
shell sh $ROOT/sim/cpu_seconds.sh
.endc
.end
