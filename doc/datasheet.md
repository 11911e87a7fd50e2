<!-- Written by unaband/datasheet.py (make datasheet) from the recorded sign-off figures and the
model's error budget; do not edit. -->

# UNABAND datasheet

UNABAND is a tunable current-mode bandpass filter for the receive channel of an ultrasonic level
and flow sensor, on SKY130. Its centre frequency f0 is set from 112 to 420 kHz at
the typical corner by a 3-bit TUNE code, and its Q of about 2.5 by the capacitor ratio C2/C1 = 25. It runs from 1.62 to 1.98 V
and -40 to 85 C on under 25 uA, with no trim. An isolating input stage takes the current of an
ultrasonic transducer at PIN, and OUT sources the filtered current into the next stage's diode.
A fourth-order version with a wider, flatter passband, `unaband4`, is described at the end.

## How it works

Two current-controlled conveyors and C1 form a grounded active inductor L = RX1·RX2·C1, which
resonates with C2 at the tank node. Each conveyor's X node is a weak-inversion source follower,
so RX = k·VT/I0 with k close to 1. A weak-inversion beta multiplier sets I0 = VT·ln K/R, and the
TUNE mirror scales it by (7 + 3·TUNE)/7. VT cancels, so

    f0 = 1/(2π·RX·sqrt(C1·C2)) = I0/(2π·k·VT·sqrt(C1·C2)),   Q = ½·sqrt(C2/C1)

and f0 follows only the resistor R and the capacitors. The input stage holds PIN at a low
impedance and feeds a third of the input current into the tank, which cuts the core's
distortion by three. An output gain of 3, outside the inductor loop, restores H0 = 1/2.

```
 PIN ─▶ unaband_input ─▶ IN ──┬── C2 ── VSS
        (r = 1/3)             ├── conveyor 1 (X1, Y1 ◀ NC) ─── C1
                              └── conveyor 2 (X2, Y2 ◀ VMID) ─▶ buffer ─▶ NC
                                                              └─▶ output gain 3 ─▶ OUT
 TUNE0..2 ─▶ unaband_bias (beta multiplier, start-up, TUNE mirror) ─▶ IB1, IBF, IBS
```

## Pins

The macro `unaband` is 264.0 um wide and 500.8 um high (0.132 mm²). Its pins lie on its edges, on metal 3 (VDD and VSS are
metal-4 rails the full height of the macro).

| pin | side | direction | description |
|---|---|---|---|
| VDD | left, rail | supply | 1.62 to 1.98 V |
| VSS | right, rail | supply | ground |
| VMID | left | input | mid-rail reference, VDD/2, from the platform. VMID must be held at a low impedance over the band, by a buffer or by a divider decoupled to VSS. Every figure here is with an ideal VDD/2 source. A divider with no capacitor lifts Q and H0 out of their rows at the top codes. |
| PIN | left | input | transducer current; held at about 0.45 to 0.64 V with no DC drawn |
| OUT | right | output | standing current of about 3·I0 plus the signal, into an nfet diode (W/L = 10/4) |
| TUNE0, TUNE1, TUNE2 | bottom | input | TUNE code, logic levels (0 or VDD), from the TUNE register |

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| Supply VDD | 1.62 | 1.8 | 1.98 | V |
| Temperature | -40 | 27 | 85 | C |
| Transducer clamped capacitance C0 (at 1 nF, see below) | | 47 | 1000 | pF |
| Input signal at f0 | | 20 | | nA peak |

The nominal transducer is a micromachined one with C0 = 47 pF. A bulk piezo with C0 = 1 nF keeps
f0 in its window, is stable and starts, but C0 takes much of its current, so H0 falls well below
its row's 0.4, and the output noise rises (the project's noise notes give it at 2 pF, 47 pF and
1 nF, with their run).

## TUNE register

The platform writes TUNE through `unaband_tune` (`rtl/unaband_tune.sv`), a 3-bit register in its
own clock domain. A code on `code` is loaded when `load` is high at a rising edge of `clk`, and
all three outputs change on that one edge, so no intermediate code reaches the bias. Reset is
asynchronous and active low.

| port | direction | width | description |
|---|---|---|---|
| clk | input | 1 | platform clock, 20 MHz in the timing constraints |
| rst_n | input | 1 | asynchronous reset, active low; sets TUNE = 3 |
| load | input | 1 | loads `code` at the next rising edge of `clk` |
| code | input | 3 | new TUNE code |
| tune | output | 3 | to the TUNE0..TUNE2 pins |

