"""The datasheet's curves, drawn from the last whole sign-off run's folders."""

import os

import numpy as np

CODES = range(8)


class PlotError(Exception):
    pass


def read_ac(path):
    """{code: (frequency, |H|)} from an ac bench's ac.dat (or the ac4 bench's ac4.dat), one block
    a code."""
    if not os.path.exists(path):
        raise PlotError(f"{path} is missing")
    blocks = {}
    for line in open(path):
        tok = line.split()
        if not tok or tok[0] == "frequency":
            continue
        try:
            f, code, re_h, im_h = (float(x) for x in tok)
        except ValueError:
            raise PlotError(f"{path}: unparsed line '{line.strip()}'") from None
        blocks.setdefault(int(code), []).append((f, abs(complex(re_h, im_h))))
    if sorted(blocks) != list(CODES):
        raise PlotError(f"{path}: codes {sorted(blocks)}, not 0 to 7")
    return {c: np.array(v).T for c, v in blocks.items()}


def read_sweep(path):
    """{code: (temperature, f0)} from the budget's sweep.dat."""
    if not os.path.exists(path):
        raise PlotError(f"{path} is missing")
    rows = {}
    for line in open(path):
        tok = line.split()
        if not tok:
            continue
        if len(tok) != 5:
            raise PlotError(f"{path}: unparsed line '{line.strip()}'")
        rows.setdefault(int(tok[1]), []).append((float(tok[0]), float(tok[2])))
    if sorted(rows) != list(CODES):
        raise PlotError(f"{path}: codes {sorted(rows)}, not 0 to 7")
    return {c: np.array(sorted(set(v))).T for c, v in rows.items()}


def draw(run, out):
    """Writes ac_codes.png and f0_temperature.png into out; returns their names."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    transistors = read_ac(os.path.join(run, "spec", "model", "tt", "ac", "ac.dat"))
    model = read_ac(os.path.join(run, "spec", "model", "tt", "model_ac", "ac.dat"))
    sweep = read_sweep(os.path.join(run, "spec", "budget", "tt", "sweep", "sweep.dat"))
    os.makedirs(out, exist_ok=True)
    colours = plt.cm.viridis(np.linspace(0, 0.9, 8))

    # AC at the 8 codes
    fig, ax = plt.subplots(figsize=(6.4, 3.8), dpi=100)
    for c in CODES:
        f, h = transistors[c]
        ax.semilogx(f / 1e3, 20 * np.log10(h), color=colours[c], label=f"TUNE={c}")
        f, h = model[c]
        ax.semilogx(f / 1e3, 20 * np.log10(h), color=colours[c], linestyle="--", linewidth=0.8)
    ax.set_xlim(10, 3000)
    ax.set_ylim(-40, 0)
    ax.set_xlabel("frequency (kHz)")
    ax.set_ylabel("current gain |OUT/Iin| (dB)")
    ax.set_title("tt, 1.8 V, 27 C: transistors (solid), model (dashed)", fontsize=10)
    ax.grid(True, which="both", linewidth=0.3)
    ax.legend(fontsize=7, ncol=2, loc="lower center")
    fig.tight_layout()
    fig.savefig(os.path.join(out, "ac_codes.png"))
    plt.close(fig)

    # f0 over temperature
    fig, ax = plt.subplots(figsize=(6.4, 3.8), dpi=100)
    for c in CODES:
        t, f0 = sweep[c]
        ax.plot(t, f0 / 1e3, color=colours[c], label=f"TUNE={c}")
    ax.set_xlabel("temperature (C)")
    ax.set_ylabel("f0 (kHz)")
    ax.set_title("tt, 1.8 V: model fitted at 27 C", fontsize=10)
    ax.grid(True, linewidth=0.3)
    ax.legend(fontsize=7, loc="center left", bbox_to_anchor=(1.0, 0.5))
    fig.tight_layout()
    fig.savefig(os.path.join(out, "f0_temperature.png"))
    plt.close(fig)
    return ["ac_codes.png", "f0_temperature.png"]


def draw4(run, run4, out, code=3):
    """Writes ac4_vs_ac.png into out: the fourth-order filter's gain at tt beside one
    second-order section's at the same code, both whole filters on the extracted leaves, from
    the ac4 bench of run4 and the ac bench of run. Returns its name."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fourth = read_ac(os.path.join(run4, "spec", "ac4", "tt", "ac4.dat"))[code]
    second = read_ac(os.path.join(run, "spec", "ac", "tt", "ac.dat"))[code]
    os.makedirs(out, exist_ok=True)

    fig, ax = plt.subplots(figsize=(6.4, 3.8), dpi=100)
    for (f, h), label, style in ((fourth, "fourth order, unaband4", "-"),
                                 (second, "second order, unaband", "--")):
        ax.semilogx(f / 1e3, 20 * np.log10(h), color="C0" if style == "-" else "C1",
                    linestyle=style, label=label)
    ax.set_xlim(30, 2000)
    ax.set_ylim(-40, 0)
    ax.set_xlabel("frequency (kHz)")
    ax.set_ylabel("current gain |OUT/Iin| (dB)")
    ax.set_title(f"tt, 1.8 V, 27 C, TUNE={code}: extracted blocks", fontsize=10)
    ax.grid(True, which="both", linewidth=0.3)
    ax.legend(fontsize=8, loc="lower center")
    fig.tight_layout()
    fig.savefig(os.path.join(out, "ac4_vs_ac.png"))
    plt.close(fig)
    return ["ac4_vs_ac.png"]
