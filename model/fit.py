"""Fit the Verilog-A models' parameters at one corner from the block benches and the netlist.

    python3 -m model.fit --corner ss [--temp 27 --vdd 1.8] [--out build/model/ss_27C_1.8V]

Run by hand, the benches see the schematics at the kit's process corner (R and C follow it as in
unaband.sim). Run by the sign-off's command benches (SIGNOFF_DIR set), they see the sign-off's
corner header and netlists, with the core extracted. The result is a .model card for each filter,
unaband.mod and unaband4.mod, and the block figures they came from, fit.txt, in the output folder.
"""

import argparse
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from unaband import sim

ROOT = sim.ROOT
BLOCK_BENCHES = ("tb_bias", "tb_cccii", "tb_input", "tb_buffer")
CODES = range(8)
K_BOLTZMANN = 1.380649e-23
Q_ELECTRON = 1.602176634e-19
RATIO_LNK = 1.27 * math.log(8)   # (n_s/n_b) ln K of the bias, K = 8, n_s/n_b from its design notes
NC_SINK = 1.25                   # I3, 5 of the 4 units
N_A, N_B = 1.3, 0.8              # IBA and IBB over I0: 13 and 8 of the bias's copy row's 10 units
MIM = "sky130_fd_pr__cap_mim_m3_1"


class FitError(RuntimeError):
    pass


def vt(temp_c):
    return K_BOLTZMANN * (temp_c + 273.15) / Q_ELECTRON


class Setting:
    """Where the decks get their models, netlists, temperature and supply."""

    def __init__(self, corner, temp, vdd, signoff, rc=None):
        self.corner, self.temp, self.vdd, self.signoff = corner, float(temp), float(vdd), signoff
        self.rc = rc
        if signoff:
            self.header = os.environ["SIGNOFF_HEADER"]
            self.netlist = os.environ["SIGNOFF_NETLIST"]
            self.library = set(re.findall(r"^\.subckt\s+(\S+)", open(self.netlist).read(),
                                          re.M | re.I))
        else:
            self.header = None
            self.netlist = None
            self.library = set()

    def kit_lines(self):
        if self.signoff:
            return [f".include {self.header}"]
        return sim.header(self.corner, self.temp, self.vdd, "-", self.rc).splitlines()

    def cell_lines(self, path, seen):
        """A cell file: the sign-off's netlist where it holds the cell, else the file itself."""
        full = os.path.join(ROOT, path)
        text = open(full).read()
        names = re.findall(r"^\.subckt\s+(\S+)", text, re.M | re.I)
        if names and all(n.lower() in {c.lower() for c in self.library} for n in names):
            key = self.netlist
            return [] if key in seen else (seen.add(key) or [f".include {key}"])
        out = []
        for line in text.splitlines():
            m = re.match(r"^\.include\s+(\S+)", line, re.I)
            if m:
                out += self.cell_lines(m.group(1), seen)
            else:
                out.append(line)
        return out

    def deck(self, bench_path, extra=()):
        """A bench deck with its kit line and cell includes resolved, and this setting's
        .temp and vdd after the deck's own defaults (the last .param wins)."""
        out, seen, placed = [], set(), False
        for line in open(os.path.join(ROOT, bench_path)).read().splitlines():
            if re.match(r"^\.lib\s", line, re.I):
                out += self.kit_lines()
                continue
            m = re.match(r"^\.include\s+(cells/\S+)", line, re.I)
            if m:
                out += self.cell_lines(m.group(1), seen)
                continue
            m = re.match(r"^\.include\s+(benches/\S+)", line, re.I)
            if m:
                out.append(f".include {os.path.join(ROOT, m.group(1))}")
                continue
            if re.match(r"^\.control\b", line, re.I) and not placed:
                out += [f".temp {self.temp:g}", f".param vdd={self.vdd:g}", *extra]
                placed = True
            out.append(line)
        if not placed:
            raise FitError(f"{bench_path} has no .control block")
        return "\n".join(out) + "\n"


def run_deck(text, folder, osdi=None):
    """Run one deck in its own folder; return its log. Any ngspice error is a failure."""
    os.makedirs(folder, exist_ok=True)
    if osdi:
        title, rest = text.split("\n", 1)
        text = f"{title}\n.control\npre_osdi {os.path.abspath(osdi)}\n.endc\n{rest}"
    try:
        return sim.run_ngspice(text, folder)
    except RuntimeError as e:
        raise FitError(str(e)) from None


