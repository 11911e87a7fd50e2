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
 NC ◀── c' ── buffer (cascoded pfet mirror, input ZIN) ── c ─▶ nfet diode ─▶ 1.005 ─▶ 3 ─▶ OUT
 │ (sink I3 = 1.25 I0)                                        (output gain, outside the loop)
 C1 (one unit on the lead-zero diode)
 unaband_bias: beta multiplier + start-up + TUNE<2:0> mirror ─▶ IB1 (core), IBF and IBS (input stage)
```

## Cells

Each cell is one hand-written SPICE subcircuit in `cells/`.

| cell | ports | what it is |
|---|---|---|
| `unaband` | VDD VSS VMID PIN OUT TUNE0 TUNE1 TUNE2 | the top level; benches include it |
| `unaband_input` | VDD VSS PIN INJ IBF IBS | the isolating input stage, with its PIN precharge |
| `unaband_core` | VDD VSS VMID IN OUT IB1 | conveyors, buffer, output gain, lead zero, C1 and C2; drawn |
| `unaband_cccii` | VDD VSS Y X Z NB | conveyor 2, inside the core |
| `unaband_buffer` | VDD VSS ZIN OUTC OUT NB | the buffer and the output gain, inside the core |
| `unaband_bias` | VDD VSS TUNE0 TUNE1 TUNE2 IB1 IBF IBS | bias, start-up and TUNE mirror |

TUNE pins take logic levels (0 or VDD). OUT sources a standing current of about 3.2 I0 plus the
signal into the next stage's nfet diode. VMID (VDD/2) comes from outside.

## Transducer

Every bench drives PIN from the transducer's equivalent circuit: an ideal current source with no
DC, in parallel with the clamped capacitance C0 and 100 MOhm. The nominal transducer is a
micromachined one with C0 = 47 pF. Rows at 1 nF (and 2 nF for start-up) stand for a bulk piezo,
which the filter serves in its f0 window, stably, and from a clean start, but with tens of nA of
noise.

## Results

From `signoff run signoff/unaband.toml` at commit b55061b (2026-12-24), with the core drawn and
extracted, and the input stage and the bias as schematics; the clean-clone CI run at 28ba33f
printed the same verdict and the same stretch figures. The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V,
-40 C, R and C high) and ff_hot (ff, 1.98 V, 85 C, R and C low). The verdict is SIGNOFF PASS, with
the stretch row for noise printed as missed. The drawn core alone passes `signoff run
signoff/core.toml` (DRC, LVS and its Q on ideal bias), SIGNOFF PASS. The datasheet in `doc/`
gives every figure of that run with its source.

| row | limit | result | worst at | netlist | status |
|---|---|---|---|---|---|
| f0 at TUNE=3 (`f0_tune3`) | 140 to 360 kHz | 186.9 / 244.5 / 319.2 kHz | ff_hot | extracted core | met |
| f0 at TUNE=3, tt alone (`function_tt`) | 140 to 360 kHz | 244.5 kHz | tt | extracted core | met |
| f0(TUNE=7)/f0(TUNE=0) (`tune_ratio`) | at least 3.3 | 3.71 to 3.76 | ss_cold | extracted core | met |
| Q, 8 codes, 30 samples (`q`) | 1.8 to 3.2 | 2.10 to 2.80 | ss_cold | extracted core | met |
| H0, 8 codes, 30 samples (`h0`) | 0.4 to 0.6 | 0.432 to 0.564 | ss_cold | extracted core | met |
| THD, 20 nA-peak at f0, TUNE=0 (`thd`) | at most 2 % | 1.26 / 1.76 / 0.94 % | ss_cold | extracted core | met |
| start-up at 100 us (`startup`) | at most 5 % | 0.0045 % | ss_cold | extracted core | met |
| supply, 1.8 V, 27 C, TUNE=7 (`idd`) | at most 25 uA | 18.7 / 16.6 / 21.8 uA | ff_hot | extracted core | met |
| input stage step (`input_step`) | at most 20 % | 4.5 % | tt, 47 pF | schematic | met |
| model f0 against transistors (`model_f0`) | within 5 % | 2.12 / 2.73 / 2.05 % | ss_cold | model | met |
| TUNE logic: reset test, bench around the model (`logic_reset`, `logic_bench`) | no unknown output, no failed check | 0 and 0 | | RTL | met |
| TUNE logic routed on sky130hd (`flow_slack`, `flow_violations`) | slack at least 0, no violation | 0.415 ns (hold, fast), 0 | fast | routed | met |
| f0 drift, stretch (`f0_drift`) | within 10 % | 6.34 % | tt | model | met |
| output noise, TUNE=3, stretch (`noise`) | at most 2 nA | 5.59 / 3.82 / 7.83 nA | ff_hot | extracted core | missed |

Figures with three values are tt / ss_cold / ff_hot. The project's own rows, all met: f0 at
TUNE=3 with C0 = 1 nF (238.9 kHz at tt), start-up with 1 nF and 2 nF (0.065 % and 0.74 % at
worst), the input stage's flatness over f0/2 to 2 f0 (4.6 % at worst against 5 %), its copy's DC
under mismatch (0.462 to 0.503 I0), f0 at TUNE=3 with mismatch (167 to 330 kHz), Q with 100
samples at ss_cold (2.10 to 2.54), the bias's own start-up, and the bias settling after the RTL
loads TUNE 0, 7 and 3 during one transient (`retune`, 5.5e-5 % at worst 100 us after a load).
Every open item stands in `signoff/pending`, which `make test` prints.

The output noise over f0/2 to 2 f0 at TUNE=3 grows with C0, since the input stage's voltage noise
drives it (`signoff sim signoff/unaband.toml noise --at c0=2p,47p,1n --at tune=3`, extracted core):

| C0 | tt | ss_cold | ff_hot |
|---|---|---|---|
| 2 pF | 5.15 nA | 3.55 nA | 7.13 nA |
| 47 pF | 5.59 nA | 3.82 nA | 7.83 nA |
| 1 nF | 23.8 nA | 15.0 nA | 31.8 nA |

## Use

Set-up on Debian: `apt-get install make python3 python3-venv`, then in a virtual environment
`pip install numpy pytest klayout`, and matplotlib for `make record`. ngspice 45, Icarus Verilog,
OpenVAF, Yosys, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, KLayout, the SKY130 kit
under `$PDK_ROOT` and the sign-off tool `signoff` come with the machine. `.ci/run` does all of this
and then runs `make test`.

    make sim [CORNER=tt TEMP=27 VDD=1.8 TUNE=3]   # CORNER: tt ss ff sf fs
    make layout
    make model [CORNER=tt TEMP=27 VDD=1.8]
    make budget
    make logic
    make flow
    make record
    make datasheet
    make test

`make sim` runs the whole filter's AC, transient and .noise benches in ngspice at one condition,
on the schematic netlists with the transducer and the input stage, and prints f0, Q, H0, THD,
supply current and output noise, for example `make sim CORNER=ss TEMP=-40 VDD=1.62 TUNE=7`.
`make layout` draws the core with `layout/core.py` into `build/layout/unaband_core.gds` and renews
`layout/unaband_core.png`. `make blocks` runs the block benches at tt, and `make crossings` the
block and system benches at the corner crossings. `make test` runs the measurement tests, draws
the core, builds the TUNE register for Icarus and runs the sign-off.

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

After a whole sign-off run, `make record` writes its figures to `doc/signoff-figures.csv` and
`doc/signoff-codes.csv` and draws the datasheet's curves into `doc/plots`. `make datasheet` then
writes `doc/datasheet.md` from the recorded figures and the budget. Each of these files names the
run that made it in its first line.

## Sign-off

The project needs the sign-off tool `signoff`, which judges the specification's rows on the
project's benches: `signoff run signoff/core.toml` for the drawn core and `signoff run
signoff/unaband.toml` for the whole filter. The last line decides. Only `SIGNOFF PASS` is signed
off; `SIGNOFF OPEN` means that every miss stands on `signoff/pending` with its reason, and
anything else fails.

## Documents

In `doc/`: the datasheet, the design review table (every finding of the plan's reviews with its
run and result), the corner crossings, the design-failure notes, the bias cell's notes and the
measurement notes.
