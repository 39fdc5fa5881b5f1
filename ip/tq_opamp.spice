* tq_opamp -- converter op-amp of tutquad (hand-written)
*
* Two-stage Miller op-amp in sg13_hv MOS.
*   stage 1: NMOS input pair folded into PMOS cascodes onto an NMOS mirror (output X).
*            The input common mode is 2.0-2.8 V (VDD-0.83 V collectors through RC/RF): too
*            high for a PMOS pair. Folding puts the first-stage output on an NMOS mirror
*            (referred to VSS, see Cc below) and leaves the pair ~1.5 V of VDS.
*   stage 2: NMOS common source M6 with a PMOS current-source load M7.
*   Cc (with nulling resistor Rz) runs from OUT to X. X is the drain of an NMOS mirror whose
*   diode sits on VSS, and every PMOS bias is a VDD-referenced diode voltage, so X carries no
*   supply ripple: above the first pole, where Cc makes M6 a diode, OUT follows a
*   ground-referenced node and VDD ripple does not reach OUT through Cc.
* Bias: NB is the gate of tq_bias's NMOS unit diode (w=10u l=2u ng=2, 25 uA at tt). Every sink
*   here is a copy of that unit. Currents at tt: tail 50 uA, fold 2 x 62.5 uA, stage 2 200 uA,
*   PMOS bias diodes 2 x 25 uA: 375 uA from VDD by ratio, 390 uA simulated (budget 500 uA).
* Sizing tables: build/tables/{nmos,pmos}_{tt,slow_cold,fast_hot}.csv (W = 10 um, |VDS| = 1 V).
* Mismatch (kit): sigma VT = 7 mV um/sqrt(WL) NMOS, 4.5 mV um/sqrt(WL) PMOS.
*   sigma Vos = sqrt(0.70^2 (pair) + 0.33^2 (fold PMOS) + 0.37^2 (mirror)) = 0.86 mV by hand;
*   a 40-sample mos_tt_mismatch run at tt gave 1.02 mV (<= 1.2 mV).
* Ports: INP INN OUT NB VDD VSS. OUT follows INP (INP non-inverting).

.subckt tq_opamp INP INN OUT NB VDD VSS

* --- bias: PMOS gate voltages, each a diode fed by one NB unit (25 uA) ---
* PB: fold sources and stage-2 load. 25 uA in 36u/2u = 0.69 uA/um, gm/ID = 6.0, VSG = 0.96 V tt
*   (pmos_tt.csv, L = 2); 9 um fingers shared with MP1/MP2/M7 so the ratios are exact.
xmbb  PB NB VSS VSS sg13_hv_nmos w=10u l=2u ng=2
xmpb  PB PB VDD VDD sg13_hv_pmos w=36u l=2u ng=4
* PC: cascode gate. 25 uA in 12u/4u = 2.1 uA/um, gm/ID ~ 3.5, VSG = 1.45 V tt (pmos_tt.csv,
*   L = 4); minus the cascode's VSG (~1.0 V with body effect) it leaves the fold sources
*   VSD = 0.45 / 0.41 / 0.49 V tt / slow_cold / fast_hot (op), against VDSsat 0.23 / 0.20 / 0.27 V.
xmbc  PC NB VSS VSS sg13_hv_nmos w=10u l=2u ng=2
xmpc  PC PC VDD VDD sg13_hv_pmos w=12u l=4u ng=2

