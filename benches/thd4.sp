* UNABAND thd4 bench: THD of the fourth-order filter's output for a 20 nA-peak sine at fc, TUNE={tune}
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include cells/unaband4.sp
.param vdd=1.8 tune=0 iamp=20n fsig=100k
.option reltol=1e-5
IIN 0 pin dc 0 ac 1 sin(0 {iamp} {fsig})
.include benches/fixture.sp
XDUT vdd 0 vmid pin out tune0 tune1 tune2 unaband4
.control
set wr_vecnames
set wr_singlescale
ac dec 200 10k 10meg
let hm = abs(i(vamm))
meas ac hpeak max hm
let h3 = hpeak/sqrt(2)
meas ac fl when hm=h3 rise=1
meas ac fh when hm=h3 fall=last
let fc = sqrt(fl*fh)
meas ac hfc find hm at=$&fc
let tper = 1/fc
let tstep = tper/200
* 30 periods to settle: the slowest pole pair has 2Q/w0 at the lower section, below fc
let tsettle = 30*tper
let tstop = 50*tper
echo "f0_hz = $&fc" > thd_meta.txt
echo "h0 = $&hfc" >> thd_meta.txt
echo "amp_a = 2e-08" >> thd_meta.txt
echo "t_start = $&tsettle" >> thd_meta.txt
set fcs = $&fc
set tsteps = $&tstep
set tstops = $&tstop
alterparam fsig = $fcs
alterparam iamp = 20n
reset
tran $tsteps $tstops 0 $tsteps
wrdata thd.dat i(vamm)
alterparam iamp = 10n
reset
tran $tsteps $tstops 0 $tsteps
wrdata thd_half.dat i(vamm)
.endc
.end
