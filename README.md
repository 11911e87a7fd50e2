# UNABAND

UNABAND is a tunable current-mode bandpass filter IP on SKY130 for the receive channel of an
industrial ultrasonic level and flow sensor. Its centre frequency f0 spans about 100 to 400 kHz by
a 3-bit TUNE code, its Q of about 2.5 comes from a capacitor ratio C2/C1 = 25, it runs from 1.62
to 1.98 V and -40 to 85 C on under 25 uA, with no trim. A grounded active inductor of two
current-controlled conveyors (CCCII-) and C1 resonates with C2 at the input node; a weak-inversion
beta multiplier sets I0 = VT ln K / R scaled by TUNE, so f0 follows only R and C.

```
 IN (current input) ──●─────────────┬───────────────────────┐
                      │             │ X1                    │ X2
                     C2 (50 units)  conveyor 1              conveyor 2 (Y2 = VMID)
                      │             │ Y1                    │ Z2 ── ZIN
                     VSS    NC ─────┘              ┌────────┘
                      ●◀──────── c' ──── buffer ◀──┘   (cascoded pfet mirror; sink I3 at NC)
                     C1 (2 units, one on the lead-zero diode)          │ c
                     VSS                                              OUT ──▶ next stage's nfet diode
 bias: beta multiplier + start-up + TUNE<2:0> mirror ──▶ IB1 (conveyor 1), IB2 (conveyor 2), IB3 (buffer)
```

Cells (`cells/`, one hand-written SPICE subcircuit a file): `unaband_cccii`, `unaband_buffer`,
`unaband_core` (two conveyors, buffer, C1, C2, the lead zero), `unaband_bias`, and the top
`unaband` (core + bias; ports VDD VSS VMID IN OUT TUNE0 TUNE1 TUNE2).

## Results
From `signoff run signoff/unaband.toml` of 2026-12-24 on the schematic netlists (the core is not
drawn yet; its schematic carries estimated wire loads), corners tt (1.8 V, 27 C), ss_cold (ss,
1.62 V, -40 C, R and C high) and ff_hot (ff, 1.98 V, 85 C, R and C low). Verdict: SIGNOFF OPEN.

| row | limit | worst | where | status |
|---|---|---|---|---|
| f0 at TUNE=3 (`f0_tune3`) | 140-360 kHz | 315.7 kHz (186.7 at ss_cold, 242.8 at tt) | ff_hot | met on the schematic |
| f0(TUNE=7)/f0(TUNE=0) (`tune_ratio`) | at least 3.3 | 3.67 | ss_cold | met on the schematic |
| Q, every code, 30 mismatch samples (`q`) | 1.8-3.2 | 2.83 (least 2.18) | ff_hot sample 30 | met on the schematic |
| H0, every code, 30 mismatch samples (`h0`) | 0.4-0.6 | 0.541 (least 0.461) | ff_hot sample 29 | met on the schematic |
| THD, 20 nA-peak at f0, TUNE=0 (`thd`) | at most 2 % | 5.09 % (3.63 tt, 2.72 ff_hot) | ss_cold | missed: pending |
| bias settling 100 us after a 10 us ramp (`startup`) | at most 5 % | 0.33 % | ff_hot | met on the schematic |
| supply current, 1.8 V, 27 C, TUNE=7 (`idd`) | at most 25 uA | 16.1 uA (13.9 at tt) | ff_hot | met on the schematic |
| model f0 against transistors (`model_f0`) | within 5 % | - | - | not built: pending |
| f0 drift, model (`f0_drift`, stretch) | within 10 % | - | - | not built |
| output noise f0/2..2 f0, TUNE=3 (`noise`, stretch) | at most 2 nA | 2.22 nA (1.61 tt, 1.13 ss_cold) | ff_hot | missed (stretch) |

Project rows: f0 at TUNE=3, Q and H0 at tt (met); f0 at TUNE=3 with 30 mismatch samples,
174-326 kHz over the corners (met); Q with 100 samples at ss_cold, 2.17-2.59 (met); f0 at TUNE=3
with a piezo's C0 = 1 nF straight on IN, 55.6 kHz (missed: pending, for the specification's
owner). Every open item, with its reason, is in `signoff/pending`, which `make test` prints.

## Use
Set-up (Debian): `apt-get install make python3 python3-venv`, then in a virtual environment
`pip install numpy pytest`; ngspice 45, the SKY130 kit under `$PDK_ROOT` and the sign-off tool
`signoff` come with the machine. `.ci/run` does all of this and then runs `make test`.

    make sim [CORNER=tt TEMP=27 VDD=1.8 TUNE=3]   # CORNER: tt ss ff sf fs
    make test

`make sim` runs the whole filter's AC, transient and .noise benches in ngspice at one condition
and prints f0, Q, H0, THD, supply current (and output noise), e.g.
`make sim CORNER=ss TEMP=-40 VDD=1.62 TUNE=7`. `make test` runs the measurement tests (pytest)
and then the sign-off. `make blocks` runs the block benches at tt. `make layout`, `make model`,
`make budget` and `make datasheet` are not built yet and say so.

## Sign-off
The project needs the sign-off tool `signoff`, which judges the specification's rows on the
project's benches: `signoff run signoff/unaband.toml`. Its last line decides. Only
`SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means every miss stands on `signoff/pending` with its
reason, and anything else fails.

## Documents
In `docs/`: the project's review table (the design review's findings DR-1 to DR-5, each with its
run and result), the design-failure notes, the bias cell's design notes and the measurement
notes. In `doc/`: the record of the second review of the plan.
