* tutquad start-up: X = +0.5 V, Y = -0.5 V and VREF present before VDD. Three starts, each to be
* settled: a 1 us VDD ramp and a 100 us VDD ramp, each from the operating point with VDD at 0 V and
* the inputs driven (VDD held at 0 V for 5 us, then ramped), and a forced-zero start: from the
* same point, where every bias node sits at 0 V (the zero-current state of every bias loop), VDD
* steps to its level in 10 ns. (uic starts and .ic-held bias nodes were tried: ngspice lost the
* time step or the initial point in the next stage's X pair; doc/design-notes.md.) Targets: OUT and I(VDD) of the operating point at the same corner, which must be the
* live state, OUT near 0.5 V (post/startup.py checks): a core with IX or IY missing gives OUT = VMID.
* OUT = 0.5 V is as far from VMID as 2.5 V and keeps the next stage's X pair out of saturation,
* where ngspice lost its time step with self-heating on (doc/design-notes.md). Settled = both within 1 % of
* their targets to the end of the record; the figure is the worst time after VDD reaches its level.
* Each ramp also writes every node to a raw file, from which the post script reads the reverse
* base-emitter voltage, VCE and VBC of every npn13G2 under the DUT, from VDD = 0 to the end.
* Each start is recorded for 60 us after VDD reaches its level, beyond the row's 50 us. The DC walk
* to the target takes up to 200 iterations a point (itl2; ngspice's default is 50): with 50, the
* walk at fast_hot on the extracted core fell into gmin stepping and took about 13 minutes.
* Trapezoidal integration in this deck: with gear, the 100 us ramp stopped at 42.7 us (VDD = 1.41 V)
* with 'timestep too small' in an X-pair unit, at any maximum step; trap ran through (tt,
* doc/design-notes.md). gmin = 100 pS (ngspice's default is 1 pS) across the junctions: with 1 pS
* the 100 us ramp at slow_cold stopped at 52 us in the next stage's X pair; 100 pS draws at most
* 0.36 nA at 3.6 V against the smallest bias current of 25 uA, and the run goes through. The
* 100 us ramp's maximum step is 0.2 us: at 0.5 us it stopped at 48.5 us at -40 C with 3.6 V, in
* the same transistor.
.option method=trap gmin=1e-10 itl2=200
.include ../ip/tq_conv.spice
.include ../ip/tq_bias.spice
.include ../ip/tq_vd.spice
.include ../ip/tq_top.spice
.include ../ip/tutquad.spice
.include fixture.spice
vdd vdd 0 dc {vdd} pwl(0 0 5u 0 6u {vdd})
* X and Y: the bench's signal generator, a B source each on a path parameter (see .control)
vs s 0 0
bxd xd 0 v = pwl(v(s), 0,0, 4,0.5, 8,0.5)
byd yd 0 v = pwl(v(s), 0,0, 4,0, 8,-0.5)
xenv xd yd vdd vref x1 x2 y1 y2 out vmid 0 tqb_env
xdut vdd 0 vref x1 x2 y1 y2 out vmid tutquad
.control
* the targets: the operating point at full VDD, X = +0.5 V, Y = -0.5 V, reached by a DC sweep of
* the path parameter from X = Y = 0 (OUT = 1.5 V, balanced, solved from the start) along X to
* +0.5 V, then along Y to -0.5 V, in 125 mV steps; its last point is the target
dc vs 0 8 1
let out_op_v = v(out)[8]
let idd_op_ma = -1000 * i(vdd)[8]
print out_op_v idd_op_ma
let vl = v(vdd)[8]
alter vs dc = 8
set vlevel = $&vl
echo "target $&out_op_v $&idd_op_ma $vlevel"
tran 20n 66u 0 0.2u
wrdata startup_ramp1.txt v(vdd) v(out) i(vdd)
write startup_ramp1.raw
alter @vdd[pwl] = [ 0 0 5u 0 105u $vlevel ]
tran 20n 165u 0 0.2u
wrdata startup_ramp100.txt v(vdd) v(out) i(vdd)
write startup_ramp100.raw
* the forced-zero start by gear: trap lost its time step there in the next stage's X pair at slow_cold
option method=gear
alter @vdd[pwl] = [ 0 0 10n $vlevel ]
tran 20n 60u 0 0.2u
wrdata startup_zero.txt v(vdd) v(out) i(vdd)
shell sh $ROOT/sim/cpu_seconds.sh
.endc
.end
