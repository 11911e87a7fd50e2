"""Write doc/datasheet.md from the recorded sign-off figures and the model's error budget.

    python3 -m unaband.datasheet   (make datasheet)

The figures come from doc/signoff-figures.csv, doc/signoff-codes.csv and, for the fourth-order
version, doc/signoff-figures4.csv (make record, after a whole sign-off run), the budgets from
doc/budget.csv and doc/budget4.csv (make budget), the dynamic range from doc/dynamic-range.csv
(make curves), the limits from the sign-off configurations and the open rows from
signoff/pending. The macros' sizes and the fourth-order macro's pin places are read from their
drawings in build/layout. A missing file, row or corner stops it; no figure is made up.
"""

import csv
import fnmatch
import math
import os
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DOC = os.path.join(ROOT, "doc")
OUT = os.path.join(DOC, "datasheet.md")
CORNERS = ("tt", "ss_cold", "ff_hot")

# Where each row's figure comes from
EXTRACTED = "E"
SCHEMATIC = "S"
MODEL = "M"
LOGIC = "L"

# (row, condition key, parameter, conditions, source, digits)
ROWS = (
    ("f0_tune3", "", "Centre frequency f0", "TUNE=3", EXTRACTED, 4),
    ("f0_tune3_mismatch", "", "Centre frequency f0, with mismatch", "TUNE=3, 30 samples",
     EXTRACTED, 4),
    ("macro_f0_tune3", "", "Centre frequency f0, whole macro", "TUNE=3, macro extracted flat",
     EXTRACTED, 4),
    ("f0_tune3_transducer", "c0=1n", "Centre frequency f0, bulk piezo", "TUNE=3, C0 = 1 nF, tt",
     EXTRACTED, 4),
    ("tune_ratio", "", "Tuning span f0(7)/f0(0)", "", EXTRACTED, 3),
    ("q", "", "Quality factor Q", "every code, 30 samples", EXTRACTED, 3),
    ("q_cold_100", "", "Quality factor Q, cold", "every code, 100 samples, ss_cold", EXTRACTED, 3),
    ("h0", "", "Mid-band current gain H0", "every code, 30 samples", EXTRACTED, 3),
    ("thd", "tune=0", "THD", "20 nA peak at f0, TUNE=0", EXTRACTED, 3),
    ("idd", "temp=27 tune=7 vdd=1.8", "Supply current", "1.8 V, 27 C, TUNE=7", EXTRACTED, 3),
    ("noise", "tune=3", "Output noise, f0/2 to 2 f0", "TUNE=3, C0 = 47 pF", EXTRACTED, 3),
    ("startup", "", "Bias error 100 us after power-up", "10 us supply ramp", EXTRACTED, 2),
    ("startup_1n", "c0=1n", "Bias error 100 us after power-up", "C0 = 1 nF", EXTRACTED, 2),
    ("startup_2n", "c0=2n", "Bias error 100 us after power-up", "C0 = 2 nF", EXTRACTED, 2),
    ("retune", "", "Bias error 100 us after a TUNE load", "loads 0, 7, 3 from the RTL",
     EXTRACTED, 2),
    ("input_step", "c0=47p", "Input stage step overshoot", "C0 = 47 pF, every code", EXTRACTED, 2),
    ("input_step", "c0=1n", "Input stage step overshoot", "C0 = 1 nF", EXTRACTED, 2),
    ("input_flat", "c0=47p steptest=0", "Input stage transfer flatness",
     "f0/2 to 2 f0, every code", EXTRACTED, 2),
    ("input_copy", "band=0 c0=47p steptest=0", "Input stage DC copy over I0", "TUNE=0, 30 samples",
     EXTRACTED, 3),
    ("bias_startup", "", "Bias alone, error 100 us after power-up", "", EXTRACTED, 2),
    ("model_f0", "", "Model f0 against the transistors", "worst code", MODEL, 3),
    ("f0_drift", "", "f0 drift, -40 to 85 C", "worst code, tt, model fitted at 27 C", MODEL, 3),
)

