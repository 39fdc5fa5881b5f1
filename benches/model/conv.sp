* model record, the converter's transresistance, offset and swing
.include ../../ip/tq_bias.spice
.include ../../ip/tq_conv.spice
.include ../fixture.spice
* KLU: every operating point with the whole bias in place falls into gmin stepping, where
* Sparse's path is long and may not finish (design notes 79 and 82).
.option klu

vdd VDD 0 {vdd}
vref vrs 0 1.2
rref vrs VREF 1k
xbias VREF VDIV NBX NBY NB VCX VDD 0 PG PG tq_bias
xvmid VDIV VMID VMID NB VDD 0 tq_vmid

* the quad's stand-in
vrb rbt 0 25m
xrb rbt 0 0 rsil w=1u l=70u
xrla1 VDD rla1 0 rsil w=1u l=70u
xrla2 rla1 rla2 0 rsil w=1u l=70u
xrla3 rla2 OP 0 rsil w=1u l=70u
xrlb1 VDD rlb1 0 rsil w=1u l=70u
xrlb2 rlb1 rlb2 0 rsil w=1u l=70u
xrlb3 rlb2 ON 0 rsil w=1u l=70u
fop OP 0 vrb -10
fon ON 0 vrb -10
id OP ON dc 0 ac 1

* the block and its load
xconv OP ON VMID OUT OUT NB VDD 0 tq_conv
cl OUT 0 5p
rl OUT nin 1k
xnext nin VMID VDD 0 tqb_next

.control
set wr_singlescale
set wr_vecnames
option numdgt=8
op
dc id -300u 300u 10u
let out = v(OUT)
let vmid = v(VMID)
let op = v(OP)
let on = v(ON)
wrdata conv.txt out vmid op on
ac dec 10 10k 1g
let gw = mag(v(OUT))
wrdata conv_ac.txt gw
echo model_block_done
.endc
.end
