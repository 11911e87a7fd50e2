* UNABAND model sweep4: Iout/Iin of the fourth-order Verilog-A model at every TUNE code from -40 to 85 C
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
shell rm -f sweep4.dat
foreach tc -40 -35 -30 -25 -20 -15 -10 -5 0 5 10 15 20 25 27 30 35 40 45 50 55 60 65 70 75 80 85
  foreach code 0 1 2 3 4 5 6 7
    alterparam tune=$code
    reset
    * after reset, which would set the temperature back
    option temp=$tc
    ac dec 100 10k 10meg
    let temp = real(frequency)*0 + $tc
    let code = real(frequency)*0 + $code
    let h = i(vamm)
    wrdata sweep4.dat temp code real(h) imag(h)
  end
end
.endc
.end
