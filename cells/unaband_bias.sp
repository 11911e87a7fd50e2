* unaband_bias: weak-inversion beta multiplier with start-up and the TUNE<2:0> mirror

.subckt unaband_bias VDD VSS TUNE0 TUNE1 TUNE2 IB1 IBF IBS IBA IBB

*** beta multiplier
XM1 NB NB VSS VSS sky130_fd_pr__nfet_01v8 w=9 l=8 m=7 mult=7 ad=2.61 as=2.61 pd=18.58 ps=18.58 ; 7 units = 504 um^2 for matching; W/L 7.9: weak inversion (41-43 mV per e-fold up to 1 uA), which the ln K law needs
XM2 NK NB RS VSS sky130_fd_pr__nfet_01v8 w=9 l=8 m=56 mult=56 ad=2.61 as=2.61 pd=18.58 ps=18.58 ; K = 8: 56 units, same unit as M1 so K is a count
XC2 PB VC NK VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 m=56 mult=56 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; cascode at switch-unit density: holds M2's drain near V(NB) = VDS of M1, so K does not move with VDD
XM3 PB PB VDD VDD sky130_fd_pr__pfet_01v8 w=17.875 l=3.5 m=8 mult=8 ad=5.18 as=5.18 pd=36.33 ps=36.33 ; pfet diode of the 1:1 loop mirror; 8 fingers, 500 um^2, L in the 2-4 um bin for output resistance; Vsg 1.02 V at ss -40 C
XM4 NB PB VDD VDD sky130_fd_pr__pfet_01v8 w=17.875 l=3.5 m=8 mult=8 ad=5.18 as=5.18 pd=36.33 ps=36.33 ; copy of M3 into M1, interdigitated with it; a 1 % M3/M4 error moves Iref 0.5 % (inside ln K)
* In this kit's nfet_01v8 the beta multiplier gives Iref = (n_s/n_b) VT ln K / R with n_s/n_b about
* 1.27, not 1, so R is 265 kOhm for Iref = 0.25 uA at 27 C. The conveyors' RX carries the same
* factor, so f0 still follows only R and C. Five segments of 111.5 um at the kit's width of 0.69 um.
XR1 RS R1 VSS sky130_fd_pr__res_high_po w=0.69 l=111.5
XR2 R1 R2 VSS sky130_fd_pr__res_high_po w=0.69 l=111.5
XR3 R2 R3 VSS sky130_fd_pr__res_high_po w=0.69 l=111.5
XR4 R3 R4 VSS sky130_fd_pr__res_high_po w=0.69 l=111.5
XR5 R4 VSS VSS sky130_fd_pr__res_high_po w=0.69 l=111.5

*** cascode level VC = V(NB) + Vgs(switch unit), from a replica branch at about unit density (Iref/8)
XVC VC PB VDD VDD sky130_fd_pr__pfet_01v8 w=17.875 l=3.5 ad=5.18 as=5.18 pd=36.33 ps=36.33 ; one finger of M3, so the replica carries Iref/8 and the unit drains sit 14 mV under V(NB) at tt; keeps 0.39 V VSD at ss -40 C
XRS VC VC VR VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; replica of one switch unit, diode
XRU VR VR VSS VSS sky130_fd_pr__nfet_01v8 w=9 l=8 ad=2.61 as=2.61 pd=18.58 ps=18.58 ; replica of one mirror unit, diode: V(VR) 6 mV under V(NB) at tt

*** start-up: ST goes high only while VC is low (no bias), and the kicker then pulls PB down
XS1A SA VC VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; detector pull-up, 3 in series (L = 45 um): full on at VC = 0, 14 nA at ff 85 C 1.98 V when running; L = 15 because W/L = 0.42/20 stops the ss model at -40 C (Pclm < 0)
XS1B SB VC SA VDD sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; second of the series pull-up
XS1C ST VC SB VDD sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; third of the series pull-up
XS2 ST NB VSS VSS sky130_fd_pr__nfet_01v8 w=9 l=8 m=2 mult=2 ad=2.61 as=2.61 pd=18.58 ps=18.58 ; detector pull-down, 2 units: sinks 2 Iref/7 (95 nA at ff 85 C), 6.8x the pull-up, so ST sits at 5 mV or less when running
XS3 PB ST VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; kicker: with ST high it sinks up to 13-19 uA from PB, and releases 1-6 us after the ramp ends; at ST = 5 mV it leaks 1.5 pA = 5e-6 Iref
XS4 PI ST VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; second kicker on PI: the TUNE mirror node starts from below, where its diode charges it in about a microsecond, not from VDD, where I0 alone slews 5.6 pF

