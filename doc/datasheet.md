<!-- Written by unaband/datasheet.py (make datasheet) from the recorded sign-off figures and the
model's error budget; do not edit. -->

# UNABAND datasheet

UNABAND is a tunable current-mode bandpass filter for the receive channel of an ultrasonic level
and flow sensor, on SKY130. Its centre frequency f0 is set from 111 to 417 kHz at
the typical corner by a 3-bit TUNE code, and its Q of about 2.5 by the capacitor ratio C2/C1 = 25. It runs from 1.62 to 1.98 V
and -40 to 85 C on under 25 uA, with no trim. An isolating input stage takes the current of an
ultrasonic transducer at PIN, and OUT sources the filtered current into the next stage's diode.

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

| pin | direction | description |
|---|---|---|
| VDD | supply | 1.62 to 1.98 V |
| VSS | supply | ground |
| VMID | input | mid-rail reference, VDD/2, from the platform |
| PIN | input | transducer current; held at about 0.45 to 0.64 V with no DC drawn |
| OUT | output | standing current of about 3.2·I0 plus the signal, into an nfet diode (W/L = 10/4) |
| TUNE0, TUNE1, TUNE2 | input | TUNE code, logic levels (0 or VDD), from the TUNE register |

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| Supply VDD | 1.62 | 1.8 | 1.98 | V |
| Temperature | -40 | 27 | 85 | C |
| Transducer clamped capacitance C0 | | 47 | 1000 | pF |
| Input signal at f0 | | 20 | | nA peak |

The nominal transducer is a micromachined one with C0 = 47 pF. A bulk piezo with C0 = 1 nF keeps
f0 in its window, is stable and starts, but the input stage's voltage noise across C0 raises the
output noise several times (see the README's Results section for the noise at 2 pF, 47 pF and
1 nF).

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
| 0 | 1.000 | 85.4 | 111.1 | 145.1 | 112.2 |
| 1 | 1.429 | 119.8 | 156.2 | 203.8 | 158.9 |
| 2 | 1.857 | 153.6 | 200.5 | 261.8 | 204.7 |
| 3 | 2.286 | 186.9 | 244.5 | 319.2 | 249.7 |
| 4 | 2.714 | 219.8 | 288.0 | 376.3 | 293.8 |
| 5 | 3.143 | 252.4 | 331.3 | 433.0 | 337.2 |
| 6 | 3.571 | 284.7 | 374.3 | 489.4 | 379.9 |
| 7 | 4.000 | 316.7 | 417.2 | 545.6 | 421.8 |

Figures from signoff run signoff/unaband.toml of 2026-12-24 at commit b55061b, verdict PASS.

## Electrical characteristics

Figures come from signoff run signoff/unaband.toml of 2026-12-24 at commit b55061b, verdict PASS. Typical is the tt corner (1.8 V, 27 C, nominal R and C). Min and
max span tt, ss_cold (ss, 1.62 V, -40 C, high R and C) and ff_hot (ff, 1.98 V, 85 C, low R and C),
and every mismatch sample where the conditions name samples. Source E is the whole filter's
transistors with the core extracted from its layout and the input stage and bias as schematics,
S is a schematic block bench, and M is the Verilog-A model fitted at the corner.

| parameter | conditions | min | typ | max | unit | limit | source | result |
|---|---|---|---|---|---|---|---|---|
| Centre frequency f0 | TUNE=3 | 186.9 | 244.5 | 319.2 | kHz | 140 to 360 (row `f0_tune3`) | E | met |
| Centre frequency f0, with mismatch | TUNE=3, 30 samples | 167.3 | 244.3 | 329.8 | kHz | 140 to 360 (row `f0_tune3_mismatch`) | E | met |
| Centre frequency f0, bulk piezo | TUNE=3, C0 = 1 nF, tt | 238.9 | 238.9 | 238.9 | kHz | 140 to 360 (row `f0_tune3_transducer`) | E | met |
| Tuning span f0(7)/f0(0) |  | 3.71 | 3.75 | 3.76 |  | at least 3.3 (row `tune_ratio`) | E | met |
| Quality factor Q | every code, 30 samples | 2.1 | 2.51 | 2.79 |  | 1.8 to 3.2 (row `q`) | E | met |
| Quality factor Q, cold | every code, 100 samples, ss_cold | 2.1 |  | 2.54 |  | 1.8 to 3.2 (row `q_cold_100`) | E | met |
| Mid-band current gain H0 | every code, 30 samples | 0.432 | 0.515 | 0.564 |  | 0.4 to 0.6 (row `h0`) | E | met |
| THD | 20 nA peak at f0, TUNE=0 | 0.944 | 1.26 | 1.76 | % | at most 2 (row `thd`) | E | met |
| Supply current | 1.8 V, 27 C, TUNE=7 | 16.6 | 18.7 | 21.8 | uA | at most 25 (row `idd`) | E | met |
| Output noise, f0/2 to 2 f0 | TUNE=3, C0 = 47 pF | 3.82 | 5.59 | 7.83 | nA | at most 2 (stretch `noise`) | E | missed |
| Bias error 100 us after power-up | 10 us supply ramp | 1.3e-05 | 2.1e-04 | 4.5e-03 | % | at most 5 (row `startup`) | E | met |
| Bias error 100 us after power-up | C0 = 1 nF | 1.6e-05 | 5.5e-04 | 6.5e-02 | % | at most 5 (row `startup_1n`) | E | met |
| Bias error 100 us after power-up | C0 = 2 nF | 3.9e-05 | 2.0e-03 | 0.74 | % | at most 5 (row `startup_2n`) | E | met |
| Bias error 100 us after a TUNE load | loads 0, 7, 3 from the RTL | 0 | 0 | 5.5e-05 | % | at most 5 (row `retune`) | E | met |
| Input stage step overshoot | C0 = 47 pF, every code | 0 | 2.4 | 4.5 | % | at most 20 (row `input_step`) | S | met |
| Input stage step overshoot | C0 = 1 nF | 0 | 0 | 0 | % | at most 20 (row `input_step`) | S | met |
| Input stage transfer flatness | f0/2 to 2 f0, every code | 1.5 | 2.9 | 4.6 | % | at most 5 (row `input_flat`) | S | met |
| Input stage DC copy over I0 | TUNE=0, 30 samples | 0.462 | 0.487 | 0.503 |  | 0.45 to 0.55 (row `input_copy`) | S | met |
| Bias alone, error 100 us after power-up |  | 8.7e-08 | 3.5e-06 | 1.7e-04 | % | at most 5 (row `bias_startup`) | S | met |
| Model f0 against the transistors | worst code | 2.05 | 2.12 | 2.73 | % | at most 5 (row `model_f0`) | M | met |
| f0 drift, -40 to 85 C | worst code, tt | 6.34 | 6.34 | 6.34 | % | at most 10 (stretch `f0_drift`) | M | met |

