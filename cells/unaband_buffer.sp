* unaband_buffer: cascoded current-inverting buffer with the output gain
.subckt unaband_buffer VDD VSS ZIN OUTC OUT NB

* cascode bias
XMBC VBC NB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=16 m=2 mult=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; 0.5 I0 for the cascode bias
XMPC VBC VBC VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=12 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; W/L 1/12 of the cascodes: VSG about 0.2 V above them

* input, c' into NC, c into the output mirror
XMC0 N0 ZIN VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=1.5 m=2 mult=2 as=2.9 ad=2.9 ps=20.58 pd=20.58 ; 30 um2 for sigma(c/c'); W/L 13 keeps weak inversion: high gm/C at ZIN
XMK0 ZIN VBC N0 VDD sky130_fd_pr__pfet_01v8 w=10 l=0.5 m=2 mult=2 as=2.9 ad=2.9 ps=20.58 pd=20.58 ; cascode: VSD(MC0) near VSD(MC1), VSD(MC2)
XMC1 N1 ZIN VDD VDD sky130_fd_pr__pfet_01v8 w=13.1 l=1.5 m=2 mult=2 as=3.799 ad=3.799 ps=26.78 pd=26.78 ; c' = 1.31 = (I3/Is)/(a*b)
XMK1 OUTC VBC N1 VDD sky130_fd_pr__pfet_01v8 w=13.1 l=0.5 m=2 mult=2 as=3.799 ad=3.799 ps=26.78 pd=26.78 ; cascode: output resistance at NC (inductor loss)
XMC2 N2 ZIN VDD VDD sky130_fd_pr__pfet_01v8 w=10.5 l=1.5 m=2 mult=2 as=3.045 ad=3.045 ps=21.58 pd=21.58 ; c = 1.05
XMK2 NO VBC N2 VDD sky130_fd_pr__pfet_01v8 w=10.5 l=0.5 m=2 mult=2 as=3.045 ad=3.045 ps=21.58 pd=21.58 ; cascode

* output gain, outside the inductor loop
XNO NO NO VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; c branch into an nfet diode
XNO2 PO NO VSS VSS sky130_fd_pr__nfet_01v8 w=3.72 l=8 as=1.079 ad=1.079 ps=8.02 pd=8.02 ; 0.93:1 centres H0 between its limits with every leaf extracted
XPO PO PO VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=2 m=2 mult=2 as=2.9 ad=2.9 ps=20.58 pd=20.58 ; pfet diode
XPOUT OUT PO VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=2 m=6 mult=6 as=2.9 ad=2.9 ps=20.58 pd=20.58 ; gain 3 = 1/r
.ends unaband_buffer
