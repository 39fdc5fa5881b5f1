* tutquad start-up
* X = +0.5 V, Y = -0.5 V and VREF are present before VDD. Three starts must settle to the operating
* point at full VDD: 1 us and 100 us ramps, and a 10 ns step from every bias node at 0 V, after which
* a 0.5 V supply dip of 10 us with 1 us edges must recover the same way. OUT at
* 0.5 V is far from VMID and keeps the next stage's X pair out of saturation, where ngspice lost
* its time step with self-heating on.

* Trapezoidal integration, because with gear the 100 us ramp stopped at 42.7 us with 'timestep too
* small' in an X-pair unit. gmin = 100 pS and itl2 = 200 let the cold ramp and the hot DC walk finish.
* KLU: every operating point of the whole circuit falls into gmin stepping (design note 79), and
* KLU takes a tenth to a third of Sparse's time there; the mismatch benches stay on Sparse.
.option method=trap gmin=1e-10 itl2=200 klu

.include ../ip/tq_conv.spice
.include ../ip/tq_bias.spice
.include ../ip/tq_vd.spice
.include ../ip/tq_top.spice
.include ../ip/tutquad.spice
.include fixture.spice

vdd vdd 0 dc {vdd} pwl(0 0 5u 0 6u {vdd})
* X and Y on a path parameter
vs s 0 0
bxd xd 0 v = pwl(v(s), 0,0, 4,0.5, 8,0.5)
byd yd 0 v = pwl(v(s), 0,0, 4,0, 8,-0.5)

xenv xd yd vdd vref x1 x2 y1 y2 out vmid 0 tqb_env
xdut vdd 0 vref x1 x2 y1 y2 out vmid tutquad

.control
* targets by a DC walk from X = Y = 0
dc vs 0 8 1
let out_op_v = v(out)[8]
let idd_op_ma = -1000 * i(vdd)[8]
print out_op_v idd_op_ma
let vl = v(vdd)[8]
alter vs dc = 8
set vlevel = $&vl
let vdip = vl - 0.5
set vdiplevel = $&vdip
echo "target $&out_op_v $&idd_op_ma $vlevel"

* 1 us ramp
tran 20n 66u 0 0.2u
wrdata startup_ramp1.txt v(vdd) v(out) i(vdd)
write startup_ramp1.raw

* 100 us ramp, 0.2 us step for -40 C with 3.6 V
alter @vdd[pwl] = [ 0 0 5u 0 105u $vlevel ]
tran 20n 165u 0 0.2u
wrdata startup_ramp100.txt v(vdd) v(out) i(vdd)
write startup_ramp100.raw

* forced-zero start, then the dip from 40 us
* Gear integration here, because trap lost its time step 0.4 us after the step in the next
* stage's X pair at slow_cold. The dip follows the start in the same run because an operating point
* solved cold at full supply and full scale failed at tt ('timestep too small' in the next stage's
* X pair).
option method=gear
alter @vdd[pwl] = [ 0 0 10n $vlevel 40u $vlevel 41u $vdiplevel 51u $vdiplevel 52u $vlevel ]
tran 20n 100u 0 0.2u
wrdata startup_zero.txt v(vdd) v(out) i(vdd)
write startup_zero.raw
shell sh $ROOT/sim/cpu_seconds.sh
.endc
.end
