.subckt tq_hold VDD VSS NB NBY OP ON YCA YCB

* weak pull-up, 0.5-1 uA
* HOLD rises with VDD before any bias flows, which asserts the hold from the first instant.
xpu1 pu1 VSS VDD VDD sg13_hv_pmos w=0.5u l=20u
xpu2 HOLD VSS pu1 VDD sg13_hv_pmos w=0.5u l=20u

* kick capacitor, 1 pF
* It lifts HOLD with a 10 ns supply step, where the pull-up alone took 0.5 us and the Y pair
* reached 2.1 V with its tails still off.
xck VDD HOLD cap_cmim w=26u l=26u

* supply tap, 6/19 of VDD, 13 uA at 3.6 V
* The detector compares IY with the present bias, which already flows at 1.6 V of VDD; its series
* gate on this tap keeps the hold asserted until VDD passes about 2.7 V at slow_cold (2.4 V at tt,
* 2.0 V at fast_hot), near where the V-I loop can regulate. The series device is wide so that it
* leaves the detector unit in saturation at 3.3 V.
xrv01 VDD rv01 VSS rsil w=1u l=2000u
xrv02 rv01 rv02 VSS rsil w=1u l=2000u
xrv03 rv02 rv03 VSS rsil w=1u l=2000u
xrv04 rv03 rv04 VSS rsil w=1u l=2000u
xrv05 rv04 rv05 VSS rsil w=1u l=2000u
xrv06 rv05 rv06 VSS rsil w=1u l=2000u
xrv07 rv06 rv07 VSS rsil w=1u l=2000u
xrv08 rv07 rv08 VSS rsil w=1u l=2000u
xrv09 rv08 rv09 VSS rsil w=1u l=2000u
xrv10 rv09 rv10 VSS rsil w=1u l=2000u
xrv11 rv10 rv11 VSS rsil w=1u l=2000u
xrv12 rv11 rv12 VSS rsil w=1u l=2000u
xrv13 rv12 QTR VSS rsil w=1u l=2000u
xrv14 QTR rv14 VSS rsil w=1u l=2000u
xrv15 rv14 rv15 VSS rsil w=1u l=2000u
xrv16 rv15 rv16 VSS rsil w=1u l=2000u
xrv17 rv16 rv17 VSS rsil w=1u l=2000u
xrv18 rv17 rv18 VSS rsil w=1u l=2000u
xrv19 rv18 VSS VSS rsil w=1u l=2000u

* reference, 0.75 of a detector unit from NB
* NB is up long before NBY, whose diode drives the Y tails' large gate load.
xrn rp NB VSS VSS sg13_hv_nmos w=3u l=2u
xrp rp rp VDD VDD sg13_hv_pmos w=8u l=4u
xrm HOLD rp VDD VDD sg13_hv_pmos w=8u l=4u

* detector unit, 10 uA from NBY
* The tails' replica at the same L: HOLD falls once IY passes about 85 % of the reference and the
* pull-up, and rises again whenever IY drops back under it.
xde HOLD QTR dy VSS sg13_hv_nmos w=40u l=0.5u ng=4
xdy dy NBY VSS VSS sg13_hv_nmos w=12u l=8u ng=2

* switch line, two inverters
* The detector leaves HOLD at 0.25 V once released, where the OP and ON switches leaked 27 and
* 31 nA at fast_hot (5 uV of collector difference across RL, before mismatch). The inverters put
* SWITCH at VSS then. The first one is skewed low, so that the hold releases only when HOLD has
* fallen under about 1.2 V. The second one asserts at once but releases through an NBY copy of
* 0.3 uA, so that SWITCH falls over about 1.5 us: a release within nanoseconds stepped OP and ON by
* 0.6 V and ngspice lost its time step in the next stage's X pair.
xi1n HOLDB HOLD VSS VSS sg13_hv_nmos w=2u l=1u
xi1p HOLDB HOLD VDD VDD sg13_hv_pmos w=1u l=2u
xi2n SWITCH HOLDB fall VSS sg13_hv_nmos w=2u l=0.5u
xi2p SWITCH HOLDB VDD VDD sg13_hv_pmos w=4u l=0.5u
xi2s fall NBY VSS VSS sg13_hv_nmos w=0.5u l=10u

