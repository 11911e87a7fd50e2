* UNABAND model sweep: f0, Q and H0 of the Verilog-A model at every TUNE code from -40 to 85 C
.param vdd=1.8 tune=0
VDD vdd 0 {vdd}
EMID vmid 0 vdd 0 0.5
RXDCR pin 0 100meg
VOUT out 0 0
ET0 tune0 0 vdd 0 {tune - 2*floor(tune/2)}
ET1 tune1 0 vdd 0 {floor(tune/2) - 2*floor(tune/4)}
ET2 tune2 0 vdd 0 {floor(tune/4)}
.include unaband.mod
NDUT vdd 0 vmid pin out tune0 tune1 tune2 unaband_fit
.control
shell rm -f sweep.dat
foreach tc -40 -35 -30 -25 -20 -15 -10 -5 0 5 10 15 20 25 27 30 35 40 45 50 55 60 65 70 75 80 85
  foreach code 0 1 2 3 4 5 6 7
    alterparam tune=$code
    reset
    * after reset, which would set the temperature back
    option temp=$tc
    op
    let f0 = @ndut[f0]
    let q = @ndut[q]
    let h0 = @ndut[h0]
    echo "$tc $code $&f0 $&q $&h0" >> sweep.dat
  end
end
.endc
.end