# the fourth-order version's, in signoff/unaband4.toml and signoff/macro4.toml
ROWS4 = (
    ("fc_tune3", "", "Centre frequency fc", "TUNE=3, 30 samples", EXTRACTED, 4),
    ("macro4_fc_tune3", "", "Centre frequency fc, whole macro", "TUNE=3, macro extracted flat",
     EXTRACTED, 4),
    ("fc_tune_ratio", "", "Tuning span fc(7)/fc(0)", "", EXTRACTED, 3),
    ("bandwidth_nominal", "", "-3 dB bandwidth over fc", "every code", EXTRACTED, 3),
    ("bandwidth", "", "-3 dB bandwidth over fc, with mismatch", "every code, 30 samples",
     EXTRACTED, 3),
    ("macro4_bandwidth", "", "-3 dB bandwidth over fc, whole macro",
     "every code, macro extracted flat", EXTRACTED, 3),
    ("gain_fc", "", "Current gain at fc", "every code, 30 samples", EXTRACTED, 3),
    ("attenuation", "", "Attenuation from the peak at fc/2 and 2 fc", "TUNE=3, 30 samples",
     EXTRACTED, 3),
    ("thd4", "tune=0", "THD", "20 nA peak at fc, TUNE=0", EXTRACTED, 3),
    ("idd4", "tune=7", "Supply current", "TUNE=7", EXTRACTED, 3),
    ("noise4", "tune=3", "Output noise, fc/2 to 2 fc", "TUNE=3, C0 = 47 pF", EXTRACTED, 3),
    ("startup4", "", "Bias and copies' error 100 us after power-up", "10 us supply ramp",
     EXTRACTED, 2),
    ("model_fc", "", "Model fc against the transistors", "worst code", MODEL, 3),
)
CONFIGS4 = ("unaband4", "macro4")

# VMID is conveyor 2's follower gate, whose source is the tank node: a source impedance at VMID
# follows the tank through the gate capacitance and lifts Q and H0. Both pin tables give it.
VMID = ("mid-rail reference, VDD/2, from the platform. VMID must be held at a low impedance over "
        "the band, by a buffer or by a divider decoupled to VSS. Every figure here is with an "
        "ideal VDD/2 source. A divider with no capacitor lifts Q and H0 out of their rows at the "
        "top codes.")

# The fourth-order macro's pins: direction and description; the side is read from the drawing
PINS4 = (
    ("VDD", "supply", "1.62 to 1.98 V"),
    ("VSS", "supply", "ground"),
    ("VMID", "input", VMID),
    ("PIN", "input", "transducer current; held at about 0.45 to 0.64 V with no DC drawn"),
    ("OUT", "output", "standing current of about 2.3·I0 (2.8 times section 2's 0.8·I0) plus the "
     "signal, into an nfet diode (W/L = 10/4)"),
    ("TUNE0", "input", "TUNE code, logic levels (0 or VDD), from the TUNE register"),
    ("TUNE1", "input", "as TUNE0"),
    ("TUNE2", "input", "as TUNE0"),
)
LABELS = {3: (70, 5), 4: (71, 5)}
METALS = {3: (70, 20), 4: (71, 20)}

# Why a fourth-order row misses, given only for the rows that do
WHY4 = {
    "bandwidth": "spread",
    "gain_fc": "spread",
    "attenuation": "spread",
    "idd4": "supply",
    "noise4": "noise",
}
REASONS4 = {
    "spread": "{rows} {miss} at the worst mismatch samples. The spread of the two sections' f0 "
              "ratio with mismatch is wider than these windows hold. It comes from each core's "
              "own loop mirrors, sinks and copies, and from the input stage's and the link's "
              "copies, which the sections don't share. The design failure notes give three "
              "attempts, under \"The stagger's spread with mismatch is wider than its rows\".",
    "supply": "{rows} {miss} at ff_hot, where I0 at TUNE=7 is highest. Each drawn core draws "
              "about 11.4·I0 for each I0 of its own bias, and lower section currents raise THD "
              "and lower the gain at fc. The design failure notes give three attempts, under "
              "\"Supply at TUNE=7 is 45.8 uA at ff_hot\".",
    "noise": "{rows} {miss} the stretch limit, which every sign-off run prints without gating "
             "it. Two single-ended cores in cascade, each with the second-order core's noise, "
             "can't reach it.",
}


def row_names(rows):
    """'The row `a`' and 'misses', or 'The rows `a`, `b` and `c`' and 'miss'."""
    names = [f"`{row}`" for row in rows]
    if len(names) == 1:
        return f"The row {names[0]}", "misses"
    return f"The rows {', '.join(names[:-1])} and {names[-1]}", "miss"


