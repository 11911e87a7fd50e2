* tb_bias: block bench of unaband_bias - start-up, IB1..IB3 spread, output resistance, I0 of every TUNE code, I0 at -40 and 85 C
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include cells/unaband_bias.sp

* Prints (name = value): startup_settle_pct, ib_spread_pct, idd_self_ua at TUNE={tune};
* i0_pin_shift_pct at TUNE={tune}; i0_code0_ua .. i0_code7_ua; i0_code0_tmin_ua (-40 C) and
* i0_code0_tmax_ua (85 C) at the corner's process and supply. A check that fails prints a
* 'tb_bias error:' line in place of its figure (startup_settle_pct then reads 100).

.param vdd=1.8 tune=3
* Gear integration: the trapezoidal rule at the default reltol left the sub-uA outputs drifting
* 2.3 % over 110 us..1 ms at ss, -40 C, with every node voltage still (design-failure notes,
* "Bench: the trapezoidal rule drifted the outputs").
.options method=gear reltol=1e-4

* Supply ramps 0 -> {vdd} in 10 us; every transient starts from VDD = 0, so no operating point
* of the running bias is ever taken on trust.
VDD vdd 0 pwl(0 0 10u {vdd})

* TUNE pins: logic levels 0 or VDD; the bits of {tune} sit on VC0..VC2 so that the control
* block can step the code with alter.
VC0 c0 0 {tune-2*floor(tune/2)}
VC1 c1 0 {floor(tune/2)-2*floor(tune/4)}
VC2 c2 0 {floor(tune/4)}
BT0 t0 0 V=V(vdd)*V(c0)
BT1 t1 0 V=V(vdd)*V(c1)
BT2 t2 0 V=V(vdd)*V(c2)

XDUT vdd 0 t0 t1 t2 ib1 ib2 ib3 unaband_bias

* Each output sourced into an nfet diode (W/L = 10/4) through a 0 V ammeter, as in the cells.
* VP1..VP3 are 0 V except in the pin test, where they set the pins to 0.4 V and then to 0.9 V.
VA1 ib1 l1 0
VA2 ib2 l2 0
VA3 ib3 l3 0
VP1 l1 m1 0
VP2 l2 m2 0
VP3 l3 m3 0
XL1 m1 m1 0 0 sky130_fd_pr__nfet_01v8 w=10 l=4 as=2.9 ad=2.9 ps=20.58 pd=20.58
XL2 m2 m2 0 0 sky130_fd_pr__nfet_01v8 w=10 l=4 as=2.9 ad=2.9 ps=20.58 pd=20.58
XL3 m3 m3 0 0 sky130_fd_pr__nfet_01v8 w=10 l=4 as=2.9 ad=2.9 ps=20.58 pd=20.58

.control
set num_threads=1
save i(va1) i(va2) i(va3) i(vdd) v(c0) v(c1) v(c2) v(ib1) v(ib2) v(ib3) v(m1) v(m2) v(m3)
* Checks are written so that a figure is printed only inside the true branch of every check: an
* 'if' whose condition cannot be evaluated takes its else branch, which prints an error line.
* Inside 'let', comparisons are gt/lt ('>' would redirect the output to a file).
* Before each transient, 'destroy all' and tend = 0 in the constant plot: a transient that made no
* plot then reads as stopped at 0 s, never as the previous run's data.

* ---- 1. start-up at the bench's code and temperature: 1 ms from VDD = 0 ----
* startup_settle_pct: largest |I(t) - I(1 ms)| / I(1 ms) of IB1..IB3 over 110 us..1 ms, in %; 100
* when an output's 1 ms value is outside 0.5..2x the code's nominal I0. ib_spread_pct:
* (max - min) / mean of IB1..IB3 at 1 ms. idd_self_ua: supply current less the three outputs.
destroy all
let tend = 0
tran 0.1u 1m 0 1u
let tend = time[length(time)-1]
if tend > 0.999e-3
  let bcode = v(c0)[0] + 2*v(c1)[0] + 4*v(c2)[0]
  let inom = 0.25e-6*(7 + 3*bcode)/7
  let k = length(time) - 1
  let e1 = i(va1)[k]
  let e2 = i(va2)[k]
  let e3 = i(va3)[k]
  let emin = e1
  let emax = e1
  if e2 < emin
    let emin = e2
  end
  if e3 < emin
    let emin = e3
  end
  if e2 > emax
    let emax = e2
  end
  if e3 > emax
    let emax = e3
  end
  let inrange = (emin gt 0.5*inom) * (emax lt 2*inom)
  if inrange > 0.5
    let win = time ge 110e-6
    let d1 = vecmax(win*abs(i(va1) - e1))/e1
    let d2 = vecmax(win*abs(i(va2) - e2))/e2
    let d3 = vecmax(win*abs(i(va3) - e3))/e3
    let settle = 100*d1
    if d2*100 > settle
      let settle = 100*d2
    end
    if d3*100 > settle
      let settle = 100*d3
    end
    let spread = 100*(emax - emin)/((e1 + e2 + e3)/3)
    let iself = 1e6*(-i(vdd)[k] - e1 - e2 - e3)
    echo "startup_settle_pct = $&settle"
    echo "ib_spread_pct = $&spread"
    echo "idd_self_ua = $&iself"
    let vd1 = v(m1)[k]
    let vd2 = v(m2)[k]
    let vd3 = v(m3)[k]
    set vdl1 = "$&vd1"
    set vdl2 = "$&vd2"
    set vdl3 = "$&vd3"
    set bc = "$&bcode"
    set pintest = 1
  else
    if emin > 0
      echo "startup_settle_pct = 100"
      echo "tb_bias error: an output at 1 ms is outside 0.5..2x the nominal I0, no spread printed"
    else
      echo "startup_settle_pct = 100"
      echo "tb_bias error: an output at 1 ms is zero or negative, no spread printed"
    end
  end