def figures(log, where):
    values = {}
    for name, value in re.findall(r"^(\w+) = (\S+)$", log, re.M):
        try:
            values[name] = float(value)
        except ValueError:
            raise FitError(f"{where}: {name} = {value} is not a number")
    if any(" error:" in ln for ln in log.splitlines()):
        raise FitError(f"{where}: the bench reported an error")
    return values


def need(values, names, where):
    missing = [n for n in names if n not in values]
    if missing:
        raise FitError(f"{where}: missing {', '.join(missing[:4])}")
    return [values[n] for n in names]


UNIT_CAP_DECK = """* one MIM unit of the core at the corner
{kit}
XC top 0 {mim} w=23.2 l=23.2
VT top 0 dc 0 ac 1
.temp {temp:g}
.control
ac lin 1 100k 100k
let c = imag(-i(vt))/(2*pi*100e3)
echo "c_unit = $&c"
.endc
.end
"""


def capacitors(setting, folder):
    """C1 and C2 from the core's netlist: MIM units on NC and IN, and drawn wiring on them."""
    if setting.signoff and "unaband_core" in {c.lower() for c in setting.library}:
        text = open(setting.netlist).read()
    else:
        text = open(os.path.join(ROOT, "cells", "unaband_core.sp")).read()
    body = re.search(r"^\.subckt\s+unaband_core\b.*?^\.ends", text, re.M | re.I | re.S)
    if not body:
        raise FitError("no unaband_core in the netlist")
    units = {"nc": 0.0, "in": 0.0}
    wire = {"nc": 0.0, "in": 0.0}
    for line in body.group(0).splitlines():
        tok = line.split()
        if not tok or tok[0].startswith("*"):
            continue
        if tok[0][0] in "xX" and any(t.lower() == MIM for t in tok):
            kv = dict(t.lower().split("=", 1) for t in tok if "=" in t)
            top = tok[1].lower()
            area = float(kv["w"]) * float(kv["l"]) / 23.2 ** 2
            if top in units:
                units[top] += area * float(kv.get("m", 1))
        elif tok[0][0] in "cC" and len(tok) >= 4:
            nets = {tok[1].lower(), tok[2].lower()}
            for net in wire:
                if net in nets:
                    wire[net] += float(tok[3])
    if units["nc"] <= 0 or units["in"] <= 0:
        raise FitError("no MIM units found on NC or IN")
    log = run_deck(UNIT_CAP_DECK.format(kit="\n".join(setting.kit_lines()), mim=MIM,
                                        temp=setting.temp), os.path.join(folder, "c_unit"))
    (c_unit,) = need(figures(log, "c_unit"), ["c_unit"], "c_unit")
    return {"c_unit": c_unit, "n_c1": units["nc"], "n_c2": units["in"],
            "c_wire1": wire["nc"], "c_wire2": wire["in"]}


def line_fit(x, y):
    slope, offset = np.polyfit(np.asarray(x, float), np.asarray(y, float), 1)
    return float(offset), float(slope)


