* a small extracted netlist (test input): tq_core holds 3 npn13G2 and 2 rsil, another cell more
.subckt other a b VSS
X0 a b VSS VSS npn13g2 nx=1
X1 a b VSS rsil l=70u w=1u
.ends
.subckt tq_core VDD OP ON VSS
X0 OP VDD VSS VSS npn13g2 nx=1
X1 ON VDD VSS VSS npn13g2 nx=1
X2 VSS VSS VSS VSS npn13g2 nx=1
X3 VDD OP VSS rsil l=70u w=1u
X4 VDD ON VSS rsil l=70u w=1u
Cw0 OP ON 1e-15
.ends
