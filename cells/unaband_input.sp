* unaband_input: isolating input stage, a regulated common gate folded into conveyor 2's X sink
.subckt unaband_input VDD VSS PIN INJ IBF IBS

* references
XMBF IBF IBF VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=16 as=2.32 ad=2.32 ps=16.58 pd=16.58 ; I0 from the bias; the unit of the nfet copies here, as the core's sink unit
XM2 PIN IBF VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=16 as=2.32 ad=2.32 ps=16.58 pd=16.58 ; PIN sink I0: sets M1's current and with it the stage's bandwidth, which follows f0
XNPA PG IBF NP VSS sky130_fd_pr__nfet_01v8 w=8 l=16 as=2.32 ad=2.32 ps=16.58 pd=16.58 ; 0.5 I0 into the pfet reference, two units in series
XNPB NP IBF VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=16 as=2.32 ad=2.32 ps=16.58 pd=16.58 ; lower unit of the series pair
XPD PG PG VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1.75 m=4 mult=4 as=0.33 ad=0.33 ps=0.66 pd=0.66 ; pfet reference, four units of 0.125 I0; small units keep the load's drains on B small

* booster load, its gate behind a low-pass
* The reference's noise (XNPA/B, XMBF and the bias behind IBF) reached PIN through the load as
* much as the booster's own noise did. Four transmission-gate pairs and XCF filter the load's gate
* with a pole of 21 to 52 kHz at TUNE=3 (29 kHz at tt). The pfet halves keep the pairs conducting
* at ff_hot, where PG sits 0.8 V below VDD and the nfets alone held the load off for 70 us after
* power-up. XCF is tied to VDD, so the load's VSG does not follow supply ripple.
XRN1 PG VDD PR1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=15 as=0.12 ad=0.12 ps=1.42 pd=1.42 ; 0.4-1.2 MOhm a pair over the corners; L = 15 because W/L = 0.42/20 stops the ss model at -40 C
XRP1 PG VSS PR1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=15 as=0.12 ad=0.12 ps=1.42 pd=1.42 ; pfet half of the first pair
XRN2 PR1 VDD PR2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=15 as=0.12 ad=0.12 ps=1.42 pd=1.42 ; second pair
XRP2 PR1 VSS PR2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=15 as=0.12 ad=0.12 ps=1.42 pd=1.42 ; second pair
XRN3 PR2 VDD PR3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=15 as=0.12 ad=0.12 ps=1.42 pd=1.42 ; third pair
XRP3 PR2 VSS PR3 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=15 as=0.12 ad=0.12 ps=1.42 pd=1.42 ; third pair
XRN4 PR3 VDD PGF VSS sky130_fd_pr__nfet_01v8 w=0.42 l=15 as=0.12 ad=0.12 ps=1.42 pd=1.42 ; fourth pair
XRP4 PR3 VSS PGF VDD sky130_fd_pr__pfet_01v8 w=0.42 l=15 as=0.12 ad=0.12 ps=1.42 pd=1.42 ; fourth pair
XCF PGF VDD PGF VSS sky130_fd_pr__nfet_01v8 w=5 l=10 m=4 mult=4 as=0.83 ad=0.83 ps=5.66 pd=5.66 ; 1.4 pF from the load's gate to VDD, the channel inverted by the gate at VDD at every corner
XPB B PGF VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1.75 m=16 mult=16 as=0.33 ad=0.33 ps=0.66 pd=0.66 ; booster load, 16 of XPD's units = 2 I0: the booster's white noise power goes as 1/I

* regulated common gate
XM3 B PIN VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.3 m=2 mult=2 as=1.45 ad=1.45 ps=10.29 pd=10.29 ; booster, 2 I0 in weak inversion; L = 0.3: its output conductance, in step with I0, damps the loop's resonance with C0
XM1 IBS B PIN VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; common gate, 1 um2 of gate on B

* fold and copy
XM4 ND VSS IBS VDD sky130_fd_pr__pfet_01v8 w=5 l=1 m=4 mult=4 as=0.83 ad=0.83 ps=5.66 pd=5.66 ; fold, gate at VSS: IBS settles at its VSG, 1.0-1.2 V, above M1's and the bias pfet's headroom
XND ND ND VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=16 m=3 mult=3 as=2.32 ad=2.32 ps=16.58 pd=16.58 ; output diode, IBS - I0 = 1.5 I0 plus the signal; units of 128 um2 for the copy's match; the pole of their gates, near 3.5 f0 at tt, also filters the loop's ringing
XNC INJ ND VSS VSS sky130_fd_pr__nfet_01v8 w=8.32 l=16 as=2.413 ad=2.413 ps=17.22 pd=17.22 ; copy on the output branch, r = 8.32/24 = 0.347: 0.5 I0 of conveyor 2's X sink, so no standing current is cancelled; 4 % wider than the diode's unit, since its drain at IN sits 0.2-0.3 V below the diode's and the copy read 0.466-0.494 I0 over the corners; the output gain's 0.93:1 takes the 4 % back out of H0

* precharge of PIN
* While M1 takes all of IBS (PIN below its level) the fold carries nothing and MDET lets PK raise
* KN. MK then sources tens of uA into M1's drain, and the stage's own loop lands PIN on its level;
* the kick ends once the fold carries current again. A kicker straight into PIN overshot by up to
* 100 mV and took 100 us or more to recover through M2 with C0 = 1 nF.
XPK KN PG VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=7 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; detector pull-up, XPD's unit at four times its length: about 0.03 I0
XMDET KN ND VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=16 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; detector, I_out/12 against PK: four times PK in normal operation
XMK VDD KN IBS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; kicker, 20-60 uA with KN at VDD; with KN near 0 it is 1.1 V below its threshold
.ends unaband_input