*** TUNE mirror: units (gate NB) with switch-cascodes into the summing node PI
* Every nfet unit is 9/8, so K, the code weights and I0(0)/Iref are counts. Groups that must
* mismatch independently (M1, base, each bit, each pfet copy) are separate instances.
XB0 DB NB VSS VSS sky130_fd_pr__nfet_01v8 w=9 l=8 m=7 mult=7 ad=2.61 as=2.61 pd=18.58 ps=18.58 ; base, 7 units = Iref; 504 um^2 like M1
XT0 DT0 NB VSS VSS sky130_fd_pr__nfet_01v8 w=9 l=8 m=3 mult=3 ad=2.61 as=2.61 pd=18.58 ps=18.58 ; TUNE0 bit, 3 units
XT1 DT1 NB VSS VSS sky130_fd_pr__nfet_01v8 w=9 l=8 m=6 mult=6 ad=2.61 as=2.61 pd=18.58 ps=18.58 ; TUNE1 bit, 6 units
XT2 DT2 NB VSS VSS sky130_fd_pr__nfet_01v8 w=9 l=8 m=12 mult=12 ad=2.61 as=2.61 pd=18.58 ps=18.58 ; TUNE2 bit, 12 units
XWB PI VC DB VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 m=7 mult=7 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; always-on switch-cascode of the base: 1 switch unit per mirror unit (equal density, equal drain level)
XW0 PI G0 DT0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 m=3 mult=3 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; TUNE0 switch-cascode; L = 2 keeps the off leakage of the largest (XW2) at 38 pA at ff_hot
XW1 PI G1 DT1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 m=6 mult=6 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; TUNE1 switch-cascode
XW2 PI G2 DT2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 m=12 mult=12 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; TUNE2 switch-cascode
* switch drivers: TUNEk -> GkB (0/VDD) -> Gk (0/VC); no static current at logic levels
XI0N G0B TUNE0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; input inverter, minimum width; L = 0.5 for low leakage
XI0P G0B TUNE0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; input inverter pfet, 2x width for balance
XJ0N G0 G0B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; driver of XW0's gate (a few fF)
XJ0P G0 G0B VC VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; driver pfet sourced from VC: the switch's high level is the cascode level
XI1N G1B TUNE1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; input inverter
XI1P G1B TUNE1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; input inverter pfet
XJ1N G1 G1B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; driver of XW1's gate
XJ1P G1 G1B VC VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; driver pfet sourced from VC
XI2N G2B TUNE2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; input inverter
XI2P G2B TUNE2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; input inverter pfet
XJ2N G2 G2B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; driver of XW2's gate
XJ2P G2 G2B VC VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; driver pfet sourced from VC

*** I0 reference and its copies
XP0 PI PI VDD VDD sky130_fd_pr__pfet_01v8 w=14.3 l=3.5 m=10 mult=10 ad=4.147 as=4.147 pd=29.18 ps=29.18 ; I0 reference diode, 10 units of the copy row's finger (I0/10 each, so the 0.8 and 1.3 I0 copies are counts); 500 um^2; Vsg 1.09 V at ss -40 C TUNE=7 leaves 0.53 V for switch and unit
XP1 IB1 PI VDD VDD sky130_fd_pr__pfet_01v8 w=14.3 l=3.5 m=10 mult=10 ad=4.147 as=4.147 pd=29.18 ps=29.18 ; IB1 copy, 500 um^2: sigma(I)/I about 0.5-0.6 % (30-sample spread); separate instance
XPF IBF PI VDD VDD sky130_fd_pr__pfet_01v8 w=14.3 l=3.5 m=10 mult=10 ad=4.147 as=4.147 pd=29.18 ps=29.18 ; IBF copy for the input stage, as IB1
XPS IBS PI VDD VDD sky130_fd_pr__pfet_01v8 w=14.3 l=3.5 m=25 mult=25 ad=4.147 as=4.147 pd=29.18 ps=29.18 ; IBS = 2.5 I0, the input stage's fold source: 25 units, so the ratio is a count
XPA IBA PI VDD VDD sky130_fd_pr__pfet_01v8 w=14.3 l=3.5 m=13 mult=13 ad=4.147 as=4.147 pd=29.18 ps=29.18 ; IBA = 1.3 I0, section 1 of unaband4, tuned above fc: 13 units
XPB IBB PI VDD VDD sky130_fd_pr__pfet_01v8 w=14.3 l=3.5 m=8 mult=8 ad=4.147 as=4.147 pd=29.18 ps=29.18 ; IBB = 0.8 I0, section 2, tuned below fc: 8 units, so the stagger is a count

.ends unaband_bias
