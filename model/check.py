"""The model's f0 against the transistors' at every TUNE code, at one corner.

    python3 -m model.check [--corner tt --temp 27 --vdd 1.8]

It fits the model at the corner (model.fit), runs the model's AC bench (model/ac.sp) and the whole
filter's (benches/ac.sp) side by side, measures both with unaband.measure and prints the worst
code's f0 error as f0_err_pct. Under the sign-off the transistors are its netlists, with the core
extracted; by hand they are the schematics.
"""

import os
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

from model import fit

CODES = fit.CODES


def measure_ac(folder):
    m = subprocess.run([sys.executable, "-m", "unaband.measure", "ac", folder], cwd=fit.ROOT,
                       capture_output=True, text=True)
    if m.returncode != 0:
        raise fit.FitError(f"unaband.measure ac {folder}: {m.stderr.strip()}")
    values = fit.figures(m.stdout, folder)
    return fit.need(values, [f"f0_code{c}_khz" for c in CODES], folder)


def compare(setting, out):
    osdi = fit.compile_model(out)
    model_dir = os.path.join(out, "model_ac")
    os.makedirs(model_dir, exist_ok=True)
    with ThreadPoolExecutor(max_workers=2) as pool:
        transistors = pool.submit(fit.run_deck, setting.deck("benches/ac.sp"),
                                  os.path.join(out, "ac"))
        fit.fit(setting, os.path.join(out, "fit"))
        shutil.copy(os.path.join(out, "fit", "unaband.mod"), model_dir)
        fit.run_deck(setting.deck("model/ac.sp"), model_dir, osdi=osdi)
        transistors.result()
    f_model = measure_ac(model_dir)
    f_transistor = measure_ac(os.path.join(out, "ac"))
    return f_model, f_transistor


def main(argv=None):
    setting, out = fit.setting_from_args(argv, __doc__.splitlines()[0])
    try:
        f_model, f_transistor = compare(setting, out)
    except (fit.FitError, OSError) as e:
        print(f"model.check: {e}", file=sys.stderr)
        return 1
    errors = [abs(m / t - 1) * 100 for m, t in zip(f_model, f_transistor)]
    print("# code  model f0 (kHz)  transistors' f0 (kHz)  error (%)")
    for c, m, t, e in zip(CODES, f_model, f_transistor, errors):
        print(f"# {c}  {m:.2f}  {t:.2f}  {e:.2f}")
    print(f"f0_err_pct = {max(errors):.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
