# npn_vce_ramp, attempt 8: a clean switch line, and the corners

What was tried (committed as 38ce1fd, the circuit that stands, with comments reworded in ef6d729):
attempt 7 with the switches of tq_hold driven from a line SWITCH through two inverters, so that the
switches sit at VSS once the hold is released (HOLD alone rests at 0.25 V, where the OP and ON
switches leaked 27 and 31 nA at fast_hot). The second inverter releases through an NBY copy of
0.3 uA, so SWITCH falls over about 1.5 us.

Run: `make powerup` on ef6d729, that is `signoff sim signoff/tutquad.toml startup --corner
slow_cold --at vdd=3.6` (extracted tq_xgm and tq_core, schematic rest), then doc/plot_powerup.py of that commit, whose plot of the 1 us ramp is npn_vce_ramp-8.png beside this file (VDD, the hold line, NBY, VD, DA, OP, YCA and the worst quad and Y-pair VCE).
Its circuit is that of 38ce1fd, whose own run gave the same figures. Operating point: OUT
0.465 V, 2.725 mA.

Figure (-40 C, 3.6 V): npn_vce_ramp 1.363 V, npn_vbe_rev 0.802 V, startup 5.67 us, all met. The
worst VCE of each group over the three starts and the dip:
| group | worst VCE |
|---|---|
| Y pair, YCA side (Y1 = 1.25 V) | 1.363 V (the dip's rising edge; 1.340 V in the 1 us ramp) |
| quad | 1.292 V (100 us ramp; 1.239 V in the 1 us ramp) |
| VBE multiplier of tq_vd | 1.283 V |
| Y pair, YCB side | 1.126 V |
| D1, D2 | 0.813 V |

The quad's forward VBC reaches 0.66 V at -40 C while the hold is asserted in the 100 us ramp
(printed, not judged).

At the other corners (`signoff sim signoff/tutquad.toml startup --corner C`):
| commit | corner | result |
|---|---|---|
| 38ce1fd | tt, 3.3 V | no value: ngspice lost its time step at 8.84 us of the 1 us ramp in the next stage's X pair, as HOLD crossed the first inverter's threshold |
| 38ce1fd | tt, 3.6 V | met: VCE 1.352 V, reverse VBE 0.771 V, settling 6.77 us |
| 5e6561f | tt, 3.3 V | met: VCE 1.194 V, reverse VBE 0.770 V, settling 5.61 us |
| 5e6561f | tt, 3.6 V | met: VCE 1.352 V, reverse VBE 0.771 V, settling 6.77 us |
| 5e6561f | fast_hot | no value: the operating point before each start (the live state at full scale, VDD's DC value) failed in the next stage's X pair |
| 5e6561f | slow_cold, 3.6 V | no value: the DC walk stalled in gmin stepping |
| 392dc2b | tt, 3.3 V | met: VCE 1.191 V, reverse VBE 0.769 V, settling 4.33 us (the 1 us ramp with gear integration) |
| 392dc2b | slow_cold, 3.6 V | met: VCE 1.363 V, reverse VBE 0.802 V, settling 5.67 us |

5e6561f released the pull-down from the VDD/2 string's tap (compensated by then) in place of TH and
slowed the first inverter (w=0.5u l=20u over 0.5 pF), which removed the time-step loss at tt. Its
DC walk at -40 C with 3.6 V then stalled, and so did it with the first inverter restored and 2 pF
on HOLDB (b5a73b3 with TH restored, 17d34d9), so both were returned to 38ce1fd. The start-up bench
now sets VDD's DC value to 0 V after the walk, so that the operating point before each start is the
unpowered state, and (392dc2b) integrates the 1 us ramp with gear, with which the time step at
8.84 us survives on the circuit of 38ce1fd.

What bounds it: the rows are met at -40 C with 3.6 V and at tt with 3.6 V. What is missing is
numerical: each operating point and each start passes through states where the fixture's next-stage
X input is far out of its window (OUT near 0 to 0.6 V while the hold is asserted at under-voltage),
and small changes of the netlist decide whether ngspice's gmin stepping or its time step survives
them.
