* unaband_cccii: CCCII- conveyor with its Z output (conveyor 2 of the core)
.subckt unaband_cccii VDD VSS Y X Z NB
XMS X NB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=16 m=2 mult=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; X sink 0.5 I0, two units of the core's sink unit: the input stage's copy sinks the other half
XMX D Y X VSS sky130_fd_pr__nfet_01v8 w=10 l=1 m=2 mult=2 as=2.9 ad=2.9 ps=20.58 pd=20.58 ; follower, W/L 20: IC < 0.1 at 1.4 uA, X above 0.15 V at ss_cold
XMP1 D D VDD VDD sky130_fd_pr__pfet_01v8 w=6.25 l=2 m=2 mult=2 as=1.8125 ad=1.8125 ps=13.08 pd=13.08 ; mirror a, 25 um2: sigma(a) 2.8 % a pair at -40 C; W/L 6 keeps weak inversion
XMP2 E D VDD VDD sky130_fd_pr__pfet_01v8 w=6.25 l=2 m=2 mult=2 as=1.8125 ad=1.8125 ps=13.08 pd=13.08 ; a = 1, fingers interleaved with MP1's
XMN1 E E VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 m=2 mult=2 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; mirror b, 16 um2 in moderate inversion: sigma(b) 2 % a pair
XMN2 Z E VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 m=2 mult=2 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; b = 1, fingers interleaved with MN1's
.ends unaband_cccii
