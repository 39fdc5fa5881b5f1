# npn_vce_ramp, attempt 5: a kick capacitor and a supply-level pull-up through an inverter

What was tried (not adopted, not committed): attempt 4 with a 1 pF capacitor from VDD to HOLD,
and a supply detector (a 5/19 tap of a 19-unit rsil divider into an NMOS against a weak pull-up,
then a CMOS inverter) driving a PMOS that holds HOLD at VDD while VDD is below about 2.9 V.

Run: `signoff sim signoff/tutquad.toml startup --corner slow_cold --at vdd=3.6` (extracted
tq_xgm and tq_core, schematic rest), stopped after 5 minutes.

Figure: none. The bench's DC walk fell into gmin stepping at its second point and had not left it
after 5 minutes, where attempt 4's walk had taken about one. The inverter was removed.
