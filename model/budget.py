"""Error budget of f0, Q and H0 from the Verilog-A model, and of fc and the bandwidth from the
fourth-order model.

    python3 -m model.budget [--out build/budget]   make budget: every corner, by hand
    python3 -m model.budget --drift                the sign-off's budget bench: f0_drift_pct

By hand, the models are fitted on the schematics at the specification's corners and at the typical
process with each of the kit's resistor and capacitor corners and the slow and fast devices
(model.fit), and swept over the 8 codes from -40 to 85 C (model/sweep.sp, and model/sweep4.sp for
the fourth order, whose fc and bandwidth unaband.measure takes from each AC sweep). Each source of
the budget is one group of fitted parameters moved from its typical value to its corner's, at
27 C; temperature is the typical sweep itself; mismatch is the spread of f0 (fc for the fourth
order) at TUNE=3 in the sign-off's mismatch row, read from the recorded sign-off figures. The
budget is printed and written to doc/budget.csv, which the datasheet reads, and the fourth
order's to doc/budget4.csv.
"""

import argparse
import csv
import datetime
import math
import os
import re
import shutil
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor

from model import fit
from unaband import measure, record

ROOT = fit.ROOT
LIMITS = os.path.join(ROOT, "signoff", "unaband.limits.toml")
FIGURES = os.path.join(ROOT, "doc", "signoff-figures.csv")
FIGURES4 = os.path.join(ROOT, "doc", "signoff-figures4.csv")
BUDGET = os.path.join(ROOT, "doc", "budget.csv")
BUDGET4 = os.path.join(ROOT, "doc", "budget4.csv")
T_REF = 27.0
RC = {"high": "high", "low": "low", None: "nom"}

# source of the budget: (name, fit it comes from, parameters moved)
SOURCES = (
    ("resistor, high R", "tt_rc_high", ("r_bias", "tc_bias")),
    ("resistor, low R", "tt_rc_low", ("r_bias", "tc_bias")),
    ("capacitor, high C", "tt_rc_high", ("c_unit",)),
    ("capacitor, low C", "tt_rc_low", ("c_unit",)),
    ("bias n_s/n_b, slow devices", "ss", ("r_bias", "tc_bias")),
    ("bias n_s/n_b, fast devices", "ff", ("r_bias", "tc_bias")),
    ("follower k, slow devices", "ss", ("k0", "k1")),
    ("follower k, fast devices", "ff", ("k0", "k1")),
    ("beta, gzx, c' and sinks, slow devices", "ss", ("beta", "gzx", "cp", "x_sink", "copy_dc")),
    ("beta, gzx, c' and sinks, fast devices", "ff", ("beta", "gzx", "cp", "x_sink", "copy_dc")),
)
# the fourth order's: its k law has its own parameters, and the link is a source of its own
LINK = ("link_share", "link_gain0", "link_gain1", "link_fp", "link_n")
SOURCES4 = tuple((name, source, ("k_1ua", "k_slope") if names == ("k0", "k1") else names)
                 for name, source, names in SOURCES) + (
    ("link, slow devices", "ss", LINK),
    ("link, fast devices", "ff", LINK),
)


def spec_corners():
    with open(LIMITS, "rb") as fh:
        corners = tomllib.load(fh)["corner"]
    return {c["name"]: (c["process"], c["temp"], c["vdd"], RC[c.get("res")]) for c in corners}


def card(params, module="unaband"):
    return f".model {module}_fit {module} (\n" + "\n".join(
        f"+ {k} = {v:.8g}" for k, v in sorted(params.items())) + " )\n"


def read_card(path):
    return {k: float(v) for k, v in re.findall(r"^\+ (\w+) = (\S+)", open(path).read(), re.M)}


def sweep(params, folder, osdi, setting):
    """f0, Q and H0 at every code and temperature: {(temp, code): (f0, q, h0)}."""
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "unaband.mod"), "w") as fh:
        fh.write(card(params))
    fit.run_deck(setting.deck("model/sweep.sp"), folder, osdi=osdi)
    table = {}
    for line in open(os.path.join(folder, "sweep.dat")).read().split("\n"):
        if not line.strip():
            continue
        tok = line.split()
        if len(tok) != 5:
            raise fit.FitError(f"{folder}/sweep.dat: unparsed line '{line}'")
        table[(float(tok[0]), int(tok[1]))] = tuple(float(x) for x in tok[2:])
    temps = {t for t, _ in table}
    if len(table) != len(temps) * 8 or T_REF not in temps or min(temps) > -40 or max(temps) < 85:
        raise fit.FitError(f"{folder}/sweep.dat: not every code from -40 to 85 C")
    return table


