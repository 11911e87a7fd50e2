* UNABAND block bench tb_bias: the bias cell (unaband_bias), outputs IB1, IBF, IBS, IBA and IBB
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

XDUT vdd 0 t0 t1 t2 ib1 ibf ibs iba ibb unaband_bias

* Each output sourced into an nfet diode through a 0 V ammeter: W/L = 10/4 for IB1 and IBF (I0),
* and as many times as wide as the output's share of I0 for IBS (2.5), IBA (1.3) and IBB (0.8), so
* that all five pins sit at about the same voltage. VP1, VPF, VPS are 0 V except in the pin test,
* where they set the pins of IB1, IBF and IBS to 0.4 V and then to 0.9 V.
VA1 ib1 l1 0
VAF ibf lf 0
VAS ibs ls 0
VAA iba ma 0
VAB ibb mb 0
VP1 l1 m1 0
VPF lf mf 0
VPS ls ms 0
XL1 m1 m1 0 0 sky130_fd_pr__nfet_01v8 w=10 l=4 as=2.9 ad=2.9 ps=20.58 pd=20.58
XLF mf mf 0 0 sky130_fd_pr__nfet_01v8 w=10 l=4 as=2.9 ad=2.9 ps=20.58 pd=20.58
XLS ms ms 0 0 sky130_fd_pr__nfet_01v8 w=25 l=4 as=7.25 ad=7.25 ps=50.58 pd=50.58
XLA ma ma 0 0 sky130_fd_pr__nfet_01v8 w=13 l=4 as=3.77 ad=3.77 ps=26.58 pd=26.58
XLB mb mb 0 0 sky130_fd_pr__nfet_01v8 w=8 l=4 as=2.32 ad=2.32 ps=16.58 pd=16.58

.control
set num_threads=1
save i(va1) i(vaf) i(vas) i(vaa) i(vab) i(vdd) v(c0) v(c1) v(c2) v(ib1) v(ibf) v(ibs) v(m1) v(mf) v(ms)
* Checks are written so that a figure is printed only inside the true branch of every check: an
* 'if' whose condition cannot be evaluated takes its else branch, which prints an error line.
* Inside 'let', comparisons are gt/lt ('>' would redirect the output to a file).
* Before each transient, 'destroy all' and tend = 0 in the constant plot: a transient that made no
* plot then reads as stopped at 0 s, never as the previous run's data.

* ---- 1. start-up at the bench's code and temperature: 1 ms from VDD = 0 ----
* startup_settle_pct: largest |I(t) - I(1 ms)| / I(1 ms) of the five outputs over 110 us..1 ms, in
* %; 100 when an output's 1 ms value over its share of I0 (IBS over 2.5, IBA over 1.3, IBB over
* 0.8) is outside 0.5..2x the code's nominal I0.
* ib_spread_pct: (max - min) / mean of IB1, IBF, IBS/2.5, IBA/1.3 and IBB/0.8 at 1 ms.
* idd_self_ua: supply current less the five outputs.
destroy all
let tend = 0
tran 0.1u 1m 0 1u
let tend = time[length(time)-1]
if tend > 0.999e-3
  let bcode = v(c0)[0] + 2*v(c1)[0] + 4*v(c2)[0]
  let inom = 0.25e-6*(7 + 3*bcode)/7
  let k = length(time) - 1
  let e1 = i(va1)[k]
  let ef = i(vaf)[k]
  let es = i(vas)[k]/2.5
  let ea = i(vaa)[k]/1.3
  let eb = i(vab)[k]/0.8
  let emin = e1
  let emax = e1
  if ef < emin
    let emin = ef
  end
  if es < emin
    let emin = es
  end
  if ea < emin
    let emin = ea
  end
  if eb < emin
    let emin = eb
  end
  if ef > emax
    let emax = ef
  end
  if es > emax
    let emax = es
  end
  if ea > emax
    let emax = ea
  end
  if eb > emax
    let emax = eb
  end
  let inrange = (emin gt 0.5*inom) * (emax lt 2*inom)
  if inrange > 0.5
    let win = time ge 110e-6
    let d1 = vecmax(win*abs(i(va1) - e1))/e1
    let df = vecmax(win*abs(i(vaf) - ef))/ef
    let ds = vecmax(win*abs(i(vas)/2.5 - es))/es
    let dpa = vecmax(win*abs(i(vaa)/1.3 - ea))/ea
    let dpb = vecmax(win*abs(i(vab)/0.8 - eb))/eb
    let settle = 100*d1
    if df*100 > settle
      let settle = 100*df
    end
    if ds*100 > settle
      let settle = 100*ds
    end
    if dpa*100 > settle
      let settle = 100*dpa
    end
    if dpb*100 > settle
      let settle = 100*dpb
    end
    let spread = 100*(emax - emin)/((e1 + ef + es + ea + eb)/5)
    let iself = 1e6*(-i(vdd)[k] - e1 - ef - 2.5*es - 1.3*ea - 0.8*eb)
    echo "startup_settle_pct = $&settle"
    echo "ib_spread_pct = $&spread"
    echo "idd_self_ua = $&iself"
    let vd1 = v(m1)[k]
    let vd2 = v(mf)[k]
    let vd3 = v(ms)[k]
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
* i0_pin_shift_pct = 100 (I(0.9 V) - I(0.4 V)) / I(0.4 V), I the mean of IB1, IBF and IBS/2.5;
* 400 us from VDD = 0 each, printed only when both runs ended, moved less than 0.1 % over the last
* 100 us, held the pins within 5 mV of the aim, and gave at least half the nominal I0.
set pinlo = 0
set pinhi = 0
if $?pintest
  foreach vpin 0.4 0.9
    let s1 = $vpin - $vdl1
    let s2 = $vpin - $vdl2
    let s3 = $vpin - $vdl3
    alter vp1 dc = $&s1
    alter vpf dc = $&s2
    alter vps dc = $&s3
    destroy all
    let tend = 0
    tran 0.1u 400u 0 2u
    let tend = time[length(time)-1]
    if tend > 0.999*400e-6
      let isum = i(va1) + i(vaf) + i(vas)/2.5
      let k = length(time) - 1
      let iend = isum[k]/3
      let win = time ge 300e-6
      let drift = vecmax(win*abs(isum/3 - iend))/iend
      let verr = abs(v(ib1)[k] - $vpin) + abs(v(ibf)[k] - $vpin) + abs(v(ibs)[k] - $vpin)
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
  alter vpf dc = 0
  alter vps dc = 0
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
* I0 is the mean of IB1, IBF and IBS/2.5 at 400 us; printed only when it moved less than 0.1 %
* over the last 100 us and lies within 0.5..2x the code's nominal I0.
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
    let isum = i(va1) + i(vaf) + i(vas)/2.5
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
    let isum = i(va1) + i(vaf) + i(vas)/2.5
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