Centre frequency at each code, from the sign-off's model bench (transistors with the extracted
core, and the Verilog-A model fitted at the same corner):

| TUNE | I0 over I0(0) | f0 ss_cold (kHz) | f0 tt (kHz) | f0 ff_hot (kHz) | model f0 tt (kHz) |
|---|---|---|---|---|---|
| 0 | 1.000 | 86.1 | 112.1 | 146.4 | 112.3 |
| 1 | 1.429 | 120.7 | 157.5 | 205.7 | 159.0 |
| 2 | 1.857 | 154.8 | 202.2 | 264.1 | 204.8 |
| 3 | 2.286 | 188.3 | 246.4 | 322.0 | 249.8 |
| 4 | 2.714 | 221.4 | 290.4 | 379.5 | 294.1 |
| 5 | 3.143 | 254.2 | 333.9 | 436.7 | 337.5 |
| 6 | 3.571 | 286.8 | 377.3 | 493.6 | 380.2 |
| 7 | 4.000 | 319.0 | 420.4 | 550.2 | 422.2 |

Figures from signoff run signoff/unaband.toml and signoff/macro.toml of 2026-12-25 at commit 88319b2, verdicts PASS and PASS.

## Electrical characteristics

Figures come from signoff run signoff/unaband.toml and signoff/macro.toml of 2026-12-25 at commit 88319b2, verdicts PASS and PASS.
Every row holds at C0 = 47 pF unless its conditions name another C0. Typical is the tt corner
(1.8 V, 27 C, nominal R and C). Min and max span tt, ss_cold (ss, 1.62 V, -40 C, high R and C)
and ff_hot (ff, 1.98 V, 85 C, low R and C), and every mismatch sample where the conditions name
samples. Source E is the transistors with every block extracted from its layout (the whole macro,
extracted flat, for its own row), S is a schematic, and M is the Verilog-A model fitted at the
corner.

| parameter | conditions | min | typ | max | unit | limit | source | result |
|---|---|---|---|---|---|---|---|---|
| Centre frequency f0 | TUNE=3 | 188.3 | 246.4 | 322 | kHz | 140 to 360 (row `f0_tune3`) | E | met |
| Centre frequency f0, with mismatch | TUNE=3, 30 samples | 174.7 | 247 | 337.9 | kHz | 140 to 360 (row `f0_tune3_mismatch`) | E | met |
| Centre frequency f0, whole macro | TUNE=3, macro extracted flat | 188.2 | 246.4 | 321.9 | kHz | 140 to 360 (row `macro_f0_tune3`) | E | met |
| Centre frequency f0, bulk piezo | TUNE=3, C0 = 1 nF, tt | 238.7 | 238.7 | 238.7 | kHz | 140 to 360 (row `f0_tune3_transducer`) | E | met |
| Tuning span f0(7)/f0(0) |  | 3.71 | 3.75 | 3.76 |  | at least 3.3 (row `tune_ratio`) | E | met |
| Quality factor Q | every code, 30 samples | 2.21 | 2.53 | 2.92 |  | 1.8 to 3.2 (row `q`) | E | met |
| Quality factor Q, cold | every code, 100 samples, ss_cold | 2.1 |  | 2.68 |  | 1.8 to 3.2 (row `q_cold_100`) | E | met |
| Mid-band current gain H0 | every code, 30 samples | 0.436 | 0.491 | 0.565 |  | 0.4 to 0.6 (row `h0`) | E | met |
| THD | 20 nA peak at f0, TUNE=0 | 0.99 | 1.33 | 1.86 | % | at most 2 (row `thd`) | E | met |
| Supply current | 1.8 V, 27 C, TUNE=7 | 17.5 | 19.7 | 22.9 | uA | at most 25 (row `idd`) | E | met |
| Output noise, f0/2 to 2 f0 | TUNE=3, C0 = 47 pF | 3.2 | 4.68 | 6.52 | nA | at most 2 (stretch `noise`) | E | missed, open |
| Bias error 100 us after power-up | 10 us supply ramp | 2.8e-03 | 2.8e-03 | 6.5e-02 | % | at most 5 (row `startup`) | E | met |
| Bias error 100 us after power-up | C0 = 1 nF | 1.8e-02 | 1.8e-02 | 0.16 | % | at most 5 (row `startup_1n`) | E | met |
| Bias error 100 us after power-up | C0 = 2 nF | 5.8e-02 | 0.19 | 0.64 | % | at most 5 (row `startup_2n`) | E | met |
| Bias error 100 us after a TUNE load | loads 0, 7, 3 from the RTL | 0 | 0 | 1.1e-04 | % | at most 5 (row `retune`) | E | met |
| Input stage step overshoot | C0 = 47 pF, every code | 2.6 | 6.9 | 9.8 | % | at most 20 (row `input_step`) | E | met |
| Input stage step overshoot | C0 = 1 nF | 0.53 | 0.77 | 1.2 | % | at most 20 (row `input_step`) | E | met |
| Input stage transfer flatness | f0/2 to 2 f0, every code | 1.8 | 2.5 | 4.4 | % | at most 5 (row `input_flat`) | E | met |
| Input stage DC copy over I0 | TUNE=0, 30 samples | 0.468 | 0.502 | 0.521 |  | 0.45 to 0.55 (row `input_copy`) | E | met |
| Bias alone, error 100 us after power-up |  | 2.7e-06 | 4.7e-06 | 1.2e-04 | % | at most 5 (row `bias_startup`) | E | met |
| Model f0 against the transistors | worst code | 1.38 | 1.38 | 1.67 | % | at most 5 (row `model_f0`) | M | met |
| f0 drift, -40 to 85 C | worst code, tt, model fitted at 27 C | 6.29 | 6.29 | 6.29 | % | at most 10 (stretch `f0_drift`) | M | met |