def sweep4(params, folder, osdi, setting):
    """fc and the bandwidth over fc of the fourth-order model at every code and temperature:
    {(temp, code): (fc, bw)}."""
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "unaband4.mod"), "w") as fh:
        fh.write(card(params, "unaband4"))
    fit.run_deck(setting.deck("model/sweep4.sp"), folder, osdi=osdi)
    table = {}
    try:
        for names, rows in measure.read_wrdata(folder, "sweep4.dat", 5):
            temp, code = float(rows[0, 1]), int(round(rows[0, 2]))
            if (temp, code) in table or not (rows[:, 1:3] == rows[0, 1:3]).all():
                raise fit.FitError(f"{folder}/sweep4.dat: a block is not one code at one temperature")
            r = measure.measure_bandpass4(rows[:, 0], rows[:, 3] + 1j * rows[:, 4],
                                          f"sweep4.dat at {temp:g} C, TUNE={code}")
            table[(temp, code)] = (r["fc"], r["bw"])
    except measure.Refused as e:
        raise fit.FitError(f"{folder}: {e}") from None
    temps = {t for t, _ in table}
    if len(table) != len(temps) * 8 or T_REF not in temps or min(temps) > -40 or max(temps) < 85:
        raise fit.FitError(f"{folder}/sweep4.dat: not every code from -40 to 85 C")
    return table


def drift_pct(table):
    """Worst code's largest f0 change from its value at 27 C, over -40 to 85 C."""
    return max(abs(f[0] / table[(T_REF, c)][0] - 1) * 100 for (t, c), f in table.items())


def change_pct(table, base, index):
    """Smallest and largest change of one figure from base at 27 C, over the codes."""
    d = [(table[(T_REF, c)][index] / base[(T_REF, c)][index] - 1) * 100 for c in fit.CODES]
    return min(d), max(d)


def mismatch_sigma_pct(path=FIGURES, row="f0_tune3_mismatch"):
    """f0 (or fc) at TUNE=3 with mismatch, per corner: sigma over mean, from the recorded
    figures."""
    if not os.path.exists(path):
        raise fit.FitError(f"no recorded sign-off figures ({os.path.relpath(path, ROOT)}); "
                           "record them with make record after a sign-off run")
    rows = [r for r in csv.DictReader(ln for ln in open(path) if not ln.startswith("#"))
            if r["row"] == row]
    if not rows:
        raise fit.FitError(f"{os.path.relpath(path, ROOT)} holds no {row} row")
    return {r["where"]: float(r["sigma"]) / float(r["mean"]) * 100 for r in rows}


def by_hand(out):
    corners = spec_corners()
    settings = {name: fit.Setting(p, t, v, False, rc=rc) for name, (p, t, v, rc) in corners.items()}
    settings["tt_rc_high"] = fit.Setting("tt", T_REF, 1.8, False, rc="high")
    settings["tt_rc_low"] = fit.Setting("tt", T_REF, 1.8, False, rc="low")
    settings["ss"] = fit.Setting("ss", T_REF, 1.8, False, rc="nom")
    settings["ff"] = fit.Setting("ff", T_REF, 1.8, False, rc="nom")
    osdi = fit.compile_model(out)
    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = {n: pool.submit(fit.fit, s, os.path.join(out, n, "fit")) for n, s in settings.items()}
        both = {n: j.result() for n, j in jobs.items()}
    fits = {n: p for n, (p, _) in both.items()}
    fits4 = {n: p4 for n, (_, p4) in both.items()}

    tt = settings["tt"]
    base = sweep(fits["tt"], os.path.join(out, "tt", "sweep"), osdi, tt)
    rows = []
    for name, source, names in SOURCES:
        moved = dict(fits["tt"], **{k: fits[source][k] for k in names})
        table = sweep(moved, os.path.join(out, "moved", re.sub(r"\W+", "_", name)), osdi, tt)
        rows.append((name, change_pct(table, base, 0), change_pct(table, base, 1),
                     change_pct(table, base, 2)))
    lo = min((base[(t, c)][0] / base[(T_REF, c)][0] - 1) * 100 for t, c in base)
    hi = max((base[(t, c)][0] / base[(T_REF, c)][0] - 1) * 100 for t, c in base)
    rows.append(("temperature, -40 to 85 C", (lo, hi), (0.0, 0.0), (0.0, 0.0)))
    sigma = mismatch_sigma_pct()
    worst = max(sigma.values())
    rows.append(("mismatch, 3 sigma at TUNE=3", (-3 * worst, 3 * worst), (math.nan,) * 2,
                 (math.nan,) * 2))

    corner_tables = {n: sweep(fits[n], os.path.join(out, n, "sweep"), osdi, settings[n])
                     for n in corners}
    return (rows, corner_tables, sigma), by_hand4(out, osdi, settings, fits4, corners)


