"""The datasheet's THD and noise curves and the dynamic range, from the runs of make curves.

    python3 -m unaband.curves [--runs build/curves]

Reads the thd_sweep bench's run (TUNE=0) and the noise bench's run (TUNE=3), both at tt, and
writes doc/dynamic-range.csv and the curves thd_amplitude.png and noise_spectrum.png in doc/plots.
"""

import argparse
import csv
import glob
import os
import sys

import numpy as np

from unaband import measure
from unaband.record import commit

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUT = os.path.join(ROOT, "doc", "dynamic-range.csv")
PLOTS = os.path.join(ROOT, "doc", "plots")
SWEEP_COMMAND = "signoff sim signoff/unaband.toml thd_sweep --corner tt --at tune=0"
NOISE_COMMAND = "signoff sim signoff/unaband.toml noise --corner tt --at tune=3"


def one_folder(pattern):
    found = glob.glob(pattern)
    if len(found) != 1:
        raise measure.Refused(f"{pattern}: {len(found)} run folders, expected 1")
    return found[0]


def sweep_curve(folder):
    """(amplitudes in A, THD in %) of the sweep, and its figures."""
    figures = dict(measure.measure_dir("sweep", folder))
    blocks = measure.read_wrdata(folder, "thd_sweep.dat", 3)
    amplitudes = np.array([rows[0, 1] for _, rows in blocks])
    return amplitudes, np.array([figures[measure.sweep_thd_name(a)] for a in amplitudes]), figures


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--runs", default=os.path.join(ROOT, "build", "curves"))
    args = ap.parse_args(argv)
    try:
        import matplotlib
    except ImportError:
        print("curves: the curves need matplotlib (pip install matplotlib)", file=sys.stderr)
        return 1
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    try:
        sweep = one_folder(os.path.join(args.runs, "sweep", "spec", "thd_sweep", "tt_*"))
        noise = one_folder(os.path.join(args.runs, "noise", "spec", "noise", "tt_*"))
        amplitudes, thd, figures = sweep_curve(sweep)
        meta = measure.read_meta(noise, "noise_meta.txt", ("f0_hz",))
        spectrum = measure._one_block(measure.read_wrdata(noise, "noise.dat", 2), "noise.dat")
        (_, noise_tune3), = measure.noise_figures(spectrum[:, 0], spectrum[:, 1], meta["f0_hz"])
    except (measure.Refused, OSError) as error:
        print(f"curves: {error}", file=sys.stderr)
        return 1

    stamp = f"at commit {commit()}, tt (1.8 V, 27 C), the project's netlists as configured"
    os.makedirs(PLOTS, exist_ok=True)
    with open(OUT, "w", newline="") as file:
        file.write(f"# Written by unaband/curves.py (make curves) from '{SWEEP_COMMAND}' {stamp}; do not edit\n")
        writer = csv.writer(file, lineterminator="\n")
        writer.writerow(["figure", "value", "unit"])
        for level in measure.SWEEP_LEVELS:
            tag = f"{level:g}".replace(".", "p")
            writer.writerow([f"amplitude at {level:g} % THD", f"{figures[f'amp_{tag}pct_na']:.4g}", "nA peak"])
            writer.writerow([f"dynamic range at {level:g} % THD", f"{figures[f'dr_{tag}pct_db']:.3g}", "dB"])
        writer.writerow(["output noise over f0/2 to 2 f0 at TUNE=0", f"{figures['out_noise_na']:.4g}", "nA rms"])
        for amplitude, value in zip(amplitudes, thd):
            writer.writerow([f"THD at {amplitude * 1e9:.4g} nA peak", f"{value:.4g}", "%"])

    # THD against amplitude
    fig, ax = plt.subplots(figsize=(6.4, 3.8), dpi=100)
    ax.plot(amplitudes * 1e9, thd, "o-", color="#2a6f97")
    for level in measure.SWEEP_LEVELS:
        ax.axhline(level, color="grey", linewidth=0.6, linestyle="--")
    ax.axvline(20, color="#c44536", linewidth=0.6)
    ax.set_xlabel("input amplitude at f0 (nA peak)")
    ax.set_ylabel("THD of the output current (%)")
    ax.set_title("TUNE=0, tt, 1.8 V, 27 C, transistors; the row's 20 nA in red", fontsize=10)
    ax.set_xlim(0, amplitudes[-1] * 1e9 * 1.05)
    ax.set_ylim(0, max(thd) * 1.1)
    ax.grid(True, linewidth=0.3)
    fig.tight_layout()
    fig.savefig(os.path.join(PLOTS, "thd_amplitude.png"))
    plt.close(fig)

    # output noise spectrum
    f0 = meta["f0_hz"]
    fig, ax = plt.subplots(figsize=(6.4, 3.8), dpi=100)
    ax.loglog(spectrum[:, 0] / 1e3, spectrum[:, 1] * 1e12, color="#2a6f97")
    ax.axvspan(f0 / 2e3, 2 * f0 / 1e3, color="#e0e0e0", zorder=0)
    ax.set_xlim(10, 10e3)
    ax.set_xlabel("frequency (kHz)")
    ax.set_ylabel("output noise current (pA/√Hz)")
    ax.set_title(f"TUNE=3, tt, C0 = 47 pF: {noise_tune3:.2f} nA rms over f0/2 to 2 f0 (shaded)", fontsize=10)
    ax.grid(True, which="both", linewidth=0.3)
    fig.tight_layout()
    fig.savefig(os.path.join(PLOTS, "noise_spectrum.png"))
    plt.close(fig)

    print(f"curves: {os.path.relpath(OUT, ROOT)}, thd_amplitude.png and noise_spectrum.png in "
          f"{os.path.relpath(PLOTS, ROOT)}; 1 % THD at {figures['amp_1pct_na']:.3g} nA, "
          f"dynamic range {figures['dr_1pct_db']:.3g} dB")
    return 0


if __name__ == "__main__":
    sys.exit(main())
