"""The model's centre frequency against the transistors' at every TUNE code, at one corner.

    python3 -m model.check [--order 2|4] [--corner tt --temp 27 --vdd 1.8]

It fits the model at the corner (model.fit), runs the model's AC bench (model/ac.sp, or
model/ac4.sp for the fourth-order filter) and the whole filter's (benches/ac.sp, benches/ac4.sp)
side by side, measures both with unaband.measure and prints the worst code's error of f0 as
f0_err_pct, or of fc as fc_err_pct. Under the sign-off the transistors are its netlists, with the
core extracted; by hand they are the schematics.
"""

import argparse
import os
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

from model import fit

CODES = fit.CODES

# order: bench, model card, centre frequency's name
ORDERS = {2: ("ac", "unaband.mod", "f0"), 4: ("ac4", "unaband4.mod", "fc")}


def measure_ac(folder, mode, name):
    m = subprocess.run([sys.executable, "-m", "unaband.measure", mode, folder], cwd=fit.ROOT,
                       capture_output=True, text=True)
    if m.returncode != 0:
        raise fit.FitError(f"unaband.measure {mode} {folder}: {m.stderr.strip()}")
    values = fit.figures(m.stdout, folder)
    return fit.need(values, [f"{name}_code{c}_khz" for c in CODES], folder)


def compare(setting, out, order):
    bench, card, name = ORDERS[order]
    osdi = fit.compile_model(out)
    model_dir = os.path.join(out, f"model_{bench}")
    os.makedirs(model_dir, exist_ok=True)
    with ThreadPoolExecutor(max_workers=2) as pool:
        transistors = pool.submit(fit.run_deck, setting.deck(f"benches/{bench}.sp"),
                                  os.path.join(out, bench))
        fit.fit(setting, os.path.join(out, "fit"), order=order)
        shutil.copy(os.path.join(out, "fit", card), model_dir)
        fit.run_deck(setting.deck(f"model/{bench}.sp"), model_dir, osdi=osdi)
        transistors.result()
    f_model = measure_ac(model_dir, bench, name)
    f_transistor = measure_ac(os.path.join(out, bench), bench, name)
    return f_model, f_transistor


def main(argv=None):
    orders = argparse.ArgumentParser(add_help=False)
    orders.add_argument("--order", type=int, choices=sorted(ORDERS), default=2)
    known, rest = orders.parse_known_args(argv)
    order = known.order
    setting, out = fit.setting_from_args(rest, __doc__.splitlines()[0])
    name = ORDERS[order][2]
    try:
        f_model, f_transistor = compare(setting, out, order)
    except (fit.FitError, OSError) as e:
        print(f"model.check: {e}", file=sys.stderr)
        return 1
    errors = [abs(m / t - 1) * 100 for m, t in zip(f_model, f_transistor)]
    print(f"# code  model {name} (kHz)  transistors' {name} (kHz)  error (%)")
    for c, m, t, e in zip(CODES, f_model, f_transistor, errors):
        print(f"# {c}  {m:.2f}  {t:.2f}  {e:.2f}")
    print(f"{name}_err_pct = {max(errors):.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
