* UNABAND block bench tb_link: the link between section 1's output and section 2's tank, on the bias
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include cells/unaband_link.sp
.include cells/unaband_core.sp
.include cells/unaband_bias.sp
.param vdd=1.8 tune=0
VDD vdd 0 {vdd}
VMID vmid 0 {vdd/2}
VT0 tune0 0 {vdd*(tune - 2*floor(tune/2))}
VT1 tune1 0 {vdd*(floor(tune/2) - 2*floor(tune/4))}
VT2 tune2 0 {vdd*floor(tune/4)}

* Prints copy_dc (the link's DC sink from section 2's IN over IBB, design 0.5), gain_link (its largest
* |Iout/Iin| over the sweep) and corner_khz (its low -3 dB corner) at TUNE={tune}.

* The real bias; IBA into an nfet diode of section 1's sink reference, whose current sets the link's
* input: section 1's standing output current at its design ratio of 2.83 IBA, plus the AC test current.
XBIAS vdd 0 tune0 tune1 tune2 ibl ibf ibs ba bb unaband_bias
XLF ibf ibf 0 0 sky130_fd_pr__nfet_01v8 w=8 l=16 as=2.32 ad=2.32 ps=16.58 pd=16.58
XLS ibs ibs 0 0 sky130_fd_pr__nfet_01v8 w=20 l=16 as=5.8 ad=5.8 ps=40.58 pd=40.58
VIBA ba iba 0
XLA iba iba 0 0 sky130_fd_pr__nfet_01v8 w=2 l=16 m=4 mult=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
FIN vdd in VIBA 2.83
IIN vdd in dc 0 ac 1
XLINK 0 vmid in lo ibl unaband_link
VOUT in2 lo 0

* section 2 behind the link, on IBB
VIBB bb ibb 0
XCORE2 vdd 0 vmid in2 out ibb unaband_core
VAMM out outd 0
XLOAD outd outd 0 0 sky130_fd_pr__nfet_01v8 w=10 l=4 as=2.9 ad=2.9 ps=20.58 pd=20.58

.control
op
let copy_dc = i(vout)/i(vibb)
echo "copy_dc = $&copy_dc"
ac dec 50 1k 10meg
let hm = abs(i(vout))
meas ac hmax max hm
let h3 = hmax/sqrt(2)
let gain_link = hmax
meas ac flow when hm=h3 rise=1
let corner_khz = flow/1e3
echo "gain_link = $&gain_link"
echo "corner_khz = $&corner_khz"
.endc
.end
