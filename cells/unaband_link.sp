* unaband_link: section 1's output into section 2's tank node
.subckt unaband_link VSS VMID IN OUT IB

* IN carries section 1's standing current, about 2.8 x 1.3 I0, where section 2's tank wants a sink
* of 0.4 I0 with a signal gain near 1.3. A plain copy can't give both. Below about fc/10 the slow
* sink XS takes 34 of every 37 parts of IN's current, so the diode keeps 3 and the copy sinks 4 of
* them; above it XS's gate is held and the whole signal goes through the diode. The copy's DC is
* then a count of IN's own current, not a difference of two large currents.

* reference and the slow gate's level
XB2 IB IB NB VSS sky130_fd_pr__nfet_01v8 w=5 l=1 as=1.45 ad=1.45 ps=10.58 pd=10.58 ; IB sits one Vgs of W/L 5 at I0 above NB, which is at IN's level: the gate drive of the slow gate's devices
XB1 NB NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 m=8 mult=8 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; I0 from the bias's IB1, 8 of the link's units

* slow gate: XF1..XF3 and XCF low-pass IN's level onto XS's gate
* Their conductance follows I0 through IB, so the corner follows fc at every code. XCF sits on IB,
* not VSS: at power-up it lifts G above its level, and the resistors, then far into inversion, bring
* it down in microseconds; from VSS the last 0.1 V took 500 us. IB is a diode node of a few hundred
* kOhm, so G keeps about 1 % of IN's signal and XS, 11 times XD, takes a tenth of it: the link's
* gain is 1.18, not 4/3, at every code and corner.
XF1 IN IB F1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=15 as=0.122 ad=0.122 ps=1.42 pd=1.42 ; 3 in series: the sink's pole near fc/10 at TUNE=0
XF2 F1 IB F2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=15 as=0.122 ad=0.122 ps=1.42 pd=1.42 ; second of the series
XF3 F2 IB G VSS sky130_fd_pr__nfet_01v8 w=0.42 l=15 as=0.122 ad=0.122 ps=1.42 pd=1.42 ; third of the series; L = 15 because W/L = 0.42/20 stops the ss model at -40 C
XCF G IB sky130_fd_pr__cap_mim_m3_1 w=23.2 l=23.2 m=5 mult=5 ; 5 of the core's MIM units, about 10 times XS's gate capacitance

* split and copy
XK IN VMID D VSS sky130_fd_pr__nfet_01v8 w=10 l=1 m=4 mult=4 as=2.9 ad=2.9 ps=20.58 pd=20.58 ; cascode, gate at VMID like conveyor 2's follower at about its density: D sits at section 2's IN level, so the copy's VDS is the diode's
XD D IN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 m=3 mult=3 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; diode, 3 units of 8 um2: its gate node's pole stays above 10 fc
XS D G VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 m=34 mult=34 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; slow sink, 34 units: 3/37 of IN's DC is left to the diode
XC OUT IN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 m=4 mult=4 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; copy, 4 units: 4/37 x 2.83 x 1.3 I0 = 0.4 I0, half of section 2's X sink; signal gain 4/3, 1.18 as built

.ends unaband_link