else
  echo "tb_bias error: start-up transient stopped at $&tend s"
end

* ---- 1b. output resistance: I0 at the bench's code with every pin at 0.4 V, then at 0.9 V ----
* i0_pin_shift_pct = 100 (I(0.9 V) - I(0.4 V)) / I(0.4 V), mean of IB1..IB3; 400 us from VDD = 0
* each, printed only when both runs ended, moved less than 0.1 % over the last 100 us, held the
* pins within 5 mV of the aim, and gave at least half the nominal I0.
set pinlo = 0
set pinhi = 0
if $?pintest
  foreach vpin 0.4 0.9
    let s1 = $vpin - $vdl1
    let s2 = $vpin - $vdl2
    let s3 = $vpin - $vdl3
    alter vp1 dc = $&s1
    alter vp2 dc = $&s2
    alter vp3 dc = $&s3
    destroy all
    let tend = 0
    tran 0.1u 400u 0 2u
    let tend = time[length(time)-1]
    if tend > 0.999*400e-6
      let isum = i(va1) + i(va2) + i(va3)
      let k = length(time) - 1
      let iend = isum[k]/3
      let win = time ge 300e-6
      let drift = vecmax(win*abs(isum/3 - iend))/iend
      let verr = abs(v(ib1)[k] - $vpin) + abs(v(ib2)[k] - $vpin) + abs(v(ib3)[k] - $vpin)
      let good = (drift lt 1e-3) * (verr lt 15e-3) * (iend gt 0.5*0.25e-6*(7 + 3*$bc)/7)
      if good > 0.5
        if $vpin < 0.5
          set ipinlo = "$&iend"
          set pinlo = 1
        else
          set ipinhi = "$&iend"
          set pinhi = 1
        end
      else
        echo "tb_bias error: pin test at $vpin V: drift $&drift, pin error $&verr V, I0 $&iend A"
      end
    else
      echo "tb_bias error: pin test at $vpin V stopped at $&tend s"
    end
  end
  alter vp1 dc = 0
  alter vp2 dc = 0
  alter vp3 dc = 0
else
  echo "tb_bias error: no start-up result, pin test not run"
end
if $pinlo = 1
  if $pinhi = 1
    let shift = 100*($ipinhi - $ipinlo)/$ipinlo
    echo "i0_pin_shift_pct = $&shift"
  end
end

* ---- 2. I0 of every code at the bench's temperature: 400 us from VDD = 0 each ----
* I0 is the mean of IB1..IB3 at 400 us; printed only when it moved less than 0.1 % over the last
* 100 us and lies within 0.5..2x the code's nominal I0.
foreach code 0 1 2 3 4 5 6 7
  let b0 = $code - 2*floor($code/2)
  let b1 = floor($code/2) - 2*floor($code/4)
  let b2 = floor($code/4)
  alter vc0 dc = $&b0
  alter vc1 dc = $&b1
  alter vc2 dc = $&b2
  destroy all
  let tend = 0
  tran 0.1u 400u 0 2u
  let tend = time[length(time)-1]
  if tend > 0.999*400e-6
    let inom = 0.25e-6*(7 + 3*$code)/7
    let isum = i(va1) + i(va2) + i(va3)
    let k = length(time) - 1
    let iend = isum[k]/3
    let win = time ge 300e-6
    let drift = vecmax(win*abs(isum/3 - iend))/iend
    let good = (drift lt 1e-3) * (iend gt 0.5*inom) * (iend lt 2*inom)
    if good > 0.5
      let iua = 1e6*iend
      echo "i0_code{$code}_ua = $&iua"
    else
      echo "tb_bias error: code $code: drift $&drift over the last 100 us, I0 $&iend A (nominal $&inom A)"
    end
  else
    echo "tb_bias error: code $code transient stopped at $&tend s"
  end
end

* ---- 3. I0 at code 0 at -40 C and 85 C (corner's process and supply), same checks ----
alter vc0 dc = 0
alter vc1 dc = 0
alter vc2 dc = 0
foreach tc -40 85
  option temp=$tc
  destroy all
  let tend = 0
  tran 0.1u 400u 0 2u
  let tend = time[length(time)-1]
  if tend > 0.999*400e-6
    let isum = i(va1) + i(va2) + i(va3)
    let k = length(time) - 1
    let iend = isum[k]/3
    let win = time ge 300e-6
    let drift = vecmax(win*abs(isum/3 - iend))/iend
    let good = (drift lt 1e-3) * (iend gt 0.5*0.25e-6) * (iend lt 2*0.25e-6)
    if good > 0.5
      let iua = 1e6*iend
      if $tc < 0
        echo "i0_code0_tmin_ua = $&iua"
      else
        echo "i0_code0_tmax_ua = $&iua"
      end
    else
      echo "tb_bias error: code 0 at $tc C: drift $&drift over the last 100 us, I0 $&iend A"
    end
  else
    echo "tb_bias error: code 0 transient at $tc C stopped at $&tend s"
  end
end
.endc
.end