* pre-loads, 16 Ru each, 0.37 mA and 0.6 V of RL drop at IY = 0
* The switch sits at the collector so that only its drain loads OP and ON. Off at 105 C, with its
* gate at VSS, it leaks about 0.2 nA, far under 10 uV across RL.
xsp OP SWITCH pa VSS sg13_hv_nmos w=10u l=0.5u
xra01 pa ra01 VSS rsil w=1u l=70u
xra02 ra01 ra02 VSS rsil w=1u l=70u
xra03 ra02 ra03 VSS rsil w=1u l=70u
xra04 ra03 ra04 VSS rsil w=1u l=70u
xra05 ra04 ra05 VSS rsil w=1u l=70u
xra06 ra05 ra06 VSS rsil w=1u l=70u
xra07 ra06 ra07 VSS rsil w=1u l=70u
xra08 ra07 ra08 VSS rsil w=1u l=70u
xra09 ra08 ra09 VSS rsil w=1u l=70u
xra10 ra09 ra10 VSS rsil w=1u l=70u
xra11 ra10 ra11 VSS rsil w=1u l=70u
xra12 ra11 ra12 VSS rsil w=1u l=70u
xra13 ra12 ra13 VSS rsil w=1u l=70u
xra14 ra13 ra14 VSS rsil w=1u l=70u
xra15 ra14 ra15 VSS rsil w=1u l=70u
xra16 ra15 VSS VSS rsil w=1u l=70u
xsn ON SWITCH pb VSS sg13_hv_nmos w=10u l=0.5u
xrb01 pb rb01 VSS rsil w=1u l=70u
xrb02 rb01 rb02 VSS rsil w=1u l=70u
xrb03 rb02 rb03 VSS rsil w=1u l=70u
xrb04 rb03 rb04 VSS rsil w=1u l=70u
xrb05 rb04 rb05 VSS rsil w=1u l=70u
xrb06 rb05 rb06 VSS rsil w=1u l=70u
xrb07 rb06 rb07 VSS rsil w=1u l=70u
xrb08 rb07 rb08 VSS rsil w=1u l=70u
xrb09 rb08 rb09 VSS rsil w=1u l=70u
xrb10 rb09 rb10 VSS rsil w=1u l=70u
xrb11 rb10 rb11 VSS rsil w=1u l=70u
xrb12 rb11 rb12 VSS rsil w=1u l=70u
xrb13 rb12 rb13 VSS rsil w=1u l=70u
xrb14 rb13 rb14 VSS rsil w=1u l=70u
xrb15 rb14 rb15 VSS rsil w=1u l=70u
xrb16 rb15 VSS VSS rsil w=1u l=70u

* Y-collector bleeds, 16 Ru each, 0.2 mA
* They hold YCA and YCB near DA - VBE while the Y tails are off.
xsa YCA SWITCH ba VSS sg13_hv_nmos w=10u l=0.5u
xba01 ba ba01 VSS rsil w=1u l=70u
xba02 ba01 ba02 VSS rsil w=1u l=70u
xba03 ba02 ba03 VSS rsil w=1u l=70u
xba04 ba03 ba04 VSS rsil w=1u l=70u
xba05 ba04 ba05 VSS rsil w=1u l=70u
xba06 ba05 ba06 VSS rsil w=1u l=70u
xba07 ba06 ba07 VSS rsil w=1u l=70u
xba08 ba07 ba08 VSS rsil w=1u l=70u
xba09 ba08 ba09 VSS rsil w=1u l=70u
xba10 ba09 ba10 VSS rsil w=1u l=70u
xba11 ba10 ba11 VSS rsil w=1u l=70u
xba12 ba11 ba12 VSS rsil w=1u l=70u
xba13 ba12 ba13 VSS rsil w=1u l=70u
xba14 ba13 ba14 VSS rsil w=1u l=70u
xba15 ba14 ba15 VSS rsil w=1u l=70u
xba16 ba15 VSS VSS rsil w=1u l=70u
xsb YCB SWITCH bb VSS sg13_hv_nmos w=10u l=0.5u
xbb01 bb bb01 VSS rsil w=1u l=70u
xbb02 bb01 bb02 VSS rsil w=1u l=70u
xbb03 bb02 bb03 VSS rsil w=1u l=70u
xbb04 bb03 bb04 VSS rsil w=1u l=70u
xbb05 bb04 bb05 VSS rsil w=1u l=70u
xbb06 bb05 bb06 VSS rsil w=1u l=70u
xbb07 bb06 bb07 VSS rsil w=1u l=70u
xbb08 bb07 bb08 VSS rsil w=1u l=70u
xbb09 bb08 bb09 VSS rsil w=1u l=70u
xbb10 bb09 bb10 VSS rsil w=1u l=70u
xbb11 bb10 bb11 VSS rsil w=1u l=70u
xbb12 bb11 bb12 VSS rsil w=1u l=70u
xbb13 bb12 bb13 VSS rsil w=1u l=70u
xbb14 bb13 bb14 VSS rsil w=1u l=70u
xbb15 bb14 bb15 VSS rsil w=1u l=70u
xbb16 bb15 VSS VSS rsil w=1u l=70u

* wire loads (schematic estimate), matched on both sides
xwh HOLD VSS cparasitic c=20f
xws SWITCH VSS cparasitic c=80f
xwp OP VSS cparasitic c=30f
xwm ON VSS cparasitic c=30f
xwa YCA VSS cparasitic c=30f
xwb YCB VSS cparasitic c=30f
.ends tq_hold
