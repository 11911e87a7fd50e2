* UNABAND block bench tb_cccii: conveyor 2 (unaband_cccii) at each TUNE code's I0
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include cells/unaband_cccii.sp
.param vdd=1.8 tune=0
.param i0={0.25u*(7 + 3*tune)/7} yac=0 xac=1
VDD vdd 0 {vdd}

* sink reference as the core's MB, fed the ideal code current
IB vdd nb {i0}
XMB nb nb 0 0 sky130_fd_pr__nfet_01v8 w=2 l=16 m=4 mult=4 as=0.58 ad=0.58 ps=4.58 pd=4.58

* Y at VMID; X takes the AC test current and an ideal 0.5 I0 sink in place of the input stage's
* copy, so that the follower carries I0 as in the core; Z held at 0.6 V, inside ZIN's range
VY y 0 dc {vdd/2} ac {yac}
IX 0 x dc 0 ac {xac}
ISX x 0 {0.5*i0}
VZ z 0 0.6
XDUT vdd 0 y x z nb unaband_cccii

* the thermal voltage as a node, for RX*Id/VT
BVT vt 0 v=1.380649e-23*(temper + 273.15)/1.602176634e-19
RVT vt 0 1

* Per code, from the code's I0 and its typical f0 = 111 kHz (7 + 3 code)/7:
*   rx_kohm_code<N>    RX = vX/iX at 10 kHz, Y at AC ground
*   rxvt_code<N>       RX*Id/VT, 1 for an ideal weak-inversion follower
*   beta_code<N>       vX/vY at 10 kHz, X unloaded
*   gzx_code<N>        iZ/iX at 10 kHz, currents into the pins (ideally -1)
*   idc_code<N>        DC current that Z sinks, over I0 (ideally 1)
*   xsink_code<N>      DC current of the X sink over I0, at IN's level (design 0.5)
*   lagd_deg_code<N>, lage_deg_code<N>   phase lag of the mirror nodes D and E at f0
.control
foreach code 0 1 2 3 4 5 6 7
  alterparam tune=$code
  alterparam yac=0
  alterparam xac=1
  reset
  op
  let i0v = 0.25e-6*(7 + 3*$code)/7
  let idc = -i(vz)/i0v
  let idvt = @m.xdut.xmx.msky130_fd_pr__nfet_01v8[id]/v(vt)
  echo "idc_code$code = $&idc"
  let xsink = @m.xdut.xms.msky130_fd_pr__nfet_01v8[id]/i0v
  echo "xsink_code$code = $&xsink"
  set idvts = $&idvt

  ac lin 1 10k 10k
  let rx = real(v(x))
  let rxk = rx/1e3
  let rxvt = rx*$idvts
  let gzx = -real(i(vz))
  echo "rx_kohm_code$code = $&rxk"
  echo "rxvt_code$code = $&rxvt"
  echo "gzx_code$code = $&gzx"

  let f0 = 111e3*(7 + 3*$code)/7
  set f0s = $&f0
  ac lin 1 $f0s $f0s
  let lagd = -180/pi*(cph(v(xdut.d)) - cph(v(x)))
  let lage = -180/pi*(cph(v(xdut.e)) - cph(v(xdut.d))) + 180
  echo "lagd_deg_code$code = $&lagd"
  echo "lage_deg_code$code = $&lage"

  alterparam yac=1
  alterparam xac=0
  reset
  ac lin 1 10k 10k
  let beta = real(v(x))
  echo "beta_code$code = $&beta"
end
.endc
.end
