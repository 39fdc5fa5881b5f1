* tq_amp open loop
* A DC servo (1 MH, 1 F) holds the output at {vo} and leaves the loop open above 0.2 Hz.
* standalone corner, replaced by signoff
.param vdd=3.3
.temp 27
.lib cornerMOShv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../../ip/tq_amp.spice
.include ../../ip/tq_bias.spice
.option method=gear reltol=1e-4
.param vcm=1.2 vo=2.5

vsup SUP 0 {vdd}
rsup SUP VDD 1
vref0 VREF0 0 1.2
rref VREF0 VREF 1k
xbias VREF VDIV NBX NBY NB VCX VDD 0 VIA VIA tq_bias
vam VDD VDDA 0
vp INP 0 dc {vcm} ac 1
xa INP INN OUT NB VDDA 0 tq_amp
cl OUT 0 5p
vsh OUT OSH dc {vo-vcm}
lsv OSH INN 1meg
csv INN 0 1

.control
* reference gain at CM 1.5 V, output 2.4 V
alterparam vcm=1.5
alterparam vo=2.4
reset
op
let ithr = 0.9*i(vam)
set ithr = "$&ithr"
ac dec 10 1 1g
let g = db(v(out))
let thr = g[0]-6
set thr = "$&thr"
* input CM range
set cmlo = 9
set cmhi = 0
foreach cm 0.8 0.9 1.0 1.1 1.2 1.3 1.4 1.5 1.6 1.7 1.8 1.9 2.0 2.1 2.2 2.3 2.4 2.5 2.6 2.7 2.8
  alterparam vcm=$cm
  reset
  op
  let ia = i(vam)
  set ia = "$&ia"
  ac dec 10 1 10
  let g = db(v(out))
  if g[0] >= $thr
    if $ia >= $ithr
      if $cm < $cmlo
        set cmlo = $cm
      end
      if $cm > $cmhi
        set cmhi = $cm
      end
    end
  end
end
let cm_min_v = $cmlo
let cm_max_v = $cmhi
print cm_min_v cm_max_v
* output range at CM 1.65 V (low end) and 1.2 V (high end)
set olo = 9
set ohi = 0
alterparam vcm=1.65
foreach o 0.9 1.0 1.1 1.2 1.3 1.4 1.5 1.6 1.7 1.8 1.9 2.0
  alterparam vo=$o
  reset
  op
  ac dec 10 1 10
  let g = db(v(out))
  if g[0] >= $thr
    if $o < $olo
      set olo = $o
    end
  end
end
alterparam vcm=1.2
foreach o 2.4 2.5 2.6 2.7 2.8 2.9 3.0 3.1 3.2 3.3
  alterparam vo=$o
  reset
  op
  ac dec 10 1 10
  let g = db(v(out))
  if g[0] >= $thr
    if $o > $ohi
      set ohi = $o
    end
  end
end
let out_min_v = $olo
let out_max_v = $ohi
print out_min_v out_max_v
* the two loops' operating points
alterparam vcm=1.2
alterparam vo=2.5
reset
op
let vos_sys_mv = 1000*(v(inp)-v(inn))
let iamp_ua = 1e6*i(vam)
print vos_sys_mv iamp_ua
ac dec 20 1 1g
let g = db(v(out))
let a0_cm1p2_db = g[0]
meas ac gbw_cm1p2_hz when g=0
print a0_cm1p2_db gbw_cm1p2_hz
alterparam vcm=1.65
alterparam vo=2.3
reset
ac dec 20 1 1g
let g = db(v(out))
let a0_cm1p65_db = g[0]
meas ac gbw_cm1p65_hz when g=0
print a0_cm1p65_db gbw_cm1p65_hz
alterparam vcm=1.8
alterparam vo=2.8
reset
ac dec 20 1 10
let g = db(v(out))
let a0_cm1p8_db = g[0]
print a0_cm1p8_db
.endc
.end
