* unaband: top level, input stage, core and bias
.include cells/unaband_input.sp
.include cells/unaband_core.sp
.include cells/unaband_bias.sp
.subckt unaband VDD VSS VMID PIN OUT TUNE0 TUNE1 TUNE2
XIN VDD VSS PIN IN IBF IBS unaband_input
XCORE VDD VSS VMID IN OUT IB1 unaband_core
XBIAS VDD VSS TUNE0 TUNE1 TUNE2 IB1 IBF IBS VDD VDD unaband_bias
.ends unaband
