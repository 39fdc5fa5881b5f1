* a netlist cut short (test input): no subcircuit line
X0 OP VDD VSS VSS npn13g2 nx=1
