# UNABAND design failures

Each design failure met on the way: what failed, its cause, its fix. Runs are `signoff sim
signoff/unaband.toml BENCH --corner C` (schematic netlists) unless named otherwise; early core
runs were plain ngspice decks with ideal I0 sources, in a scratch folder that is not committed.

## Core (conveyors, buffer, core)

### f0 22 % below the plan's value
- Failed: the first core, with the plan's 1.47 pF units (C1 = 2, C2 = 50), gave f0 = 77.5 kHz at
  TUNE=0, tt, ideal I0 = 0.25 uA, against about 96 kHz predicted from the DC currents.
- Cause: in this kit's nfet_01v8 the follower's source transconductance is gms = 0.82 Id/VT, not
  Id/VT (BSIM4's subthreshold slope and its body effect do not agree as EKV's do), so
  RX = 1.23 VT/Id. Q and H0 keep their values (both conveyors carry the factor); f0 does not.
- Fix: units of 23.2 um x 23.2 um (1.09 pF), which put f0 at TUNE=3 on 243 kHz at tt with the
  bias (`ac` run). `tb_cccii` prints RX*Id/VT at every code (`rxvt`, 1.24-1.29 at tt).

### Q and H0 high from the loop's excess phase (design review, DR-2)
- Failed: Q 2.8-3.2 and H0 0.62-0.68 at tt over the codes (ideal I0), the output's phase at the
  peak 8-11 degrees short of 180.
- Cause: the loop nodes D2, E2 and ZIN lag by about 0.1 rad in all (ZIN, with three pfet gates,
  about half); a lagging inductor is a negative conductance across the tank.
- First fix, withdrawn: a loss follower (a follower like MX2 at IN with its own sink, 0.2-0.42 of
  I0) to add the conductance back. It centred Q and H0, but its current follows Id2, so the loop
  mirrors' mismatch reached Id1 with a gain of 1.42: at ss_cold with 30 samples Q fell to 1.66
  (`ac --corner ss_cold`, samples; a scratch operating-point bench showed sigma(Id1) 14 % against
  sigma(Id2) 7.6 %).
- Fix: a lead zero that tracks I0 (the plan's alternative): one of C1's two units on a pfet
  diode fed 0.7 I0. Its W/L of 1 lets it follow the mirrors into moderate inversion at the high
  codes, so Q and H0 stay flat over the codes (2.46-2.48 and 0.49-0.50 at tt).

### A cascode under mirror b starved it and switched conveyor 1 off
- Failed: an nfet cascode on mirror b's output, gate on the IB diode, to hold its VDS. With a
  4/0.5 um cascode a*b fell to 0.57 at tt and Id1 to zero at every corner but ff_hot (the loop
  then sets Id2 = I3/(a b c') above Is1 + Is2), leaving no bandpass peak; at ff_hot Q read
  0.57-1.08. With a 20/0.5 um cascode a*b read 0.86-0.95 and Q 2.03-2.56: a wider spread than
  without it.
- Cause: IB's VGS less the cascode's left mirror b's output 0.07-0.14 V, in triode.
- Fix: the cascode was removed; mirror b became 2/8 um (moderate inversion: matching without a
  large node capacitance). It is the failure mode of the second review's case 1: a*b*c' well below
  I3/Is leaves conveyor 1 without current.

### Q spread over corners from mirror b's output voltage
- Failed (still partly open): a*b reads 0.99 at ss_cold and 1.07 at ff_hot, because conveyor 2's
  Z sits at ZIN = VDD - VSG (0.49 V at ss_cold, 1.10 V at ff_hot) while mirror b's diode sits at
  its VGS (about 0.6 V); Q then reads 2.35 at ss_cold, 2.47 at tt and 2.62 at ff_hot.
- Cause: the output conductance of the short nfet mirror, and VDD - VSG moving with the corner.
- Fix: longer b (8 um) and c' set from the measured DC ratios; the remaining spread leaves Q at
  2.18-2.83 with 30 samples at each corner, inside 1.8-3.2.

### THD misses at every corner (design review, DR-1)
- Failed: the first cut's `thd` at TUNE=0 gave 3.63 % at tt, 5.09 % at ss_cold and 2.72 % at
  ff_hot against 2 %. It was almost all HD2, which halved at half amplitude.
- Cause: the single-ended conveyor's exponential. THD is about 0.2 Q Iin/I0, as DR-1 computed
  (3.7, 5.3 and 2.8 %).
- Attempt 1, met: the input stage feeds the core a third of the input current (r = 0.328 at tt,
  `tb_input` gain), and the output gain 1/r is taken outside the inductor loop. The c branch of
  the buffer drives an nfet diode, and two mirrors (1.11 and 3) bring the output back to H0 = 1/2.
  `thd` then reads 1.15 % at tt, 1.66 % at ss_cold and 0.83 % at ff_hot (`signoff sim
  signoff/unaband.toml thd --corner C --at tune=0`, schematic netlists), about r times the first
  cut's figures. The supply row holds with it (21.9 uA at ff_hot, `idd`). No further attempt was
  needed, so the pseudo-differential core was not built.

### A sink of half width sank less than half
- Failed: conveyor 2's X sink of 4/16 um, beside the 8/16 um sink reference, sank 0.42 to 0.47 I0
  instead of 0.5 I0 (`tb_cccii`, idc 0.91 to 0.98).
- Cause: the kit's models are binned by width, and 4 um and 8 um fall into different bins.
- Fix: every sink of the core is a count of one 2/16 um unit (reference 4, X1 sink 4, X2 sink 2,
  NC sink 5, lead zero 3, cascode bias 2). `tb_cccii` now reads idc 0.975 to 1.010.

### The output gain lagged inside the band
- Failed: the output gain's first mirrors (8/16 um nfets, 57/3.5 um pfets, about 1000 um² on
  sub-microampere currents) lagged 30 to 46 degrees at f0, with their -3 dB point at 2 to 2.6 f0
  (`tb_buffer`, lagout).
- Cause: the gate area that matching asked for, on a current that falls to 0.2 uA at TUNE=0.
- Fix: 4/8 um nfets and 20/2 um pfets. The lag at f0 is now 9 to 15 degrees (`tb_buffer`), and
  H0's spread over 30 samples at ss_cold stayed at a sigma of about 0.019 (`ac`, schematic).

### The drawn core read f0 8 % low and Q and H0 high
- Failed: the first extraction gave f0 221 kHz at TUNE=3 against about 240 kHz on the schematic,
  then Q 2.5 % and H0 6 % high (`tb_core` and `ac` on the extraction, tt).
- Cause: Magic counts metal 4 over a MIM top plate as capacitance to its bottom plate, and full
  metal-4 pads put 2.6 pF on IN. Fingers narrower than the schematic's devices fell into other
  width bins. The loop nodes ZIN, D, E and D1 ran across the whole core.
- Fix: a metal-4 cross over nine via3s on each unit; every finger at its device's width (at least
  7 um where the device is wider); the p and n rows side by side over one wiring channel with the
  loop nodes' risers beside their pins. The extraction now reads 244.5 kHz, Q 2.50 to 2.52 and H0
  0.525 at tt, and the output mirror's ratio was trimmed from 1.03 to 1.005 to centre H0 on it.

### The schematic simulated wide devices that the layout draws as fingers
- Failed: the buffer's c and c' (26.2 and 21 um), its input (20 um), the output mirror (20 um)
  and both followers (20 um) were single devices in the schematic but fingers of 13.1, 10.5 and
  10 um in the layout, so schematic and extraction sat at different points of the kit's width
  binning. c' read 1.295 on the schematic and 1.281 with the drawn fingers (`tb_buffer`, tt).
  The core alone read f0 253.0 kHz at TUNE=3 on the schematic against 244.6 kHz extracted, Q
  2.46 to 2.48 against 2.50 to 2.52, and H0 1.52 to 1.53 against 1.60 (`signoff sim
  signoff/core.toml tb_core --corner tt`, with and without `--schematic`).
- Cause: the kit's models vary with the finger's W, inside a bin as well as across bins.
- Fix: every device of the core that is drawn in fingers is a kit device with `m=N mult=N` on
  identical fingers in the schematic, mirrors a and b included. The core's DC operating point on
  the schematic now equals the extraction's to the printed digits, and so does its AC response
  once the extraction's wiring capacitances are removed (a scratch deck at tt, TUNE=3, not
  committed). What is left between the two is the wiring: the core alone reads f0 251.4 kHz on
  the schematic against 245.2 kHz extracted, Q 2.45 to 2.46 against 2.51 to 2.53, and H0 1.53 to
  1.54 against 1.60. The Q gap grew from 1.5 % to 2.5 % because the old schematic's low c' had
  offset part of the wiring's lag. The extracted figures barely moved, so the output mirror keeps
  its 1.005 trim.

