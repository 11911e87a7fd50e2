"""Record the figures and curves of the last whole sign-off run for the datasheet and the budget.

    python3 -m unaband.record [--run build/signoff/unaband] [--macro build/signoff/macro]   (make record)

Reads the run's spec/values.csv and report.json, with those of the macro's run, and writes
doc/signoff-figures.csv: for each row
and corner (samples pooled, other conditions kept), the count, min, max, mean and sigma of the
figure, its unit and the netlist it came from, and doc/signoff-codes.csv: f0 at each code and
corner from the model bench's table, transistors beside the model. The first line of each names
the run. It then draws the
datasheet's curves from the same run's folders into doc/plots (unaband.plots, with matplotlib).
A run that did not finish, or a file that can't be read, records nothing.
"""

import argparse
import csv
import datetime
import json
import os
import re
import statistics
import subprocess
import sys

from unaband import plots

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUT = os.path.join(ROOT, "doc", "signoff-figures.csv")
CODES_OUT = os.path.join(ROOT, "doc", "signoff-codes.csv")
PLOTS = os.path.join(ROOT, "doc", "plots")
CODE_LINE = re.compile(r"^# ([0-7])  (\S+)  (\S+)  (\S+)$")


def code_table(run):
    """[(corner, code, transistors' f0, model's f0)] from each corner's model bench log."""
    folder = os.path.join(run, "spec", "model")
    if not os.path.isdir(folder):
        raise ValueError(f"{folder} is missing")
    table = []
    for corner in sorted(os.listdir(folder)):
        log = os.path.join(folder, corner, "command.log")
        found = [m.groups() for m in map(CODE_LINE.match, open(log).read().splitlines()) if m]
        if [int(c) for c, *_ in found] != list(range(8)):
            raise ValueError(f"{log} has no table of the 8 codes")
        table += [(corner, int(c), float(t), float(m)) for c, m, t, _ in found]
    return table


def commit():
    """HEAD's short hash, and whether tracked files outside doc/ differ from it. Files under doc/
    are left out: no simulation or sign-off run reads them, and the generators write there (the
    budget and the datasheet read the recorded figures in doc/, which this stamp does not cover)."""
    r = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                       text=True)
    status = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                            capture_output=True, text=True).stdout.splitlines()
    dirty = [line for line in status if not line[3:].startswith("doc/")]
    return (r.stdout.strip() or "unknown") + (" with uncommitted changes" if dirty else "")


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--run", default=os.path.join(ROOT, "build", "signoff", "unaband"))
    ap.add_argument("--macro", default=os.path.join(ROOT, "build", "signoff", "macro"))
    args = ap.parse_args(argv)
    try:
        import matplotlib  # noqa: F401
    except ImportError:
        print("record: the curves need matplotlib (pip install matplotlib)", file=sys.stderr)
        return 1
    values = os.path.join(args.run, "spec", "values.csv")
    report = os.path.join(args.run, "report.json")
    macro_values = os.path.join(args.macro, "spec", "values.csv")
    try:
        verdict = json.load(open(report))["verdict"]
        macro_verdict = json.load(open(os.path.join(args.macro, "report.json")))["verdict"]
        rows = list(csv.DictReader(open(values)))
        macro_rows = list(csv.DictReader(open(macro_values)))
        codes = code_table(args.run)
    except (OSError, KeyError, ValueError) as e:
        print(f"record: can't read the run in {args.run}: {e}", file=sys.stderr)
        return 1
    if not rows or not macro_rows:
        print(f"record: {values if not rows else macro_values} holds no figures", file=sys.stderr)
        return 1
    rows += macro_rows

    groups = {}
    for r in rows:
        where = re.sub(r" sample \d+", "", r["where"]).strip()
        try:
            value = float(r["value"])
        except ValueError:
            print(f"record: {r['row']} at {r['where']}: '{r['value']}' is not a number",
                  file=sys.stderr)
            return 1
        g = groups.setdefault((r["row"], where), {"unit": r["unit"], "netlist": r["netlist"],
                                                  "values": []})
        g["values"].append(value)

    try:
        drawn = plots.draw(args.run, PLOTS)
    except plots.PlotError as e:
        print(f"record: {e}", file=sys.stderr)
        return 1

    when = datetime.datetime.fromtimestamp(os.path.getmtime(report)).strftime("%Y-%m-%d")
    first = (f"# Written by unaband/record.py (make record) from signoff run "
             f"signoff/unaband.toml and signoff/macro.toml of {when} at commit {commit()}, "
             f"verdicts {verdict} and {macro_verdict}; do not edit\n")
    with open(CODES_OUT, "w", newline="") as fh:
        fh.write(first)
        w = csv.writer(fh, lineterminator="\n")
        w.writerow(["corner", "code", "f0_transistors_khz", "f0_model_khz"])
        w.writerows(codes)
    with open(OUT, "w", newline="") as fh:
        fh.write(first)
        w = csv.writer(fh, lineterminator="\n")
        w.writerow(["row", "where", "unit", "netlist", "n", "min", "max", "mean", "sigma"])
        for (row, where), g in groups.items():
            v = g["values"]
            sigma = statistics.stdev(v) if len(v) > 1 else 0.0
            w.writerow([row, where, g["unit"], g["netlist"], len(v), f"{min(v):.5g}",
                        f"{max(v):.5g}", f"{statistics.fmean(v):.5g}", f"{sigma:.4g}"])
    print(f"record: {len(groups)} row and corner groups from {len(rows)} figures "
          f"({verdict}) written to {os.path.relpath(OUT, ROOT)}; curves {', '.join(drawn)} in "
          f"{os.path.relpath(PLOTS, ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
