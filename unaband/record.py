"""Record the figures and curves of the last whole sign-off runs for the datasheet and the budget.

    python3 -m unaband.record [--run build/signoff/unaband] [--macro build/signoff/macro]
                              [--run4 build/signoff/unaband4] [--macro4 build/signoff/macro4]
                              [--out doc]   (make record)

Reads each run's spec/values.csv and report.json and writes doc/signoff-figures.csv from the
filter's and the macro's runs, doc/signoff-figures4.csv from the fourth-order filter's and its
macro's: for each row and corner (samples pooled, other conditions kept), the count, min, max,
mean and sigma of the figure, its unit and the netlist it came from. doc/signoff-codes.csv holds
f0 at each code and corner from the model bench's table, transistors beside the model. The first
line of each names the runs, their date, the commit of the work tree that holds them (the tree
they were run in) and their verdicts. It
then draws the datasheet's curves from the same runs' folders into doc/plots (unaband.plots,
with matplotlib).
A run that is missing, did not finish or was cut short, or a file that can't be read or holds no
figures, records nothing: every file is written only once all four runs have been read.
"""

import argparse
import csv
import datetime
import hashlib
import json
import math
import os
import re
import shutil
import statistics
import subprocess
import sys
import tempfile

from unaband import plots

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DOC = os.path.join(ROOT, "doc")
OUT = os.path.join(DOC, "signoff-figures.csv")
CODES_OUT = os.path.join(DOC, "signoff-codes.csv")
OUT4 = os.path.join(DOC, "signoff-figures4.csv")
PLOTS = os.path.join(DOC, "plots")
CODE_LINE = re.compile(r"^# ([0-7])  (\S+)  (\S+)  (\S+)$")
COLUMNS = ["row", "where", "value", "unit", "netlist"]

# A whole run ends with one of these. PARTIAL is a run that --only or --early cut short.
FINISHED = ("PASS", "OPEN", "FAIL")


class RecordError(Exception):
    pass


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


def commit(where=ROOT):
    """The short hash of HEAD in the work tree that holds where, and whether tracked files outside
    doc/ differ from it. Files under doc/ are left out: no simulation or sign-off run reads them,
    and the generators write there (the budget and the datasheet read the recorded figures in
    doc/, which this stamp does not cover)."""
    r = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=where, capture_output=True,
                       text=True)
    status = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=where,
                            capture_output=True, text=True).stdout.splitlines()
    dirty = [line for line in status if not line[3:].startswith("doc/")]
    return (r.stdout.strip() or "unknown") + (" with uncommitted changes" if dirty else "")


def changed_inputs(inputs, report):
    """The files among a run's inputs whose content differs from the work tree's now, so that the
    commit in the record's first line is one that the run's files belong to."""
    if not isinstance(inputs, dict):
        raise RecordError(f"{report} lists no inputs, so the files that the run read can't be "
                          f"compared with the work tree")
    changed = []
    for path, digest in inputs.items():
        try:
            with open(os.path.join(ROOT, path), "rb") as fh:
                now = hashlib.sha256(fh.read()).hexdigest()
        except OSError:
            now = None
        if now != digest:
            changed.append(path)
    return changed


def read_run(run, name):
    """(verdict, figures, date) of the sign-off run of signoff/<name>.toml in the folder run.
    Refuses a run that is missing, unfinished, cut short, of another configuration, made on other
    files than the work tree's, garbled or empty."""
    report = os.path.join(run, "report.json")
    values = os.path.join(run, "spec", "values.csv")
    if not os.path.isdir(run):
        raise RecordError(f"the run of signoff/{name}.toml is missing: {run} is no folder")
    if not os.path.exists(report):
        raise RecordError(f"the run in {run} has no report.json: it has not finished, or it "
                          f"was stopped")
    try:
        with open(report) as fh:
            summary = json.load(fh)
        verdict = summary["verdict"]
        ran = summary["name"]
    except (OSError, ValueError, KeyError, TypeError) as e:
        raise RecordError(f"{report} can't be read: {type(e).__name__} {e}") from None
    if ran != name:
        raise RecordError(f"{run} holds the run of signoff/{ran}.toml, not signoff/{name}.toml")
    if verdict == "PARTIAL" or summary.get("early") or summary.get("not_run"):
        raise RecordError(f"the run in {run} was cut short (verdict {verdict}, not run: "
                          f"{', '.join(summary.get('not_run') or []) or 'none'}): only a whole "
                          f"run is recorded")
    if verdict not in FINISHED:
        raise RecordError(f"{report} gives the verdict '{verdict}', which no whole run ends with")
    changed = changed_inputs(summary.get("inputs"), report)
    if changed:
        raise RecordError(f"the run in {run} was made on other files than the work tree's "
                          f"({', '.join(changed[:4])}{' and more' if len(changed) > 4 else ''}): "
                          f"run it again")
    if not os.path.exists(values):
        raise RecordError(f"{values} is missing")
    try:
        with open(values, newline="") as fh:
            lines = list(csv.reader(fh))
    except (OSError, ValueError, csv.Error) as e:
        raise RecordError(f"{values} can't be read: {e}") from None
    if not lines or lines[0] != COLUMNS:
        raise RecordError(f"{values} does not begin with the columns {','.join(COLUMNS)}")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        if len(line) != len(COLUMNS):
            raise RecordError(f"{values} line {number} has {len(line)} fields, not "
                              f"{len(COLUMNS)}: {','.join(line)}")
        rows.append(dict(zip(COLUMNS, line)))
    if not rows:
        raise RecordError(f"{values} holds no figures")
    when = datetime.datetime.fromtimestamp(os.path.getmtime(report)).strftime("%Y-%m-%d")
    return verdict, rows, when