## Input stage (unaband_input, tb_input)

### The first detector latched the precharge on
- Failed: in the first stage the detector of the PIN precharge was an nfet on PIN against a pfet
  pull-up one tenth the width of the reference. The operating point came out with the kicker
  holding PIN at 0.45 V, the booster's output at 30 mV and the common gate off.
- Cause: the pull-up of W = 1 um carried 0.42 of the 10 um reference's current, not 0.1, through
  the narrow-width effect of this kit's pfet model, and beat the detector.
- Fix: ratioed devices are whole units of one width. The detector itself was later replaced (see
  the next notes).

### A damping diode on the booster's output sank the loop
- Failed: a diode-connected nfet from the booster's output B to PIN, meant to damp the stage's
  resonance with C0, gave 19 to 45 kOhm at PIN at TUNE=0 (0.42/4 um) or, made 0.42/20 or two of
  those in series to carry less, added 70 to 140 fF at B and left the resonance near 2.5 f0 with
  a 27 % overshoot (`tb_input`, tt).
- Cause: a narrow device's current does not follow its W/L in this kit, and a long one's gate area
  sits on the loop's inner node.
- Fix: no damping device. The booster XM3 is 3/0.3 um, whose output conductance (with the load's)
  damps the resonance and scales with I0. At 47 pF the stage is flat within 3.8 % over f0/2 to
  2 f0 and overshoots 4.5 % at tt.

### A kicker straight into PIN overshot and recovered slowly
- Failed: with C0 = 1 nF the bias, the stage's current and Id1 were within 5 % only after 140 to
  250 us (`startup`, tt, ss_cold and ff_hot).
- Cause: a detector on PIN must release the kick some 25 mV below PIN's level to be safe against
  mismatch, and the stage then charges the rest through its common gate with only 1.5 I0 to spare
  (0.27 uA at ss_cold, 90 us for 25 mV on 1 nF). A detector that released on the fold's current
  was exact but late, because the output diode had to charge first; PIN overshot by 40 to 100 mV
  and discharged through the 1 I0 sink.
- Fix: the kicker sources into the common gate's drain (IBS), not into PIN, so that the stage's
  own loop lands PIN. The detector compares the fold's current (a copy of the output diode) with
  a pull-up of 0.03 I0, so the kick ends as soon as the fold carries current again.

### A detector on the common gate's VDS latched
- Failed: an nfet from KN to PIN with its gate on IBS (off while the common gate is in triode)
  gave an operating point with PIN at 1.02 V, held there by the kicker, and the copy at 0.82 I0.
- Cause: with PIN above IBS less a threshold the detector reads "slewing" whatever the cause; the
  kicker then holds PIN high for good.
- Fix: the fold-current detector above, whose only state with the kick on is the one where the
  fold carries nothing.

### The input stage's voltage noise was half the output noise at 47 pF (design review, DR-14)
- Failed: the stretch noise row at TUNE=3 read 5.15 / 3.55 / 7.13 nA at C0 = 2 pF and 5.59 /
  3.82 / 7.83 nA at 47 pF (tt / ss_cold / ff_hot), so the part that C0 turns into current,
  sqrt(N47^2 - N2^2), was 2.18 / 1.40 / 3.25 nA; the supply row read 18.72 / 16.58 / 21.78 uA.
- Cause: the booster XM3 ran on 0.5 I0 at L = 0.3 um, and the noise split by device showed the
  load's reference (XNP, XMBF, XPD and the bias behind IBF) reaching PIN through the load as
  much as XM3 itself. A diagnostic run with an ideal 1 uF on the load's gate left 1.57 / 1.01 /
  2.36 nA.
- Fix: the booster on 2 I0 (16 of XPD's units), its load's gate behind a low-pass of four
  transmission-gate pairs and a 1.4 pF MOS capacitor to VDD, and the loop re-centred (the next
  notes). The attempts on the way, with the core extracted and the bias as a schematic:

| attempt | N at 2 pF (nA) | N at 47 pF (nA) | C0 part (nA) | idd (uA) | what stopped it |
|---|---|---|---|---|---|
| as built | 5.151 / 3.550 / 7.125 | 5.595 / 3.816 / 7.833 | 2.18 / 1.40 / 3.25 | 18.72 / 16.58 / 21.78 | |
| 1: load 1.5 I0 in 12 units of 4/3.5 um, nfet filter, XM3 20/1 um | 5.148 / 3.548 / 7.121 | 5.197 / 3.582 / 7.201 | 0.71 / 0.49 / 1.07 | 19.60 / 17.37 / 22.80 | start-up, 2 nF at ss_cold: 68 % |
| 2: load 2 I0 in 16 units of 2/1.75 um | 5.147 / 3.547 / 7.119 | 5.181 / 3.566 / 7.181 | 0.59 / 0.37 / 0.94 | 20.10 / 17.85 / 23.33 | start-up, 2 nF at ff_hot: 19.9 % |
| 3: transmission-gate filter, a 10 fF capacitor on B | 5.147 / 3.547 / 7.119 | 5.181 / 3.566 / 7.181 | 0.59 / 0.37 / 0.95 | 20.10 / 17.85 / 23.33 | step overshoot 18.9 % at tt (schematic) |
| 4: XM3 at L = 0.35 um, output diode units of 5/16 um, no capacitor on B | 5.146 / 3.546 / 7.117 | 5.187 / 3.570 / 7.190 | 0.65 / 0.41 / 1.02 | 20.10 / 17.85 / 23.33 | step overshoot 21.9 % at ss_cold (extracted) |
| 5: XM3 at L = 0.3 um, output diode units of 8/16 um, stage extracted (as built) | 5.147 / 3.557 / 7.119 | 5.189 / 3.581 / 7.195 | 0.66 / 0.41 / 1.04 | 20.10 / 17.85 / 23.33 | |

  Attempts 1 to 4 were run as `signoff sim` of the noise bench (`--at c0=2p,47p --at tune=3`) and
  the idd bench (`--at vdd=1.8 --at temp=27 --at tune=7`) on the schematic stage, from a scratch
  configuration with the cells and benches of signoff/unaband.toml. Attempt 5 is `signoff sim
  signoff/unaband.toml noise --corner tt,ss_cold,ff_hot --at c0=2p,47p --at tune=3` and the idd
  row of `signoff run signoff/unaband.toml --only spec`, with the stage extracted. With 1 nF the
  noise now reads 8.7 / 6.2 / 11.5 nA. The stretch row itself still misses: what is left is
  the core's, the output chain's and the bias's noise, which the input stage cannot remove.
  With every leaf extracted and the output gain re-centred (the note on H0 below), the row reads
  4.74 / 3.25 / 6.60 nA at commit a96ddc8 (`signoff run signoff/unaband.toml`); the project's
  noise notes give the split and the bound.

### Twelve large load units on B held the precharge past 100 us
- Failed: attempt 1 above: `startup` with 2 nF at ss_cold read 68 % and with 1 nF 3.0 %.
- Cause: the load's drains put an estimated 50 fF on B. When the kick lands PIN, XM3 must pull B
  down from VDD before the fold carries current and the kick ends; with that capacitance PIN
  overshot by 3 to 8 mV, and M2 alone (I0) brings it back, 40 to 55 us on 2 nF. The filter's
  delay at power-up added 5 us.
- Fix: units of 2/1.75 um (3.5 um2, the same W/L); the sixteen drains on B are 32 um wide in all,
  against 48 um, and are drawn in shared pairs.

### The nfet filter held the load off at ff_hot
- Failed: attempt 2 above: `startup` at ff_hot read 9.3 % with 1 nF and 19.9 % with 2 nF.
- Cause: at ff_hot PG sits 0.8 V below VDD, so the filter's nfets, gates at VDD and sources near
  1.2 V, conduct only near equilibrium; the load's gate, held at VDD by its capacitor at
  power-up, took about 70 us to come down.
- Fix: a pfet with its gate at VSS beside each nfet. At the reference's VSG a pair measures 0.37
  MOhm at ss_cold, 0.69 at tt and 1.16 at ff_hot (a scratch operating point), and the start-up
  rows now read 0.48 % at worst (2 nF at ss_cold, stage extracted).

### More booster current made the loop ring
- Failed: attempt 3 above: `tb_input` overshoot 18.9 % at tt with 47 pF against 20 %; with
  output diode units of 4/16 um, which flattened the transfer to 1.3 %, it read 31 %.
- Cause: at L = 1 um XM3's output conductance no longer damps the loop's resonance with C0
  (a 24 % peak near 3.2 MHz at ff_hot, TUNE=7, in a scratch AC run), and the output diode's
  pole had been hiding the ringing.
- Fix: XM3 back at a short L (0.35, then 0.3 um), whose output conductance grows with I0 as the
  loop does, and no capacitor on B.

### B's wiring doubled its capacitance (design review, DR-13)
- Failed: attempt 4 above, extracted: `input_step` read 21.9 % at ss_cold with 47 pF (`signoff
  sim signoff/input.toml tb_input --samples 0`), where the schematic read 10.0 %.
- Cause: B runs along the sixteen load units. On the stage as built, a scratch AC run at tt with
  TUNE=3's currents gives B 19.5 fF on the schematic and 42.7 fF on the extraction, whose
  wiring capacitance on B is 22 fF, mostly to VDD and VSS.
- Fix: the stage re-centred on the extracted B, with an ideal 20 fF on B in the schematic runs
  standing for the wiring: XM3 at L = 0.3 um for more damping and the output diode back at its
  8/16 um units, whose pole filters the ringing. Extracted, the stage now overshoots 11.6 % at
  worst and is flat within 3.35 % over 30 samples at each corner (`signoff run
  signoff/input.toml`).

### The step test's end point fell outside the transient
- Failed: with each run's own f0, `tb_input` at ss_cold printed `overshoot_pct = -99.87` for
  code 7; the sign-off reported the measure as not found.
- Cause: `meas ... at=` on the transient's stop time, which rounding can put past the last point;
  the failed measure kept the value 0 that the bench had set, and the check on the step's size
  passed on it.
- Fix: the end point two steps before the stop time, every measure set to -1 first and all four
  checked before a figure is printed.

### The copy's DC missed its row once the bench ran on the bias
- Failed: `input_copy` read 0.4469 I0 at ss_cold, sample 6, against 0.45 (`signoff run
  signoff/unaband.toml`, every leaf extracted), after `tb_input` was changed to take IB1, IBF and
  IBS from the bias instead of ideal sources. The copy read 0.466 / 0.484 / 0.494 I0 at ss_cold /
  tt / ff_hot with no mismatch.
- Cause: the copy's drain sits at IN, 0.2 to 0.3 V, and the output diode's at its VGS, so the
  copy runs 1 to 7 % short through its output conductance. With ideal bias sources the bench had
  also left out the mismatch of the bias's PS and PF copies, which reaches the copy 1.67 times
  over (copy = (IBS - I0)/3).
- Fix: the copy XNC 8.32 um wide, 4 % wider than the diode's unit and in the same width bin,
  drawn so. It now reads 0.485 / 0.504 / 0.514 I0 with no mismatch (`signoff sim
  signoff/unaband.toml tb_input --at c0=47p --at steptest=0 --samples 0`).

### H0 came within 0.4 % of its upper limit with every leaf extracted
- Failed: not a miss, a loss of margin. With the input stage and the bias drawn and the copy
  widened, row `h0` read 0.469 to 0.598 against 0.4 to 0.6, at worst at ff_hot, sample 22
  (`signoff run signoff/unaband.toml` at commit 7799332).
- Cause: the copy XNC sets r as well as its DC, so 4 % more width gave 4 % more H0; the drawn
  input stage and bias moved it a few percent more.
- Fix: the output gain's XNO2 3.72 um wide (0.93:1 against XNO, was 1.005:1), in the same width
  bin, which scales H0 by 0.925 and leaves Q, f0 and THD alone, since the output gain sits outside
  the inductor loop.

### The flatness over each run's own f0 read higher at ff_hot
- Failed: not a miss, a loss of margin. With the core behind the stage on ideal I0, `input_flat`
  read 3.35 % at worst (30 samples); with the bias behind it, so that each run's f0 is the
  corner's (560 kHz at TUNE=7 on ff_hot against 430 kHz), it reads 4.45 % at ff_hot, sample 18
  (`signoff run signoff/input.toml`).
- Cause: the transfer droops toward 2 f0 at the top codes. The output diode's units (8/16 um, about
  3 pF on ND) reach moderate inversion at 2 uA, so their pole no longer follows f0.
- Fix: none yet. A smaller output diode raises the pole but lets the loop's resonance with C0
  through (the note "More booster current made the loop ring" above: 31 % overshoot with 4/16 um
  units). The row holds with 11 % margin.

### Layout: npc short of the booster's gate contacts
- Failed: the kit's licon.15 (npc round a contact on poly, at least 0.1 um) with 0.085 um at the
  two gate contacts of the booster XM3, in `unaband_input` and so in both macros. The sign-off's
  DRC passed: its KLayout deck holds an npc enclosure of poly contacts only inside the core area.
- Cause: the drawn MOS put the npc 20 nm past each side of the poly. XM3's gates are 0.3 um long, so
  their one 0.17 um contact sits 65 nm from the poly's edges, 85 nm from the npc's.
- Fix: the npc also reaches 0.1 um past the outer contacts, and each drawing stops if a contact on
  poly lacks it. Only XM3's gate heads changed; the kit's KLayout deck with its front-end rules
  on finds no licon.15 in the input stage or in either macro.

## Layout (layout/core.py)

### LVS: the cascode stacks and IB1 came apart
- Failed: LVS counted 31 pfets against 13 and 16 nfets against 11.
- Cause: the buffer's mirror and cascode fingers were drawn as islands with bare series nodes,
  which LVS does not merge, and the second row of sinks had no riser for IB1.
- Fix: contacted series nodes tied together per branch (N0, N1, N2), and an IB1 riser between the
  two wiring channels.

### DRC: li1 at the corners of the n-tap ring
- Failed: 4 markers in KLayout's deck and 24 in Magic's (li.3).
- Cause: the side strips' li1 stopped 0.16 um short of the top and bottom strips.
- Fix: the side strips' li1 runs their full height.

### The sink group was not common-centroid
- Failed: the design review found that the NC sink XMS3 (5 units) and the lead zero's feed XMZN
  (3 units) put their odd units in the centre column, one in each of the two rows. XMS3's
  centroid then sat 1.09 um above the group's centre and XMZN's 1.81 um below it, so a gradient
  across the rows moved I3/I0 and the zero's feed.
- Cause: with two rows, a device with an odd number of units can't have its centroid on the
  middle line between them.
- Fix: three rows of seven units with a dummy at each end. The centre unit is a dummy, and XMS3
  and XMZN each take one unit in the middle row and mirrored pairs in the outer rows; the other
  sinks are in pairs about the centre. The counts, and so I3/I0 = 1.25 and the feed of 0.75 I0,
  are unchanged. `layout/core.py` stops if any sink's centroid is more than 2 nm off the centre.
  The core grew from 288 to 299 um in height.

### Mirror b's fingers lengthened the loop nodes
- Failed: with mirrors a and b interdigitated (a as B C C B with conveyor 1's diode outside, b as
  two fingers of 1/8 um each), the core alone read Q 2.55 to 2.58 and H0 1.63 extracted, against
  2.50 to 2.52 and 1.60 before (`signoff sim signoff/core.toml tb_core --corner tt`). NC lagged
  a further 0.34 degrees behind IN at 243 kHz (a scratch deck at TUNE=3).
- Cause: mirror b's four 8 um gates and two dummies make a row 52 um long, and E and ZIN ran to
  its ends on tracks deep in the wiring channel, beside each other. E's wiring went from 16 to
  25 fF and ZIN's from 37 to 47 fF, with 4.2 fF between the two, which swing in antiphase.
- Fix: mirror b as N2 N1 N1 N2 with E in the middle, the loop nodes E, ZIN and D on the tracks
  nearest the rows, and VBC between E and ZIN. E's wiring is now 24 fF, ZIN's 41 fF and D's
  18 fF, NC's lag is back to where it was (88.91 against 88.89 degrees), and the core alone reads
  Q 2.51 to 2.53 and H0 1.60.

## Benches

### The start-up and supply-current benches did not ramp VDD
- Failed: `startup` and `idd` set `.param ramp=1` before including the fixture, whose default
  `ramp=0` came later and won (ngspice keeps the last .param), so VDD stood at its full value from
  t = 0 and the operating point was trusted.
- Cause: the order of .param lines. Found by the bias cell's designer in a copy of the deck.
- Fix: both benches set `ramp=1` after the include; startup.dat now starts from 0 A.

### The start-up bench rang at half its time step
- Failed: at ss_cold the start-up bench read IBS 12 % and the copy 20 % off their final values at
  1 ms, alternating from one time point to the next with every node still.
- Cause: the trapezoidal rule's ringing on the input stage's current nodes.
- Fix: `.option method=gear` in the start-up bench, as in tb_bias.

### tb_input took half of the sign-off's simulation time
- Failed: once the stage's bench ran on the extracted bias and core, its 99 runs took 2,900 s of
  simulation in one `signoff run signoff/unaband.toml`, and the model's fit, which runs it at
  every corner, 355 s a corner. The whole sign-off took 28 minutes at `-j 6`.
- Cause: the copy's 90 sampled runs made each code's AC sweep too, and the fit ran the step test,
  although neither row uses them.
- Fix: `band = 0` leaves the AC out of the copy's runs, and the fit sets `steptest = 0`. The
  model bench at tt now takes 23 s.

## Layout (layout/unaband.py)

### The core's VMID could not be reached from outside
- Failed: the first macro script found no free metal-3 column to reach the core's VMID.
- Cause: VMID's track in the core was one via over the followers' gates, 0.3 um from the met3
  riser of IN.
- Fix: each port's track in the core runs to the core's left edge, in its own column (`layout/core.py`).

### The input stage's layout fault no longer applied
- Failed: CI on the commit that widened the copy stopped at `signoff run signoff/input.toml`:
  the fault `input_copy_drain_on_nd` could not be applied ("1 out of 1 hunk FAILED").
- Cause: the copy's width went into a new line beside the line that the fault's patch changes, so
  the patch's context no longer matched `layout/input.py`.
- Fix: the patch remade against the drawn script. Each fault's patch is now dry-run against the
  tree (`patch -p1 --dry-run`) before a layout script is committed.

## Bias (unaband_bias, tb_bias)

### The slope factor did not cancel: Iref 28 % high
- Failed: first cut with R = 216 kΩ (VT·ln 8 / 0.25 uA) gave Iref = 0.319 uA at tt 27 C.
- Cause: the kit's nfet_01v8 has a subthreshold swing factor n_s = 1.60 but a body-effect factor
  n_b = 1.27, so M2's source settles at (n_s/n_b)·VT·ln K, not VT·ln K.
- Fix: R = 265 kΩ (5 × 111.5 um of 0.69 um res_high_po); Iref = 0.250 uA at tt. The same ratio
  enters the conveyor's RX = 1/gms (told the lead).

### Long channels did not give output resistance
- Failed: I0 came out 4.4 % above 16/7·Iref at tt (nfet units, L = 8 um, at VDS 0.75 V against
  M1's 0.45 V), and pfet copies of W/L 50/10 moved 2.3–4.5 % for a pin swing of 0.4–0.9 V.
  L = 16 (nfet) and 20 um (pfet) were no better.
- Cause: in the kit's model the output conductance of these devices is set by the bin, not by L;
  the L = 2–4 um pfet bin is about 5 times better than L ≥ 4 um.
- Fix: pfets on DC gates at W/L 143/3.5 (0.5 % over 0.4–0.9 V); the TUNE switches became cascodes
  whose high level VC holds every unit drain at V(NB), and M2 got the same cascode.

### pfet W/L = 0.42/20 stops the ss model at -40 C
- Failed: ngspice fatal "Pclm = -0.00102 is not positive" at ss, -40 C, in the start-up detector.
- Cause: the model bin for W = 0.42 um, L = 20 um at ss, cold.
- Fix: L = 15 um (three in series); checked W/L 0.42/15 at tt, ss -40 C and ff 85 C.

### First start-up detector stayed on at ff, 85 C, 1.98 V
- Failed: its pull-up (pfet, gate at NB) carried 0.12 uA and beat the 2-unit pull-down; the kicker
  then sank 0.1 uA from PB and moved Iref.
- Cause: the pull-up's Vsg = VDD − V(NB) reaches 1.6 V at ff, hot, high supply.
- Fix: pull-up gate on VC (0 V without bias current, 0.96–1.23 V running): 14 nA at ff_hot, ST at
  5 mV, kicker leakage 1.5 pA.

### Bench: the trapezoidal rule drifted the outputs
- Failed: at ss, -40 C, 1.62 V the outputs fell 2.3 % between 110 us and 1 ms with every bias node
  still (0.486 uA at 1 ms against 0.472 uA from the operating point): a false start-up error.
- Cause: integration error of the trapezoidal rule at the default reltol (1e-3) on sub-uA currents.
- Fix: `.options method=gear reltol=1e-4` in tb_bias; the 1 ms value then equals the operating point
  within 0.01 %.

### Bench: '>' inside an ngspice 'let' redirects output
- Failed: a check `let inrange = (emin > 0.5*inom) * ...` wrote an empty file named `0.5*inom)` into
  the working folder and read false, so a working bias printed errors only.
- Cause: ngspice's command parser takes `>` in `let` as output redirection; an `if` whose condition
  cannot be evaluated takes its else branch.
- Fix: `gt`/`lt` inside `let`; every check written so that figures print only in its true branch.
  The stray file was removed.

### The TUNE mirror node slewed for 25 us at ss_cold
- Failed: at ss_cold the bias outputs reached 5 % of their final value only 40 us after the end of
  the ramp, and conveyor 1's current, which the core's tank then rings up, only after 111 us
  (`startup`, 5.8 %).
- Cause: the node PI starts at VDD with every pfet off, and I0 alone (0.18 uA) slews its 5.6 pF
  (the gates of P0, P1, PF and PS) down by 0.8 V.
- Fix: a second kicker XS4 on ST pulls PI low while the beta multiplier starts; from below, P0's
  diode current brings PI up in about a microsecond. The bias now settles 24 to 37 us after the
  start of the ramp, and every watched current by 45 us at ss_cold with 47 pF.

### IBS read 0.7 % above 2.5 I0
- Failed: with no mismatch, `tb_bias` read an output spread of IB1, IBF and IBS/2.5 of 0.67 to
  0.76 % (`signoff sim signoff/unaband.toml tb_bias --corner tt,ss_cold,ff_hot`).
- Cause: P0, P1 and PF were single fingers of 143 um and PS five fingers of 71.5 um. The kit's
  pfet_01v8 model varies with the finger's width inside a bin, so fingers of different widths do
  not copy exactly.
- Fix: every pfet of the cell is a count of one 17.875/3.5 um finger (P0, P1 and PF 8, PS 20, M3
  and M4 8, XVC 1). The spread is now 0.0005 to 0.0011 % with the same bench, and I0 moved by
  -0.4 %. XVC is now one eighth of M3 rather than one seventh, so the replica runs at Iref/8 and
  the unit drains sit 14 mV under V(NB) at tt (1.9 mV before), read from a transient operating
  point of the schematic in a scratch deck.

### Layout: p-diffusion 18 um from an n-tap
- Failed: Magic's LU.3 (p-diffusion within 15 um of an n-tap) marked the copies' row 45 times in
  the first drawing (`signoff run signoff/bias.toml --only drc,lvs`).
- Cause: the copies were fingers of 35.75 um in one row, with tap strips above and below it, so
  the middle of each finger was 18 um from both.
- Fix: fingers of 17.875 um, the copies in two rows with a tap strip between them, and the loop
  mirror beside the lower row. The two rows have the same order of fingers, so their stripes are
  joined across the middle strip.

### Layout: each row's gates apart from NB
- Failed: LVS counted 124 nfets in the layout against 22 in the schematic (parallel ones as one),
  with each array row's gates on a net of their own (same command).
- Cause: a row's NB bus spanned only that row's NB stripes, and rows without an M1 unit had no
  NB bus at all, so the via under the row's gate drop landed on nothing.
- Fix: each row's buses span the gate drops as well as the stripes.

### Layout: channel drops 80 nm short of their stripes
- Failed: KLayout and Magic found metal-1 spacing and area errors at every small device of the
  bottom rows and of the cascode row (115 and 539 markers), and LVS found the drivers' drains
  apart from their nets (same command).
- Cause: a drop into a wiring channel started at the edge of the diffusion, while the stripe over
  the contacts ends 80 nm inside it.
- Fix: drops start at the end of the stripe.

### Start-up with 2 nF missed at ss_cold once the bias was extracted
- Failed: with the bias's layout key, `startup_2n` read 5.85 % at ss_cold against 5 %, and
  `startup` and `startup_1n` rose from 0.0045 % and 0.065 % to 0.15 % and 0.57 % (`signoff run
  signoff/unaband.toml --only spec,faults -j 2` at commit fc4dd36). The bias outputs were still
  zero 20 us after the start of the ramp and then overshot by 13 %; the schematic bias read
  0.73 % on the same bench (`signoff sim ... startup --corner ss_cold --at c0=2n` with the key
  taken out in a scratch copy).
- Cause: VC carries no current while the supply ramps, and the detector's pull-up reads it. Its
  wires ran beside VDD, PB and PI, which the ramp pulls up (31, 22 and 11 fF in the extraction),
  so VC stayed at 0.64 V instead of 0.53 V, the pull-up charged ST about four times slower and
  the kick came 16 us late. Moving those couplings to VSS in a scratch copy of the extracted
  netlist gave back a start-up as fast as the schematic's.
- Fix: VC's tracks keep a free track between them and VDD, PB and PI in both wiring channels, its
  riser has a VSS riser beside it, and the cascodes' gate bar reaches its track at the end next
  to the riser. VC now couples 26, 7 and 2 fF to VDD, PB and PI, and `startup_2n` reads 0.97 %
  at ss_cold (`signoff sim signoff/unaband.toml startup --corner ss_cold --at c0=2n -j 2`).

## Model (model/unaband.va, model/fit.py)

### The model's f0 was 5 % off at ss_cold
- Failed: the first fit put the model's f0 5.02 % off the transistors' at ss_cold, worst code
  (`signoff sim signoff/unaband.toml model --corner ss_cold`), against 5 % for the row `model_f0`.
- Cause: the fit took the X sink's current as its design ratio of I0, which the sink's mirror
  does not hold at ss_cold. The follower's current, and so RX, came out wrong.
- Fix: `tb_cccii` prints the X sink's DC current over I0 at each code (`xsink_code<N>`), and the fit
  takes the ratio from there. The worst code is now 2.73 % off at ss_cold, 2.12 % at tt and 2.05 %
  at ff_hot (`signoff run signoff/unaband.toml` of 2026-12-24).

### The fourth-order model's bandwidth fell with the code
- Failed: with the second order's k, a straight line in the core's bias current, the model
  `unaband4` gave a bandwidth over fc of 0.583 at TUNE=0 falling to 0.542 at TUNE=7 at tt, where
  the transistors hold 0.550 to 0.555 (`signoff sim signoff/unaband4.toml model4 --corner
  tt,ss_cold,ff_hot --schematic`, both run folders measured with `unaband.measure ac4`). The gain
  at fc went from 0.397 to 0.444 against a flat 0.41.
- Cause: the cores run at 1.3 and 0.8 I0, so their followers sit at 0.2 to 1.3 uA, beyond the
  0.25 to 1 uA over which `tb_cccii` measures k. k rises with the current less and less, and the
  straight line put core 1's f0 too low and core 2's too high at TUNE=7, the reverse at TUNE=0.
  The two f0 came out 1.52 apart at TUNE=0 and 1.475 at TUNE=7, where the transistors' sections
  hold 1.49 to 1.50 (a scratch deck with ammeters at the link).
- Fix: `unaband4` takes k as a logarithm of each core's bias current, fitted on the same bench
  (within 0.12 % of it at tt and ss_cold, the straight line within 0.6 and 0.8 %). The bandwidth
  is now flat over the codes, 0.566 to 0.568 at tt against 0.550 to 0.555, and fc is 2.70 / 2.66 /
  3.30 % off at worst (was 2.55 / 2.89 / 2.68 %). `unaband` keeps its straight line, so its
  fit and behaviour are unchanged.

## Benches for the TUNE logic

### The retuning bench ran for 14 minutes a corner
- Failed: with the platform's 20 MHz clock running over the whole 1.1 ms transient, `retune` took
  14 minutes at tt in plain ngspice, too long for CI's three corners.
- Cause: each clock edge is a breakpoint of the transient, 44,000 of them, and the whole filter is
  solved at each.
- Fix: the clock runs in bursts of 40 cycles around the reset release and each load, as a gated
  platform clock would, with the free clock's phase. The run takes 12 s at tt and prints the same
  figures as the free clock's (settle_pct 0, code_err_pct 0.13265).

### `make signoff` alone ended SIGNOFF FAIL on a tree without the TUNE register's build
- Failed: `make signoff` run by itself after a fresh `make layout` (commit cca503e, 25 December
  2026) ended SIGNOFF FAIL for `signoff/unaband.toml`, every other configuration PASS: the
  retuning bench found no `build/rtl/unaband_tune.vvp`.
- Cause: only `make test` built the register for Icarus (`make rtl`) before the sign-off; the
  `signoff` target did not ask for it, nor for the drawings that every configuration reads.
- Fix: the `signoff` target depends on `layout` and `rtl`, so it runs by itself on a fresh clone.

## Fourth-order filter (unaband4, the link)

Runs here are `signoff sim` on the schematics of the blocks, with scratch decks that wired the top
level by hand with ammeters between the blocks (not committed; the committed benches are
`ac4`, `thd4`, `startup4`, `idd4`, `noise4` and `tb_link`). Figures are tt / ss_cold / ff_hot.

### Section 1 ran 6 % fast, and the stagger came out narrow
- Failed: with the plan's IBA = 0.8 I0 and IBB = 1.2 I0 (8 and 12 tenths of I0), the bandwidth
  over fc was 0.45 to 0.46 at every code, against 0.566 for ideal sections.
- Cause: the input stage's copy sinks 0.5 I0 from section 1's IN whatever section 1's bias is, so
  at 0.8 I0 it is 0.625 of that section's X sink, not half. Conveyor 1 then carries 0.94 I0 where
  0.84 I0 was meant, and section 1's f0 sits 6 % high (f0 goes as the root of Id1 Id2). The
  sections' f0 ratio was 1.42, not 1.5.
- Fix: the counts follow the sections' real currents. Section 1's f0 goes as
  sqrt((0.546 IBA/I0 + 0.5) x 0.954 IBA/I0), section 2's as IBB/I0, and the link's DC share was
  counted again from section 1's standing current. IBA = 7 and IBB = 12 tenths gave a bandwidth
  of 0.55 to 0.57 (before the next note changed the order).

### THD 2.9 % at ss_cold with the section tuned above fc last
- Failed: in the plan's order (the low section first, the high one behind the link), THD at
  TUNE=0 was 1.97 / 2.90 / 1.38 % at a gain of 0.44 at fc.
- Cause: at ss_cold section 1's output carried 1.03 % HD2; the rest came from section 2. The
  high section is driven at fc, below its f0, and its own second harmonic at 2 fc = 1.63 f0 lies
  on its skirt, so it leaves that section nearly as large as it is made. The plan's rule that
  section 2's modulation stays at or below section 1's held (0.43 against 0.50 in units of the
  input over the bias current) and did not keep the THD section 1's. An inverting link, which
  flips the sign of section 2's HD2 against section 1's, gave 3.04 %: the two parts were not in
  phase to begin with.
- Fix: the order was swapped. Section 1 is the high section (IBA = 1.3 I0) and section 2 the low
  one (IBB = 0.8 I0), so the last section's own HD2 lands at 2.45 f0, far up its skirt, and
  section 1's is filtered by section 2 on its way out. THD became 1.25 / 1.66 / 1.01 % at a gain
  of 0.45, and is 1.32 / 1.90 / 0.95 % at the link's final gain (0.41). Section 2's modulation is
  now above section 1's; the design review records why the rule was given up.

### A plain copy in the link can't carry both the DC and the gain
- Failed (by hand analysis, before any link was simulated): section 1's OUT carries 2.8 times its
  bias (2.83 x 1.3 I0 = 3.7 I0, `g1` in the scratch deck), while section 2's IN needs a sink of
  0.4 I0. A copy with that DC passes the signal at 0.11, and the gain at fc would be near 0.04. In
  weak inversion any memoryless current map has (dI/I)out = k (dI/I)in, so a signal gain of 1.3
  with a DC ratio of 0.11 multiplies section 1's standing-current error by 12 (its sigma is 5 %,
  so 60 % of the copy's DC).
- Fix: a split with memory. A slow sink takes 34 of 37 parts of IN's current below about fc/10 and
  none of the signal above it; the diode keeps 3 parts, the copy sinks 4. The copy's DC is a count
  of IN's own current, with section 1's 5 % error and no more.

### The link's slow gate took the signal from IN's level
- Failed: in the first split, the slow gate's resistor (an nfet in weak inversion) had its gate on
  section 1's OUT, a level shift above IN. The link's gain was 1.21 where 1.5 was counted, and it
  added HD2.
- Cause: the resistor's gate capacitance carried 1.4 % of OUT's signal onto the slow gate, and the
  slow sink, 13 times the diode, turned it into a fifth of the signal.
- Fix: the resistor's gate comes from the link's own reference, a diode stack on the bias's IB1
  (unused in unaband4), which is quiet. The gain is 1.19 / 1.18 / 1.17 against 4/3 counted
  (`signoff sim signoff/link.toml tb_link --schematic`): the slow gate's capacitor ends on that
  diode stack, a few hundred kOhm, so G still keeps about 1 % of IN's signal. That loss is the
  same at every code and corner, and was left in the count. Eight resistors in series with a
  smaller capacitor would cut it to a third, but then the start-up read 61 / 195 % (the chain
  discharges the gate eight times slower).

### The link's gate node lagged by 40 degrees at 500 kHz
- Failed: with the core's 2/16 um sink unit for the diode and the copy, the link alone lagged
  41 degrees at 500 kHz at TUNE=3, tt: its gate node's pole was near 2 fc.
- Cause: 160 um2 of gate at about 0.15 uA (the diode's share of IN's current).
- Fix: 1/8 um units, a quarter of the area, which put the pole near 2 MHz.

### The link's slow sink took 500 us to start
- Failed: with the slow gate's capacitor to VSS, the link's copy was still 2.3 times its final
  value at 100 us after the supply ramp (`startup4` at tt: settle_pct 733).
- Cause: the capacitor had to charge to the sink's gate level, 0.6 V, through the resistors alone.
  Near the end, where the sink just starts to conduct, the loop is linear and slow.
- Fix: the capacitor sits between the slow gate and IB, which the bias lifts to 1.2 V within
  microseconds: the gate starts above its level, and the resistors, whose gate drive relative to
  IN is then a volt, bring it down quickly. settle_pct is 0.077 / 0.64 / 0.002 %. A capacitor on
  NB (0.6 V) gave a lift too small to help (467 %), and four resistors in series with the
  capacitor on IB left 4.6 % at ss_cold; three give a corner near fc/10 at TUNE=0 and 0.64 %.

### The stagger's spread with mismatch is wider than its rows
- Failed: with 30 samples, the bandwidth over fc, the gain at fc and the attenuation leave their
  rows at the worst samples, most at ss_cold. In `signoff run signoff/unaband4.toml` (every leaf
  drawn and extracted, the link included) the bandwidth spans 0.395 to 0.657 (98 of 720 values
  outside 0.47 to 0.66), the gain at fc 0.319 to 0.611 (17 of 720 below 0.35) and the
  attenuation 14.36 to 19.25 dB (5 of 90 below 15 dB). Without mismatch every code meets all
  three at every corner (bandwidth 0.545 to 0.556).
- Cause: the spread of the sections' f0 ratio. On the schematics its sigma is 3.6 % at tt and 4.6
  to 4.9 % at ss_cold, where the plan counted 2.5 %; the rows' window holds the worst of 30
  samples only below about 2.9 %. Each core's own loop mirrors, sinks and copies give most of it,
  and the input stage's copy (into section 1 only) and the link's copy (into section 2 only) add
  errors that the two sections don't share.
- Attempt 1: the plan's order, the low section first, on the first link. Bandwidth 0.41 to 0.67
  at ss_cold with 30 samples (three codes run), and THD 2.9 % (the note above).
- Attempt 2: the order swapped, the link as built. Bandwidth 0.42 to 0.71 with 30 samples at
  every corner on the schematics, 0.395 to 0.657 on the extracted leaves.
- Attempt 3: an inverting link (a scratch cell, not committed) meant to make the two sections'
  common current error move their f0 together. The stagger's spread was no smaller (0.0659
  against 0.0649 as built, in the same scratch measure) and the bandwidth spanned 0.41 to 0.73.
  Raising the link's gain to centre the gain at fc raises THD with it (about 2 % at a gain of
  0.43 at ss_cold), so the gain window can't be centred either.