LOGIC_ROWS = (
    ("logic_reset", "Unknown outputs after reset", "reset test in Icarus"),
    ("logic_bench", "Failed checks around the model", "RTL in d_cosim drives the model"),
    ("flow_slack", "Worst setup and hold slack", "sky130hd, slow and fast corners, 5 % derate"),
    ("flow_violations", "Routing, antenna and DRC violations", "routed on sky130hd"),
)


class DatasheetError(Exception):
    pass


def read_csv(name):
    path = os.path.join(DOC, name)
    if not os.path.exists(path):
        raise DatasheetError(f"doc/{name} is missing: run make record (and make budget)")
    lines = open(path).read().splitlines()
    if not lines or not lines[0].startswith("# Written by"):
        raise DatasheetError(f"doc/{name} has no first line naming its run")
    return lines[0][2:], lines[1:]


def figures(name="signoff-figures.csv"):
    first, lines = read_csv(name)
    table = {}
    for r in csv.DictReader(lines):
        corner, _, condition = r["where"].partition(" ")
        table[(r["row"], condition, corner)] = r
    return first, table


def limits(names=("unaband.limits.toml", "unaband.toml", "macro.toml")):
    rows = {}
    for name in names:
        with open(os.path.join(ROOT, "signoff", name), "rb") as fh:
            for spec in tomllib.load(fh).get("spec", []):
                rows[spec["name"]] = dict(spec, config=name.split(".")[0])
    return rows


def pending_keys():
    """The first word of each row of signoff/pending."""
    path = os.path.join(ROOT, "signoff", "pending")
    if not os.path.exists(path):
        raise DatasheetError("signoff/pending is missing")
    return [line.split()[0] for line in open(path) if line.strip()]


def is_pending(keys, config, row):
    """Whether a row stands on the pending list: under its key NAME:spec:ROW, where NAME and ROW
    may hold *, or, for a stretch row, under the project's own key stretch-ROW."""
    for key in keys:
        parts = key.split(":")
        if len(parts) == 3 and parts[1] == "spec" and fnmatch.fnmatchcase(config, parts[0]) \
                and fnmatch.fnmatchcase(row, parts[2]):
            return True
    return f"stretch-{row}" in keys


def number(x, digits):
    if x == 0:
        return "0"
    if abs(x) < 10 ** -(digits - 1):
        return f"{x:.1e}"
    return f"{x:.{digits}g}"


def limit_text(spec):
    lo, hi = spec.get("min"), spec.get("max")
    if lo is not None and hi is not None:
        return f"{lo:g} to {hi:g}"
    if lo is not None:
        return f"at least {lo:g}"
    return f"at most {hi:g}"


def characteristic(table, spec, row, condition, parameter, conditions, source, digits,
                   pending=False):
    found = {c: table.get((row, condition, c)) for c in CORNERS}
    present = {c: r for c, r in found.items() if r}
    if not present:
        raise DatasheetError(f"no recorded figure for {row} {condition}".strip())
    lo = min(float(r["min"]) for r in present.values())
    hi = max(float(r["max"]) for r in present.values())
    typ = number(float(present["tt"]["mean"]), digits) if "tt" in present else ""
    unit = spec.get("unit", "")
    status = "stretch" if spec.get("stretch") else "row"
    met = (spec.get("min") is None or lo >= spec["min"]) and (spec.get("max") is None
                                                              or hi <= spec["max"])
    result = "met" if met else "missed, open" if pending else "missed"
    return (f"| {parameter} | {conditions} | {number(lo, digits)} | {typ} | {number(hi, digits)} "
            f"| {unit} | {limit_text(spec)} ({status} `{row}`) | {source} | {result} |"), met


def codes_table():
    first, lines = read_csv("signoff-codes.csv")
    f0 = {(r["corner"], int(r["code"])): (float(r["f0_transistors_khz"]), float(r["f0_model_khz"]))
          for r in csv.DictReader(lines)}
    missing = [(c, k) for c in CORNERS for k in range(8) if (c, k) not in f0]
    if missing:
        raise DatasheetError(f"doc/signoff-codes.csv lacks {missing[0]}")
    out = ["| TUNE | I0 over I0(0) | f0 ss_cold (kHz) | f0 tt (kHz) | f0 ff_hot (kHz) "
           "| model f0 tt (kHz) |", "|---|---|---|---|---|---|"]
    for k in range(8):
        out.append(f"| {k} | {(7 + 3 * k) / 7:.3f} | {f0[('ss_cold', k)][0]:.1f} | "
                   f"{f0[('tt', k)][0]:.1f} | {f0[('ff_hot', k)][0]:.1f} | {f0[('tt', k)][1]:.1f} |")
    return first, out, [f0[("tt", k)][0] for k in range(8)]