The output noise is a stretch row and is missed. It rises by 1/r behind the input stage, as the
plan estimated, and is printed by every sign-off run without gating it.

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
85 C, and mismatch is three times the largest sigma over mean of f0 at TUNE=3 in the sign-off's
mismatch row (3.11 % at ss_cold).

| source | f0 (%) | Q (%) | H0 (%) |
|---|---|---|---|
| resistor, high R | -12.3 to -11.6 | +0.00 | +0.00 |
| resistor, low R | +16.2 to +17.5 | +0.00 | +0.00 |
| capacitor, high C | -11.0 | +0.00 | +0.00 |
| capacitor, low C | +13.3 | +0.00 | +0.00 |
| bias n_s/n_b, slow devices | +1.4 to +1.5 | +0.00 | +0.00 |
| bias n_s/n_b, fast devices | -1.5 to -1.4 | +0.00 | +0.00 |
| follower k, slow devices | -0.03 to +0.01 | +0.00 | +0.00 |
| follower k, fast devices | -0.01 to +0.03 | +0.00 | +0.00 |
| beta, gzx, c' and sinks, slow devices | -0.2 | -0.06 | +0.06 |
| beta, gzx, c' and sinks, fast devices | +0.2 | +0.05 | -0.06 |
| temperature, -40 to 85 C | -4.9 to +6.3 | +0.00 | +0.00 |
| mismatch, 3 sigma at TUNE=3 | -9.3 to +9.3 | in the rows q and h0 | in the rows q and h0 |

| corner | f0 at TUNE=0 (kHz) | f0 at TUNE=7 (kHz) | Q | H0 | f0 drift (%) |
|---|---|---|---|---|---|
| tt | 110.8 to 121.5 | 413 to 461.8 | 2.573 to 2.573 | 0.5005 to 0.505 | 6.337 |
| ss_cold | 80.83 to 88.34 | 297.9 to 333.1 | 2.545 to 2.545 | 0.4935 to 0.498 | 6.342 |
| ff_hot | 151.9 to 167.2 | 565.1 to 634.6 | 2.59 to 2.59 | 0.5028 to 0.5096 | 6.594 |

Figures from model/budget.py (make budget) on 2026-12-24 at commit b55061b, the Verilog-A model fitted on the schematics.

The resistor and capacitor corners dominate. At ss_cold both are high, and their shifts add to
-23 %, close to where the transistors put f0 at TUNE=3 (186.9 kHz against
244.5 kHz at tt, -24 %).
The devices' own corners move f0 by under 2 %, and Q and H0 barely move, since they follow
capacitor and mirror ratios. No trim is needed, because the 140 to 360 kHz window holds these
shifts and the mismatch together.

## Curves

![AC response at the 8 codes](plots/ac_codes.png)

Current gain at the 8 codes at tt, transistors with the extracted core (solid) and the model
(dashed), from the model bench of signoff run signoff/unaband.toml of 2026-12-24 at commit b55061b, verdict PASS. Above about 1 MHz the transistors roll off
faster, through poles that the model leaves out.

![f0 over temperature](plots/f0_temperature.png)

f0 over temperature at tt from the Verilog-A model fitted at 27 C, from the budget bench of the
same run. From -40 to 85 C, f0 moves from +6.3 % to -4.9 % of its value at 27 C
in the budget. It falls because I0/VT does: the bias's I0 grows more slowly than VT, which the
fit's temperature coefficient takes from the bias bench at -40 and 85 C.

![Core layout](../layout/unaband_core.png)

The drawn core (`make layout`): both conveyors, the buffer, the output gain and the
common-centroid array of C1 and C2 with its dummy ring.
