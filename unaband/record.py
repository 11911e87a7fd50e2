"""Record the figures of the last whole sign-off run for the datasheet and the error budget.

    python3 -m unaband.record [--run build/signoff/unaband]   (make record)

Reads the run's spec/values.csv and report.json and writes doc/signoff-figures.csv: for each row
and corner (samples pooled, other conditions kept), the count, min, max, mean and sigma of the
figure, its unit and the netlist it came from. The first line names the run. A run that did not
finish, or a file that can't be read, records nothing.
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

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUT = os.path.join(ROOT, "doc", "signoff-figures.csv")


def commit():
    r = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                       text=True)
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True).stdout.strip()
    return (r.stdout.strip() or "unknown") + (" with uncommitted changes" if dirty else "")


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--run", default=os.path.join(ROOT, "build", "signoff", "unaband"))
    args = ap.parse_args(argv)
    values = os.path.join(args.run, "spec", "values.csv")
    report = os.path.join(args.run, "report.json")
    try:
        verdict = json.load(open(report))["verdict"]
        rows = list(csv.DictReader(open(values)))
    except (OSError, KeyError, ValueError) as e:
        print(f"record: can't read the run in {args.run}: {e}", file=sys.stderr)
        return 1
    if not rows:
        print(f"record: {values} holds no figures", file=sys.stderr)
        return 1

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

    when = datetime.datetime.fromtimestamp(os.path.getmtime(report)).strftime("%Y-%m-%d")
    with open(OUT, "w", newline="") as fh:
        fh.write(f"# Written by unaband/record.py (make record) from signoff run "
                 f"signoff/unaband.toml of {when} at commit {commit()}, verdict {verdict}; "
                 f"do not edit\n")
        w = csv.writer(fh, lineterminator="\n")
        w.writerow(["row", "where", "unit", "netlist", "n", "min", "max", "mean", "sigma"])
        for (row, where), g in groups.items():
            v = g["values"]
            sigma = statistics.stdev(v) if len(v) > 1 else 0.0
            w.writerow([row, where, g["unit"], g["netlist"], len(v), f"{min(v):.5g}",
                        f"{max(v):.5g}", f"{statistics.fmean(v):.5g}", f"{sigma:.4g}"])
    print(f"record: {len(groups)} row and corner groups from {len(rows)} figures "
          f"({verdict}) written to {os.path.relpath(OUT, ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
