* UNABAND startup bench: bias, input stage and core from a 10 us supply ramp
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include cells/unaband_input.sp
.include cells/unaband_core.sp
.include cells/unaband_bias.sp
.param vdd=1.8 tune=0
IIN 0 pin dc 0
.include benches/fixture.sp
* after the fixture, whose default ramp=0 would otherwise win (the last .param wins)
.param ramp=1

* Gear integration: the trapezoidal rule rang at half the time step on IBS and the copy at ss_cold,
* a false 12 % start-up error with every node still.
.option method=gear

* the top cell wired by hand, with ammeters on the bias outputs and the copy
XBIAS vdd 0 tune0 tune1 tune2 b1 bf bs vdd vdd unaband_bias
VIB1 b1 ib1 0
VIBF bf ibf 0
VIBS bs ibs 0
XIN vdd 0 pin inj ibf ibs unaband_input
VCOPY in inj 0
XCORE vdd 0 vmid in out ib1 unaband_core

* conveyor 1's current, read by a copy of its mirror diode on the core's net D1
XRD1 rd1 xcore.d1 vdd vdd sky130_fd_pr__pfet_01v8 w=6.25 l=2 m=2 mult=2 as=1.8125 ad=1.8125 ps=13.08 pd=13.08
VRD1 rd1 vmid 0

* the code's nominal I0, as a node voltage the control block can read
VNOM i0nom 0 {0.25e-6*(7 + 3*tune)/7}
RNOM i0nom 0 1
.control
set wr_vecnames
set wr_singlescale
save vib1#branch vibf#branch vibs#branch vcopy#branch vrd1#branch i0nom
tran 0.2u 1.02m 0 1u
let ib1 = vib1#branch
let ibf = vibf#branch
let ibs = vibs#branch
let icopy = vcopy#branch
let id1 = vrd1#branch
wrdata startup.dat ib1 ibf ibs icopy id1
let i0n = v(i0nom)[0]
echo "i0_nom_a = $&i0n" > startup_meta.txt
echo "t_from = 110e-6" >> startup_meta.txt
echo "t_to = 1e-3" >> startup_meta.txt
echo "scale_ibs = 2.5" >> startup_meta.txt
echo "scale_icopy = 0.5" >> startup_meta.txt
.endc
.end
