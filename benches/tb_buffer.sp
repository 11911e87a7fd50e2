* UNABAND block bench tb_buffer: the cascoded buffer (unaband_buffer) at each TUNE code's current.
* IB gets I0 = 0.25 uA x (7 + 3 code)/7 from an ideal source; ZIN is sunk by an ideal source of
* I0 plus an AC test current (as conveyor 2's Z sinks it); OUTC is held at VMID = {vdd}/2 by a
* 0 V ammeter (NC sits near VMID); OUT flows through an ammeter into the fixture's nfet diode
* (W/L = 10/4). At each code it prints:
*   cp_dc_code<N>, c_dc_code<N>   DC gains c' = I(OUTC)/I(ZIN) and c = I(OUT)/I(ZIN)
*   i3_code<N>                    the NC sink I3 over I0 (design 1/beta0 = 1.22 less the Early shift)
*   cp_ac_code<N>, c_ac_code<N>   the same gains at 10 kHz
*   lagc_deg_code<N>              phase lag of the OUTC current at the code's typical f0
*   routc_mohm_code<N>            output resistance at OUTC (MOhm), from an AC voltage there
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include cells/unaband_buffer.sp
.param vdd=1.8 tune=0
.param i0={0.25u*(7 + 3*tune)/7} zac=1 vac=0
VDD vdd 0 {vdd}
IB vdd ib {i0}
IZ zin 0 dc {i0} ac {zac}
VOC outc 0 dc {vdd/2} ac {vac}
VAMM out outd 0
XLOAD outd outd 0 0 sky130_fd_pr__nfet_01v8 w=10 l=4 as=2.9 ad=2.9 ps=20.58 pd=20.58
XDUT vdd 0 zin outc out ib unaband_buffer
.control
foreach code 0 1 2 3 4 5 6 7
  alterparam tune=$code
  alterparam zac=1
  alterparam vac=0
  reset
  op
  let i0v = 0.25e-6*(7 + 3*$code)/7
  let iocp = i(voc) + @m.xdut.xms3.msky130_fd_pr__nfet_01v8[id]
  let cpdc = iocp/i0v
  let cdc = i(vamm)/i0v
  let i3 = @m.xdut.xms3.msky130_fd_pr__nfet_01v8[id]/i0v
  echo "cp_dc_code$code = $&cpdc"
  echo "c_dc_code$code = $&cdc"
  echo "i3_code$code = $&i3"
  ac lin 1 10k 10k
  let cpac = real(i(voc))
  let cac = real(i(vamm))
  echo "cp_ac_code$code = $&cpac"
  echo "c_ac_code$code = $&cac"
  let f0 = 100e3*(7 + 3*$code)/7
  set f0s = $&f0
  ac lin 1 $f0s $f0s
  let lagc = -180/pi*cph(i(voc))
  echo "lagc_deg_code$code = $&lagc"
  alterparam zac=0
  alterparam vac=1
  reset
  ac lin 1 10k 10k
  let routc = 1/real(-i(voc))/1e6
  echo "routc_mohm_code$code = $&routc"
end
.endc
.end