The output noise is a stretch row and is missed. It is printed by every sign-off run without
gating it. The project's noise notes split it by device and explain why the single-ended core
can't reach 2 nA at the distortion that the THD row allows.

The TUNE logic is judged once, with no process corner:

| parameter | conditions | figure | unit | limit | result |
|---|---|---|---|---|---|
| Unknown outputs after reset | reset test in Icarus | 0 |  | at most 0 (row `logic_reset`) | met |
| Failed checks around the model | RTL in d_cosim drives the model | 0 |  | at most 0 (row `logic_bench`) | met |
| Worst setup and hold slack | sky130hd, slow and fast corners, 5 % derate | 0.415 | ns | at least 0 (row `flow_slack`) | met |
| Routing, antenna and DRC violations | routed on sky130hd | 0 |  | at most 0 (row `flow_violations`) | met |

## Error budget of f0, Q and H0

The budget comes from the Verilog-A model, fitted on the schematics at 27 C (make budget). Each
source moves one group of fitted parameters from its typical value to its corner's, and the
table gives the change at the codes' best and worst. Temperature is the typical sweep over -40 to
85 C. The temperature line is the model's, fitted at 27 C with the followers' k held over
temperature. The transistors' f0 does not follow it. Mismatch is three times the largest sigma
over mean of f0 at TUNE=3 in the sign-off's mismatch row (3.76 % at ss_cold).

| source | f0 (%) | Q (%) | H0 (%) |
|---|---|---|---|
| resistor, high R | -12.3 to -11.6 | +0.00 | +0.00 |
| resistor, low R | +16.3 to +17.5 | +0.00 | +0.00 |
| capacitor, high C | -11.0 | +0.00 | +0.00 |
| capacitor, low C | +13.3 | +0.00 | +0.00 |
| bias n_s/n_b, slow devices | +1.4 to +1.5 | +0.00 | +0.00 |
| bias n_s/n_b, fast devices | -1.5 to -1.4 | +0.00 | +0.00 |
| follower k, slow devices | -0.04 to -0.00 | +0.00 | +0.00 |
| follower k, fast devices | +0.00 to +0.04 | +0.00 | +0.00 |
| beta, gzx, c' and sinks, slow devices | -0.2 | -0.03 | -0.05 |
| beta, gzx, c' and sinks, fast devices | +0.2 | +0.03 | +0.05 |
| temperature, -40 to 85 C | -4.9 to +6.3 | +0.00 | +0.00 |
| mismatch, 3 sigma at TUNE=3 | -11.3 to +11.3 | in the rows q and h0 | in the rows q and h0 |

| corner | f0 at TUNE=0 (kHz) | f0 at TUNE=7 (kHz) | Q | H0 | f0 drift (%) |
|---|---|---|---|---|---|
| tt | 110.7 to 121.2 | 412.4 to 460.9 | 2.557 to 2.557 | 0.4746 to 0.4789 | 6.296 |
| ss_cold | 80.42 to 87.85 | 296.5 to 331.4 | 2.525 to 2.525 | 0.4721 to 0.4731 | 6.312 |
| ff_hot | 151.8 to 167 | 564.9 to 633.9 | 2.576 to 2.576 | 0.4744 to 0.4821 | 6.548 |

