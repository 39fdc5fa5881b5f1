* npn13G2 self-heating in .ac against the DC slope and a transient
* One unit with VBE held and its collector on 1 kOhm from VDD, with self-heating on (q1) and off
* (q0). The collector's response to VDD is read by .ac at 1 Hz and 100 kHz, by the difference of
* two operating points 1 mV apart, and by a 1 mV, 100 kHz tone in a transient.

vdd1 vdd1 0 dc {vdd} ac 1 sin({vdd} 1m 100k)
rl1 vdd1 c1 1k
vb1 b1 0 0.8
xq1 c1 b1 0 0 npn13G2 Nx=1 selft=1

vdd0 vdd0 0 dc {vdd} ac 1 sin({vdd} 1m 100k)
rl0 vdd0 c0 1k
vb0 b0 0 0.8
xq0 c0 b0 0 0 npn13G2 Nx=1 selft=0

.control
ac dec 1 1 100k
let ac_1hz_on = real(v(c1)[0])
let ac_1hz_off = real(v(c0)[0])
let ac_100k_on = mag(v(c1)[5])
let ac_100k_off = mag(v(c0)[5])

op
let lo1 = v(c1)
let lo0 = v(c0)
let ic_on_ma = 1000 * (v(vdd1) - v(c1)) / 1k
let nominal = v(vdd1)
let hi = nominal + 1m
set nominals = $&nominal
set his = $&hi
alter vdd1 dc = $his
alter vdd0 dc = $his
op
let dc_on = (v(c1) - op1.lo1) / 1m
let dc_off = (v(c0) - op1.lo0) / 1m

* three periods from the operating point; the thermal time constant is a few ns
alter vdd1 dc = $nominals
alter vdd0 dc = $nominals
tran 10n 30u 0 50n
linearize v(c1) v(c0) v(vdd1)
let ref = sin(2 * pi * 1e5 * time)
let tran_on = 2 * mean(v(c1) * ref) / (2 * mean(v(vdd1) * ref))
let tran_off = 2 * mean(v(c0) * ref) / (2 * mean(v(vdd1) * ref))

let ac_1hz_on = ac1.ac_1hz_on
let ac_1hz_off = ac1.ac_1hz_off
let ac_100k_on = ac1.ac_100k_on
let ac_100k_off = ac1.ac_100k_off
let ic_on_ma = op1.ic_on_ma
let dc_on = op2.dc_on
let dc_off = op2.dc_off
print ic_on_ma ac_1hz_on ac_100k_on dc_on tran_on ac_1hz_off ac_100k_off dc_off tran_off
shell sh $ROOT/sim/cpu_seconds.sh
.endc
.end
