* UNABAND thd bench: THD of the output current for a 20 nA-peak sine at f0, TUNE={tune}
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include cells/unaband.sp
.param vdd=1.8 tune=0 iamp=20n fsig=100k
.option reltol=1e-5
IIN 0 pin dc 0 ac 1 sin(0 {iamp} {fsig})
.include benches/fixture.sp
XDUT vdd 0 vmid pin out tune0 tune1 tune2 unaband
.control
set wr_vecnames
set wr_singlescale
ac dec 200 10k 10meg
let hm = abs(i(vamm))
meas ac h0 max hm
let h3 = h0/sqrt(2)
meas ac fl when hm=h3 rise=1
meas ac fh when hm=h3 fall=1
let f0 = sqrt(fl*fh)
let tper = 1/f0
let tstep = tper/200
* 20 periods to settle (over 10 time constants 2Q/w0 at Q up to 3.2), 20 to analyse
let tsettle = 20*tper
let tstop = 40*tper
echo "f0_hz = $&f0" > thd_meta.txt
echo "h0 = $&h0" >> thd_meta.txt
echo "amp_a = 2e-08" >> thd_meta.txt
echo "t_start = $&tsettle" >> thd_meta.txt
set f0s = $&f0
set tsteps = $&tstep
set tstops = $&tstop
alterparam fsig = $f0s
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
