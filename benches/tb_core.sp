* UNABAND core bench tb_core: the core alone on ideal I0 sources, all 8 TUNE codes in one run
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include cells/unaband_core.sp
.param vdd=1.8 tune=0
.param i0={0.25u*(7 + 3*tune)/7}
VDD vdd 0 {vdd}
VMID vmid 0 {vdd/2}
IB vdd ib1 {i0}

* the input stage's share of conveyor 2's X current, and the test current into IN
IX in 0 {0.5*i0}
IIN 0 in dc 0 ac 1

* OUT into the fixture's nfet diode
VAMM out outd 0
XLOAD outd outd 0 0 sky130_fd_pr__nfet_01v8 w=10 l=4 as=2.9 ad=2.9 ps=20.58 pd=20.58
XCORE vdd 0 vmid in out ib1 unaband_core
.control
set wr_vecnames
set wr_singlescale
set appendwrite
shell rm -f ac.dat
foreach code 0 1 2 3 4 5 6 7
  alterparam tune=$code
  reset
  ac dec 100 10k 10meg
  let code = real(frequency)*0 + $code
  let h = i(vamm)
  wrdata ac.dat code real(h) imag(h)
end
.endc
.end
