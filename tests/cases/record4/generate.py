"""Write the made-up sign-off run folders of the record tests under tests/cases/record4 (or OUTDIR).

    python3 tests/cases/record4/generate.py [OUTDIR]

good/ holds the four runs that unaband.record reads (unaband, macro, unaband4, macro4), each as
signoff leaves it: report.json, spec/values.csv with its CRLF lines, and the bench files that the
curves and the table of codes come from. Every other case is one unaband4 folder that the record
must refuse. None of these formats has room for a comment, so this script and README.md say that
they are generated; tests/test_record.py checks that the committed files are what it writes.
"""

import json
import math
import os
import random
import shutil
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
CORNERS = ("tt", "ss_cold", "ff_hot")
SHIFT = {"tt": 1.0, "ss_cold": 0.76, "ff_hot": 1.31}
CODES = range(8)
COLUMNS = "row,where,value,unit,netlist"
SEED = 4


def f0_khz(corner, code):
    return SHIFT[corner] * 85.0 * (320.0 / 85.0) ** (code / 7)


def section(f, f0, q=2.5, h0=0.5):
    s = 2j * math.pi * f
    w0 = 2 * math.pi * f0
    return h0 * (s * w0 / q) / (s * s + s * w0 / q + w0 * w0)


def grid():
    return [10e3 * 10 ** (k / 10) for k in range(31)]


def ac_text(response):
    lines = []
    for code in CODES:
        lines.append(" frequency         code              real(h)           imag(h)          ")
        for f in grid():
            h = response(f, code)
            lines.append("".join(f"{x: .10e} " for x in (f, code, h.real, h.imag)))
    return "\n".join(lines) + "\n"


def report(name, verdict="OPEN", not_run=(), inputs=None):
    return json.dumps({"version": "1.6c", "name": name, "top": None, "verdict": verdict,
                       "release": False, "not_run": list(not_run), "figures": {}, "checks": {},
                       "inputs": inputs or {}}, indent=1) + "\n"


def values(rows):
    return "".join(f"{line}\r\n" for line in [COLUMNS] + rows)


def figure(rng, row, where, centre, spread, unit="", count=1):
    return [f"{row},{where},{centre * (1 + spread * rng.gauss(0, 1)):.7g},{unit},layout"
            for _ in range(count)]


def sampled(rng, row, corner, centre, spread, unit="", samples=3, per_sample=1):
    out = []
    for sample in range(samples):
        out += figure(rng, row, f"{corner} sample {10001 + sample}", centre, spread, unit,
                      per_sample)
    return out


class Writer:
    def __init__(self, root):
        self.root = root
        self.files = []

    def write(self, rel, text):
        path = os.path.join(self.root, rel)
        os.makedirs(os.path.dirname(path), exist_ok=True)
        with open(path, "w", newline="") as fh:
            fh.write(text)
        self.files.append(rel)


def second_order(w, rng):
    rows = []
    for corner in CORNERS:
        rows += figure(rng, "f0_tune3", corner, f0_khz(corner, 3), 0, "kHz")
        rows += sampled(rng, "f0_tune3_mismatch", corner, f0_khz(corner, 3), 0.05, "kHz")
        rows += figure(rng, "q", corner, 2.5, 0.02, count=8)
        rows += figure(rng, "thd", f"{corner} tune=0", 1.3, 0.2, "%")
    rows += figure(rng, "idd", "tt temp=27 tune=7 vdd=1.8", 19.7, 0, "uA")
    rows += figure(rng, "f0_tune3_transducer", "tt c0=1n", 238.6, 0, "kHz")
    w.write("good/unaband/report.json", report("unaband", "OPEN"))
    w.write("good/unaband/spec/values.csv", values(rows))

    for corner in CORNERS:
        table = ["# code  model f0 (kHz)  transistors' f0 (kHz)  error (%)"]
        for code in CODES:
            transistors = f0_khz(corner, code)
            model = transistors * (1 + 0.01 * rng.uniform(-1, 1))
            table.append(f"# {code}  {model:.2f}  {transistors:.2f}  "
                         f"{abs(model / transistors - 1) * 100:.2f}")
        w.write(f"good/unaband/spec/model/{corner}/command.log",
                "fitting the model at the corner\n" + "\n".join(table) + "\n")
    w.write("good/unaband/spec/model/tt/ac/ac.dat",
            ac_text(lambda f, c: section(f, f0_khz("tt", c) * 1e3)))
    w.write("good/unaband/spec/model/tt/model_ac/ac.dat",
            ac_text(lambda f, c: section(f, f0_khz("tt", c) * 1.01e3)))
    w.write("good/unaband/spec/ac/tt/ac.dat",
            ac_text(lambda f, c: section(f, f0_khz("tt", c) * 1e3)))
    sweep = []
    for temp in (-40, -15, 10, 27, 35, 60, 85):
        for code in CODES:
            sweep.append(f"{temp} {code} {f0_khz('tt', code) * 1e3 * (1 - 4e-4 * (temp - 27)):.6g} "
                         f"2.51729 0.4806")
    w.write("good/unaband/spec/budget/tt/sweep/sweep.dat", "\n".join(sweep) + "\n")

    rows = []
    for corner in CORNERS:
        rows += figure(rng, "macro_f0_tune3", corner, f0_khz(corner, 3), 0, "kHz")
    w.write("good/macro/report.json", report("macro", "PASS"))
    w.write("good/macro/spec/values.csv", values(rows))


