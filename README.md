# UNABAND

UNABAND is a tunable current-mode bandpass filter IP on SKY130 for the receive channel of an
industrial ultrasonic level and flow sensor. Its centre frequency f0 spans about 100 to 400 kHz by
a 3-bit TUNE code, and its Q of about 2.5 comes from a capacitor ratio C2/C1 = 25. It runs from
1.62 to 1.98 V and -40 to 85 C on under 25 uA, with no trim.

A grounded active inductor of two current-controlled conveyors (CCCII-) and C1 resonates with C2
at the tank node IN. A weak-inversion beta multiplier sets I0 = VT ln K / R, scaled by TUNE, so f0
follows only R and C. An isolating input stage holds the transducer's pin PIN at a low impedance
and feeds the tank a third of the input current, which cuts the core's distortion by three. The
output gain of 3 that restores H0 = 1/2 sits outside the inductor loop.

```
 transducer            unaband_input                    unaband_core
 Iin | C0 | 100 MOhm ─▶ PIN ─ regulated common gate ─ fold ─▶ INJ = IN ──●──────────┬─────────────┐
                        (0.45-0.64 V)  output diode 3:1 copy  (r = 1/3)  │          │ X1          │ X2
                                                                        C2     conveyor 1     conveyor 2
                                                                         │      Y1 ◀─ NC       Y2 ◀─ VMID
                                                                        VSS                    Z2 ─▶ ZIN
 NC ◀── c' ── buffer (cascoded pfet mirror, input ZIN) ── c ─▶ nfet diode ─▶ 0.93 ─▶ 3 ─▶ OUT
 │ (sink I3 = 1.25 I0)                                        (output gain, outside the loop)
 C1 (one unit on the lead-zero diode)
 unaband_bias: beta multiplier + start-up + TUNE<2:0> mirror ─▶ IB1 (core), IBF and IBS (input stage)
```

## Cells

Each cell is one hand-written SPICE subcircuit in `cells/`.

| cell | ports | what it is |
|---|---|---|
| `unaband` | VDD VSS VMID PIN OUT TUNE0 TUNE1 TUNE2 | the top level, drawn as one macro; benches include it |
| `unaband_input` | VDD VSS PIN INJ IBF IBS | the isolating input stage, with its PIN precharge; drawn |
| `unaband_core` | VDD VSS VMID IN OUT IB1 | conveyors, buffer, output gain, lead zero, C1 and C2; drawn |
| `unaband_cccii` | VDD VSS Y X Z NB | conveyor 2, inside the core |
| `unaband_buffer` | VDD VSS ZIN OUTC OUT NB | the buffer and the output gain, inside the core |
| `unaband_bias` | VDD VSS TUNE0 TUNE1 TUNE2 IB1 IBF IBS | bias, start-up and TUNE mirror; drawn |

TUNE pins take logic levels (0 or VDD). OUT sources a standing current of about 3 I0 plus the
signal into the next stage's nfet diode. VMID (VDD/2) comes from outside.

## Macro

`make layout` draws the three leaves (`layout/core.py`, `layout/input.py`, `layout/bias.py`) and
places them in the macro `unaband` (`layout/unaband.py`): the core on top, the input stage and the
bias in a strip below it, the top nets on metal 4 tracks between them. The macro is 264.0 x 490.9
um (0.130 mm², as `make layout` prints it and as the pins below are read from
`build/layout/unaband.gds`, commit a96ddc8), with every pin on its edge:

| pin | layer | side | position (um from the lower left corner) |
|---|---|---|---|
| PIN | met3 | left | y = 7.8 |
| VMID | met3 | left | y = 181.0 |
| OUT | met3 | right | y = 182.6 |
| TUNE0, TUNE1, TUNE2 | met3 | bottom | x = 105.0, 108.2, 111.4 |
| VDD | met4 rail, 4 um, full height | left | x = 0 to 4 |
| VSS | met4 rail, 4 um, full height | right | x = 260 to 264 |

PIN runs from the input stage to the edge on its own, with no other signal over or beside it: at
47 pF its node is low-impedance only inside the stage's loop bandwidth, and 20 nA is the whole
signal. The layouts are in `layout/unaband.png` and `layout/unaband_core.png`.

## Transducer

Every bench drives PIN from the transducer's equivalent circuit: an ideal current source with no
DC, in parallel with the clamped capacitance C0 and 100 MOhm. The nominal transducer is a
micromachined one with C0 = 47 pF. Rows at 1 nF (and 2 nF for start-up) stand for a bulk piezo,
which the filter serves in its f0 window, stably, and from a clean start, but with more noise:
5.7 to 10.6 nA against 3.2 to 6.6 nA at 47 pF (the noise table under Results).

