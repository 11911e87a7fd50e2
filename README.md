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

A fourth-order stagger-tuned version, `unaband4`, serves transducers wider than one section's
-3 dB band of 0.40 f0. It is built from the same drawn blocks: the input stage, the bias and the
drawn core used twice, section 1 at fc x 1.225 and section 2 at fc / 1.225, joined by a link cell.
Without mismatch its -3 dB bandwidth is about 0.55 fc. With mismatch the sections' f0 spread moves
the bandwidth, the gain at fc and the attenuation out of their rows at the worst samples, and the
supply misses its row at ff_hot (Results). Both macros take the same pins and the same TUNE code.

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

 unaband4: PIN ─▶ unaband_input ─▶ unaband_core (IBA = 1.3 I0, f0 = fc x 1.225) ─▶ OUT1
           OUT1 ─▶ unaband_link (slow sink 34, diode 3, copy 4 of 37 parts) ─▶ IN2
           IN2 ─▶ unaband_core (IBB = 0.8 I0, f0 = fc / 1.225) ─▶ OUT
           unaband_bias ─▶ IBF, IBS (input stage), IBA, IBB (cores), IB1 (the link's reference)
```

## Cells

Each cell is one hand-written SPICE subcircuit in `cells/`.

| cell | ports | what it is |
|---|---|---|
| `unaband` | VDD VSS VMID PIN OUT TUNE0 TUNE1 TUNE2 | the top level, drawn as one macro; benches include it |
| `unaband4` | VDD VSS VMID PIN OUT TUNE0 TUNE1 TUNE2 | the fourth-order top level, drawn as a second macro |
| `unaband_input` | VDD VSS PIN INJ IBF IBS | the isolating input stage, with its PIN precharge; drawn |
| `unaband_core` | VDD VSS VMID IN OUT IB1 | conveyors, buffer, output gain, lead zero, C1 and C2; drawn |
| `unaband_cccii` | VDD VSS Y X Z NB | conveyor 2, inside the core |
| `unaband_buffer` | VDD VSS ZIN OUTC OUT NB | the buffer and the output gain, inside the core |
| `unaband_link` | VSS VMID IN OUT IB | turns core 1's sourced output into the sink that core 2's input needs; drawn |
| `unaband_bias` | VDD VSS TUNE0 TUNE1 TUNE2 IB1 IBF IBS IBA IBB | bias, start-up and TUNE mirror; drawn |

TUNE pins take logic levels (0 or VDD). OUT sources a standing current of about 3 I0 (about
2.3 I0 in `unaband4`) plus the signal into the next stage's nfet diode. VMID (VDD/2) comes from
outside and must be held at a low impedance over the band, by a buffer or by a divider decoupled
to VSS. Every figure here is with an ideal VDD/2 source. A divider with no capacitor lifts Q and
H0 out of their rows at the top codes. The bias's IBA and IBB are 13 and 8 tenths of I0, counts
of one unit of the TUNE mirror's copy row, so the stagger is a count and follows the code. The
second-order macro ties them to VDD, where those pfet copies carry no current.

## Macros

`make layout` draws the four leaves (`layout/core.py`, `layout/input.py`, `layout/bias.py`,
`layout/link.py`) and places them in two macros. In `unaband` (`layout/unaband.py`) the core sits
on top and the input stage and the bias in a strip below it, with the top nets on metal 4 tracks
between them. In `unaband4` (`layout/unaband4.py`) the two cores stand in one column about a
wiring channel, core 2 mirrored, so that their device rows face each other and see one gradient;
the bias sits beside the channel below it, and the link and the input stage above it. The sizes
and pins below are read from `build/layout/unaband.gds` and `build/layout/unaband4.gds` as
`make layout` drew them at commit 88319b2, every pin on the macro's edge.

| macro | size | area |
|---|---|---|
| `unaband` | 264.0 x 500.8 um | 0.132 mm² |
| `unaband4` | 473.0 x 627.0 um | 0.297 mm² |

| pin | layer | `unaband`: side, position | `unaband4`: side, position |
|---|---|---|---|
| PIN | met3 | left, y = 7.8 um | right, y = 460.5 um |
| VMID | met3 | left, y = 190.9 um | left, y = 317.1 um |
| OUT | met3 | right, y = 192.5 um | right, y = 318.7 um |
| TUNE0, TUNE1, TUNE2 | met3 | bottom, x = 105.0, 108.2, 111.4 um | bottom, x = 278.3, 281.5, 284.7 um |
| VDD | met4 rail, 4 um, full height | left, x = 0 to 4 um | left, x = 0 to 4 um |
| VSS | met4 rail, 4 um, full height | right, x = 260 to 264 um | right, x = 469.0 to 473.0 um |

Positions are from each macro's lower left corner. PIN runs from the input stage to the edge on
its own, with no other signal over or beside it: at 47 pF its node is low-impedance only inside
the stage's loop bandwidth, and 20 nA is the whole signal. The layouts are in
`layout/unaband.png`, `layout/unaband4.png` and `layout/unaband_core.png`.

## Transducer

Every bench drives PIN from the transducer's equivalent circuit: an ideal current source with no
DC, in parallel with the clamped capacitance C0 and 100 MOhm. The nominal transducer is a
micromachined one with C0 = 47 pF, at which every row holds unless it names another C0. Rows
at 1 nF (and 2 nF for start-up) stand for a bulk piezo. With C0 = 1 nF the filter keeps f0 in
its window, is stable and starts, but C0 takes much of the transducer's current, so H0 falls
well below its row's 0.4, and the output noise rises: 5.7 to 10.7 nA against 3.2 to 6.5 nA at
47 pF (the noise table under Results).

## Results

### The second-order filter

From `signoff run signoff/unaband.toml` at commit 88319b2 (2026-12-25), with every leaf (core,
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
| f0 at TUNE=3 (`f0_tune3`) | 140 to 360 kHz | 246.5 / 188.3 / 322.0 kHz | ff_hot | extracted | met |
| f0 at TUNE=3, whole macro (`macro_f0_tune3`) | 140 to 360 kHz | 246.4 / 188.2 / 321.9 kHz | ff_hot | macro extracted flat | met |
| f0 at TUNE=3, tt alone (`function_tt`) | 140 to 360 kHz | 246.5 kHz | tt | extracted | met |
| f0(TUNE=7)/f0(TUNE=0) (`tune_ratio`) | at least 3.3 | 3.71 to 3.76 | ss_cold | extracted | met |
| Q, 8 codes, 30 samples (`q`) | 1.8 to 3.2 | 2.21 to 2.92 | ff_hot | extracted | met |
| H0, 8 codes, 30 samples (`h0`) | 0.4 to 0.6 | 0.436 to 0.565 | ff_hot | extracted | met |
| THD, 20 nA-peak at f0, TUNE=0 (`thd`) | at most 2 % | 1.33 / 1.86 / 0.99 % | ss_cold | extracted | met |
| start-up at 100 us (`startup`) | at most 5 % | 0.065 % | ss_cold | extracted | met |
| supply, 1.8 V, 27 C, TUNE=7 (`idd`) | at most 25 uA | 19.7 / 17.5 / 22.9 uA | ff_hot | extracted | met |
| input stage step (`input_step`) | at most 20 % | 9.8 % | ss_cold, 47 pF | extracted | met |
| model f0 against transistors (`model_f0`) | within 5 % | 1.38 / 1.67 / 1.41 % | ss_cold | model | met |
| TUNE logic: reset test, bench around the model (`logic_reset`, `logic_bench`) | no unknown output, no failed check | 0 and 0 | | RTL | met |
| TUNE logic routed on sky130hd (`flow_slack`, `flow_violations`) | slack at least 0, no violation | 0.415 ns (hold, fast), 0 | fast | routed | met |
| f0 drift, stretch (`f0_drift`) | within 10 % | 6.29 % | tt | model | met |
| output noise, TUNE=3, stretch (`noise`) | at most 2 nA | 4.68 / 3.20 / 6.52 nA | ff_hot | extracted | missed |

Figures with three values are tt / ss_cold / ff_hot. The project's own rows, all met: f0 at
TUNE=3 with C0 = 1 nF (238.7 kHz at tt), start-up with 1 nF and 2 nF (0.16 % and 0.64 % at
worst), the input stage's flatness over f0/2 to 2 f0 of each run's own f0 (4.38 % at worst
against 5 %; 4.46 % with 30 samples on the stage alone), its copy's DC under mismatch (0.468 to
0.521 I0), f0 at TUNE=3 with mismatch (175 to 338 kHz), Q with 100 samples at ss_cold (2.10 to
2.68), the bias's own start-up, and the bias settling after the RTL loads TUNE 0, 7 and 3 during
one transient (`retune`, 1.1e-4 % at worst 100 us after a load). Every open item stands in
`signoff/pending`, which `make test` prints.

The output noise over f0/2 to 2 f0 at TUNE=3 grows with C0, since the input stage's voltage noise
drives it (`signoff sim signoff/unaband.toml noise --at c0=2p,47p,1n --at tune=3`, every leaf
extracted, same commit):

| C0 | tt | ss_cold | ff_hot |
|---|---|---|---|
| 2 pF | 4.63 nA | 3.17 nA | 6.44 nA |
| 47 pF | 4.68 nA | 3.20 nA | 6.52 nA |
| 1 nF | 8.11 nA | 5.74 nA | 10.72 nA |

The part that C0 = 47 pF adds, sqrt(N(47 pF)² − N(2 pF)²), is 0.66 / 0.43 / 1.03 nA, against
2.18 / 1.40 / 3.25 nA before the input stage was made quieter. The project's noise notes split
the noise by device and show why the stretch row is out of reach for the single-ended core.

### The fourth-order filter

From `signoff run signoff/unaband4.toml` at commit 88319b2 (2026-12-25), with every leaf (the two
uses of the drawn core, the input stage, the bias and the link) drawn and extracted, at the same
corners. The verdict is SIGNOFF OPEN: four rows are missed, and each stands on `signoff/pending`
with its best figure and three attempts, in the design failure notes and in `doc/attempts/`. The
link and the fourth-order macro pass their own configurations (`signoff/link.toml`: DRC, LVS,
the copy's DC with 30 samples at every corner and a layout fault; `signoff/macro4.toml`: DRC and
LVS as one cell, fc at TUNE=3 and the bandwidth on its full extraction), each SIGNOFF PASS at the
same commit.

| row | limit | result | worst at | netlist | status |
|---|---|---|---|---|---|
| fc at TUNE=3, 30 samples (`fc_tune3`) | 140 to 360 kHz | 174.9 to 322.4 kHz | ss_cold | extracted | met |
| fc at TUNE=3, whole macro (`macro4_fc_tune3`) | 140 to 360 kHz | 184.1 to 313.1 kHz | ss_cold | macro extracted flat | met |
| fc(TUNE=7)/fc(TUNE=0) (`fc_tune_ratio`) | at least 3.3 | 3.717 / 3.673 / 3.737 | ss_cold | extracted | met |
| bandwidth over fc, 8 codes (`bandwidth_nominal`) | 0.47 to 0.66 | 0.545 to 0.556 | | extracted | met |
| bandwidth over fc, whole macro (`macro4_bandwidth`) | 0.47 to 0.66 | 0.539 to 0.549 | | macro extracted flat | met |
| bandwidth over fc, 8 codes, 30 samples (`bandwidth`) | 0.47 to 0.66 | 0.395 to 0.657 | ss_cold | extracted | missed |
| gain at fc, 8 codes, 30 samples (`gain_fc`) | 0.35 to 0.65 | 0.319 to 0.611 | ss_cold | extracted | missed |
| attenuation at fc/2 and 2 fc, 30 samples (`attenuation`) | at least 15 dB | 14.36 to 19.25 dB | ss_cold | extracted | missed |
| THD, 20 nA-peak at fc, TUNE=0 (`thd4`) | at most 2 % | 1.32 / 1.91 / 0.96 % | ss_cold | extracted | met |
| start-up at 100 us (`startup4`) | at most 5 % | 0.36 / 0.63 / 0.05 % | ss_cold | extracted | met |
| supply at TUNE=7 (`idd4`) | at most 40 uA | 34.1 / 24.3 / 45.8 uA | ff_hot | extracted | missed |
| model fc against transistors (`model_fc`) | within 5 % | 2.62 / 2.65 / 3.15 % | ff_hot | model | met |
| output noise, TUNE=3, stretch (`noise4`) | at most 2 nA | 6.09 / 4.21 / 8.43 nA | ff_hot | extracted | missed |

Without mismatch the bandwidth is met at every code and corner (`bandwidth_nominal`). With 30
samples the two sections' f0 ratio spreads by 3.6 to 4.9 % (sigma, on the schematics), where the
rows' window holds only about 2.9 %. The supply is about 34 I0, and I0 at TUNE=7 is highest at
ff_hot. The circuit fault of the fourth-order version, the bias's IBB drawn with six units where
eight are meant (`bias_ibb_six_units`, in schematic and layout alike), is caught by
`bandwidth_nominal` (0.774 to 0.792 at every code and corner). The link's layout fault
(`link_copy_pair_on_diode`) is caught by LVS in its own configuration.

## Use

Set-up on Debian: `apt-get install make python3 python3-venv`, then in a virtual environment
`pip install numpy pytest klayout matplotlib` (matplotlib draws the curves of `make record`).
ngspice 45, Icarus Verilog, OpenVAF, Yosys, OpenROAD with OpenROAD-flow-scripts under
`$FLOW_HOME`, KLayout, the SKY130 kit under `$PDK_ROOT` and the sign-off tool `signoff` come
with the machine. `.ci/run` does all of this and then runs `make test`.

    make sim [CORNER=tt TEMP=27 VDD=1.8 TUNE=3 ORDER=2]   # CORNER: tt ss ff sf fs; ORDER: 2 4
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
With `ORDER=4` it runs the fourth-order filter's benches instead and prints fc, the bandwidth over
fc, the gain at fc, THD, supply current and output noise. `make layout` draws the four leaves and
both macros into `build/layout/` (`unaband_core.gds`, `unaband_input.gds`, `unaband_bias.gds`,
`unaband_link.gds`, `unaband.gds`, `unaband4.gds`) and renews their pictures in `layout/`; the
scripts share the kit's layers, the grid and the picture from `layout/kit.py`, and the macros'
placing and wiring from `layout/macro.py`. `make signoff` draws the layout, builds the TUNE
register for Icarus and runs the eight sign-off configurations in turn. `make blocks` runs the
block benches at tt, and `make crossings` the block and system benches at the corner crossings.
`make test` runs the measurement tests and then `make signoff`.

`make model CORNER=ss` compiles the Verilog-A models `model/unaband.va` with OpenVAF, runs the block
benches (`tb_bias`, `tb_cccii`, `tb_input`, `tb_buffer`, `tb_link` at every code and the supply
currents) at that corner on the schematics, counts the capacitors' units and wire loads in the
netlist, and writes the fitted parameters to `build/model/<corner>_<temp>C_<vdd>V/fit/` as the
model cards `unaband_fit` (`unaband.mod`) and `unaband4_fit` (`unaband4.mod`, the fourth-order
filter). A system simulation loads `unaband.osdi` and instantiates the module `unaband` or
`unaband4` with the pins of the top cell. `make budget` fits the models at every corner and at
each resistor, capacitor and device corner alone, sweeps them over the 8 codes from -40 to 85 C,
and writes the error budget of f0, Q and H0 to `doc/budget.csv` and that of the fourth order's fc
and bandwidth to `doc/budget4.csv`.

`make logic` runs the TUNE register's reset test in Icarus and its self-checking bench, in which
the RTL drives the model's TUNE pins through d_cosim. `make flow` routes the register with the
kit's stock OpenROAD flow on sky130hd (`flow/`) and times it at the slow and fast Liberty corners
with a 5 % derate.

`make noise-split` splits the output noise at TUNE=3 by device group at tt, ss_cold and ff_hot on
the schematics, with C0 = 2 pF and 47 pF, into `doc/noise-split.md`. `make curves` runs the THD
sweep over input amplitude at TUNE=0 and the output noise at TUNE=3, at tt, and writes
`doc/dynamic-range.csv` and two of the datasheet's curves. Neither runs in CI.

After a whole sign-off run, `make record` writes its figures to `doc/signoff-figures.csv` and
`doc/signoff-codes.csv`, the fourth-order filter's to `doc/signoff-figures4.csv`, and draws the
datasheet's curves into `doc/plots`. It refuses a run that is missing, unfinished, cut short,
garbled, or made on other files than the work tree's, and then writes nothing. `make datasheet`
then writes `doc/datasheet.md` from the recorded figures and the budget. Each of these files
names the run that made it in its first line.

## Sign-off

The project needs the sign-off tool `signoff`, which judges the specification's rows on the
project's benches. Each drawn leaf has its own configuration, with DRC, LVS and its own rows on
that leaf alone (`signoff/core.toml`, `signoff/input.toml`, `signoff/bias.toml`,
`signoff/link.toml`). `signoff/macro.toml` and `signoff/macro4.toml` check each macro as one
cell, and `signoff/unaband.toml` and `signoff/unaband4.toml` judge each filter's rows on its
extracted leaves. `make signoff` runs them in that order. The last line of each run decides. Only
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every miss stands on `signoff/pending`
with its reason, and is not signed off. Anything else fails.

## Documents

In `doc/`: the datasheet (both filters), the design review table (every finding of the plan's
reviews with its run and result), the noise notes and the generated noise split by device, the
corner crossings, the design-failure notes with the records of the attempts that the
out-of-reach rows name (`doc/attempts/`), the bias cell's notes and the measurement notes.
