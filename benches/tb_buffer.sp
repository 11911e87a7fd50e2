* UNABAND block bench tb_buffer: the buffer (unaband_buffer) at each TUNE code's I0
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include cells/unaband_buffer.sp
.param vdd=1.8 tune=0
.param i0={0.25u*(7 + 3*tune)/7} zac=1 vac=0
VDD vdd 0 {vdd}

* sink reference as the core's MB, fed the ideal code current
IB vdd nb {i0}
XMB nb nb 0 0 sky130_fd_pr__nfet_01v8 w=2 l=16 m=4 mult=4 as=0.58 ad=0.58 ps=4.58 pd=4.58

* ZIN sunk by I0 and the AC test current, as conveyor 2's Z sinks it; OUTC held at VMID, near NC;
* OUT into the fixture's nfet diode
IZ zin 0 dc {i0} ac {zac}
VOC outc 0 dc {vdd/2} ac {vac}
VAMM out outd 0
XLOAD outd outd 0 0 sky130_fd_pr__nfet_01v8 w=10 l=4 as=2.9 ad=2.9 ps=20.58 pd=20.58
XDUT vdd 0 zin outc out nb unaband_buffer

* Per code, from the code's I0 and its typical f0 = 111 kHz (7 + 3 code)/7:
*   cp_dc_code<N>, gout_dc_code<N>   DC gains c' = I(OUTC)/I(ZIN) and I(OUT)/I(ZIN), design about 3.2
*   cp_ac_code<N>, gout_ac_code<N>   the same gains at 10 kHz
*   lagc_deg_code<N>     phase lag of the OUTC current at f0 (a loop node)
*   lagout_deg_code<N>   phase lag of the OUT current at f0 (outside the loop)
*   routc_mohm_code<N>   output resistance at OUTC, from an AC voltage there
.control
foreach code 0 1 2 3 4 5 6 7
  alterparam tune=$code
  alterparam zac=1
  alterparam vac=0
  reset
  op
  let i0v = 0.25e-6*(7 + 3*$code)/7
  let cpdc = i(voc)/i0v
  let goutdc = i(vamm)/i0v
  echo "cp_dc_code$code = $&cpdc"
  echo "gout_dc_code$code = $&goutdc"

  ac lin 1 10k 10k
  let cpac = real(i(voc))
  let goutac = real(i(vamm))
  echo "cp_ac_code$code = $&cpac"
  echo "gout_ac_code$code = $&goutac"

  let f0 = 111e3*(7 + 3*$code)/7
  set f0s = $&f0
  ac lin 1 $f0s $f0s
  let lagc = -180/pi*cph(i(voc))
  let lagout = -180/pi*cph(i(vamm))
  echo "lagc_deg_code$code = $&lagc"
  echo "lagout_deg_code$code = $&lagout"

  alterparam zac=0
  alterparam vac=1
  reset
  ac lin 1 10k 10k
  let routc = 1/real(-i(voc))/1e6
  echo "routc_mohm_code$code = $&routc"
end
.endc
.end
