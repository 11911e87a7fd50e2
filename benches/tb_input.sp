* UNABAND block bench tb_input: the input stage alone, C0 = {c0} at PIN
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include cells/unaband_input.sp
.param vdd=1.8 tune=3 c0=47p
.param i0={0.25u*(7 + 3*tune)/7} istep=0

* supplies and the bias as ideal multiples of the code's I0
VDD vdd 0 {vdd}
EMID vmid 0 vdd 0 0.5
IBF vdd ibf {i0}
IBS vdd ibs {2.5*i0}

* transducer: C0 and 100 MOhm, with a small current step at 10 us for the step test
IIN 0 pin dc 0 ac 1 pwl(0 0 10u 0 10.01u {istep})
CC0 pin pc0 {c0}
VC0 pc0 0 0
RC0 pin 0 100meg

* INJ held at IN's DC level, taken from a replica of the conveyors' follower carrying 2 I0
XMXR vdd vmid inr 0 sky130_fd_pr__nfet_01v8 w=20 l=1 as=5.8 ad=5.8 ps=40.58 pd=40.58
IXR inr 0 {2*i0}
EIN inl 0 inr 0 1
VAM inl inj 0

XDUT vdd 0 pin inj ibf ibs unaband_input

.control
* Per code, from the code's I0 and its typical f0 = 111 kHz (7 + 3 code)/7:
*   copy_dc_code<N>   DC current sunk at INJ over I0 (design 0.5)
*   gain_code<N>      |I(INJ)/Iin| at f0 (design r = 1/3)
*   flat_pct          largest deviation of |I(INJ)/Iin| from its value at f0 over f0/2..2 f0
*   zin_kohm_code<N>  |Zin| of the stage at f0, C0 and 100 MOhm taken out
*   overshoot_pct     overshoot of I(INJ) for a current step of 0.05 I0 at PIN
* Every measure is checked; a figure is printed only when all that it uses were found.
foreach code 0 1 2 3 4 5 6 7
  alterparam tune=$code
  alterparam istep=0
  reset
  op
  let i0v = 0.25e-6*(7 + 3*$code)/7
  let copydc = i(vam)/i0v
  let vpin = v(pin)
  echo "copy_dc_code$code = $&copydc"
  echo "vpin_code$code = $&vpin"
  let f0 = 111e3*(7 + 3*$code)/7
  let fa = f0/2
  let fb = 2*f0
  set f0s = "$&f0"
  set fas = "$&fa"
  set fbs = "$&fb"
  set i0s = "$&i0v"

  ac dec 100 1k 100meg
  let t = abs(i(vam))
  let zin = abs(v(pin)/(1 - i(vc0) - v(pin)/100e6))
  let tf0 = -1
  let tmax = -1
  let tmin = -1
  let zf0 = -1
  meas ac tf0 find t at=$f0s
  meas ac tmax max t from=$fas to=$fbs
  meas ac tmin min t from=$fas to=$fbs
  meas ac zf0 find zin at=$f0s
  let found = (tf0 gt 0) * (tmax gt 0) * (tmin gt 0) * (zf0 gt 0)
  if found > 0.5
    let dev1 = abs(tmax/tf0 - 1)
    let dev2 = abs(tmin/tf0 - 1)
    let flat = 100*dev1
    if dev2 > dev1
      let flat = 100*dev2
    end
    let zk = zf0/1e3
    echo "gain_code$code = $&tf0"
    echo "flat_pct = $&flat"
    echo "zin_kohm_code$code = $&zk"
  else
    echo "tb_input error: code $code: an AC measure found no value"
  end

  let is = 0.05*$i0s
  set iss = "$&is"
  alterparam istep = $iss
  reset
  let tstop = 10e-6 + 40/$f0s
  let tst = 1/$f0s/400
  set tstops = "$&tstop"
  set tsts = "$&tst"
  tran $tsts $tstops
  let ia = 0
  let ib = 0
  let imx = 0
  let imn = 0
  meas tran ia find i(vam) at=9.9u
  meas tran ib find i(vam) at=$tstops
  meas tran imx max i(vam) from=10u to=$tstops
  meas tran imn min i(vam) from=10u to=$tstops
  let stepsize = abs(ib - ia)
  if stepsize > 0.2*0.05*$i0s
    if ib > ia
      let ov = 100*(imx - ib)/(ib - ia)
    else
      let ov = 100*(ib - imn)/(ia - ib)
    end
    echo "overshoot_pct = $&ov"
  else
    echo "tb_input error: code $code: the output moved $&stepsize A for the step, too little to judge"
  end
end
.endc
.end
