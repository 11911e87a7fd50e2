* unaband_cccii: CCCII- conveyor with its Z output (conveyor 2 of the core)
.subckt unaband_cccii VDD VSS Y X Z NB
XMS X NB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=16 m=2 mult=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; X sink 0.5 I0, two units of the core's sink unit: the input stage's copy sinks the other half
XMX D Y X VSS sky130_fd_pr__nfet_01v8 w=20 l=1 as=5.8 ad=5.8 ps=40.58 pd=40.58 ; follower, W/L 20: IC < 0.1 at 1.4 uA, X above 0.15 V at ss_cold
XMP1 D D VDD VDD sky130_fd_pr__pfet_01v8 w=12.5 l=2 as=3.625 ad=3.625 ps=25.58 pd=25.58 ; mirror a, 25 um2: sigma(a) 2.8 % a pair at -40 C; W/L 6 keeps weak inversion
XMP2 E D VDD VDD sky130_fd_pr__pfet_01v8 w=12.5 l=2 as=3.625 ad=3.625 ps=25.58 pd=25.58 ; a = 1
XMN1 E E VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; mirror b, 16 um2 in moderate inversion: sigma(b) 2 % a pair
XMN2 Z E VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; b = 1
.ends unaband_cccii