Figures from model/budget.py (make budget) on 2026-12-25 at commit 88319b2, the Verilog-A model fitted on the schematics.

The resistor and capacitor corners dominate. At ss_cold both are high, and their shifts add to
-23 %, close to where the transistors put f0 at TUNE=3 (188.3 kHz against
246.4 kHz at tt, -24 %).
The devices' own corners move f0 by under 2 %, and Q and H0 barely move, since they follow
capacitor and mirror ratios. No trim is needed, because the 140 to 360 kHz window holds these
shifts and the mismatch together.

## Curves

![AC response at the 8 codes](plots/ac_codes.png)

Current gain at the 8 codes at tt, transistors with the extracted core (solid) and the model
(dashed), from the model bench of signoff run signoff/unaband.toml and signoff/macro.toml of 2026-12-25 at commit 88319b2, verdicts PASS and PASS. Above about 1 MHz the transistors roll off
faster, through poles that the model leaves out.

![f0 over temperature](plots/f0_temperature.png)

f0 over temperature at tt from the Verilog-A model fitted at 27 C, from the budget bench of the
same run. From -40 to 85 C, f0 moves from +6.3 % to -4.9 % of its value at 27 C
in the budget. The model holds the followers' k over temperature, and the transistors' f0 does
not follow this line.

![THD against input amplitude](plots/thd_amplitude.png)

THD of the output current against the input amplitude at f0, TUNE=0, tt, on the extracted
blocks. THD is almost all HD2 and grows in proportion to the amplitude.

![Output noise spectrum](plots/noise_spectrum.png)

Output noise current density at TUNE=3, tt, with C0 = 47 pF, on the extracted blocks. The
shaded band is f0/2 to 2 f0, over which the noise row integrates.

## Dynamic range

The input amplitude at which the THD reaches 1 % and 2 % at TUNE=0, set against the output
noise integrated over f0/2 to 2 f0 at the same code. The dynamic range is the output's rms
fundamental at that amplitude over the noise.

| figure | value | unit |
|---|---|---|
| amplitude at 1 % THD | 15.03 | nA peak |
| dynamic range at 1 % THD | 7.61 | dB |
| amplitude at 2 % THD | 30.09 | nA peak |
| dynamic range at 2 % THD | 13.6 | dB |
| output noise over f0/2 to 2 f0 at TUNE=0 | 2.161 | nA rms |

Figures and the THD curve from 'signoff sim signoff/unaband.toml thd_sweep --corner tt --at tune=0' at commit 88319b2, tt (1.8 V, 27 C), the project's netlists as configured; the noise spectrum from 'signoff sim
signoff/unaband.toml noise --corner tt --at tune=3' of the same `make curves`.

## Layout

![Macro layout](../layout/unaband.png) ![Core layout](../layout/unaband_core.png)

The macro (left, `make layout`) places the input stage and the bias in a strip under the core,
with one wiring channel between them and the VDD and VSS rails along the long edges. The core
(right) holds both conveyors, the buffer, the output gain and the common-centroid array of C1 and
C2 with its dummy ring.

## Fourth-order version

The macro `unaband4` is for a transducer whose band is wider than one section's. It cascades two
sections of the drawn core between the same input stage and bias, and has the same pins as
`unaband`. Section 1 is tuned to fc·α and section 2 to fc/α, with α = 1.225, the square root of 1.5
and close to the 1.220 that makes the passband maximally flat at a Q of 2.5. Core 1 runs on IBA, 13
tenths of I0, and core 2 on IBB, 8 tenths. Both are unit counts of the bias's TUNE mirror, so the
TUNE code moves both sections together and the stagger stays a ratio of units. The counts lie
further apart than α² because the input stage's copy sinks a fixed 0.5·I0 from core 1's input, and
so section 1's f0 grows more slowly with its bias than section 2's. We put the high section first.
The last section's own second harmonic then lies far up its skirt, and section 1's is filtered by
section 2 on its way out.

Core 1's OUT sources its standing current, about 2.8 times IBA, with the signal, while core 2's
IN needs a sink of half its conveyor 2's X sink (0.4·I0), as the input stage gives core 1. The
link cell `unaband_link` turns the one into the other. It takes OUT1 into an nfet diode and
sinks from IN2 a copy of the diode's current. Below about fc/10 a slow sink beside the diode
takes 34 of every 37 parts of OUT1's current, so the copy's DC is a count of core 1's own
current. Above that the whole signal goes through the diode, and the link passes it with a gain
of about 1.18.