def fourth_order_rows(rng):
    rows = []
    for corner in CORNERS:
        rows += sampled(rng, "fc_tune3", corner, 0.98 * f0_khz(corner, 3), 0.03, "kHz")
        rows += figure(rng, "bandwidth_nominal", corner, 0.55, 0.005, count=8)
        rows += sampled(rng, "bandwidth", corner, 0.55, 0.06, per_sample=8)
        rows += figure(rng, "thd4", f"{corner} tune=0", 1.3, 0.2, "%")
        rows += figure(rng, "idd4", f"{corner} tune=7", 34.0 * SHIFT[corner], 0, "uA")
    return rows


def fourth_order(w, rng):
    stagger = 1.225
    rows = fourth_order_rows(rng)
    w.write("good/unaband4/report.json", report("unaband4", "OPEN"))
    w.write("good/unaband4/spec/values.csv", values(rows))
    w.write("good/unaband4/spec/ac4/tt/ac4.dat", ac_text(
        lambda f, c: 2.8 * section(f, 0.98e3 * f0_khz("tt", c) * stagger)
        * section(f, 0.98e3 * f0_khz("tt", c) / stagger)))

    macro = []
    for corner in CORNERS:
        macro += figure(rng, "macro4_fc_tune3", corner, 0.98 * f0_khz(corner, 3), 0, "kHz")
        macro += figure(rng, "macro4_bandwidth", corner, 0.55, 0.005, count=8)
    w.write("good/macro4/report.json", report("macro4", "PASS"))
    w.write("good/macro4/spec/values.csv", values(macro))

    # refused: each in place of good/unaband4
    w.write("unfinished/unaband4/spec/values.csv", values(rows))
    w.write("cut_short/unaband4/report.json", report("unaband4", "PARTIAL", ["faults"]))
    w.write("cut_short/unaband4/spec/values.csv", values(rows))
    w.write("other_configuration/unaband4/report.json", report("unaband", "OPEN"))
    w.write("other_configuration/unaband4/spec/values.csv", values(rows))
    w.write("garbled_report/unaband4/report.json", report("unaband4", "OPEN")[:40])
    w.write("garbled_report/unaband4/spec/values.csv", values(rows))
    short = rows[:5] + [rows[5].rsplit(",", 2)[0]] + rows[6:]
    w.write("garbled_values/unaband4/report.json", report("unaband4", "OPEN"))
    w.write("garbled_values/unaband4/spec/values.csv", values(short))
    row, where, _, unit, netlist = rows[7].split(",")
    unparsed = rows[:7] + [f"{row},{where},0.5x,{unit},{netlist}"] + rows[8:]
    w.write("garbled_number/unaband4/report.json", report("unaband4", "OPEN"))
    w.write("garbled_number/unaband4/spec/values.csv", values(unparsed))
    w.write("empty/unaband4/report.json", report("unaband4", "OPEN"))
    w.write("empty/unaband4/spec/values.csv", values([]))
    w.write("no_curve/unaband4/report.json", report("unaband4", "OPEN"))
    w.write("no_curve/unaband4/spec/values.csv", values(rows))
    w.write("stale_input/unaband4/report.json",
            report("unaband4", "OPEN", inputs={"cells/unaband4.sp": "0" * 64}))
    w.write("stale_input/unaband4/spec/values.csv", values(rows))


CASES = ("good", "unfinished", "cut_short", "other_configuration", "garbled_report",
         "garbled_values", "garbled_number", "empty", "no_curve", "stale_input")


def generate(root=HERE):
    for case in CASES:
        shutil.rmtree(os.path.join(root, case), ignore_errors=True)
    w = Writer(root)
    rng = random.Random(SEED)
    second_order(w, rng)
    fourth_order(w, rng)
    return w.files


if __name__ == "__main__":
    files = generate(sys.argv[1] if len(sys.argv) > 1 else HERE)
    print(f"{len(files)} files written")
