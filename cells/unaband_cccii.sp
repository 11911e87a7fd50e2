* unaband_cccii: negative second-generation current-controlled conveyor (CCCII-), one cell used
* twice in the core. X is the source of a weak-inversion nfet follower MX (bulk at VSS), gate on Y,
* sunk by Is = I0; its drain current Id = I0 - iX is copied by a pfet mirror (gain a) and an nfet
* mirror (gain b) to Z, which sinks a*b*Id. RX = 1/gms and vX/vY = beta = gm/gms. In this kit's
* nfet_01v8 the source transconductance is gms = 0.81 Id/VT (tb_cccii, rxvt), not Id/VT, so
* RX = 1.23 VT/Id; beta = 0.82.
* IB: the bias sources I0 into the nfet diode MB here.
.subckt unaband_cccii VDD VSS Y X Z IB
* X sink: MB/MS carry the DC matching of Is1, Is2 against I3 (H0); long L keeps the Early error
* of MS (VDS = V(X), 0.2-0.6 V) against MB (VDS = VGS) small.
XMB IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=16 as=2.32 ad=2.32 ps=16.58 pd=16.58 ; 128 um2: sigma(Is) ~1 %, moderate inversion at 1.4 uA
XMS X IB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=16 as=2.32 ad=2.32 ps=16.58 pd=16.58 ; equal to MB: Is = I0
* follower: deep weak inversion, so that gms stays proportional to Id and VGS is small (X above
* 0.15 V at ss_cold)
XMX D Y X VSS sky130_fd_pr__nfet_01v8 w=20 l=1 as=5.8 ad=5.8 ps=40.58 pd=40.58 ; W/L 20: IC < 0.1 at 1.4 uA; its gate cap adds to C1 (Y1) only
* mirror a (pfet): loop node D. Its matching sets f0 and Q through Id1 = Is1 + Is2 - Id2 (second
* review of the plan, case 1), its size the lag of D, which the core's lead zero cancels.
XMP1 D D VDD VDD sky130_fd_pr__pfet_01v8 w=12.5 l=2 as=3.625 ad=3.625 ps=25.58 pd=25.58 ; 25 um2 (sigma(a) 2.8 % a pair at -40 C); W/L 6 keeps it in weak inversion
XMP2 E D VDD VDD sky130_fd_pr__pfet_01v8 w=12.5 l=2 as=3.625 ad=3.625 ps=25.58 pd=25.58 ; a = 1
* mirror b (nfet): loop node E
XMN1 E E VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; 16 um2 at W/L 1/4: moderate inversion matches better than weak (sigma(b) 2 % a pair)
XMN2 Z E VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; b = 1
.ends unaband_cccii
