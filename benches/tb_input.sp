* UNABAND block bench tb_input: the input stage into the core, C0 = {c0} at PIN
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include cells/unaband_input.sp
.include cells/unaband_core.sp
.include cells/unaband_bias.sp
.param vdd=1.8 tune=3 c0=47p steptest=1 band=1 istep=0

* supplies, and the bias at the bench's code, so that f0 and I0 are the corner's own
VDD vdd 0 {vdd}
EMID vmid 0 vdd 0 0.5
ET0 tune0 0 vdd 0 {tune - 2*floor(tune/2)}
ET1 tune1 0 vdd 0 {floor(tune/2) - 2*floor(tune/4)}
ET2 tune2 0 vdd 0 {floor(tune/4)}
XBIAS vdd 0 tune0 tune1 tune2 b1 bf bs vdd vdd unaband_bias
VIB1 b1 ib1 0
VIBF bf ibf 0
VIBS bs ibs 0

* transducer: C0 and 100 MOhm, with a small current step at 10 us for the step test
IIN 0 pin dc 0 ac 1 pwl(0 0 10u 0 10.01u {istep})
CC0 pin pc0 {c0}
VC0 pc0 0 0
RC0 pin 0 100meg

* steptest = 0 leaves the step test out, and band = 0 the AC too, for the sampled rows
VSTEP steptest 0 {steptest}
RSTEP steptest 0 1
VBAND band 0 {band}
RBAND band 0 1

* the stage's copy into the core's tank node, the core's output into the fixture's nfet diode
XDUT vdd 0 pin inj ibf ibs unaband_input
VAM in inj 0
XCORE vdd 0 vmid in out ib1 unaband_core
VAMM out outd 0
XLOAD outd outd 0 0 sky130_fd_pr__nfet_01v8 w=10 l=4 as=2.9 ad=2.9 ps=20.58 pd=20.58

.control
* Per code, over the band f0/2..2 f0 of the f0 that this run measures at that code:
*   f0_khz_code<N>    f0 of the filter, the geometric mean of its -3 dB points
*   copy_dc_code<N>   DC current sunk at INJ over the stage's I0 from IBF (design 0.5), alone with band = 0
*   gain_code<N>      |I(INJ)/Iin| at f0 (design r = 1/3)
*   flat_pct          largest deviation of |I(INJ)/Iin| from its value at f0 over the band
*   zin_kohm_code<N>  |Zin| of the stage at f0, C0 and 100 MOhm taken out
*   overshoot_pct     overshoot of I(INJ) for a current step of 0.05 I0 at PIN (steptest = 1)
* Every measure is checked; a figure is printed only when all that it uses were found.
foreach code 0 1 2 3 4 5 6 7
  alterparam tune=$code
  alterparam istep=0
  reset
  op
  let i0v = i(vibf)
  let copydc = i(vam)/i0v
  let vpin = v(pin)
  let dostep = v(steptest)
  set dosteps = "$&dostep"
  let doband = v(band)
  echo "copy_dc_code$code = $&copydc"
  if doband < 0.5
    continue
  end
  echo "vpin_code$code = $&vpin"
  set i0s = "$&i0v"

  ac dec 100 1k 100meg
  let hm = abs(i(vamm))
  let t = abs(i(vam))
  let zin = abs(v(pin)/(1 - i(vc0) - v(pin)/100e6))
  let peak = -1
  let flow = -1
  let fhigh = -1
  meas ac peak max hm
  let level = peak/sqrt(2)
  meas ac flow when hm=level rise=1
  meas ac fhigh when hm=level fall=1
  let found = (peak gt 0) * (flow gt 0) * (fhigh gt flow)
  if found > 0.5
    let f0 = sqrt(flow*fhigh)
    let fa = f0/2
    let fb = 2*f0
    set f0s = "$&f0"
    set fas = "$&fa"
    set fbs = "$&fb"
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
      let f0k = f0/1e3
      let zk = zf0/1e3
      echo "f0_khz_code$code = $&f0k"
      echo "gain_code$code = $&tf0"
      echo "flat_pct = $&flat"
      echo "zin_kohm_code$code = $&zk"
    else
      echo "tb_input error: code $code: an AC measure of the stage found no value"
    end
  else
    echo "tb_input error: code $code: the filter's peak or a -3 dB point was not found"
  end

  let havef0 = (peak gt 0) * (flow gt 0) * (fhigh gt flow) * ($dosteps gt 0.5)
  if havef0 > 0.5
    let is = 0.05*$i0s
    set iss = "$&is"
    alterparam istep = $iss
    reset
    let tstop = 10e-6 + 40/$f0s
    let tst = 1/$f0s/400
    let tend = tstop - 2*tst
    set tstops = "$&tstop"
    set tsts = "$&tst"
    set tends = "$&tend"
    tran $tsts $tstops
    let ia = -1
    let ib = -1
    let imx = -1
    let imn = -1
    meas tran ia find i(vam) at=9.9u
    meas tran ib find i(vam) at=$tends
    meas tran imx max i(vam) from=10u to=$tends
    meas tran imn min i(vam) from=10u to=$tends
    let found = (ia gt 0) * (ib gt 0) * (imx gt 0) * (imn gt 0)
    let stepsize = abs(ib - ia)
    if found < 0.5
      echo "tb_input error: code $code: a transient measure found no value"
    else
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
  end
end
.endc
.end