## Results

From `signoff run signoff/unaband.toml` at commit a96ddc8 (2026-12-24), with every leaf (core,
input stage and bias) drawn and extracted. The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V,
-40 C, R and C high) and ff_hot (ff, 1.98 V, 85 C, R and C low). The verdict is SIGNOFF PASS: 23
of 23 rows met, with the stretch row for noise printed as missed, and the three faults listed
there caught. The drawn leaves and the macro pass their own configurations (`make signoff`, same
commit): the core (DRC, LVS, its Q on ideal bias, a layout fault), the input stage (DRC, LVS, its
flatness with 30 samples and its step on its extraction, a layout fault), the bias (DRC, LVS, its
start-up, a circuit fault made in schematic and layout alike) and the macro (DRC and LVS as one
cell, f0 at TUNE=3 and the tuning span on its full extraction), each SIGNOFF PASS. The datasheet
in `doc/` gives every figure of that run with its source.

| row | limit | result | worst at | netlist | status |
|---|---|---|---|---|---|
| f0 at TUNE=3 (`f0_tune3`) | 140 to 360 kHz | 246.5 / 188.3 / 322.1 kHz | ff_hot | extracted | met |
| f0 at TUNE=3, whole macro (`macro_f0_tune3`) | 140 to 360 kHz | 246.4 / 188.3 / 322.0 kHz | ff_hot | macro extracted flat | met |
| f0 at TUNE=3, tt alone (`function_tt`) | 140 to 360 kHz | 246.5 kHz | tt | extracted | met |
| f0(TUNE=7)/f0(TUNE=0) (`tune_ratio`) | at least 3.3 | 3.71 to 3.76 | ss_cold | extracted | met |
| Q, 8 codes, 30 samples (`q`) | 1.8 to 3.2 | 2.21 to 2.92 | ff_hot | extracted | met |
| H0, 8 codes, 30 samples (`h0`) | 0.4 to 0.6 | 0.426 to 0.548 | ss_cold | extracted | met |
| THD, 20 nA-peak at f0, TUNE=0 (`thd`) | at most 2 % | 1.31 / 1.84 / 0.98 % | ss_cold | extracted | met |
| start-up at 100 us (`startup`) | at most 5 % | 0.008 % | ss_cold | extracted | met |
| supply, 1.8 V, 27 C, TUNE=7 (`idd`) | at most 25 uA | 19.7 / 17.5 / 22.9 uA | ff_hot | extracted | met |
| input stage step (`input_step`) | at most 20 % | 10.4 % | ss_cold, 47 pF | extracted | met |
| model f0 against transistors (`model_f0`) | within 5 % | 1.36 / 1.67 / 1.39 % | ss_cold | model | met |
| TUNE logic: reset test, bench around the model (`logic_reset`, `logic_bench`) | no unknown output, no failed check | 0 and 0 | | RTL | met |
| TUNE logic routed on sky130hd (`flow_slack`, `flow_violations`) | slack at least 0, no violation | 0.415 ns (hold, fast), 0 | fast | routed | met |
| f0 drift, stretch (`f0_drift`) | within 10 % | 6.29 % | tt | model | met |
| output noise, TUNE=3, stretch (`noise`) | at most 2 nA | 4.74 / 3.25 / 6.60 nA | ff_hot | extracted | missed |

Figures with three values are tt / ss_cold / ff_hot. The project's own rows, all met: f0 at
TUNE=3 with C0 = 1 nF (238.6 kHz at tt), start-up with 1 nF and 2 nF (0.20 % and 0.78 % at
worst), the input stage's flatness over f0/2 to 2 f0 of each run's own f0 (4.35 % at worst
against 5 %; 4.45 % with 30 samples on the stage alone), its copy's DC under mismatch (0.464 to
0.522 I0), f0 at TUNE=3 with mismatch (177 to 338 kHz), Q with 100 samples at ss_cold (2.10 to
2.67), the bias's own start-up, and the bias settling after the RTL loads TUNE 0, 7 and 3 during
one transient (`retune`, 5.5e-5 % at worst 100 us after a load). Every open item stands in
`signoff/pending`, which `make test` prints.

The output noise over f0/2 to 2 f0 at TUNE=3 grows with C0, since the input stage's voltage noise
drives it (`signoff sim signoff/unaband.toml noise --at c0=2p,47p,1n --at tune=3`, every leaf
extracted, same commit):

| C0 | tt | ss_cold | ff_hot |
|---|---|---|---|
| 2 pF | 4.70 nA | 3.23 nA | 6.53 nA |
| 47 pF | 4.74 nA | 3.25 nA | 6.60 nA |
| 1 nF | 8.03 nA | 5.71 nA | 10.59 nA |