* --- stage 1 ---
* tail: two NB units, 50 uA (separate instances)
xmt1  TAIL NB VSS VSS sg13_hv_nmos w=10u l=2u ng=2
xmt2  TAIL NB VSS VSS sg13_hv_nmos w=10u l=2u ng=2
* input pair: 25 uA in 200u/1u = 0.125 uA/um, gm/ID = 21.8 /V tt, 17.7 fast_hot, 25.6 slow_cold
*   (nmos_*.csv, L = 1): gm1 = 0.55 mS tt. WL = 200 um^2 for sigma dVT = 0.70 mV.
*   ft = 244 MHz: Cgg ~ 0.36 pF, a pole ~ 80 MHz against the 5.5 kOhm RF || (RC+RL) (13/39 Ru).
xm1   F1 INP TAIL VSS sg13_hv_nmos w=200u l=1u ng=20
xm2   F2 INN TAIL VSS sg13_hv_nmos w=200u l=1u ng=20
* fold sources: 2.5 x PB diode = 62.5 uA (>= tail 50 uA: no branch starves at full steer).
*   gm/ID = 6, WL = 180 um^2: sigma dVT 0.47 mV x gm_p/gm1 (0.69) = 0.33 mV at the input.
xmp1  F1 PB VDD VDD sg13_hv_pmos w=90u l=2u ng=10
xmp2  F2 PB VDD VDD sg13_hv_pmos w=90u l=2u ng=10
* PMOS cascodes: 37.5 uA in 24u/0.5u = 1.56 uA/um, gm/ID = 8.2, ft = 1.4 GHz (pmos_tt.csv,
*   L = 0.5): short L keeps the fold-node pole far above the crossover.
xmc1  X  PC F1 VDD sg13_hv_pmos w=24u l=0.5u ng=4
xmc2  D  PC F2 VDD sg13_hv_pmos w=24u l=0.5u ng=4
* NMOS mirror: 37.5 uA in 24u/4u = 1.56 uA/um, gm/ID = 5.4, gain 313 (nmos_tt.csv, L = 4):
*   WL = 96 um^2, sigma dVT 1.0 mV x gm3/gm1 (0.37) = 0.37 mV; mirror pole ~ 50 MHz.
xm3   D  D  VSS VSS sg13_hv_nmos w=24u l=4u ng=4
xm4   X  D  VSS VSS sg13_hv_nmos w=24u l=4u ng=4

* --- stage 2 ---
* M6: 200 uA in 130u/1u = 1.54 uA/um, gm/ID = 10, gm6 = 2 mS tt, ft 0.95 GHz (nmos_tt.csv,
*   L = 1): non-dominant pole gm6/CL ~ 50 MHz into 5 pF + RF network.
xm6   OUT X VSS VSS sg13_hv_nmos w=130u l=1u ng=13
* M7: 8 x PB diode = 200 uA; VSDsat 0.23 V: OUT reaches VDD - 0.4 V.
xm7   OUT PB VDD VDD sg13_hv_pmos w=288u l=2u ng=32

* --- compensation: Cc = 2.1 pF (cmim 37.4u x 37.4u, 1.5 fF/um^2): GBW = gm1/Cc ~ 41 MHz tt,
*   loop crossover (beta = 12/41) ~ 12 MHz tt, >= 8 MHz fast_hot where gm1 falls to 0.65 x
*   (conv_loop: 11.7 / 13.5 / 9.5 MHz tt / slow_cold / fast_hot).
*   Rz = 8 Ru = 3.9 kOhm > 1/gm6 (0.5 kOhm): the zero moves into the left half plane near
*   1/(2 pi Cc (Rz - 1/gm6)) ~ 22 MHz, against the output pole. With bcs passives at -40 C
*   (Cc 10 % low, I_B 32 % high) 4 Ru left 49.7 deg; 8 Ru gives 60.9 deg there and 69-72 deg
*   at the three corners (conv_loop, sim/crossings.py).
xcc   OUT CZ cap_cmim w=37.4u l=37.4u
xrz1  CZ  CZ1 VSS rsil w=1u l=70u
xrz2  CZ1 CZ2 VSS rsil w=1u l=70u
xrz3  CZ2 CZ3 VSS rsil w=1u l=70u
xrz4  CZ3 CZ4 VSS rsil w=1u l=70u
xrz5  CZ4 CZ5 VSS rsil w=1u l=70u
xrz6  CZ5 CZ6 VSS rsil w=1u l=70u
xrz7  CZ6 CZ7 VSS rsil w=1u l=70u
xrz8  CZ7 X   VSS rsil w=1u l=70u

* wire loads (schematic estimate)
xw1   X   VSS cparasitic c=20f
xw2   OUT VSS cparasitic c=30f
xw3   F1  VSS cparasitic c=15f
xw4   F2  VSS cparasitic c=15f
.ends tq_opamp
