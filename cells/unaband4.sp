* unaband4: fourth-order stagger-tuned top level
.include cells/unaband_input.sp
.include cells/unaband_core.sp
.include cells/unaband_link.sp
.include cells/unaband_bias.sp
.subckt unaband4 VDD VSS VMID PIN OUT TUNE0 TUNE1 TUNE2
XIN VDD VSS PIN IN1 IBF IBS unaband_input
XCORE1 VDD VSS VMID IN1 OUT1 IBA unaband_core
XLINK VSS VMID OUT1 IN2 IBL unaband_link
XCORE2 VDD VSS VMID IN2 OUT IBB unaband_core
XBIAS VDD VSS TUNE0 TUNE1 TUNE2 IBL IBF IBS IBA IBB unaband_bias
.ends unaband4