The part that C0 = 47 pF adds, sqrt(N(47 pF)² − N(2 pF)²), is 0.62 / 0.39 / 0.98 nA, against
2.18 / 1.40 / 3.25 nA before the input stage was made quieter. The project's noise notes split
the noise by device and show why the stretch row is out of reach for the single-ended core.

## Use

Set-up on Debian: `apt-get install make python3 python3-venv`, then in a virtual environment
`pip install numpy pytest klayout`, and matplotlib for `make record`. ngspice 45, Icarus Verilog,
OpenVAF, Yosys, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, KLayout, the SKY130 kit
under `$PDK_ROOT` and the sign-off tool `signoff` come with the machine. `.ci/run` does all of this
and then runs `make test`.

    make sim [CORNER=tt TEMP=27 VDD=1.8 TUNE=3]   # CORNER: tt ss ff sf fs
    make layout
    make signoff
    make model [CORNER=tt TEMP=27 VDD=1.8]
    make budget
    make logic
    make flow
    make record
    make datasheet
    make noise-split
    make curves
    make test

`make sim` runs the whole filter's AC, transient and .noise benches in ngspice at one condition,
on the schematic netlists with the transducer and the input stage, and prints f0, Q, H0, THD,
supply current and output noise, for example `make sim CORNER=ss TEMP=-40 VDD=1.62 TUNE=7`.
`make layout` draws the three leaves and the macro into `build/layout/` (`unaband_core.gds`,
`unaband_input.gds`, `unaband_bias.gds`, `unaband.gds`) and renews their pictures in `layout/`;
the scripts share the kit's layers, the grid and the picture from `layout/kit.py`.
`make signoff` runs the five sign-off configurations in turn. `make blocks` runs the block benches at tt, and `make crossings` the
block and system benches at the corner crossings. `make test` runs the measurement tests, draws
every layout, builds the TUNE register for Icarus and runs `make signoff`.

`make model CORNER=ss` compiles the Verilog-A model `model/unaband.va` with OpenVAF, runs the block
benches (`tb_bias`, `tb_cccii`, `tb_input`, `tb_buffer` and the supply current) at that corner on
the schematics, counts the capacitors' units and wire loads in the netlist, and writes the fitted
parameters to `build/model/<corner>_<temp>C_<vdd>V/fit/unaband.mod` as the model card
`unaband_fit`. A system simulation loads `unaband.osdi` and instantiates the model with the pins of
the top cell. `make budget` fits the model at every corner and at each resistor, capacitor and
device corner alone, sweeps it over the 8 codes from -40 to 85 C, and writes the error budget of
f0, Q and H0 to `doc/budget.csv`.

`make logic` runs the TUNE register's reset test in Icarus and its self-checking bench, in which
the RTL drives the model's TUNE pins through d_cosim. `make flow` routes the register with the
kit's stock OpenROAD flow on sky130hd (`flow/`) and times it at the slow and fast Liberty corners
with a 5 % derate.

`make noise-split` splits the output noise at TUNE=3 by device group at tt, ss_cold and ff_hot on
the schematics, with C0 = 2 pF and 47 pF, into `doc/noise-split.md`. `make curves` runs the THD
sweep over input amplitude at TUNE=0 and the output noise at TUNE=3, at tt, and writes
`doc/dynamic-range.csv` and two of the datasheet's curves. Neither runs in CI.

After a whole sign-off run, `make record` writes its figures to `doc/signoff-figures.csv` and
`doc/signoff-codes.csv` and draws the datasheet's curves into `doc/plots`. `make datasheet` then
writes `doc/datasheet.md` from the recorded figures and the budget. Each of these files names the
run that made it in its first line.

## Sign-off

The project needs the sign-off tool `signoff`, which judges the specification's rows on the
project's benches. Each drawn leaf has its own configuration, with DRC, LVS and one row on that
leaf alone (`signoff/core.toml`, `signoff/input.toml`, `signoff/bias.toml`); `signoff/macro.toml`
checks the whole macro as one cell; `signoff/unaband.toml` judges the specification's rows on the
three extracted leaves. `make signoff` runs them in that order. The last line decides. Only `SIGNOFF PASS` is signed
off; `SIGNOFF OPEN` means that every miss stands on `signoff/pending` with its reason, and
anything else fails.

## Documents

In `doc/`: the datasheet, the design review table (every finding of the plan's reviews with its
run and result), the noise notes and the generated noise split by device, the corner crossings,
the design-failure notes, the bias cell's notes and the measurement notes.
