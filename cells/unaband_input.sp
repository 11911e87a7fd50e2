* unaband_input: isolating input stage, a regulated common gate folded into conveyor 2's X sink
.subckt unaband_input VDD VSS PIN INJ IBF IBS

* references
XMBF IBF IBF VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=16 as=2.32 ad=2.32 ps=16.58 pd=16.58 ; I0 from the bias; the unit of the nfet copies here, as the core's sink unit
XM2 PIN IBF VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=16 as=2.32 ad=2.32 ps=16.58 pd=16.58 ; PIN sink I0: sets M1's current and with it the stage's bandwidth, which follows f0
XNP PG IBF VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=16 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; 0.5 I0 into the pfet reference
XPD PG PG VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=3.5 m=4 mult=4 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; pfet reference, four units of 0.125 I0
XPB B PG VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.875 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; booster load, about 0.5 I0; a small drain on the inner node B

* regulated common gate
XM3 B PIN VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.3 as=0.87 ad=0.87 ps=6.58 pd=6.58 ; booster; at L = 0.3 its output conductance damps the loop's resonance with C0, in step with I0
XM1 IBS B PIN VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; common gate; 1 um2 of gate on B keeps the resonance with 47 pF at 3-4 f0

* fold and copy
XM4 ND VSS IBS VDD sky130_fd_pr__pfet_01v8 w=20 l=1 as=5.8 ad=5.8 ps=40.58 pd=40.58 ; fold, gate at VSS: IBS settles at its VSG, 1.0-1.2 V, above M1's and the bias pfet's headroom
XND ND ND VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=16 m=3 mult=3 as=2.32 ad=2.32 ps=16.58 pd=16.58 ; output diode, IBS - I0 = 1.5 I0 plus the signal
XNC INJ ND VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=16 as=2.32 ad=2.32 ps=16.58 pd=16.58 ; copy r = 1/3 on the output branch: 0.5 I0 of conveyor 2's X sink, so no standing current is cancelled

* precharge of PIN
* While M1 takes all of IBS (PIN below its level) the fold carries nothing and MDET lets PK raise
* KN. MK then sources tens of uA into M1's drain, and the stage's own loop lands PIN on its level;
* the kick ends once the fold carries current again. A kicker straight into PIN overshot by up to
* 100 mV and took 100 us or more to recover through M2 with C0 = 1 nF.
XPK KN PG VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=14 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; detector pull-up, about 0.03 I0
XMDET KN ND VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=16 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; detector, I_out/12 against PK: four times PK in normal operation
XMK VDD KN IBS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; kicker, 20-60 uA with KN at VDD; with KN near 0 it is 1.1 V below its threshold
.ends unaband_input
