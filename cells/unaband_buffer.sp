* unaband_buffer: cascoded current-inverting buffer with the output gain
.subckt unaband_buffer VDD VSS ZIN OUTC OUT NB

* cascode bias
XMBC VBC NB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=16 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; 0.5 I0 for the cascode bias
XMPC VBC VBC VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=12 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; W/L 1/12 of the cascodes: VSG about 0.2 V above them

* input, c' into NC, c into the output mirror
XMC0 N0 ZIN VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1.5 as=5.8 ad=5.8 ps=40.58 pd=40.58 ; 30 um2 for sigma(c/c'); W/L 13 keeps weak inversion: high gm/C at ZIN
XMK0 ZIN VBC N0 VDD sky130_fd_pr__pfet_01v8 w=20 l=0.5 as=5.8 ad=5.8 ps=40.58 pd=40.58 ; cascode: VSD(MC0) near VSD(MC1), VSD(MC2)
XMC1 N1 ZIN VDD VDD sky130_fd_pr__pfet_01v8 w=26.2 l=1.5 as=7.598 ad=7.598 ps=52.98 pd=52.98 ; c' = 1.31 = (I3/Is)/(a*b)
XMK1 OUTC VBC N1 VDD sky130_fd_pr__pfet_01v8 w=26.2 l=0.5 as=7.598 ad=7.598 ps=52.98 pd=52.98 ; cascode: output resistance at NC (inductor loss)
XMC2 N2 ZIN VDD VDD sky130_fd_pr__pfet_01v8 w=21 l=1.5 as=6.09 ad=6.09 ps=42.58 pd=42.58 ; c = 1.05
XMK2 NO VBC N2 VDD sky130_fd_pr__pfet_01v8 w=21 l=0.5 as=6.09 ad=6.09 ps=42.58 pd=42.58 ; cascode

* output gain, outside the inductor loop
XNO NO NO VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=16 as=2.32 ad=2.32 ps=16.58 pd=16.58 ; c branch into an nfet diode
XNO2 PO NO VSS VSS sky130_fd_pr__nfet_01v8 w=8.9 l=16 as=2.58 ad=2.58 ps=18.38 pd=18.38 ; 1.11:1
XPO PO PO VDD VDD sky130_fd_pr__pfet_01v8 w=57 l=3.5 as=16.5 ad=16.5 ps=114.6 pd=114.6 ; pfet diode, 200 um2
XPOUT OUT PO VDD VDD sky130_fd_pr__pfet_01v8 w=57 l=3.5 m=3 mult=3 as=16.5 ad=16.5 ps=114.6 pd=114.6 ; gain 3 = 1/r
.ends unaband_buffer
