* UNABAND idd4 bench: supply current of the fourth-order filter at TUNE={tune}, from a transient after a supply ramp
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include cells/unaband4.sp
.param vdd=1.8 tune=7
IIN 0 pin dc 0
.include benches/fixture.sp
* after the fixture, whose default ramp=0 would otherwise win (the last .param wins)
.param ramp=1
XDUT vdd 0 vmid pin out tune0 tune1 tune2 unaband4
.control
save vdd#branch
tran 0.2u 300u 0 1u
meas tran iavg avg vdd#branch from=200u to=300u
let idd_ua = -iavg*1e6
echo "idd_ua = $&idd_ua"
.endc
.end
