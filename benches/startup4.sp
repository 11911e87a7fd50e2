* UNABAND startup4 bench: bias, input stage, both sections and the link from a 10 us supply ramp
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include cells/unaband_input.sp
.include cells/unaband_core.sp
.include cells/unaband_link.sp
.include cells/unaband_bias.sp
.param vdd=1.8 tune=0
IIN 0 pin dc 0
.include benches/fixture.sp
* after the fixture, whose default ramp=0 would otherwise win (the last .param wins)
.param ramp=1

* Gear integration, as in the second-order start-up bench
.option method=gear

* the top cell wired by hand, with ammeters on the bias outputs, the input copy and the link's copy
XBIAS vdd 0 tune0 tune1 tune2 bl bf bs ba bb unaband_bias
VIBL bl ibl 0
VIBF bf ibf 0
VIBS bs ibs 0
VIBA ba iba 0
VIBB bb ibb 0
XIN vdd 0 pin inj ibf ibs unaband_input
VCOPY in1 inj 0
XCORE1 vdd 0 vmid in1 out1 iba unaband_core
XLINK 0 vmid out1 lo ibl unaband_link
VLINK in2 lo 0
XCORE2 vdd 0 vmid in2 out ibb unaband_core

* each section's conveyor 1 current, read by a copy of its mirror diode on the core's net D1
XRD1 rd1 xcore1.d1 vdd vdd sky130_fd_pr__pfet_01v8 w=6.25 l=2 m=2 mult=2 as=1.8125 ad=1.8125 ps=13.08 pd=13.08
VRD1 rd1 vmid 0
XRD2 rd2 xcore2.d1 vdd vdd sky130_fd_pr__pfet_01v8 w=6.25 l=2 m=2 mult=2 as=1.8125 ad=1.8125 ps=13.08 pd=13.08
VRD2 rd2 vmid 0

* the code's nominal I0, as a node voltage the control block can read
VNOM i0nom 0 {0.25e-6*(7 + 3*tune)/7}
RNOM i0nom 0 1
.control
set wr_vecnames
set wr_singlescale
save vibl#branch vibf#branch vibs#branch viba#branch vibb#branch vcopy#branch vlink#branch vrd1#branch vrd2#branch i0nom
tran 0.2u 1.02m 0 1u
let ibl = vibl#branch
let ibf = vibf#branch
let ibs = vibs#branch
let iba = viba#branch
let ibb = vibb#branch
let icopy = vcopy#branch
let ilink = vlink#branch
let id1a = vrd1#branch
let id1b = vrd2#branch
wrdata startup.dat ibl ibf ibs iba ibb icopy ilink id1a id1b
let i0n = v(i0nom)[0]
echo "i0_nom_a = $&i0n" > startup_meta.txt
echo "t_from = 110e-6" >> startup_meta.txt
echo "t_to = 1e-3" >> startup_meta.txt
echo "scale_ibs = 2.5" >> startup_meta.txt
echo "scale_iba = 1.3" >> startup_meta.txt
echo "scale_ibb = 0.8" >> startup_meta.txt
echo "scale_icopy = 0.5" >> startup_meta.txt
echo "scale_ilink = 0.4" >> startup_meta.txt
echo "scale_id1a = 1.2" >> startup_meta.txt
echo "scale_id1b = 0.84" >> startup_meta.txt
.endc
.end