def fit(setting, folder, order=4):
    """Run the block benches, then turn their figures into the models' parameters: the
    second-order model's, and with order 4 the fourth-order model's as well."""
    os.makedirs(folder, exist_ok=True)
    jobs = {b: (setting.deck(f"benches/{b}.sp"), os.path.join(folder, b)) for b in BLOCK_BENCHES}
    # The stage's step test takes most of tb_input's time, and the fit uses none of it.
    jobs["tb_input"] = (setting.deck("benches/tb_input.sp", extra=[".param steptest=0"]),
                        os.path.join(folder, "tb_input"))
    jobs["idd"] = (setting.deck("benches/idd.sp", extra=[".param tune=7"]),
                   os.path.join(folder, "idd"))
    if order == 4:
        for c in CODES:
            jobs[f"tb_link_code{c}"] = (setting.deck("benches/tb_link.sp", extra=[f".param tune={c}"]),
                                        os.path.join(folder, f"tb_link_code{c}"))
        jobs["idd4"] = (setting.deck("benches/idd4.sp", extra=[".param tune=7"]),
                        os.path.join(folder, "idd4"))
    with ThreadPoolExecutor(max_workers=8) as pool:
        caps = pool.submit(capacitors, setting, folder)
        logs = {b: pool.submit(run_deck, *args) for b, args in jobs.items()}
        blocks = {b: figures(f.result(), b) for b, f in logs.items()}
        p = caps.result()

    t = setting.temp
    bias = blocks["tb_bias"]
    i0 = need(bias, [f"i0_code{c}_ua" for c in CODES], "tb_bias")
    i_min, i_max, i_self = need(bias, ["i0_code0_tmin_ua", "i0_code0_tmax_ua", "idd_self_ua"],
                                "tb_bias")
    # R(T) = (n_s/n_b) VT ln K / Iref at -40 C, the corner and 85 C; its tempco through the corner
    r_at = {tc: RATIO_LNK * vt(tc) / (i * 1e-6) for tc, i in ((-40, i_min), (t, i0[0]), (85, i_max))}
    dts = [tc - t for tc in r_at if tc != t]
    rel = [r_at[tc] / r_at[t] - 1 for tc in r_at if tc != t]
    p["ratio_lnk"] = RATIO_LNK
    p["r_bias"] = r_at[t]
    p["tc_bias"] = sum(a * b for a, b in zip(dts, rel)) / sum(a * a for a in dts)
    p["tnom"] = t
    p["i_self"] = i_self * 1e-6

    cv = blocks["tb_cccii"]
    rxvt = need(cv, [f"rxvt_code{c}" for c in CODES], "tb_cccii")
    i_bench = [0.25 * (7 + 3 * c) / 7 for c in CODES]
    p["k0"], p["k1"] = line_fit(i_bench, rxvt)
    p["beta"] = float(np.mean(need(cv, [f"beta_code{c}" for c in CODES], "tb_cccii")))
    p["gzx"] = float(np.mean([-g for g in need(cv, [f"gzx_code{c}" for c in CODES], "tb_cccii")]))
    p["x_sink"] = float(np.mean(need(cv, [f"xsink_code{c}" for c in CODES], "tb_cccii")))
    p["nc_sink"] = NC_SINK

    buf = blocks["tb_buffer"]
    p["cp"] = float(np.mean(need(buf, [f"cp_ac_code{c}" for c in CODES], "tb_buffer")))
    p["gout"] = float(np.mean(need(buf, [f"gout_ac_code{c}" for c in CODES], "tb_buffer")))

    inp = blocks["tb_input"]
    p["vpin0"], p["vpin1"] = line_fit(CODES, need(inp, [f"vpin_code{c}" for c in CODES], "tb_input"))
    p["r0"], p["r1"] = line_fit(CODES, need(inp, [f"gain_code{c}" for c in CODES], "tb_input"))
    p["copy_dc"] = float(np.mean(need(inp, [f"copy_dc_code{c}" for c in CODES], "tb_input")))
    (zin0,) = need(inp, ["zin_kohm_code0"], "tb_input")
    p["zin0"] = zin0 * 1e3

    (idd7,) = need(blocks["idd"], ["idd_ua"], "idd")
    p["n_supply"] = (idd7 - i_self) / i0[7]

    write_card(os.path.join(folder, "unaband.mod"), "unaband", p, setting)
    p4 = None
    if order == 4:
        p4 = fit_fourth_order(p, blocks, i0, i_self)
        write_card(os.path.join(folder, "unaband4.mod"), "unaband4", p4, setting)
    with open(os.path.join(folder, "fit.txt"), "w") as fh:
        for b in sorted(blocks):
            for k, v in sorted(blocks[b].items()):
                fh.write(f"{b}.{k} = {v:.6g}\n")
        fh.write(f"tb_bias.i0_code_law_err_pct = "
                 f"{max(abs(i / (i0[0] * (7 + 3 * c) / 7) - 1) for c, i in zip(CODES, i0)) * 100:.4g}\n")
    return p, p4


