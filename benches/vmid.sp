* tutquad VMID level

.include ../ip/tq_bias.spice
.include ../ip/tq_conv.spice
.include fixture.spice

vdd vdd 0 {vdd}
vref vrs 0 1.2
rref vrs vref 1k
xbias vref vdiv nbx nby nb vcx vdd 0 pg pg tq_bias
xvmid vdiv vmid vmid nb vdd 0 tq_vmid

* the quad's stand-in on the load strings, as in the model bench's converter record
vrb rbt 0 25m
xrb rbt 0 0 rsil w=1u l=70u
xrla1 vdd rla1 0 rsil w=1u l=70u
xrla2 rla1 rla2 0 rsil w=1u l=70u
xrla3 rla2 op 0 rsil w=1u l=70u
xrlb1 vdd rlb1 0 rsil w=1u l=70u
xrlb2 rlb1 rlb2 0 rsil w=1u l=70u
xrlb3 rlb2 on 0 rsil w=1u l=70u
fop op 0 vrb -10
fon on 0 vrb -10

* VMID's loads in tutquad: the converter's RF2 string and the next stage's X2 input
xconv op on vmid out out nb vdd 0 tq_conv
cl out 0 5p
rl out nin 1k
xnext nin vmid vdd 0 tqb_next

.control
op
let vmid_v = v(vmid)
let vdiv_v = v(vdiv)
let vref_v = v(vref)
let conv_offset_mv = 1000 * abs(v(out) - v(vmid))
print vmid_v vdiv_v vref_v conv_offset_mv
shell sh $ROOT/sim/cpu_seconds.sh
.endc
.end
