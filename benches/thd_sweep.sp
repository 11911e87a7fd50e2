* UNABAND THD sweep: THD against input amplitude at f0 and the output noise, TUNE={tune}
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include cells/unaband.sp
.param vdd=1.8 tune=0 iamp=5n fsig=100k
.option reltol=1e-5
IIN 0 pin dc 0 ac 1 sin(0 {iamp} {fsig})
.include benches/fixture.sp
XDUT vdd 0 vmid pin out tune0 tune1 tune2 unaband
HSENSE nsense 0 VAMM 1
RSENSE nsense 0 1g
* The sparse solver is kept: KLU breaks .noise.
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
let tsettle = 20*tper
let tstop = 40*tper
echo "f0_hz = $&f0" > sweep_meta.txt
echo "h0 = $&h0" >> sweep_meta.txt
echo "t_start = $&tsettle" >> sweep_meta.txt
set f0s = $&f0
set tsteps = $&tstep
set tstops = $&tstop

noise v(nsense) IIN dec 200 10k 10meg
setplot noise1
wrdata noise.dat onoise_spectrum
alterparam fsig = $f0s
set appendwrite
shell rm -f thd_sweep.dat
foreach amp 5e-9 1e-8 1.5e-8 2e-8 2.5e-8 3e-8 4e-8 5e-8 6e-8
  alterparam iamp = $amp
  reset
  tran $tsteps $tstops 0 $tsteps
  let amp = time*0 + $amp
  wrdata thd_sweep.dat amp i(vamm)
end
.endc
.end
