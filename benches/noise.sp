* UNABAND noise bench: output noise current over f0/2..2 f0 at TUNE={tune}
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include cells/unaband.sp
.param vdd=1.8 tune=3
IIN 0 pin dc 0 ac 1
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
echo "f0_hz = $&f0" > noise_meta.txt
noise v(nsense) IIN dec 200 10k 10meg
setplot noise1
wrdata noise.dat onoise_spectrum
.endc
.end