def by_hand4(out, osdi, settings, fits4, corners):
    """The fourth order's budget: fc and the bandwidth for each source, over temperature and at
    each corner."""
    tt = settings["tt"]
    runs = {"tt": (fits4["tt"], os.path.join(out, "tt", "sweep4"), tt)}
    for name, source, names in SOURCES4:
        moved = dict(fits4["tt"], **{k: fits4[source][k] for k in names})
        runs[name] = (moved, os.path.join(out, "moved4", re.sub(r"\W+", "_", name)), tt)
    for n in corners:
        if n != "tt":
            runs[n] = (fits4[n], os.path.join(out, n, "sweep4"), settings[n])
    with ThreadPoolExecutor(max_workers=4) as pool:
        jobs = {n: pool.submit(sweep4, p, folder, osdi, s) for n, (p, folder, s) in runs.items()}
        tables = {n: j.result() for n, j in jobs.items()}

    base = tables["tt"]
    rows = [(name, change_pct(tables[name], base, 0), change_pct(tables[name], base, 1))
            for name, _, _ in SOURCES4]
    fc = [(base[(t, c)][0] / base[(T_REF, c)][0] - 1) * 100 for t, c in base]
    bw = [(base[(t, c)][1] / base[(T_REF, c)][1] - 1) * 100 for t, c in base]
    rows.append(("temperature, -40 to 85 C", (min(fc), max(fc)), (min(bw), max(bw))))
    sigma = mismatch_sigma_pct(FIGURES4, "fc_tune3")
    worst = max(sigma.values())
    rows.append(("mismatch, 3 sigma at TUNE=3", (-3 * worst, 3 * worst), (math.nan,) * 2))
    return rows, {n: tables[n] for n in corners}, sigma


def stamp(what):
    when = datetime.date.today().isoformat()
    return (f"# Written by model/budget.py (make budget) on {when} at commit {record.commit()}, "
            f"the {what} fitted on the schematics; do not edit")


def save(path, lines, sigma, figure):
    """Adds the mismatch table of sigma over mean per corner and writes the budget to path."""
    lines += ["", f"corner,{figure}_sigma_over_mean_pct"]
    lines += [f"{where},{s:.3g}" for where, s in sigma.items()]
    text = "\n".join(lines) + "\n"
    with open(path, "w") as fh:
        fh.write(text)
    return text


def write(rows, corner_tables, sigma):
    lines = [stamp("Verilog-A model")]
    lines.append("source,f0_min_pct,f0_max_pct,q_min_pct,q_max_pct,h0_min_pct,h0_max_pct")
    for name, f, q, h in rows:
        lines.append(",".join([f'"{name}"'] + [f"{x:.3g}" for x in (*f, *q, *h)]))
    lines.append("")
    lines.append("corner,f0_code0_khz_min,f0_code0_khz_max,f0_code7_khz_min,f0_code7_khz_max,"
                 "q_min,q_max,h0_min,h0_max,f0_drift_pct")
    for n, table in corner_tables.items():
        f0 = {c: [table[(t, c2)][0] / 1e3 for t, c2 in table if c2 == c] for c in (0, 7)}
        q = [v[1] for v in table.values()]
        h0 = [v[2] for v in table.values()]
        lines.append(",".join([n] + [f"{x:.4g}" for x in (min(f0[0]), max(f0[0]), min(f0[7]),
                                                          max(f0[7]), min(q), max(q), min(h0),
                                                          max(h0), drift_pct(table))]))
    return save(BUDGET, lines, sigma, "f0_tune3")


def write4(rows, corner_tables, sigma):
    lines = [stamp("fourth-order Verilog-A model")]
    lines.append("source,fc_min_pct,fc_max_pct,bw_min_pct,bw_max_pct")
    for name, fc, bw in rows:
        lines.append(",".join([f'"{name}"'] + [f"{x:.3g}" for x in (*fc, *bw)]))
    lines.append("")
    lines.append("corner,fc_code0_khz_min,fc_code0_khz_max,fc_code7_khz_min,fc_code7_khz_max,"
                 "bw_min,bw_max,fc_drift_pct")
    for n, table in corner_tables.items():
        fc = {c: [table[(t, c2)][0] / 1e3 for t, c2 in table if c2 == c] for c in (0, 7)}
        bw = [v[1] for v in table.values()]
        lines.append(",".join([n] + [f"{x:.4g}" for x in (min(fc[0]), max(fc[0]), min(fc[7]),
                                                          max(fc[7]), min(bw), max(bw),
                                                          drift_pct(table))]))
    return save(BUDGET4, lines, sigma, "fc_tune3")


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--drift", action="store_true")
    ap.add_argument("--out", default=os.path.join(ROOT, "build", "budget"))
    args = ap.parse_args(argv)
    try:
        if args.drift:
            setting, out = fit.setting_from_args([], __doc__.splitlines()[0])
            osdi = fit.compile_model(out)
            params, _ = fit.fit(setting, os.path.join(out, "fit"), order=2)
            table = sweep(params, os.path.join(out, "sweep"), osdi, setting)
            print(f"f0_drift_pct = {drift_pct(table):.4g}")
            return 0
        if os.path.isdir(args.out):
            shutil.rmtree(args.out)
        second, fourth = by_hand(args.out)
        text = write(*second)
        text4 = write4(*fourth)
    except (fit.FitError, OSError) as e:
        print(f"model.budget: {e}", file=sys.stderr)
        return 1
    print(f"# model error budget, schematic netlists; written to {os.path.relpath(BUDGET, ROOT)}")
    print(text, end="")
    print(f"# fourth-order model's budget of fc and the bandwidth; written to "
          f"{os.path.relpath(BUDGET4, ROOT)}")
    print(text4, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