def dynamic_range():
    first, lines = read_csv("dynamic-range.csv")
    rows = list(csv.DictReader(lines))
    if not any(r["figure"].startswith("dynamic range") for r in rows):
        raise DatasheetError("doc/dynamic-range.csv holds no dynamic range")
    table = ["| figure | value | unit |", "|---|---|---|"]
    table += [f"| {r['figure']} | {r['value']} | {r['unit']} |" for r in rows if not r["figure"].startswith("THD at")]
    return first, table


def csv_blocks(lines):
    """The tables of a budget file, which are separated by blank lines, as lists of rows."""
    blocks, block = [], []
    for line in lines + [""]:
        if line.strip():
            block.append(line)
        elif block:
            blocks.append(list(csv.DictReader(block)))
            block = []
    return blocks


def span(lo, hi, elsewhere):
    """A budget's range in percent, or where its mismatch is held instead."""
    lo, hi = float(lo), float(hi)
    if math.isnan(lo):
        return elsewhere
    places = 2 if max(abs(lo), abs(hi)) < 0.1 else 1
    if abs(lo - hi) < 0.5 * 10 ** -places:
        return f"{lo:+.{places}f}"
    return f"{lo:+.{places}f} to {hi:+.{places}f}"


def budget_tables():
    first, lines = read_csv("budget.csv")
    blocks = csv_blocks(lines)
    if len(blocks) != 3:
        raise DatasheetError("doc/budget.csv does not hold its three tables")
    sources, corners, sigma = blocks

    elsewhere = "in the rows q and h0"
    out = ["| source | f0 (%) | Q (%) | H0 (%) |", "|---|---|---|---|"]
    for r in sources:
        out.append(f"| {r['source']} | {span(r['f0_min_pct'], r['f0_max_pct'], elsewhere)} | "
                   f"{span(r['q_min_pct'], r['q_max_pct'], elsewhere)} | "
                   f"{span(r['h0_min_pct'], r['h0_max_pct'], elsewhere)} |")
    out += ["", "| corner | f0 at TUNE=0 (kHz) | f0 at TUNE=7 (kHz) | Q | H0 | f0 drift (%) |",
            "|---|---|---|---|---|---|"]
    for r in corners:
        out.append(f"| {r['corner']} | {r['f0_code0_khz_min']} to {r['f0_code0_khz_max']} | "
                   f"{r['f0_code7_khz_min']} to {r['f0_code7_khz_max']} | "
                   f"{r['q_min']} to {r['q_max']} | {r['h0_min']} to {r['h0_max']} | "
                   f"{r['f0_drift_pct']} |")
    worst = max(sigma, key=lambda r: float(r["f0_tune3_sigma_over_mean_pct"]))
    return first, out, worst, {r["source"]: r for r in sources}


