* tq_link loop gain
* IN and REF are sources with the 5 pF that OUT carries: the converter's and the VMID buffer's output
* impedances sit in series with 39 kOhm strings and leave the loop alone (in the chain, the link's
* first cut gave 59.2 / 68.5 / 72.2 deg at tt, this deck 59.4 / 68.7 / 72.4 deg).
.include ../ip/tq_bias.spice
.include fixture.spice
vdd vdd 0 {vdd}
vin in 0 0.5
vrefm ref 0 1.5
cin in 0 5p
xlink in ref p n a fb vdd 0 tq_link
vpl fb a dc 0 ac 0
ipl 0 fb dc 0 ac 0

* the next cell's X input
xin p n vdd 0 tqb_xin
.nodeset v(a)=1.5 v(fb)=1.5 v(p)=1.5 v(n)=1.5 v(xlink.pb)=2.34 v(xlink.t)=2.4 v(xlink.x)=0.83
+ v(xlink.d)=0.83 v(xlink.inn)=1.5 v(xin.xca)=1.69 v(xin.xcb)=1.69 v(xin.xea)=0.75 v(xin.xeb)=0.75
+ v(xin.nbx)=0.965 v(xin.vcx)=2.90 v(xin.nb)=0.925 v(xin.vdiv)=1.5 v(xin.pgn)=2.6 v(xin.xbi.pg)=2.355
+ v(xin.xbi.pc)=1.96 v(xin.xbi.tap)=1.2 v(xin.xbi.su)=0.01
.control
save in a fb vpl#branch

* IN low
op
alter vpl acmag = 1
alter ipl acmag = 0
ac dec 20 1k 1g
let tv = -v(a)/v(fb)
alter vpl acmag = 0
alter ipl acmag = 1
ac dec 20 1k 1g
let ti = i(vpl)/(1 - i(vpl))
let t = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac fc_lo when tdb=0 fall=1
meas ac ph_lo find tph at=fc_lo
let pm_lo_deg = 180 + ph_lo
let fc_lo_mhz = fc_lo/1e6
let t0_lo_db = tdb[0]
print pm_lo_deg fc_lo_mhz t0_lo_db
alter ipl acmag = 0

* IN at VMID
alter vin dc = 1.5
op
alter vpl acmag = 1
alter ipl acmag = 0
ac dec 20 1k 1g
let tv = -v(a)/v(fb)
alter vpl acmag = 0
alter ipl acmag = 1
ac dec 20 1k 1g
let ti = i(vpl)/(1 - i(vpl))
let t = (ac3.tv*ti - 1)/(ac3.tv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac fc_mid when tdb=0 fall=1
meas ac ph_mid find tph at=fc_mid
let pm_mid_deg = 180 + ph_mid
let fc_mid_mhz = fc_mid/1e6
let t0_mid_db = tdb[0]
print pm_mid_deg fc_mid_mhz t0_mid_db
alter ipl acmag = 0

* IN high
alter vin dc = 2.5
op
alter vpl acmag = 1
alter ipl acmag = 0
ac dec 20 1k 1g
let tv = -v(a)/v(fb)
alter vpl acmag = 0
alter ipl acmag = 1
ac dec 20 1k 1g
let ti = i(vpl)/(1 - i(vpl))
let t = (ac5.tv*ti - 1)/(ac5.tv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac fc_hi when tdb=0 fall=1
meas ac ph_hi find tph at=fc_hi
let pm_hi_deg = 180 + ph_hi
let fc_hi_mhz = fc_hi/1e6
let t0_hi_db = tdb[0]
print pm_hi_deg fc_hi_mhz t0_hi_db
alter ipl acmag = 0

compose pms values ac2.pm_lo_deg ac4.pm_mid_deg pm_hi_deg
let pm_deg = vecmin(pms)
print pm_deg
shell sh $ROOT/sim/cpu_seconds.sh
.endc
.end
