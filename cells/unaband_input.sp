* unaband_input: isolating input stage between the transducer at PIN and the tank node
.subckt unaband_input VDD VSS PIN INJ IBF IBS

* references
XMBF IBF IBF VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=16 as=2.32 ad=2.32 ps=16.58 pd=16.58 ; I0 from the bias
XM2 PIN IBF VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=16 as=2.32 ad=2.32 ps=16.58 pd=16.58 ; PIN sink I0
XNP PG IBF VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=16 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; 0.5 I0 into PD
XPD PG PG VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=3.5 m=4 mult=4 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; pfet reference
XPB B PG VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.875 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; booster load 0.5 I0

* regulated common gate
XM3 B PIN VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.3 as=0.87 ad=0.87 ps=6.58 pd=6.58 ; booster
XM1 IBS B PIN VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; common gate

* fold and copy
XM4 ND VSS IBS VDD sky130_fd_pr__pfet_01v8 w=20 l=1 as=5.8 ad=5.8 ps=40.58 pd=40.58 ; fold
XND ND ND VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=16 m=3 mult=3 as=2.32 ad=2.32 ps=16.58 pd=16.58 ; output diode
XNC INJ ND VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=16 as=2.32 ad=2.32 ps=16.58 pd=16.58 ; copy r = 1/3

* precharge
XPK KN PG VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=14 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; detector pull-up, about 0.03 I0
XMDET KN ND VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=16 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; detector: I_out/12 against PK, off while M1 takes all of IBS
XMK VDD KN IBS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; kicker into M1's drain: the stage's own loop lands PIN
.ends unaband_input
