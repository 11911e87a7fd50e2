* unaband: the top level of the UNABAND filter IP, core and bias (UNABAND architecture,
* section 3). Not a listed sign-off cell: benches .include it. VMID comes from the bench.
*   IN    current input (the tank node, near VMID - VGS); OUT sources I0 - iX2 into the next
*         stage's nfet diode; TUNE2..TUNE0: 0/VDD logic, f0 = 100 kHz x (7 + 3 code)/7 typical.
.include cells/unaband_core.sp
.include cells/unaband_bias.sp
.subckt unaband VDD VSS VMID IN OUT TUNE0 TUNE1 TUNE2
XCORE VDD VSS VMID IN OUT IB1 IB2 IB3 unaband_core
XBIAS VDD VSS TUNE0 TUNE1 TUNE2 IB1 IB2 IB3 unaband_bias
.ends unaband