def pooled(rows):
    """{(row, where without the sample): {unit, netlist, values}} in the order of rows."""
    groups = {}
    for r in rows:
        where = re.sub(r" sample \d+", "", r["where"]).strip()
        try:
            value = float(r["value"])
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise RecordError(f"{r['row']} at {r['where']}: '{r['value']}' is not a number")
        g = groups.setdefault((r["row"], where), {"unit": r["unit"], "netlist": r["netlist"],
                                                  "values": []})
        g["values"].append(value)
    return groups


def write_figures(path, first, groups):
    with open(path, "w", newline="") as fh:
        fh.write(first)
        w = csv.writer(fh, lineterminator="\n")
        w.writerow(["row", "where", "unit", "netlist", "n", "min", "max", "mean", "sigma"])
        for (row, where), g in groups.items():
            v = g["values"]
            sigma = statistics.stdev(v) if len(v) > 1 else 0.0
            w.writerow([row, where, g["unit"], g["netlist"], len(v), f"{min(v):.5g}",
                        f"{max(v):.5g}", f"{statistics.fmean(v):.5g}", f"{sigma:.4g}"])


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--run", default=os.path.join(ROOT, "build", "signoff", "unaband"))
    ap.add_argument("--macro", default=os.path.join(ROOT, "build", "signoff", "macro"))
    ap.add_argument("--run4", default=os.path.join(ROOT, "build", "signoff", "unaband4"))
    ap.add_argument("--macro4", default=os.path.join(ROOT, "build", "signoff", "macro4"))
    ap.add_argument("--out", default=DOC, help="folder of the records and their plots/")
    args = ap.parse_args(argv)
    try:
        import matplotlib  # noqa: F401
    except ImportError:
        print("record: the curves need matplotlib (pip install matplotlib)", file=sys.stderr)
        return 1
    out = os.path.abspath(args.out)
    figures_path, codes_path, figures4_path, plot_folder = (
        os.path.join(out, os.path.relpath(path, DOC)) for path in (OUT, CODES_OUT, OUT4, PLOTS))

    # every run read before anything is written
    try:
        verdict, rows, when = read_run(args.run, "unaband")
        macro_verdict, macro_rows, _ = read_run(args.macro, "macro")
        verdict4, rows4, when4 = read_run(args.run4, "unaband4")
        macro4_verdict, macro4_rows, macro4_when = read_run(args.macro4, "macro4")
        codes = code_table(args.run)
        rows += macro_rows
        rows4 += macro4_rows
        groups = pooled(rows)
        groups4 = pooled(rows4)
    except (OSError, ValueError) as e:
        print(f"record: can't read the run in {args.run}: {e}", file=sys.stderr)
        return 1
    except RecordError as e:
        print(f"record: {e}; nothing was recorded", file=sys.stderr)
        return 1

    # The curves go to a scratch folder first, so that a run whose curves can't be drawn leaves
    # the records as they were.
    scratch = tempfile.mkdtemp(prefix="unaband-record-")
    try:
        try:
            drawn = plots.draw(args.run, scratch) + plots.draw4(args.run, args.run4, scratch)
        except plots.PlotError as e:
            print(f"record: {e}; nothing was recorded", file=sys.stderr)
            return 1
        os.makedirs(plot_folder, exist_ok=True)
        for name in drawn:
            shutil.move(os.path.join(scratch, name), os.path.join(plot_folder, name))
    finally:
        shutil.rmtree(scratch, ignore_errors=True)

    first = (f"# Written by unaband/record.py (make record) from signoff run "
             f"signoff/unaband.toml and signoff/macro.toml of {when} at commit "
             f"{commit(args.run)}, verdicts {verdict} and {macro_verdict}; do not edit\n")
    with open(codes_path, "w", newline="") as fh:
        fh.write(first)
        w = csv.writer(fh, lineterminator="\n")
        w.writerow(["corner", "code", "f0_transistors_khz", "f0_model_khz"])
        w.writerows(codes)
    write_figures(figures_path, first, groups)

    dates = when4 if macro4_when == when4 else f"{when4} and {macro4_when}"
    first4 = (f"# Written by unaband/record.py (make record) from signoff run "
              f"signoff/unaband4.toml and signoff/macro4.toml of {dates} at commit "
              f"{commit(args.run4)}, verdicts {verdict4} and {macro4_verdict}; do not edit\n")
    write_figures(figures4_path, first4, groups4)

    print(f"record: {len(groups)} row and corner groups from {len(rows)} figures "
          f"({verdict}) written to {os.path.relpath(figures_path, ROOT)}; curves "
          f"{', '.join(drawn)} in {os.path.relpath(plot_folder, ROOT)}")
    print(f"record: {len(groups4)} row and corner groups from {len(rows4)} fourth-order "
          f"figures ({verdict4}) written to {os.path.relpath(figures4_path, ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