TEXT = """\
<!-- Written by unaband/datasheet.py (make datasheet) from the recorded sign-off figures and the
model's error budget; do not edit. -->

# UNABAND datasheet

UNABAND is a tunable current-mode bandpass filter for the receive channel of an ultrasonic level
and flow sensor, on SKY130. Its centre frequency f0 is set from {f0_low:.0f} to {f0_high:.0f} kHz at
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

The macro `unaband` is {macro_size}. Its pins lie on its edges, on metal 3 (VDD and VSS are
metal-4 rails the full height of the macro).

| pin | side | direction | description |
|---|---|---|---|
| VDD | left, rail | supply | 1.62 to 1.98 V |
| VSS | right, rail | supply | ground |
| VMID | left | input | {vmid} |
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

{codes}

Figures from {codes_run}.

## Electrical characteristics

Figures come from {figures_run}.
Every row holds at C0 = 47 pF unless its conditions name another C0. Typical is the tt corner
(1.8 V, 27 C, nominal R and C). Min and max span tt, ss_cold (ss, 1.62 V, -40 C, high R and C)
and ff_hot (ff, 1.98 V, 85 C, low R and C), and every mismatch sample where the conditions name
samples. Source E is the transistors with every block extracted from its layout (the whole macro,
extracted flat, for its own row), S is a schematic, and M is the Verilog-A model fitted at the
corner.

| parameter | conditions | min | typ | max | unit | limit | source | result |
|---|---|---|---|---|---|---|---|---|
{characteristics}

The output noise is a stretch row and is missed. It is printed by every sign-off run without
gating it. The project's noise notes split it by device and explain why the single-ended core
can't reach 2 nA at the distortion that the THD row allows.

The TUNE logic is judged once, with no process corner:

| parameter | conditions | figure | unit | limit | result |
|---|---|---|---|---|---|
{logic}

## Error budget of f0, Q and H0

The budget comes from the Verilog-A model, fitted on the schematics at 27 C (make budget). Each
source moves one group of fitted parameters from its typical value to its corner's, and the
table gives the change at the codes' best and worst. Temperature is the typical sweep over -40 to
85 C. The temperature line is the model's, fitted at 27 C with the followers' k held over
temperature. The transistors' f0 does not follow it. Mismatch is three times the largest sigma
over mean of f0 at TUNE=3 in the sign-off's mismatch row ({sigma_pct} % at {sigma_corner}).

{budget}

Figures from {budget_run}.

The resistor and capacitor corners dominate. At ss_cold both are high, and their shifts add to
{rc_high:.0f} %, close to where the transistors put f0 at TUNE=3 ({f0_ss:.1f} kHz against
{f0_tt:.1f} kHz at tt, {f0_ss_pct:.0f} %).
The devices' own corners move f0 by under 2 %, and Q and H0 barely move, since they follow
capacitor and mirror ratios. No trim is needed, because the 140 to 360 kHz window holds these
shifts and the mismatch together.

## Curves

![AC response at the 8 codes](plots/ac_codes.png)

Current gain at the 8 codes at tt, transistors with the extracted core (solid) and the model
(dashed), from the model bench of {figures_run}. Above about 1 MHz the transistors roll off
faster, through poles that the model leaves out.

![f0 over temperature](plots/f0_temperature.png)

f0 over temperature at tt from the Verilog-A model fitted at 27 C, from the budget bench of the
same run. From -40 to 85 C, f0 moves from {t_hi:+.1f} % to {t_lo:+.1f} % of its value at 27 C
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

{dynamic}

Figures and the THD curve from {dynamic_run}; the noise spectrum from 'signoff sim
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

The macro `unaband4` is {macro4_size}. Its pins lie on its edges, with VDD and VSS as rails the
full height of the macro. The side and the metal of each pin are read from the drawing.

{pins4}

### Electrical characteristics

Figures come from {figures4_run}. The centre frequency fc is the geometric mean of the -3 dB
edges. Min, typ, max and the sources are as in the second-order table.

| parameter | conditions | min | typ | max | unit | limit | source | result |
|---|---|---|---|---|---|---|---|---|
{characteristics4}

{misses4}

### Error budget of fc and the bandwidth

The fourth-order model's budget is made as the second-order one, with the link as a source of its
own (make budget), and its temperature line too is the model's. {budget4_mismatch}

{budget4}

Figures from {budget4_run}.

### Curve

![Fourth-order response against one section's](plots/ac4_vs_ac.png)

Current gain of `unaband4` (solid) against that of `unaband`, one section (dashed), at TUNE=3 and
tt, every leaf extracted. The fourth-order curve comes from the ac4 bench of {figures4_run}, the
second-order one from the ac bench of {figures_run}. The staggered pair trades gain at fc for a
flatter top that is wider than one section's, and its skirts fall twice as fast, 40 dB a decade
on each side against 20.

### Layout

![Fourth-order macro layout](../layout/unaband4.png)

The two cores share one column about a wiring channel, core 1 above it and core 2 below,
mirrored. Their device rows face each other across the channel and see one gradient, since those
rows set the match of the two sections' f0. Beside the cores the bias sits under the channel, and
the link and the input stage over it, turned so that their pads face the channel too.
"""


def drawing(name):
    """The top cell of build/layout/<name>.gds."""
    import klayout.db as db

    path = os.path.join(ROOT, "build", "layout", f"{name}.gds")
    if not os.path.exists(path):
        raise DatasheetError(f"build/layout/{name}.gds is missing: run make layout")
    layout = db.Layout()
    layout.read(path)
    return layout, layout.top_cell()


def macro_text(name="unaband"):
    """The macro's size from the drawing's bounding box."""
    _, top = drawing(name)
    box = top.dbbox()
    return f"{box.width():.1f} um wide and {box.height():.1f} um high ({box.area() / 1e6:.3f} mm²)"


