* UNABAND logic bench: the TUNE register's RTL (d_cosim) drives the model's TUNE pins through all 8 codes
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8 tune=3
IIN 0 pin dc 0
* The fixture's ET0..ET2 drive the unused nets tune0..tune2; the TUNE pins are on pin0..pin2.
.include benches/fixture.sp

* Reset release, first load edge (a rising clock edge), load spacing, code change before each load
.param trst=1.026u tload=3.001u step=2u lead=975n

* model at its design values; the run folder holds unaband.osdi and unaband_tune.vvp
.model unaband_model unaband
NDUT vdd 0 vmid pin out pin0 pin1 pin2 unaband_model

* one instance at each static code: the expected f0 is the model's own
NREF0 vdd 0 vmid pinref0 0 0 0 0 unaband_model
NREF1 vdd 0 vmid pinref1 0 vdd 0 0 unaband_model
NREF2 vdd 0 vmid pinref2 0 0 vdd 0 unaband_model
NREF3 vdd 0 vmid pinref3 0 vdd vdd 0 unaband_model
NREF4 vdd 0 vmid pinref4 0 0 0 vdd unaband_model
NREF5 vdd 0 vmid pinref5 0 vdd 0 vdd unaband_model
NREF6 vdd 0 vmid pinref6 0 0 vdd vdd unaband_model
NREF7 vdd 0 vmid pinref7 0 vdd vdd vdd unaband_model

* platform lines: 20 MHz clock, reset, load and code, 2 ns edges, 1 kOhm drivers into 50 fF pins
* Codes 4 1 6 0 7 2 5 3 are loaded in turn; the lines hold 6 during reset. Each code is on the
* lines for 19 rising clock edges with load low before its load pulse, which spans one rising edge.
VCLK clks 0 pulse(0 {vdd} 0 2n 2n 23n 50n)
VRST rsts 0 pwl(0 0 {trst} 0 {trst+2n} {vdd})
VLOAD loads 0 pulse(0 {vdd} {tload-26n} 2n 2n 48n {step})
VCODE2 code2s 0 pwl(0 {vdd}
+ {tload-lead+1*step} {vdd} {tload-lead+1*step+2n} 0
+ {tload-lead+2*step} 0 {tload-lead+2*step+2n} {vdd}
+ {tload-lead+3*step} {vdd} {tload-lead+3*step+2n} 0
+ {tload-lead+4*step} 0 {tload-lead+4*step+2n} {vdd}
+ {tload-lead+5*step} {vdd} {tload-lead+5*step+2n} 0
+ {tload-lead+6*step} 0 {tload-lead+6*step+2n} {vdd}
+ {tload-lead+7*step} {vdd} {tload-lead+7*step+2n} 0)
VCODE1 code1s 0 pwl(0 {vdd}
+ {tload-lead+0*step} {vdd} {tload-lead+0*step+2n} 0
+ {tload-lead+2*step} 0 {tload-lead+2*step+2n} {vdd}
+ {tload-lead+3*step} {vdd} {tload-lead+3*step+2n} 0
+ {tload-lead+4*step} 0 {tload-lead+4*step+2n} {vdd}
+ {tload-lead+6*step} {vdd} {tload-lead+6*step+2n} 0
+ {tload-lead+7*step} 0 {tload-lead+7*step+2n} {vdd})
VCODE0 code0s 0 pwl(0 0
+ {tload-lead+1*step} 0 {tload-lead+1*step+2n} {vdd}
+ {tload-lead+2*step} {vdd} {tload-lead+2*step+2n} 0
+ {tload-lead+4*step} 0 {tload-lead+4*step+2n} {vdd}
+ {tload-lead+5*step} {vdd} {tload-lead+5*step+2n} 0
+ {tload-lead+6*step} 0 {tload-lead+6*step+2n} {vdd})
RCLK clks clk 1k
RRST rsts rst 1k
RLOAD loads load 1k
RCODE2 code2s code2 1k
RCODE1 code1s code1 1k
RCODE0 code0s code0 1k
CCLK clk 0 50f
CRST rst 0 50f
CLOAD load 0 50f
CCODE2 code2 0 50f
CCODE1 code1 0 50f
CCODE0 code0 0 50f

* TUNE register: RTL in Icarus, {clk, rst_n, load, code[2:0]} in, tune[2:0] out
AIN [clk rst load code2 code1 code0] [dclk drst dload dcode2 dcode1 dcode0] adc
.model adc adc_bridge(in_low={vdd/2} in_high={vdd/2})
ACOSIM [dclk drst dload dcode2 dcode1 dcode0] [dtune2 dtune1 dtune0] null cosim
.model cosim d_cosim simulation="ivlng" sim_args=["unaband_tune.vvp"]
AOUT [dtune2 dtune1 dtune0] [drive2 drive1 drive0] dac
.model dac dac_bridge(out_low=0 out_high={vdd} t_rise=2n t_fall=2n)

* register outputs into the TUNE pins: 1 kOhm driver, 20 fF wire
RDRIVE2 drive2 pin2 1k
RDRIVE1 drive1 pin1 1k
RDRIVE0 drive0 pin0 1k
CPIN2 pin2 0 20f
CPIN1 pin1 0 20f
CPIN0 pin0 0 20f

.control
pre_osdi unaband.osdi
set num_threads=1
save @ndut[f0] @nref0[f0] @nref1[f0] @nref2[f0] @nref3[f0] @nref4[f0] @nref5[f0] @nref6[f0] @nref7[f0]
let tend = 0
tran 1n 18u 0 5n
let tend = time[length(time)-1]
if tend > 0.999*18e-6
  * expected f0 at each code, from the transient's operating point
  let dut_f0 = @ndut[f0]
  let expected = vector(8)
  let expected[0] = @nref0[f0][0]
  let expected[1] = @nref1[f0][0]
  let expected[2] = @nref2[f0][0]
  let expected[3] = @nref3[f0][0]
  let expected[4] = @nref4[f0][0]
  let expected[5] = @nref5[f0][0]
  let expected[6] = @nref6[f0][0]
  let expected[7] = @nref7[f0][0]
  let k = 0
  while k < 8
    let f = expected[k]
    echo "expected f0 at code $&k: $&f Hz"
    let k = k + 1
  end

  * checks: in reset, after reset with 6 on the lines and load low, then before and after each
  * load (the code to be loaded on the lines for 17 edges with load low, then 500 ns after its edge)
  compose check_time values 0.9u 1.9u
+ 2.901u 3.501u 4.901u 5.501u 6.901u 7.501u 8.901u 9.501u
+ 10.901u 11.501u 12.901u 13.501u 14.901u 15.501u 16.901u 17.501u
  compose check_code values 3 3 3 4 4 1 1 6 6 0 0 7 7 2 2 5 5 3
  let checks = 0
  let failures = 0
  let i = 0
  while i < length(check_time)
    let t = check_time[i]
    let code = check_code[i]
    let want = expected[code]
    * a measure that finds no point leaves the zero here, which fails the check
    let got = 0
    meas tran got find dut_f0 at=$&t
    let error_pct = 100*abs(got/want - 1)
    let checks = checks + 1
    if error_pct > 0.5
      let failures = failures + 1
      echo "failed check at $&t s: f0 $&got Hz, expected $&want Hz (code $&code)"
    end
    let i = i + 1
  end
  echo "failures = $&failures"
  echo "checks = $&checks"
else
  echo "logic bench error: transient stopped at $&tend s"
end
.endc
.end
