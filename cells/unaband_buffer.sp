* unaband_buffer: cascoded current-inverting buffer. Conveyor 2's Z sinks a*b*Id2 from ZIN; a
* low-voltage cascoded pfet mirror sources c'*I(ZIN) into NC (OUTC) and c*I(ZIN) into OUT; the nfet
* sink MS3 takes I3 = I0/beta0 from NC. The DC loop forces c'*a*b*Id2 = I3; with c'*a*b = I3/Is
* it sets Id2 = Id1 = I0, and the inductor to RX1*RX2*C1 (design review, DR-4). The small-signal
* gain is H0 = (c/c')*I3/(Is1 + Is2), so c/c' = beta0 gives H0 = 1/2.
* beta0 = 0.82: the follower gain vX/vY of unaband_cccii from tb_cccii (0.80-0.83 over corners).
* Sizes from the tb_buffer and ac runs at tt: I3 comes out 1.25 I0 (MS3 at V(NC) near VMID against
* the X sinks at V(IN)), a*b 1.03, so c' = 1.31; c = 1.05 puts H0 on 0.49-0.50 at tt.
* IB: the bias sources I0 into the nfet diode MBB here.
.subckt unaband_buffer VDD VSS ZIN OUTC OUT IB
* I0 in, I3 = I0/beta0 out of NC, and the cascode-bias current
XMBB IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=16 as=2.32 ad=2.32 ps=16.58 pd=16.58 ; as the conveyors' MB: I3 tracks Is1, Is2
XMS3 OUTC IB VSS VSS sky130_fd_pr__nfet_01v8 w=9.75 l=16 as=2.8275 ad=2.8275 ps=20.08 pd=20.08 ; W 8/beta0: I3 = 1.22 I0; long L: Early error small at V(NC)
XMBC VBC IB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=16 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; 0.5 I0 for the cascode bias
XMPC VBC VBC VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=12 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; W/L 1/12 of the cascodes: VSG about 0.2 V above them
* input: main MC0 (gate ZIN) under cascode MK0; ZIN is a loop node: small, fast devices
XMC0 N0 ZIN VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1.5 as=5.8 ad=5.8 ps=40.58 pd=40.58 ; 30 um2 for sigma(c/c'); W/L 13 keeps it in weak inversion: high gm/C at ZIN
XMK0 ZIN VBC N0 VDD sky130_fd_pr__pfet_01v8 w=20 l=0.5 as=5.8 ad=5.8 ps=40.58 pd=40.58 ; cascode: keeps VSD(MC0) near VSD(MC1), VSD(MC2)
* c' into NC
XMC1 N1 ZIN VDD VDD sky130_fd_pr__pfet_01v8 w=26.2 l=1.5 as=7.598 ad=7.598 ps=52.98 pd=52.98 ; c' = 1.31 = (I3/Is)/(a*b): 1/beta0 with the sinks' Early offset (I3/Is = 1.27) and a*b = 1.03; 39 um2
XMK1 OUTC VBC N1 VDD sky130_fd_pr__pfet_01v8 w=26.2 l=0.5 as=7.598 ad=7.598 ps=52.98 pd=52.98 ; cascode: output resistance at NC (inductor loss)
* c into OUT
XMC2 N2 ZIN VDD VDD sky130_fd_pr__pfet_01v8 w=21 l=1.5 as=6.09 ad=6.09 ps=42.58 pd=42.58 ; c = 1.05: H0 = (c/c')*I3/(2 Is) = 0.50; 31 um2 against MC1's 39 um2: sigma(c/c') about 2.4 % at -40 C
XMK2 OUT VBC N2 VDD sky130_fd_pr__pfet_01v8 w=21 l=0.5 as=6.09 ad=6.09 ps=42.58 pd=42.58 ; cascode
.ends unaband_buffer
