* UNABAND startup bench: VDD ramps from 0 V to {vdd} in 10 us at TUNE={tune} (0 by default);
* the three bias currents IB1..IB3 are watched through 0 V ammeters between the bias and the
* core (the top cell unaband wired here by hand, so that the currents can be read) up to 1 ms.
* unaband/measure.py (mode startup) prints settle_pct, the worst of IB1..IB3's largest deviation
* over 110 us..1 ms from its 1 ms value, and 100 for a current whose 1 ms value lies outside
* 0.5..2 x the code's nominal I0 (a dead or runaway bias).
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include cells/unaband_core.sp
.include cells/unaband_bias.sp
.param vdd=1.8 tune=0
IIN 0 in dc 0
.include benches/fixture.sp
* after the fixture, whose default ramp=0 would otherwise win (the last .param wins)
.param ramp=1
XBIAS vdd 0 tune0 tune1 tune2 b1 b2 b3 unaband_bias
VIB1 b1 ib1 0
VIB2 b2 ib2 0
VIB3 b3 ib3 0
XCORE vdd 0 vmid in out ib1 ib2 ib3 unaband_core
* the code's nominal I0 (UNABAND architecture, section 4), as a node voltage the control block can read
VNOM i0nom 0 {0.25e-6*(7 + 3*tune)/7}
RNOM i0nom 0 1
.control
set wr_vecnames
set wr_singlescale
save vib1#branch vib2#branch vib3#branch i0nom
tran 0.2u 1.02m 0 1u
let ib1 = vib1#branch
let ib2 = vib2#branch
let ib3 = vib3#branch
wrdata startup.dat ib1 ib2 ib3
let i0n = v(i0nom)[0]
echo "i0_nom_a = $&i0n" > startup_meta.txt
echo "t_from = 110e-6" >> startup_meta.txt
echo "t_to = 1e-3" >> startup_meta.txt
.endc
.end