def pin_table(name, pins):
    """The pins' table of a macro, each pin's side and metal read from its label in the drawing:
    a label on a metal shape the macro's full height is a rail, any other lies on the nearest
    edge."""
    import klayout.db as db

    layout, top = drawing(name)
    box = top.bbox()
    places = {}
    for level, label in LABELS.items():
        metal = db.Region(top.shapes(layout.layer(*METALS[level])))
        for shape in top.shapes(layout.layer(*label)).each():
            if not shape.is_text():
                continue
            text = shape.text
            point = db.Point(text.x, text.y)
            under = [p.bbox() for p in metal.each() if p.bbox().contains(point)]
            if not under:
                raise DatasheetError(f"build/layout/{name}.gds: the label {text.string} lies on "
                                     f"no metal {level}")
            if any(b.height() >= box.height() for b in under):
                side = ("left" if point.x - box.left < box.right - point.x else "right") + ", rail"
            else:
                side = min((point.x - box.left, "left"), (box.right - point.x, "right"),
                           (point.y - box.bottom, "bottom"), (box.top - point.y, "top"))[1]
            places[text.string] = (side, level)
    missing = [pin for pin, *_ in pins if pin not in places]
    if missing:
        raise DatasheetError(f"build/layout/{name}.gds has no label for {', '.join(missing)}")
    out = ["| pin | side | metal | direction | description |", "|---|---|---|---|---|"]
    for pin, direction, description in pins:
        side, level = places[pin]
        out.append(f"| {pin} | {side} | {level} | {direction} | {description} |")
    return out


def budget4_tables():
    """The fourth-order budget's tables of doc/budget4.csv, the note lines after its first, and
    its mismatch figure if it has one."""
    first, lines = read_csv("budget4.csv")
    notes = [line[1:].strip() for line in lines if line.startswith("#")]
    blocks = csv_blocks([line for line in lines if not line.startswith("#")])
    if len(blocks) not in (2, 3):
        raise DatasheetError("doc/budget4.csv does not hold its tables of sources and corners")
    sources, corners = blocks[:2]

    elsewhere = "in the row bandwidth"
    out = ["| source | fc (%) | bandwidth over fc (%) |", "|---|---|---|"]
    for r in sources:
        out.append(f"| {r['source']} | {span(r['fc_min_pct'], r['fc_max_pct'], elsewhere)} | "
                   f"{span(r['bw_min_pct'], r['bw_max_pct'], elsewhere)} |")
    out += ["", "| corner | fc at TUNE=0 (kHz) | fc at TUNE=7 (kHz) | bandwidth over fc "
            "| fc drift (%) |", "|---|---|---|---|---|"]
    for r in corners:
        out.append(f"| {r['corner']} | {r['fc_code0_khz_min']} to {r['fc_code0_khz_max']} | "
                   f"{r['fc_code7_khz_min']} to {r['fc_code7_khz_max']} | "
                   f"{r['bw_min']} to {r['bw_max']} | {r['fc_drift_pct']} |")
    worst = None
    if len(blocks) == 3:
        worst = max(blocks[2], key=lambda r: float(r["fc_tune3_sigma_over_mean_pct"]))
    return first, out, notes, worst


def misses_text(missed, open_rows):
    """The paragraphs under the fourth-order table on its missed rows."""
    if not missed:
        return "Every row is met."
    out = []
    if open_rows:
        out.append("Every row marked \"missed, open\" stands on the pending list, "
                   "`signoff/pending`, with its best figure and its reason.")
    closed = [row for row in missed if row not in open_rows]
    if closed:
        rows, miss = row_names(closed)
        out.append(f"{rows} {miss} without a row on the pending list, so the sign-off of "
                   "this run fails.")
    for reason, text in REASONS4.items():
        rows = [row for row in missed if WHY4.get(row) == reason]
        if rows:
            subject, miss = row_names(rows)
            out.append(text.format(rows=subject, miss=miss))
            if "bandwidth" in rows and "bandwidth_nominal" not in missed:
                out[-1] += (" Without mismatch the bandwidth meets its row at every code and "
                            "corner (`bandwidth_nominal`).")
    return "\n\n".join(out)


