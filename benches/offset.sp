* tutquad output offset
.include ../ip/tq_conv.spice
.include ../ip/tq_bias.spice
.include ../ip/tq_vd.spice
.include ../ip/tq_top.spice
.include ../ip/tutquad.spice
.include fixture.spice

vdd vdd 0 {vdd}
vxd xd 0 0
vyd yd 0 0
xenv xd yd vdd vref x1 x2 y1 y2 out vmid 0 tqb_env
xdut vdd 0 vref x1 x2 y1 y2 out vmid tutquad

.control
op
let offset_mv = 1000 * abs(v(out) - 1.5)
let vmid_err_mv = 1000 * (v(vmid) - 1.5)
let out_minus_vmid_mv = 1000 * (v(out) - v(vmid))
print offset_mv vmid_err_mv out_minus_vmid_mv
shell sh $ROOT/sim/cpu_seconds.sh
.endc
.end