```
 PIN ─▶ unaband_input ─▶ IN1 ─ core 1 (IBA, f0 = fc·α) ─▶ OUT1 ─▶ unaband_link ─▶ IN2
                             ─ core 2 (IBB, f0 = fc/α) ─▶ OUT
 TUNE0..2 ─▶ unaband_bias ─▶ IBF, IBS (input stage), IBA, IBB (cores), IB1 (link)
```

### Pins

The macro `unaband4` is 473.0 um wide and 627.0 um high (0.297 mm²). Its pins lie on its edges, with VDD and VSS as rails the
full height of the macro. The side and the metal of each pin are read from the drawing.

| pin | side | metal | direction | description |
|---|---|---|---|---|
| VDD | left, rail | 4 | supply | 1.62 to 1.98 V |
| VSS | right, rail | 4 | supply | ground |
| VMID | left | 3 | input | mid-rail reference, VDD/2, from the platform. VMID must be held at a low impedance over the band, by a buffer or by a divider decoupled to VSS. Every figure here is with an ideal VDD/2 source. A divider with no capacitor lifts Q and H0 out of their rows at the top codes. |
| PIN | right | 3 | input | transducer current; held at about 0.45 to 0.64 V with no DC drawn |
| OUT | right | 3 | output | standing current of about 2.3·I0 (2.8 times section 2's 0.8·I0) plus the signal, into an nfet diode (W/L = 10/4) |
| TUNE0 | bottom | 3 | input | TUNE code, logic levels (0 or VDD), from the TUNE register |
| TUNE1 | bottom | 3 | input | as TUNE0 |
| TUNE2 | bottom | 3 | input | as TUNE0 |

### Electrical characteristics

Figures come from signoff run signoff/unaband4.toml and signoff/macro4.toml of 2026-12-25 at commit 88319b2, verdicts OPEN and PASS. The centre frequency fc is the geometric mean of the -3 dB
edges. Min, typ, max and the sources are as in the second-order table.

| parameter | conditions | min | typ | max | unit | limit | source | result |
|---|---|---|---|---|---|---|---|---|
| Centre frequency fc | TUNE=3, 30 samples | 174.9 | 239.7 | 322.4 | kHz | 140 to 360 (row `fc_tune3`) | E | met |
| Centre frequency fc, whole macro | TUNE=3, macro extracted flat | 184.1 | 240.4 | 313.1 | kHz | 140 to 360 (row `macro4_fc_tune3`) | E | met |
| Tuning span fc(7)/fc(0) |  | 3.67 | 3.72 | 3.74 |  | at least 3.3 (row `fc_tune_ratio`) | E | met |
| -3 dB bandwidth over fc | every code | 0.545 | 0.555 | 0.556 |  | 0.47 to 0.66 (row `bandwidth_nominal`) | E | met |
| -3 dB bandwidth over fc, with mismatch | every code, 30 samples | 0.395 | 0.554 | 0.657 |  | 0.47 to 0.66 (row `bandwidth`) | E | missed, open |
| -3 dB bandwidth over fc, whole macro | every code, macro extracted flat | 0.539 | 0.548 | 0.549 |  | 0.47 to 0.66 (row `macro4_bandwidth`) | E | met |
| Current gain at fc | every code, 30 samples | 0.319 | 0.432 | 0.611 |  | 0.35 to 0.65 (row `gain_fc`) | E | missed, open |
| Attenuation from the peak at fc/2 and 2 fc | TUNE=3, 30 samples | 14.4 | 16.5 | 19.3 | dB | at least 15 (row `attenuation`) | E | missed, open |
| THD | 20 nA peak at fc, TUNE=0 | 0.957 | 1.32 | 1.91 | % | at most 2 (row `thd4`) | E | met |
| Supply current | TUNE=7 | 24.3 | 34.1 | 45.8 | uA | at most 40 (row `idd4`) | E | missed, open |
| Output noise, fc/2 to 2 fc | TUNE=3, C0 = 47 pF | 4.21 | 6.09 | 8.43 | nA | at most 2 (stretch `noise4`) | E | missed, open |
| Bias and copies' error 100 us after power-up | 10 us supply ramp | 5.2e-02 | 0.36 | 0.63 | % | at most 5 (row `startup4`) | E | met |
| Model fc against the transistors | worst code | 2.62 | 2.62 | 3.15 | % | at most 5 (row `model_fc`) | M | met |

Every row marked "missed, open" stands on the pending list, `signoff/pending`, with its best figure and its reason.

The rows `bandwidth`, `gain_fc` and `attenuation` miss at the worst mismatch samples. The spread of the two sections' f0 ratio with mismatch is wider than these windows hold. It comes from each core's own loop mirrors, sinks and copies, and from the input stage's and the link's copies, which the sections don't share. The design failure notes give three attempts, under "The stagger's spread with mismatch is wider than its rows". Without mismatch the bandwidth meets its row at every code and corner (`bandwidth_nominal`).

The row `idd4` misses at ff_hot, where I0 at TUNE=7 is highest. Each drawn core draws about 11.4·I0 for each I0 of its own bias, and lower section currents raise THD and lower the gain at fc. The design failure notes give three attempts, under "Supply at TUNE=7 is 45.8 uA at ff_hot".

The row `noise4` misses the stretch limit, which every sign-off run prints without gating it. Two single-ended cores in cascade, each with the second-order core's noise, can't reach it.

### Error budget of fc and the bandwidth

The fourth-order model's budget is made as the second-order one, with the link as a source of its
own (make budget), and its temperature line too is the model's. Mismatch is three times the largest sigma over mean of fc at TUNE=3 in the sign-off's row `fc_tune3` (2.56 % at ss_cold).

| source | fc (%) | bandwidth over fc (%) |
|---|---|---|
| resistor, high R | -12.0 to -11.9 | -0.04 to -0.02 |
| resistor, low R | +17.0 | +0.02 to +0.03 |
| capacitor, high C | -11.0 | -0.02 to +0.01 |
| capacitor, low C | +13.2 to +13.3 | -0.01 to -0.01 |
| bias n_s/n_b, slow devices | +1.5 | +0.00 |
| bias n_s/n_b, fast devices | -1.5 | -0.00 |
| follower k, slow devices | -0.04 to -0.01 | +0.03 |
| follower k, fast devices | +0.00 to +0.04 | -0.03 |
| beta, gzx, c' and sinks, slow devices | -0.2 | +0.02 |
| beta, gzx, c' and sinks, fast devices | +0.2 | -0.02 |
| link, slow devices | -0.02 to -0.01 | -0.00 to +0.01 |
| link, fast devices | +0.01 to +0.02 | -0.02 to -0.00 |
| temperature, -40 to 85 C | -4.3 to +5.7 | -0.05 to +0.03 |
| mismatch, 3 sigma at TUNE=3 | -7.7 to +7.7 | in the row bandwidth |

| corner | fc at TUNE=0 (kHz) | fc at TUNE=7 (kHz) | bandwidth over fc | fc drift (%) |
|---|---|---|---|---|
| tt | 109.5 to 121 | 410.9 to 453.8 | 0.5654 to 0.568 | 5.714 |
| ss_cold | 80.09 to 88.63 | 294.6 to 325.6 | 0.5473 to 0.5516 | 5.813 |
| ff_hot | 149.7 to 165.8 | 566.2 to 626.4 | 0.5711 to 0.5732 | 5.801 |

Figures from model/budget.py (make budget) on 2026-12-25 at commit 88319b2, the fourth-order Verilog-A model fitted on the schematics.

### Curve

![Fourth-order response against one section's](plots/ac4_vs_ac.png)

Current gain of `unaband4` (solid) against that of `unaband`, one section (dashed), at TUNE=3 and
tt, every leaf extracted. The fourth-order curve comes from the ac4 bench of signoff run signoff/unaband4.toml and signoff/macro4.toml of 2026-12-25 at commit 88319b2, verdicts OPEN and PASS, the
second-order one from the ac bench of signoff run signoff/unaband.toml and signoff/macro.toml of 2026-12-25 at commit 88319b2, verdicts PASS and PASS. The staggered pair trades gain at fc for a
flatter top that is wider than one section's, and its skirts fall twice as fast, 40 dB a decade
on each side against 20.

### Layout

![Fourth-order macro layout](../layout/unaband4.png)

The two cores share one column about a wiring channel, core 1 above it and core 2 below,
mirrored. Their device rows face each other across the channel and see one gradient, since those
rows set the match of the two sections' f0. Beside the cores the bias sits under the channel, and
the link and the input stage over it, turned so that their pads face the channel too.
