* UNABAND noise4 bench: output noise current of the fourth-order filter over fc/2..2 fc at TUNE={tune}
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include cells/unaband4.sp
.param vdd=1.8 tune=3
IIN 0 pin dc 0 ac 1
.include benches/fixture.sp
XDUT vdd 0 vmid pin out tune0 tune1 tune2 unaband4
HSENSE nsense 0 VAMM 1
RSENSE nsense 0 1g
* The sparse solver is kept: KLU breaks .noise.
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
echo "f0_hz = $&fc" > noise_meta.txt
noise v(nsense) IIN dec 200 10k 10meg
setplot noise1
wrdata noise.dat onoise_spectrum
.endc
.end