- Fix: none within these blocks. The three rows stand on the pending list with their figures. A
  core whose f0 spread is about half of today's, or a trim of the stagger, would be needed.
  Each attempt also has a short record of its own, which the sign-off's out-of-reach rows name
  ("Stagger spread, attempt 1: the plan's order" and the two after it).

### Supply at TUNE=7 is 45.8 uA at ff_hot
- Failed: `idd4` reads 34.1 / 24.3 / 45.8 uA at tt / ss_cold / ff_hot, each corner at its own
  supply and temperature (`signoff run signoff/unaband4.toml`), against 40 uA.
- Cause: the supply is about 34 I0. Each core draws about 11.4 I0 for each I0 of its own bias
  current, the bias with its outputs 8.2 I0 and the input stage 2.4 I0 (a scratch deck with one
  supply a block, ff at 1.98 V and 85 C with the typical resistor, where I0 is 1.13 uA). I0 at
  TUNE=7 is highest at ff_hot, where R is low and T high: 45.8 uA is 34 times 1.33 uA. The
  cores' share is fixed by the drawn core: section 1's output of 2.8 IBA is mostly sunk again by
  the link. Lower section currents lower the supply but
  raise each section's modulation, and so THD, and lower the gain at fc.
- Attempts, schematics, without mismatch (`signoff sim signoff/unaband4.toml idd4 ac4 thd4
  --schematic --samples 0`, a scratch copy with the bias's counts changed):
  1. IBA and IBB of 12 and 7 tenths: 42.6 uA at ff_hot; THD 1.87 % at ss_cold; the gain at fc
     0.343 at ss_cold, below 0.35.
  2. 11 and 7 tenths: 41.0 uA; THD 2.05 % at ss_cold, over 2 %.
  3. 12 and 7 tenths with the link's reference on half of I0 (IB1 of 5 tenths): 42.0 uA; the
     gain at fc 0.347 at ss_cold.
- Fix: none that keeps THD and the gain at fc. The counts stay 13 and 8, and the row stands on
  the pending list with 45.8 uA.
  Each attempt also has a short record of its own, which the sign-off's out-of-reach row names
  ("Supply at TUNE=7, attempt 1: IBA and IBB of 12 and 7 tenths" and the two after it).

### The out-of-reach rows named no records
- Failed: `signoff run signoff/unaband4.toml`, on a commit of this work that did not land (the
  machine was shut down before it was handed in, and its history was lost), ended SIGNOFF FAIL,
  not OPEN. The spec check stopped on `fc_tune3`, `bandwidth`, `attenuation` and `gain_fc` with
  "there is no file".
- Cause: each `out_of_reach` list held the attempts as sentences, where the sign-off wants the
  paths of three different records. The supply's three attempts also stood on `fc_tune3`, which
  is met, and not on `idd4`, which misses. The configuration had been checked with `signoff
  validate` alone, which reads keys and types and runs nothing.
- Fix: one short record for each attempt in `doc/attempts/`, named by the rows that they cover,
  the supply's on `idd4`. The same run ended SIGNOFF OPEN with its four missed rows on the
  pending list, and does on the work as it landed (run S4 in the design review).
