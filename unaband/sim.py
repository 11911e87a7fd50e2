"""Run UNABAND's system benches in plain ngspice at one condition and print their figures.

The netlists are the schematics, with the transducer at PIN and the input stage.

    python3 -m unaband.sim --corner ss --temp -40 --vdd 1.62 --tune 7 [--order 4] [--out build/sim]

Each bench deck in benches/ is copied into its own run folder with its kit line replaced by the
chosen corner's model files, and with the condition's .temp and .params after the deck's own
defaults (the last .param wins in ngspice). The corner's resistors and capacitors follow the
specification's check: ss runs with high R and C, ff with low R and C, tt, sf and fs nominal.
unaband.measure reads each run folder, as in sign-off. Any failed run or refused measurement
exits non-zero; no figure is made up.

Printed for the second-order filter: f0 (kHz), Q and H0 at the chosen code (from the ac bench,
which sweeps all 8 codes), THD (%) of a 20 nA-peak input at f0, supply current (uA) and, for
information, the output noise over f0/2..2 f0 (nA rms). For the fourth-order filter (--order 4):
fc (kHz), the bandwidth over fc, the gain at fc, THD at fc, supply current and the output noise
over fc/2..2 fc.
"""

import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "combined")
CORNERS = {"tt": "nom", "ss": "high", "ff": "low", "sf": "nom", "fs": "nom"}
BENCHES = {2: ("ac", "thd", "idd", "noise"), 4: ("ac4", "thd4", "idd4", "noise4")}
MODES = {"ac": "ac", "thd": "thd", "noise": "noise", "ac4": "ac4", "thd4": "thd", "noise4": "noise"}
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
setcs sourcepath = ( $sourcepath '{root}' )
"""


def header(corner, temp, vdd, tune, rc=None):
    rc = rc or CORNERS[corner]
    rescap = "typical" if rc == "nom" else rc
    lines = [f"* corner {corner} (R and C {rc}), {temp} C, {vdd} V, TUNE={tune}"]
    lines += [f".param {p}" for p in ("MC_MM_SWITCH=0", "MC_PR_SWITCH=0", "corner_factor=1",
                                      "process_mc_factor=1", "mismatch_factor=1")]
    inc = [f"continuous/parameters_fet_{corner}.spice", f"continuous/parameters_res_{rc}.spice",
           f"continuous/parameters_cap_{rc}.spice"]
    inc += [f"continuous/models_{m}.spice"
            for m in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    inc += [f"corners/{corner}.spice", f"corners/{corner}/specialized_cells.spice",
            f"rescap/res_{rescap}__cap_{rescap}.spice",
            f"rescap/res_{rescap}__cap_{rescap}__lin.spice"]
    lines += [f".include {os.path.join(KIT, f)}" for f in inc]
    return "\n".join(lines) + "\n"


def make_deck(bench, corner, temp, vdd, tune):
    src = open(os.path.join(ROOT, "benches", bench + ".sp")).read().splitlines()
    out, placed = [], False
    for line in src:
        if re.match(r"^\.lib\s", line, re.I):
            out.append(header(corner, temp, vdd, tune).rstrip("\n"))
            continue
        if re.match(r"^\.control\b", line, re.I) and not placed:
            out.append(f".temp {temp}")
            out.append(f".param vdd={vdd} tune={tune}")
            placed = True
        out.append(line)
    if not placed:
        raise SystemExit(f"sim: benches/{bench}.sp has no .control block")
    return "\n".join(out) + "\n"


def run_ngspice(deck, folder):
    """Run one deck as run.sp in folder; return its log. Any ngspice error raises RuntimeError."""
    with open(os.path.join(folder, "run.sp"), "w") as fh:
        fh.write(deck)
    with open(os.path.join(folder, ".spiceinit"), "w") as fh:
        fh.write(SPICEINIT.format(root=ROOT))
    with open(os.path.join(folder, "run.log"), "w") as log:
        r = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                           stderr=subprocess.STDOUT)
    text = open(os.path.join(folder, "run.log")).read()
    errors = [ln for ln in text.splitlines() if re.match(r"\s*error\b", ln, re.I)]
    if r.returncode != 0 or errors:
        raise RuntimeError(f"ngspice failed in {folder} "
                           f"({errors[:2] or 'exit %d' % r.returncode}); see its run.log")
    return text


def run(bench, args, base):
    d = os.path.join(base, bench)
    os.makedirs(d, exist_ok=True)
    for f in os.listdir(d):
        os.remove(os.path.join(d, f))
    text = run_ngspice(make_deck(bench, args.corner, args.temp, args.vdd, args.tune), d)
    figs = dict(re.findall(r"^(\w+) = (\S+)$", text, re.M))
    if bench in MODES:
        m = subprocess.run([sys.executable, "-m", "unaband.measure", MODES[bench], d], cwd=ROOT,
                           capture_output=True, text=True)
        if m.returncode != 0:
            raise RuntimeError(f"{bench}: {m.stderr.strip()}")
        figs["lines"] = m.stdout.splitlines()
    return figs


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default="tt", choices=sorted(CORNERS))
    ap.add_argument("--temp", default="27")
    ap.add_argument("--vdd", default="1.8")
    ap.add_argument("--tune", default="3", choices=[str(c) for c in range(8)])
    ap.add_argument("--order", default="2", choices=["2", "4"])
    ap.add_argument("--out", default=os.path.join(ROOT, "build", "sim"))
    args = ap.parse_args(argv)
    float(args.temp), float(args.vdd)
    order = int(args.order)
    name = f"{args.corner}_{args.temp}C_{args.vdd}V_tune{args.tune}" + ("_order4" if order == 4 else "")
    base = os.path.join(args.out, name)
    with ThreadPoolExecutor(max_workers=len(BENCHES[order])) as pool:
        futures = {b: pool.submit(run, b, args, base) for b in BENCHES[order]}
        try:
            res = {b: f.result() for b, f in futures.items()}
        except RuntimeError as e:
            print(f"sim: {e}", file=sys.stderr)
            return 1
    tune = int(args.tune)
    ac, thd, noise, idd = ("ac4", "thd4", "noise4", "idd4") if order == 4 else ("ac", "thd",
                                                                             "noise", "idd")
    lines = res[ac]["lines"]
    if order == 4:
        title = "UNABAND4"
        figures = [("fc_khz", values(lines, f"fc_code{tune}_khz"), None),
                   ("bw", values(lines, "bw"), tune), ("gain_fc", values(lines, "gain_fc"), tune)]
    else:
        title = "UNABAND"
        figures = [("f0_khz", values(lines, f"f0_code{tune}_khz"), None),
                   ("q", values(lines, "q"), tune), ("h0", values(lines, "h0"), tune)]
    figures += [("thd_pct", values(res[thd]["lines"], "thd_pct"), None),
                ("idd_ua", [res[idd]["idd_ua"]] if "idd_ua" in res[idd] else [], None),
                ("out_noise_na", values(res[noise]["lines"], "out_noise_na"), None)]

    # a figure of every code comes in all 8 codes' values, any other at least once
    if any(len(found) != 8 if code is not None else not found for _, found, code in figures):
        print("sim: a figure is missing from the runs in " + base, file=sys.stderr)
        return 1
    print(f"# {title} at {args.corner}, {args.temp} C, {args.vdd} V, TUNE={tune}, schematic "
          f"netlists; runs in {base}")
    for name, found, code in figures:
        print(f"{name} = {found[code or 0]}")
    return 0


def values(lines, name):
    return [ln.split(" = ")[1] for ln in lines if ln.startswith(name + " = ")]


if __name__ == "__main__":
    sys.exit(main())
