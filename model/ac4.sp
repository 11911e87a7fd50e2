* UNABAND model ac4 bench: Iout/Iin of the fourth-order Verilog-A model at all 8 TUNE codes in one run
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8 tune=0
IIN 0 pin dc 0 ac 1
.include benches/fixture.sp
.include unaband4.mod
NDUT vdd 0 vmid pin out tune0 tune1 tune2 unaband4_fit
.control
set wr_vecnames
set wr_singlescale
set appendwrite
shell rm -f ac4.dat
foreach code 0 1 2 3 4 5 6 7
  alterparam tune=$code
  reset
  ac dec 100 10k 10meg
  let code = real(frequency)*0 + $code
  let h = i(vamm)
  wrdata ac4.dat code real(h) imag(h)
end
.endc
.end
