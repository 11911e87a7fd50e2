* UNABAND noise split: output noise over f0/2..2 f0 at TUNE={tune}, integrated per device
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
ac dec 200 10k 10meg
let hm = abs(i(vamm))
meas ac h0 max hm
let h3 = h0/sqrt(2)
meas ac fl when hm=h3 rise=1
meas ac fh when hm=h3 fall=1
let f0 = sqrt(fl*fh)
let fa = f0/2
let fb = 2*f0
echo "f0_hz = $&f0" > noise_split_meta.txt

* The last argument asks for a summary per device: noise2 then holds each device's integral.
noise v(nsense) IIN lin 400 $&fa $&fb 1
setplot noise2
print all > noise_split.txt
.endc
.end
