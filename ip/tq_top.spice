.subckt tq_top VDD VSS VREF X1 X2 Y1 Y2 OUT VMID FB VMS VD VDS PGA PGM
xgm   X1 X2 XCA XCB XEA XEB VSS                          tq_xgm
xcore VDD VD DA DB Y1 Y2 YEA YEB YCA YCB OP ON VSS     tq_core
xtail XEA XEB YEA YEB XCA XCB DA DB NBX NBY VCX VSS      tq_tails
xconv OP ON VMID OUT FB NB VDD VSS                       tq_conv
xbias VREF VDIV NBX NBY NB VCX VDD VSS PGA PGM           tq_bias
xvmid VDIV VMID VMS NB VDD VSS                           tq_vmid
xvd   VD VDS VMID NB VDD VSS                             tq_vd
.ends tq_top