def fourth_order():
    """The fields of the fourth-order section."""
    figures_run, table = figures("signoff-figures4.csv")
    specs = limits(tuple(f"{name}.toml" for name in CONFIGS4))
    keys = pending_keys()
    lines, missed, open_rows = [], [], []
    for row, condition, parameter, conditions, source, digits in ROWS4:
        if row not in specs:
            raise DatasheetError(f"no limit for {row} in signoff/unaband4.toml or macro4.toml")
        spec = specs[row]
        pending = is_pending(keys, spec["config"], row)
        line, met = characteristic(table, spec, row, condition, parameter, conditions, source,
                                   digits, pending)
        lines.append(line)
        if not met and row not in missed:
            missed.append(row)
            if pending:
                open_rows.append(row)
    budget_run, budget, notes, worst = budget4_tables()
    if worst:
        mismatch = ("Mismatch is three times the largest sigma over mean of fc at TUNE=3 in the "
                    f"sign-off's row `fc_tune3` ({worst['fc_tune3_sigma_over_mean_pct']} % at "
                    f"{worst['corner']}).")
    else:
        mismatch = " ".join(notes)
    return dict(figures4_run=figures_run, characteristics4="\n".join(lines),
                misses4=misses_text(missed, open_rows), budget4="\n".join(budget),
                budget4_run=budget_run, budget4_mismatch=mismatch,
                macro4_size=macro_text("unaband4"), pins4="\n".join(pin_table("unaband4", PINS4)))


def main():
    try:
        figures_run, table = figures()
        specs = limits()
        keys = pending_keys()
        characteristics = []
        for row, condition, parameter, conditions, source, digits in ROWS:
            if row not in specs:
                raise DatasheetError(f"no limit for {row}")
            line, _ = characteristic(table, specs[row], row, condition, parameter, conditions,
                                     source, digits, is_pending(keys, specs[row]["config"], row))
            characteristics.append(line)
        logic = []
        for row, parameter, conditions in LOGIC_ROWS:
            r = table.get((row, "", "tt"))
            if not r:
                raise DatasheetError(f"no recorded figure for {row}")
            spec = specs[row]
            value = float(r["min"])
            met = (spec.get("min") is None or value >= spec["min"]) and (
                spec.get("max") is None or value <= spec["max"])
            logic.append(f"| {parameter} | {conditions} | {number(value, 3)} | "
                         f"{spec.get('unit', '')} | {limit_text(spec)} (row `{row}`) | "
                         f"{'met' if met else 'missed'} |")
        codes_run, codes, f0_codes = codes_table()
        budget_run, budget, worst, sources = budget_tables()
        dynamic_run, dynamic = dynamic_range()
        macro_size = macro_text()
        rc_high = (float(sources["resistor, high R"]["f0_min_pct"])
                   + float(sources["capacitor, high C"]["f0_min_pct"]))
        temperature = sources["temperature, -40 to 85 C"]
        f0_tt = float(table[("f0_tune3", "", "tt")]["mean"])
        f0_ss = float(table[("f0_tune3", "", "ss_cold")]["mean"])
        fourth = fourth_order()
    except (DatasheetError, OSError, KeyError, ValueError) as e:
        print(f"datasheet: {e}", file=sys.stderr)
        return 1

    def run_name(first):
        name = first.split("; do not edit")[0]
        for maker in ("(make record) from ", "(make curves) from "):
            if maker in name:
                return name.split(maker, 1)[1]
        return name.split("Written by ", 1)[-1]

    text = TEXT.format(codes="\n".join(codes), codes_run=run_name(codes_run),
                       figures_run=run_name(figures_run),
                       characteristics="\n".join(characteristics), logic="\n".join(logic),
                       budget="\n".join(budget), budget_run=run_name(budget_run),
                       dynamic="\n".join(dynamic), dynamic_run=run_name(dynamic_run),
                       macro_size=macro_size, vmid=VMID,
                       sigma_pct=worst["f0_tune3_sigma_over_mean_pct"],
                       sigma_corner=worst["corner"], f0_low=min(f0_codes),
                       f0_high=max(f0_codes), rc_high=rc_high, f0_ss=f0_ss, f0_tt=f0_tt,
                       f0_ss_pct=(f0_ss / f0_tt - 1) * 100,
                       t_hi=float(temperature["f0_max_pct"]),
                       t_lo=float(temperature["f0_min_pct"]),
                       **dict(fourth, figures4_run=run_name(fourth["figures4_run"]),
                              budget4_run=run_name(fourth["budget4_run"])))
    with open(OUT, "w") as fh:
        fh.write(text)
    print(f"datasheet: written to {os.path.relpath(OUT, ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