def fit_fourth_order(p, blocks, i0, i_self):
    """The fourth-order model: the second order's blocks, the two cores' bias currents, the link
    from tb_link at every code and the supply current."""
    p4 = {k: v for k, v in p.items() if k not in ("k0", "k1", "n_supply")}
    p4["n_a"], p4["n_b"] = N_A, N_B
    rxvt = need(blocks["tb_cccii"], [f"rxvt_code{c}" for c in CODES], "tb_cccii")
    i_bench = [0.25 * (7 + 3 * c) / 7 for c in CODES]
    p4["k_1ua"], p4["k_slope"] = line_fit(np.log(i_bench), rxvt)   # I in uA

    link = [blocks[f"tb_link_code{c}"] for c in CODES]
    where = [f"tb_link at TUNE={c}" for c in CODES]
    copy = [need(v, ["copy_dc"], w)[0] for v, w in zip(link, where)]
    gain = [need(v, ["gain_link"], w)[0] for v, w in zip(link, where)]
    corner = [need(v, ["corner_khz"], w)[0] * 1e3 for v, w in zip(link, where)]
    # tb_link feeds the link core 1's standing output at its design ratio to IBA, and prints
    # the DC sunk from core 2's IN over IBB
    ratio = re.search(r"^FIN\s+\S+\s+\S+\s+\S+\s+(\S+)\s*$",
                      open(os.path.join(ROOT, "benches", "tb_link.sp")).read(), re.M)
    if not ratio:
        raise FitError("tb_link: no FIN line with the ratio of IN's current to IBA")
    p4["link_share"] = float(np.mean(copy)) * N_B / (N_A * float(ratio.group(1)))
    p4["link_gain0"], p4["link_gain1"] = line_fit(CODES, gain)
    # The bench's corner is where |H| falls 3 dB from the gain, a little below the slow sink's
    # pole fp: the link's H = gain (s + a wp)/(s + wp) with a = share/gain.
    poles = [f / math.sqrt(1 - 2 * (p4["link_share"] / g) ** 2) for f, g in zip(corner, gain)]
    log_fp, p4["link_n"] = line_fit(np.log(i0), np.log(poles))   # I0 in uA
    p4["link_fp"] = math.exp(log_fp)

    (idd7,) = need(blocks["idd4"], ["idd_ua"], "idd4")
    p4["n_supply"] = (idd7 - i_self) / i0[7]
    return p4


def write_card(path, module, params, setting):
    card = f".model {module}_fit {module} (\n" + "\n".join(
        f"+ {k} = {v:.6g}" for k, v in sorted(params.items())) + " )\n"
    with open(path, "w") as fh:
        fh.write(f"* model parameters fitted by model/fit.py at {setting.corner}, "
                 f"{setting.temp:g} C, {setting.vdd:g} V\n" + card)


def compile_model(folder):
    os.makedirs(folder, exist_ok=True)
    osdi = os.path.join(folder, "unaband.osdi")
    r = subprocess.run(["openvaf", os.path.join(ROOT, "model", "unaband.va"), "-o", osdi],
                       capture_output=True, text=True)
    if r.returncode != 0 or not os.path.exists(osdi):
        raise FitError("openvaf failed: " + (r.stderr or r.stdout).strip()[-400:])
    return osdi


def setting_from_args(argv, description):
    ap = argparse.ArgumentParser(description=description)
    ap.add_argument("--corner", default="tt", choices=sorted(sim.CORNERS))
    ap.add_argument("--temp", default="27")
    ap.add_argument("--vdd", default="1.8")
    ap.add_argument("--out")
    args = ap.parse_args(argv)
    if os.environ.get("SIGNOFF_DIR"):
        e = os.environ
        s = Setting(e["SIGNOFF_CORNER"], e["SIGNOFF_TEMP"], e["SIGNOFF_VDD"], True)
        return s, args.out or e["SIGNOFF_DIR"]
    s = Setting(args.corner, args.temp, args.vdd, False)
    return s, args.out or os.path.join(ROOT, "build", "model",
                                       f"{args.corner}_{args.temp}C_{args.vdd}V")


def main(argv=None):
    setting, out = setting_from_args(argv, __doc__.splitlines()[0])
    try:
        compile_model(os.path.join(ROOT, "build", "model") if not setting.signoff else out)
        p, p4 = fit(setting, os.path.join(out, "fit"))
    except (FitError, OSError) as e:
        print(f"model.fit: {e}", file=sys.stderr)
        return 1
    for module, params in (("unaband", p), ("unaband4", p4)):
        print(f"# {module} fitted at {setting.corner}, {setting.temp:g} C, {setting.vdd:g} V "
              f"({'sign-off netlists' if setting.signoff else 'schematic netlists'}): "
              f"{os.path.join(out, 'fit', module + '.mod')}")
        for k, v in sorted(params.items()):
            print(f"# {k} {v:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
