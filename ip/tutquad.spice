.subckt tutquad VDD VSS VREF X1 X2 Y1 Y2 OUT VMID
* each loop's sense joined at its node
xtop VDD VSS VREF X1 X2 Y1 Y2 OUT VMID OUT VMID vd vd pg pg tq_top
.ends tutquad
