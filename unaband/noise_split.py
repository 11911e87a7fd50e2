"""The output noise split by device group, from the noise_split bench's runs.

    python3 -m unaband.noise_split RUNS [--out doc/noise-split.md]   (make noise-split)

RUNS is the bench's folder of a `signoff sim` run at C0 = 2 pF and 47 pF; each run folder holds
noise_split.txt (ngspice's integrated noise, one device a line) and noise_split_meta.txt.
"""

import argparse
import math
import os
import re
import sys

from unaband.record import commit

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CORNERS = ("tt", "ss_cold", "ff_hot")
LINE = re.compile(r"^(\S+) = (\S+)$")
# A transistor's total and its parts, then a resistor element's (the kit's poly resistors hold two).
TRANSISTOR = re.compile(r"^onoise_total\.[a-z]\.(\S+?)(\.1overf|\.id|\.ig[bds]|\.rb\w+|\.r[dgs])?$")
RESISTOR = re.compile(r"^onoise_total_(?:r\.)?(\S+?)(_1overf|_thermal)?$")

# Instance paths under the bench's top instance xdut, first match wins.
GROUPS = [
    ("input stage", r"xin\."),
    ("bias", r"xbias\."),
    ("core sinks", r"xcore\.(xmb|xms1|xms3|xmzn|xcv2\.xms|xbuf\.xmbc)\w*\."),
    ("conveyor 2", r"xcore\.xcv2\."),
    ("conveyor 1", r"xcore\.(xmx1|xmp1)\w*\."),
    ("output chain", r"xcore\.xbuf\.(xmc2|xmk2|xno|xno2|xpo|xpout)\w*\."),
    ("buffer and lead zero", r"xcore\.(xbuf\.|xmzp)"),
]
OTHER = "bench load and transducer"


class Unreadable(Exception):
    pass


def read_run(folder):
    """(f0 in Hz, {device: (total, flicker)}, total) from one run folder, in A rms."""
    meta = os.path.join(folder, "noise_split_meta.txt")
    data = os.path.join(folder, "noise_split.txt")
    for path in (meta, data):
        if not os.path.isfile(path):
            raise Unreadable(f"{path} is missing")
    m = re.fullmatch(r"f0_hz = (\S+)\n", open(meta).read())
    if not m or not float(m.group(1)) > 0:
        raise Unreadable(f"{meta} holds no positive f0")
    f0 = float(m.group(1))
    devices, total = {}, None
    for number, line in enumerate(open(data).read().splitlines(), 1):
        if not line.strip():
            continue
        m = LINE.match(line)
        if not m:
            raise Unreadable(f"{data}:{number}: not a 'name = value' line")
        name, value = m.group(1), float(m.group(2))
        if not math.isfinite(value) or value < 0:
            raise Unreadable(f"{data}:{number}: {value} is no noise figure")
        if name == "onoise_total":
            total = value
            continue
        if name.startswith("inoise_total"):
            continue
        d = TRANSISTOR.match(name) or RESISTOR.match(name)
        if not d:
            raise Unreadable(f"{data}:{number}: {name} is no device's output noise")
        path, part = d.group(1), d.group(2)
        whole, flicker = devices.get(path, (None, 0.0))
        if part is None:
            whole = value
        elif part in (".1overf", "_1overf"):
            flicker = value
        devices[path] = (whole, flicker)
    if total is None:
        raise Unreadable(f"{data} has no onoise_total")
    missing = [path for path, (whole, _) in devices.items() if whole is None]
    if missing or not devices:
        raise Unreadable(f"{data}: no total for {missing[:3] or 'any device'}")
    return f0, devices, total


def group_of(path):
    inner = short_name(path) + "."
    for name, pattern in GROUPS:
        if re.match(pattern, inner):
            return name
    return OTHER


def short_name(path):
    return re.sub(r"^([a-z]\.)?xdut\.|\.[mr]sky130\S*$", "", path)


def split(devices):
    """{group: (total, flicker)} in A rms, parts added in power."""
    power = {}
    for path, (whole, flicker) in devices.items():
        group = group_of(path)
        a, b = power.get(group, (0.0, 0.0))
        power[group] = (a + whole ** 2, b + flicker ** 2)
    return {group: (math.sqrt(a), math.sqrt(b)) for group, (a, b) in power.items()}


def table(runs):
    results = {}
    for corner in CORNERS:
        for c0 in ("2p", "47p"):
            folder = os.path.join(runs, f"{corner}_c0_{c0}")
            if not os.path.isdir(folder):
                raise Unreadable(f"{folder} is missing: the split needs every corner at 2 pF and 47 pF")
            results[corner, c0] = read_run(folder)

    nano = 1e9
    groups = [name for name, _ in GROUPS] + [OTHER]
    lines = ["| group | " + " | ".join(CORNERS) + " |", "|---|" + "---|" * len(CORNERS)]
    parts = {corner: split(results[corner, "47p"][1]) for corner in CORNERS}
    for group in groups:
        cells = []
        for corner in CORNERS:
            whole, flicker = parts[corner].get(group, (0.0, 0.0))
            cells.append(f"{whole * nano:.2f} ({flicker * nano:.2f})")
        lines.append(f"| {group} | " + " | ".join(cells) + " |")
    flicker_all = {c: math.sqrt(sum(f ** 2 for _, f in parts[c].values())) for c in CORNERS}
    lines.append("| all, flicker apart | " + " | ".join(
        f"{results[c, '47p'][2] * nano:.2f} ({flicker_all[c] * nano:.2f})" for c in CORNERS) + " |")
    lines.append("| all, C0 = 2 pF | " + " | ".join(f"{results[c, '2p'][2] * nano:.2f}" for c in CORNERS) + " |")
    c0_part = []
    for c in CORNERS:
        n47, n2 = results[c, "47p"][2], results[c, "2p"][2]
        c0_part.append(f"{math.sqrt(max(n47 ** 2 - n2 ** 2, 0.0)) * nano:.2f}")
    lines.append("| C0 part, sqrt(N(47 pF)² − N(2 pF)²) | " + " | ".join(c0_part) + " |")
    lines.append("| f0 at C0 = 47 pF (kHz) | " + " | ".join(f"{results[c, '47p'][0] / 1e3:.1f}" for c in CORNERS) + " |")
    top = {}
    for c in CORNERS:
        ranked = sorted(results[c, "47p"][1].items(), key=lambda item: -item[1][0])[:5]
        top[c] = ", ".join(f"{short_name(path)} {whole * nano:.2f}" for path, (whole, _) in ranked)
    return lines, top


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("runs")
    ap.add_argument("--out", default=os.path.join(ROOT, "doc", "noise-split.md"))
    args = ap.parse_args(argv)
    try:
        lines, top = table(args.runs)
    except (Unreadable, OSError, ValueError) as error:
        print(f"noise_split: {error}", file=sys.stderr)
        return 1
    text = [f"<!-- Written by unaband/noise_split.py (make noise-split) at commit {commit()}; do not edit -->",
            "",
            "# Output noise by device group",
            "",
            "Output noise current over f0/2 to 2 f0 at TUNE=3, in nA rms, with the flicker part in brackets.",
            "Groups are added in power. The runs are `signoff sim signoff/unaband.toml noise_split --corner",
            "tt,ss_cold,ff_hot --schematic --at c0=2p,47p` on the schematic netlists, C0 = 47 pF unless named.",
            "",
            *lines,
            "",
            "The five largest devices at C0 = 47 pF, nA rms:",
            "",
            *[f"- {c}: {top[c]}" for c in CORNERS],
            ""]
    with open(args.out, "w") as file:
        file.write("\n".join(text))
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
