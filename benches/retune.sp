* UNABAND retune bench: the TUNE register's RTL (d_cosim) loads TUNE 0, 7 and 3 into the filter
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include cells/unaband_input.sp
.include cells/unaband_core.sp
.include cells/unaband_bias.sp
.param vdd=1.8 tune=3
IIN 0 pin dc 0
* The fixture's ET0..ET2 drive the unused nets tune0..tune2; the TUNE pins are on pin0..pin2.
.include benches/fixture.sp
* after the fixture, whose default ramp=0 would otherwise win (the last .param wins)
.param ramp=1

* Load edges, hold per code and the measure delay
.param tload=200u hold=300u delay=100u

* Gear integration, as in the start-up bench
.option method=gear

* the top cell wired by hand, with ammeters on the bias outputs
XBIAS vdd 0 pin0 pin1 pin2 b1 bf bs vdd vdd unaband_bias
VIB1 b1 ib1 0
VIBF bf ibf 0
VIBS bs ibs 0
XIN vdd 0 pin inj ibf ibs unaband_input
VCOPY in inj 0
XCORE vdd 0 vmid in out ib1 unaband_core

* platform lines: 20 MHz clock, reset, load and code, 2 ns edges, 1 kOhm drivers into 50 fF pins
* The clock runs in bursts of 40 cycles around the reset release and each load, as a gated
* platform clock would. A free-running clock over the whole 1.1 ms took 14 minutes at tt and
* gave the same figures. The bursts keep the free clock's phase.
VCLK1 clks clk1 pulse(0 {vdd} 19u 2n 2n 23n 50n 40)
VCLK2 clk1 clk2 pulse(0 {vdd} {tload-1u} 2n 2n 23n 50n 40)
VCLK3 clk2 clk3 pulse(0 {vdd} {tload+hold-1u} 2n 2n 23n 50n 40)
VCLK4 clk3 0 pulse(0 {vdd} {tload+2*hold-1u} 2n 2n 23n 50n 40)
VRST rsts 0 pwl(0 0 20u 0 {20u+2n} {vdd})
VLOAD loads 0 pwl(0 0
+ {tload-20n} 0 {tload-18n} {vdd} {tload+18n} {vdd} {tload+20n} 0
+ {tload+hold-20n} 0 {tload+hold-18n} {vdd} {tload+hold+18n} {vdd} {tload+hold+20n} 0
+ {tload+2*hold-20n} 0 {tload+2*hold-18n} {vdd} {tload+2*hold+18n} {vdd} {tload+2*hold+20n} 0)
VCODE2 code2s 0 pwl(0 0 {tload+hold-50n} 0 {tload+hold-48n} {vdd} {tload+2*hold-50n} {vdd} {tload+2*hold-48n} 0)
VCODE1 code1s 0 pwl(0 0 {tload+hold-50n} 0 {tload+hold-48n} {vdd})
VCODE0 code0s 0 pwl(0 0 {tload+hold-50n} 0 {tload+hold-48n} {vdd})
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
.model cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/unaband_tune.vvp"]
AOUT [dtune2 dtune1 dtune0] [drive2 drive1 drive0] dac
.model dac dac_bridge(out_low=0 out_high={vdd} t_rise=3n t_fall=3n)

* register outputs into the TUNE pins: 1 kOhm driver, 20 fF wire
RDRIVE2 drive2 pin2 1k
RDRIVE1 drive1 pin1 1k
RDRIVE0 drive0 pin0 1k
CPIN2 pin2 0 20f
CPIN1 pin1 0 20f
CPIN0 pin0 0 20f

.control
set num_threads=1
save vib1#branch
let tend = 0
tran 0.2u 1.1m 0 1u
let tend = time[length(time)-1]
let tstop = 200e-6 + 3*300e-6
if tend > 0.999*tstop
  * IB1 100 us after each load edge, and at the end of each hold
  meas tran ib1_code0_early find i(vib1) at=300u
  meas tran ib1_code0_final find i(vib1) at=499.9u
  meas tran ib1_code7_early find i(vib1) at=600u
  meas tran ib1_code7_final find i(vib1) at=799.9u
  meas tran ib1_code3_early find i(vib1) at=900u
  meas tran ib1_code3_final find i(vib1) at=1099.9u

  let alive = (ib1_code0_final gt 0) * (ib1_code7_final gt 0) * (ib1_code3_final gt 0)
  if alive > 0.5
    let settle0 = 100*abs(ib1_code0_early - ib1_code0_final)/ib1_code0_final
    let settle7 = 100*abs(ib1_code7_early - ib1_code7_final)/ib1_code7_final
    let settle3 = 100*abs(ib1_code3_early - ib1_code3_final)/ib1_code3_final
    let settle = settle0
    if settle7 > settle
      let settle = settle7
    end
    if settle3 > settle
      let settle = settle3
    end
    echo "settle_0_pct = $&settle0"
    echo "settle_7_pct = $&settle7"
    echo "settle_3_pct = $&settle3"
    echo "settle_pct = $&settle"

    * settled IB1 at codes 0 and 7 over code 3, against (7 + 3 code)/16
    let err0 = 100*abs((ib1_code0_final/ib1_code3_final)/(7/16) - 1)
    let err7 = 100*abs((ib1_code7_final/ib1_code3_final)/(28/16) - 1)
    let codeerr = err0
    if err7 > codeerr
      let codeerr = err7
    end
    echo "code_err_pct = $&codeerr"
  else
    echo "settle_pct = 100"
    echo "retune error: IB1 zero or negative at the end of a hold"
  end
else
  echo "retune error: transient stopped at $&tend s"
end
.endc
.end
