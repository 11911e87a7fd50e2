"""Tests of unaband.measure: the functions on arrays, and the command line on the committed cases.

Run from the project root: python3 -m pytest tests

Tolerances (stated here, and in doc/measure.md):
  ac, second-order bandpass (either sign), coarse (10/decade) and fine (100/decade) grids:
      f0, Q, H0 within 1e-6 relative. 1/|H|^2 of such a filter is a + b f^2 + c/f^2, which the
      method interpolates exactly; what is left is ngspice's 9-digit print.
  ac, with a weak real pole at 20 f0: 1e-6 too (that response is inside the method's model).
  ac, "realistic" (poles at 10 f0 and 15 f0, a zero at 6 f0, a low corner at f0/8), against the
      definitions evaluated on the analytic response: fine (100/decade) and dense (1000/decade)
      grids f0, Q, H0 within 1e-6; coarse grid f0 within 0.01 %, Q within 0.1 %, H0 within 0.05 %
      (the method reaches about 2e-5, 2.2e-4 and 1e-4 there).
  ac4, two ideal second-order sections (Q 2.5 or unequal, one or two peaks) or one section,
      on 100 and 10 points a decade: fc, bw, gain_fc within 1e-6 relative, attenuations within
      1e-5 dB (1/|H|^2 of such a filter is P(f^2)/f^4 with P of degree four, which the five-point
      interpolant holds exactly). With extra poles at 10 fc and 15 fc and a low corner at fc/8:
      the same at 100 points a decade, 5e-4 and 0.005 dB at 20.
  thd, sums of harmonics on non-uniform time grids with a start-up ring before t_start:
      fundamental within 1e-4 relative; each HDk and the THD within 0.0005 percentage points
      on grids of 40 points a period or more (before jitter), 0.002 points on 20..60.
  noise: a flat density exact (1e-9); 1/f within 5e-4 relative at 50 points a decade.
  startup: settle_pct within 1e-3 relative, finals within 1e-6 (a bump on a grid point: 1e-6 and
      1e-9); a dead or runaway start, against each current's own nominal, reads 100.
The command line prints 7 significant digits: its comparisons add 1e-6 relative.
"""

import math
import os
import re
import shutil
import subprocess
import sys

import numpy as np
import pytest

import generate as G
from unaband import measure as M

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
LINE = re.compile(r"^([a-z][a-z0-9_]*) = (-?[0-9]+\.[0-9]+)$")

TOL_IDEAL = 1e-6
TOL_REAL = {  # (f0, Q, H0), relative
    ("pole", "coarse"): (1e-6, 1e-6, 1e-6),
    ("pole", "fine"): (1e-6, 1e-6, 1e-6),
    ("realistic", "coarse"): (1e-4, 1e-3, 5e-4),
    ("realistic", "fine"): (1e-6, 1e-6, 1e-6),
    ("realistic", "dense"): (1e-6, 1e-6, 1e-6),
}
TOL_CLI = 1e-6
AC_NAMES = ([f"f0_code{j}_khz" for j in range(8)] + ["q", "h0"] * 8 + ["f0_tune3_khz", "tune_ratio"])


# ------------------------------------------------------------------------------------------
# helpers

def q9(a):
    """Round as ngspice's wrdata prints by default ('% .8e')."""
    a = np.asarray(a)
    if np.iscomplexobj(a):
        return q9(a.real) + 1j * q9(a.imag)
    return np.array([float(f"{v:.8e}") for v in a.ravel()]).reshape(a.shape)


def bandpass(f, f0, q, h0, sign=1.0, extra=None):
    """generate.bandpass (the cases' own reference) on an array of frequencies."""
    f = np.asarray(f, dtype=float)
    return np.array(G.bandpass([float(x) for x in f.ravel()], f0, q, h0, sign, extra),
                    dtype=complex).reshape(f.shape)


def rel(a, b):
    return abs(a / b - 1)


def run_cli(*args, env=None):
    e = {k: v for k, v in os.environ.items() if k != "SIGNOFF_DIR"}
    e["PYTHONDONTWRITEBYTECODE"] = "1"
    e.setdefault("OPENBLAS_NUM_THREADS", "1")       # one thread a run, as signoff runs it
    e.setdefault("OMP_NUM_THREADS", "1")
    e.update(env or {})
    return subprocess.run([sys.executable, "-m", "unaband.measure", *args], cwd=ROOT, env=e,
                          capture_output=True, text=True, timeout=60)


def figures(p):
    """The (name, value) lines of a successful run, each checked against `name = plain float`."""
    assert p.returncode == 0, p.stderr
    assert not any(l.startswith("measure: refused") for l in p.stderr.splitlines())
    out = []
    for line in p.stdout.splitlines():
        m = LINE.match(line)
        assert m, f"not 'name = plain float': {line!r}"
        out.append((m.group(1), float(m.group(2))))
    return out


def assert_refused(p, fragment=None):
    assert p.returncode == 2, (p.returncode, p.stdout, p.stderr)
    assert p.stdout == "", f"a refusal printed figures: {p.stdout!r}"
    lines = p.stderr.splitlines()
    assert len(lines) == 1 and lines[0].startswith("measure: refused: "), p.stderr
    if fragment:
        assert fragment in lines[0], (fragment, lines[0])


def read_pairs(path):
    out = {}
    with open(path) as fh:
        for line in fh:
            if line.strip() and not line.startswith("#"):
                k, v = line.split("=", 1)
                out[k.strip()] = v.strip()
    return out


def ac_blocks(freqs, f0s, q, h0, sign=1.0, extra=None):
    f = q9(freqs)
    blocks = []
    for j, f0 in enumerate(f0s):
        qj = q[j] if isinstance(q, (list, tuple)) else q
        hj = h0[j] if isinstance(h0, (list, tuple)) else h0
        h = q9(bandpass(f, f0, qj, hj, sign, extra))
        blocks.append(np.column_stack([f, np.full(len(f), float(j)), h.real, h.imag]))
    return blocks


def split_ac(figs):
    names = [n for n, _ in figs]
    assert names == AC_NAMES
    v = [x for _, x in figs]
    f0 = [x * 1e3 for x in v[:8]]
    q = v[8:24:2]
    h0 = v[9:24:2]
    return f0, q, h0, v[24], v[25]


GRIDS = {"coarse": (G.log_grid(1e3, 100e6, 10), 10), "fine": (G.log_grid(1e3, 100e6, 100), 100),
         "dense": (G.log_grid(10e3, 10e6, 1000), 1000)}


# ------------------------------------------------------------------------------------------
# parsing

WR = (" frequency       code            h               h              \n"
      " 1.00000000e+03  0.00000000e+00  1.0e-03  2.0e-03 \n"
      " 2.00000000e+03  0.00000000e+00  1.5e-03  2.5e-03 \n")


def test_parse_blocks_and_comments():
    text = "# a comment\n" + WR + "# between\n" + WR.replace("0.00000000e+00", "1.00000000e+00")
    blocks = M.parse_wrdata(text, 4, "x")
    assert len(blocks) == 2
    names, rows = blocks[1]
    assert names == ["frequency", "code", "h", "h"]
    assert rows.shape == (2, 4) and rows[1, 1] == 1.0 and rows[1, 3] == 2.5e-3


def test_parse_columns_from_header():
    text = "# c\n time a b\n 0.0 1.0 2.0\n 1.0 1.5 2.5\n time a\n 0.0 3.0\n"
    blocks = M.parse_wrdata(text, None, "x")
    assert [names for names, _ in blocks] == [["time", "a", "b"], ["time", "a"]]
    assert blocks[0][1].shape == (2, 3) and blocks[1][1].shape == (1, 2)
    with pytest.raises(M.Refused, match=re.escape("line 3: 2 columns, expected 3")):
        M.parse_wrdata(" time a b\n 0.0 1.0 2.0\n 1.0 1.5\n", None, "x")
    with pytest.raises(M.Refused, match=re.escape("line 3: 4 columns, expected 3")):
        M.parse_wrdata(" time a b\n 0.0 1.0 2.0\n 1.0 1.5 2.5 3.5\n", None, "x")
    with pytest.raises(M.Refused, match="data before any header"):
        M.parse_wrdata(" 0.0 1.0 2.0\n", None, "x")


@pytest.mark.parametrize("text,fragment", [
    ("", "empty file"),
    ("# only a comment\n", "no data"),
    (WR[:-1], "no newline"),
    (WR + "\n", "blank line"),
    (WR + " 3.0e+03 0.0 1.0\n", "3 columns, expected 4"),
    (WR + " 3.0e+03 0.0 1.0 2.0 5.0\n", "5 columns, expected 4"),
    (WR + " 3.0e+03 0.0 nan 2.0\n", "non-finite"),
    (WR + " 3.0e+03 0.0 1.0 inf\n", "non-finite"),
    (WR + " 3.0e+03 0.0 1.0 1e999\n", "non-finite"),
    (WR + " 3.0e+03 0.0 1.0 2.0e\n", "mixes names and numbers"),
    (WR.split("\n", 1)[1], "data before any header"),
    (WR + " frequency code h h\n", "has no data rows"),
])
def test_parse_refusals(text, fragment):
    with pytest.raises(M.Refused, match=re.escape(fragment)):
        M.parse_wrdata(text, 4, "x")


def test_parse_meta():
    m = M.parse_meta("# c\nf0_hz = 2.29e5\n\namp_a=2e-08\nextra = 1\n", ("f0_hz", "amp_a"), "m")
    assert m["f0_hz"] == 2.29e5 and m["amp_a"] == 2e-8


@pytest.mark.parametrize("text,fragment", [
    ("f0_hz = 1\n", "missing amp_a"),
    ("f0_hz = 1\namp_a: 2\n", "not 'name = value'"),
    ("f0_hz = 1\namp_a = two\n", "not a number"),
    ("f0_hz = 1\namp_a = nan\n", "not finite"),
    ("f0_hz = 1\namp_a = 1\nf0_hz = 2\n", "given twice"),
    ("f0_hz = 1\namp_a = 1 = 2\n", "not 'name = value'"),
    ("f0_hz = 1\namp_a = 1", "no newline"),
    ("", "empty file"),
])
def test_parse_meta_refusals(text, fragment):
    with pytest.raises(M.Refused, match=re.escape(fragment)):
        M.parse_meta(text, ("f0_hz", "amp_a"), "m")


def test_format_value():
    assert M.format_value(2.48712345) == "2.487123"
    assert M.format_value(80.0) == "80.0"
    assert M.format_value(1.2e-5) == "0.000012"
    assert M.format_value(-3.5) == "-3.5"
    assert LINE.match("q = " + M.format_value(123456789.0))


# ------------------------------------------------------------------------------------------
# ac on arrays

@pytest.mark.parametrize("sign", [1.0, -1.0])
@pytest.mark.parametrize("h0", [0.4, 0.5, 0.6])
@pytest.mark.parametrize("q", [1.8, 2.5, 3.2])
@pytest.mark.parametrize("grid", ["coarse", "fine"])
def test_ac_ideal(grid, q, h0, sign):
    freqs, ppd = GRIDS[grid]
    # peaks on, and at different fractions between, grid points
    frac = (7 * q + 13 * h0 + (0.5 if sign > 0 else 0.0)) % 1.0
    f0s = G.f0_spread(shift=10 ** (frac / ppd))
    f0, qm, h0m, f3, ratio = split_ac(M.ac_figures(ac_blocks(freqs, f0s, q, h0, sign)))
    for j in range(8):
        assert rel(f0[j], f0s[j]) < TOL_IDEAL, (j, f0[j], f0s[j])
        assert rel(qm[j], q) < TOL_IDEAL, (j, qm[j], q)
        assert rel(h0m[j], h0) < TOL_IDEAL, (j, h0m[j], h0)
    assert rel(f3 * 1e3, f0s[3]) < TOL_IDEAL
    assert rel(ratio, f0s[7] / f0s[0]) < TOL_IDEAL


@pytest.mark.parametrize("q", [1.8, 2.5, 3.2])
@pytest.mark.parametrize("extra,grid", [("pole", "coarse"), ("pole", "fine"), ("realistic", "coarse"),
                                        ("realistic", "fine"), ("realistic", "dense")])
def test_ac_realism(grid, extra, q):
    freqs, ppd = GRIDS[grid]
    f0s = G.f0_spread(shift=10 ** (0.37 / ppd))
    h0 = 0.5
    f0, qm, h0m, _, _ = split_ac(M.ac_figures(ac_blocks(freqs, f0s, q, h0, -1.0, extra)))
    tf, tq, th = TOL_REAL[(extra, grid)]
    for j, f0n in enumerate(f0s):
        rf, rq, rh = G.reference(lambda x: G.bandpass(x, f0n, q, h0, -1.0, extra), f0n)
        assert rel(f0[j], rf) < tf, (j, f0[j], rf)
        assert rel(qm[j], rq) < tq, (j, qm[j], rq)
        assert rel(h0m[j], rh) < th, (j, h0m[j], rh)


def test_ac_magnitude_only_and_no_rounding():
    f = np.array(G.log_grid(1e3, 1e8, 20))
    r = M.measure_bandpass(f, np.abs(bandpass(f, 333e3, 2.2, 0.55)))
    assert rel(r["f0"], 333e3) < 1e-9 and rel(r["q"], 2.2) < 1e-9 and rel(r["h0"], 0.55) < 1e-9
    assert r["fl"] < r["f0"] < r["fh"]


@pytest.mark.parametrize("q", [4.0, 4.5, 6.0])
def test_ac_high_q_coarse_measures_or_refuses(q):
    """Beyond the product's Q a 10/decade grid may miss the peak's top: then a refusal, never a
    wrong figure."""
    f = q9(G.log_grid(1e3, 1e8, 10))
    for frac in np.linspace(0, 1, 11)[:-1]:
        f0 = 100e3 * 10 ** (frac / 10)
        try:
            r = M.measure_bandpass(f, q9(bandpass(f, f0, q, 0.5)))
        except M.Refused as e:
            assert "too coarse" in str(e)
            continue
        assert rel(r["f0"], f0) < 1e-6 and rel(r["q"], q) < 1e-6 and rel(r["h0"], 0.5) < 1e-6


def test_ac_one_dead_code_gives_nothing():
    """DR-5: seven good codes and one dead one: no figures at all."""
    freqs, _ = GRIDS["coarse"]
    blocks = ac_blocks(freqs, G.f0_spread(), 2.5, 0.5)
    f = blocks[5][:, 0]
    dead = 1e-6 / (1 + 1j * f / 1e3)
    blocks[5] = np.column_stack([f, np.full(len(f), 5.0), dead.real, dead.imag])
    with pytest.raises(M.Refused, match="code 5: no peak inside the sweep"):
        M.ac_figures(blocks)


STRUCTURE_CHANGES = [
    (lambda b: b[:7], "7 blocks, expected 8"),
    (lambda b: b + b[:1], "9 blocks, expected 8"),
    (lambda b: [b[1], b[0]] + b[2:], "block 1 has code 1, expected 0"),
    (lambda b: b[:3] + [b[2]] + b[4:], "block 4 has code 2, expected 3"),
    (lambda b: [x[:19] for x in b], "19 rows, at least 20"),
    (lambda b: [x[::-1] for x in b], "out of order"),
    (lambda b: [np.vstack([x[:5], x[4:]]) for x in b], "duplicate point"),
    (lambda b: b[:2] + [np.column_stack([b[2][:, 0], np.full(len(b[2]), 2.5), b[2][:, 2:]])] + b[3:],
     "code 2.5 is not an integer"),
    (lambda b: [np.vstack([np.r_[0.0, x[0, 1:]], x[1:]]) for x in b], "frequency must be positive"),
]


@pytest.mark.parametrize("change,fragment", STRUCTURE_CHANGES)
def test_ac_structure_refusals(change, fragment):
    freqs, _ = GRIDS["coarse"]
    blocks = ac_blocks(freqs, G.f0_spread(), 2.5, 0.5)
    with pytest.raises(M.Refused, match=re.escape(fragment)):
        M.ac_figures(change(blocks))


def test_ac_peak_at_sweep_end():
    f = np.array(G.log_grid(1e3, 50e3, 20))
    with pytest.raises(M.Refused, match="no peak inside the sweep"):
        M.measure_bandpass(f, bandpass(f, 200e3, 2.5, 0.5))
    f = np.array(G.log_grid(1e6, 1e8, 20))
    with pytest.raises(M.Refused, match="no peak inside the sweep"):
        M.measure_bandpass(f, bandpass(f, 200e3, 2.5, 0.5))


# ------------------------------------------------------------------------------------------
# ac4 on arrays

AC4_NAMES = ([f"fc_code{j}_khz" for j in range(8)] + ["bw", "gain_fc", "att_db"] * 8
             + ["fc_tune3_khz", "fc_tune_ratio", "att_low_tune3_db", "att_high_tune3_db",
                "att_tune3_db"])
TOL_ATT_DB = 1e-5
TOL_AC4_REAL = {100: (1e-6, 1e-6, 1e-6, 1e-5), 20: (5e-4, 5e-4, 5e-4, 5e-3)}  # fc, bw, gain, dB
AC4_GRIDS = {"bench": G.log_grid(*G.AC4_GRID), "coarse": G.log_grid(1e3, 100e6, 10)}


def stagger(f, fc, **kw):
    """generate.stagger_pair (the cases' own reference) on an array of frequencies."""
    f = np.asarray(f, dtype=float)
    return np.array(G.stagger_pair([float(x) for x in f], fc, **kw), dtype=complex)


def measure4(freqs, fc, **kw):
    f = q9(freqs)
    return M.measure_bandpass4(f, q9(stagger(f, fc, **kw)))


def ac4_blocks(freqs, fcs, **kw):
    f = q9(freqs)
    return [np.column_stack([f, np.full(len(f), float(j)), h.real, h.imag])
            for j, h in ((j, q9(stagger(f, fc, **kw))) for j, fc in enumerate(fcs))]


def split_ac4(figs):
    """fc (Hz) per code, (bw, gain_fc, att_db) per code, and the five TUNE=3 figures."""
    assert [n for n, _ in figs] == AC4_NAMES
    v = [x for _, x in figs]
    return [x * 1e3 for x in v[:8]], [tuple(v[8 + 3 * j:11 + 3 * j]) for j in range(8)], v[32:]


@pytest.mark.parametrize("grid", ["bench", "coarse"])
@pytest.mark.parametrize("error", [-0.13, -0.06, 0.0, 0.06, 0.13])
def test_ac4_known_stagger(error, grid):
    """The stagger's analytic figures (generate.stagger_truth), one or two peaks, fc between grid
    points."""
    fc = 123.4e3
    alpha = G.ALPHA * math.sqrt(1 + error)
    r = measure4(AC4_GRIDS[grid], fc, alpha=alpha, h0=1.1, sign=-1.0)
    bw, gain, att = G.stagger_truth(alpha, 1.1)
    assert rel(r["fc"], fc) < TOL_IDEAL and rel(r["bw"], bw) < TOL_IDEAL
    assert rel(r["gain_fc"], gain) < TOL_IDEAL
    assert abs(r["att_low_db"] - att) < TOL_ATT_DB and abs(r["att_high_db"] - att) < TOL_ATT_DB
    assert r["att_db"] == min(r["att_low_db"], r["att_high_db"])
    # the tolerance tells the geometric mean from the arithmetic one
    assert r["fl"] < fc < r["fh"] and rel((r["fl"] + r["fh"]) / 2, fc) > 0.01


def test_ac4_second_order_section():
    """One section is a special case: fc = f0, bw = 1/Q, gain_fc = H0, att = 10 log10(1 + 2.25 Q^2)."""
    f = q9(AC4_GRIDS["bench"])
    r = M.measure_bandpass4(f, q9(bandpass(f, 211e3, 2.5, 0.6)))
    att = 10 * math.log10(1 + 2.25 * 2.5 ** 2)
    assert rel(r["fc"], 211e3) < TOL_IDEAL and rel(r["bw"], 1 / 2.5) < TOL_IDEAL
    assert rel(r["gain_fc"], 0.6) < TOL_IDEAL and rel(r["peak"], 0.6) < TOL_IDEAL
    assert abs(r["att_low_db"] - att) < TOL_ATT_DB and abs(r["att_high_db"] - att) < TOL_ATT_DB


@pytest.mark.parametrize("case", ["low_worse", "high_worse"])
def test_ac4_worst_side(case):
    q_low, q_high = G.LOPSIDED[case]
    fc = 97.5e3
    r = measure4(AC4_GRIDS["bench"], fc, q_low=q_low, q_high=q_high)
    t = G.reference4(lambda x: G.stagger_pair(x, fc, q_low=q_low, q_high=q_high), fc)
    assert rel(r["fc"], t[0]) < TOL_IDEAL and rel(r["bw"], t[1]) < TOL_IDEAL
    assert rel(r["gain_fc"], t[2]) < TOL_IDEAL
    assert abs(r["att_low_db"] - t[3]) < TOL_ATT_DB and abs(r["att_high_db"] - t[4]) < TOL_ATT_DB
    low, high = r["att_low_db"], r["att_high_db"]
    assert abs(low - high) > 1.0
    assert r["att_db"] == (low if case == "low_worse" else high) == min(low, high)


@pytest.mark.parametrize("ppd", [100, 20])
def test_ac4_realistic(ppd):
    """Extra poles at 10 fc and 15 fc and a low corner at fc/8, against the definitions on the
    analytic response."""
    tf, tb, tg, ta = TOL_AC4_REAL[ppd]
    freqs = G.log_grid(10e3, 10e6, ppd)
    for frac in (0.0, 0.3, 0.7):
        fc = 150e3 * 10 ** (frac / ppd)
        r = measure4(freqs, fc, extra="realistic")
        t = G.reference4(lambda x: G.stagger_pair(x, fc, extra="realistic"), fc)
        assert rel(r["fc"], t[0]) < tf and rel(r["bw"], t[1]) < tb and rel(r["gain_fc"], t[2]) < tg
        assert abs(r["att_low_db"] - t[3]) < ta and abs(r["att_high_db"] - t[4]) < ta


@pytest.mark.parametrize("grid,alpha,fc,fragment", [
    ("bench", 1.6, 200e3, None),                 # the peaks 2.3 dB above fc: one band
    ("bench", 1.8, 200e3, "two passbands (|H| falls below peak/sqrt(2) between"),
    ("coarse", 1.71, 112.2e3, None),             # 2.98 dB
    ("coarse", 1.72, 112.2e3, "two passbands (|H| falls below peak/sqrt(2) near 112"),   # 3.03 dB
])
def test_ac4_two_passbands(grid, alpha, fc, fragment):
    """Sections far apart dip between their peaks; a dip below the -3 dB level is refused,
    on the grid or (on the coarse grid, fc between two points) between grid points."""
    if fragment:
        with pytest.raises(M.Refused, match=re.escape(fragment)):
            measure4(AC4_GRIDS[grid], fc, alpha=alpha)
        return
    r = measure4(AC4_GRIDS[grid], fc, alpha=alpha)
    bw, gain, att = G.stagger_truth(alpha)
    assert rel(r["fc"], fc) < TOL_IDEAL and rel(r["bw"], bw) < TOL_IDEAL
    assert rel(r["gain_fc"], gain) < TOL_IDEAL and abs(r["att_db"] - att) < TOL_ATT_DB


@pytest.mark.parametrize("grid,fragment", [
    ((120e3, 10e6, 100), "the lower -3 dB edge is outside the sweep"),
    ((10e3, 180e3, 100), "the upper -3 dB edge is outside the sweep"),
    ((80e3, 10e6, 100), "fc/2 = 75000 Hz is outside the sweep"),
    ((10e3, 250e3, 100), "2 fc = 300000 Hz is outside the sweep"),
    ((160e3, 10e6, 100), "no peak inside the sweep (|H| is largest at the low end"),
])
def test_ac4_outside_sweep(grid, fragment):
    with pytest.raises(M.Refused, match=re.escape(fragment)):
        measure4(G.log_grid(*grid), 150e3)


@pytest.mark.parametrize("end", ["low", "high"])
def test_ac4_figures_at_the_ends_of_the_sweep(end):
    """fc/2 (or 2 fc) in the first (or last) interval of the sweep: the five points at that end."""
    fc = 150e3
    ks = range(60) if end == "low" else range(-59, 1)
    edge = fc / 2 * 0.97 if end == "low" else 2 * fc * 1.03
    r = measure4(sorted(edge * 10 ** (k / 20) for k in ks), fc)
    _, _, att = G.stagger_truth()
    assert abs(r["att_low_db"] - att) < TOL_ATT_DB and abs(r["att_high_db"] - att) < TOL_ATT_DB


@pytest.mark.parametrize("change,fragment", STRUCTURE_CHANGES)
def test_ac4_structure_refusals(change, fragment):
    blocks = ac4_blocks(AC4_GRIDS["coarse"], G.fc_spread())
    with pytest.raises(M.Refused, match=re.escape(fragment)):
        M.ac4_figures(change(blocks))


def test_ac4_one_bad_code_gives_nothing():
    blocks = ac4_blocks(AC4_GRIDS["bench"], G.fc_spread())
    blocks[5] = ac4_blocks(AC4_GRIDS["bench"], G.fc_spread(), alpha=1.8)[5]
    with pytest.raises(M.Refused, match=re.escape("ac4.dat: code 5: two passbands")):
        M.ac4_figures(blocks)


# ------------------------------------------------------------------------------------------
# thd on arrays

def tone(ts, f0, amps, phases):
    ts = np.asarray(ts)
    return sum(a * np.sin(2 * np.pi * k * f0 * ts + p) for k, (a, p) in enumerate(zip(amps, phases), 1))


@pytest.mark.parametrize("ppp,tol", [((40, 120), 5e-6), ((100, 300), 5e-6), ((20, 60), 2e-5)])
def test_harmonics_known(ppp, tol):
    rng = np.random.default_rng(5)
    f0 = 229e3
    amps = 10e-9 * np.array([1, 0.02, 0.005, 0.001, 0, 3e-4, 0, 0, 1e-4, 0])
    phases = rng.uniform(0, 2 * np.pi, 10)
    t_start = 30e-6
    t = q9(G.tran_grid(rng, t_start + 8.6 / f0, f0, *ppp))
    x = q9(tone(t, f0, amps, phases))
    a, K = M.harmonics(t, x, f0, t_start)
    assert K == 8
    assert rel(a[0], amps[0]) < 1e-4
    assert np.all(np.abs(a[1:] / a[0] - amps[1:] / amps[0]) < tol), a[1:] / a[0] - amps[1:] / amps[0]


def test_harmonics_window_ignores_before_t_start():
    rng = np.random.default_rng(6)
    f0 = 80e3
    t = np.array(G.tran_grid(rng, 200e-6, f0, 60, 150))
    clean = tone(t, f0, [1.0, 0.01], [0.2, 0.3])
    dirty = clean + np.where(t < 60e-6, 5 * np.sin(2 * np.pi * 3.3 * f0 * t) + 0.7, 0.0)
    a1, k1 = M.harmonics(t, clean, f0, 60e-6)
    a2, k2 = M.harmonics(t, dirty, f0, 60e-6)
    assert k1 == k2 == int((200e-6 - 60e-6) * f0)
    assert np.allclose(a1, a2, rtol=0, atol=1e-12)


def thd_case(rng, hd_full, hd_half, fund=(10e-9, 5e-9), periods=9.3, ppp=(40, 120), f0=80e3):
    t_start = 100e-6
    out = []
    for a1, hds in zip(fund, (hd_full, hd_half)):
        t = q9(G.tran_grid(rng, t_start + periods / f0, f0, *ppp))
        x = q9(tone(t, f0, [a1] + [a1 * h for h in hds], [0.4, 1.0, 2.0, 0.5]))
        out += [t, x]
    return out + [f0, 20e-9, 0.5, t_start]


def test_thd_figures_known():
    rng = np.random.default_rng(7)
    figs = dict(M.thd_figures(*thd_case(rng, [0.02, 0.005], [0.01, 0.00125])))
    assert set(figs) == {"thd_pct", "hd2_pct", "hd3_pct", "thd_half_pct", "fund_na"}
    assert abs(figs["thd_pct"] - 100 * math.hypot(0.02, 0.005)) < 5e-4
    assert abs(figs["hd2_pct"] - 2.0) < 5e-4 and abs(figs["hd3_pct"] - 0.5) < 5e-4
    assert abs(figs["thd_half_pct"] - 100 * math.hypot(0.01, 0.00125)) < 5e-4
    assert rel(figs["fund_na"], 10.0) < 1e-4


@pytest.mark.parametrize("kw,fragment", [
    (dict(periods=4.9), "only 4 whole periods"),
    (dict(fund=(12.5e-9, 5e-9)), "thd.dat: fundamental"),
    (dict(fund=(7.9e-9, 5e-9)), "thd.dat: fundamental"),
    (dict(fund=(10e-9, 6.1e-9)), "thd_half.dat: fundamental"),
    (dict(hd=([0.02], [0.02])), "HD2 does not halve"),
    (dict(hd=([0.02], [0.0069])), "HD2 does not halve"),
    (dict(hd=([0.0], [0.001])), "HD2 does not halve"),
])
def test_thd_refusals(kw, fragment):
    rng = np.random.default_rng(8)
    hd = kw.pop("hd", ([0.02, 0.005], [0.01, 0.00125]))
    with pytest.raises(M.Refused, match=re.escape(fragment)):
        M.thd_figures(*thd_case(rng, *hd, **kw))


def test_thd_fundamental_limits_inclusive():
    rng = np.random.default_rng(9)
    M.thd_figures(*thd_case(rng, [0.02], [0.01], fund=(11.9e-9, 4.1e-9)))   # +19 %, -18 %: fine


def test_thd_time_not_increasing():
    rng = np.random.default_rng(10)
    args = thd_case(rng, [0.02], [0.01])
    t = args[0].copy()
    t[100] = t[99]
    with pytest.raises(M.Refused, match="duplicate point"):
        M.thd_figures(t, *args[1:])
    t = args[2].copy()
    t[50], t[51] = t[51], t[50]
    with pytest.raises(M.Refused, match="thd_half.dat: time not strictly increasing"):
        M.thd_figures(args[0], args[1], t, *args[3:])


# ------------------------------------------------------------------------------------------
# noise on arrays

def test_noise_flat_exact_on_unaligned_grid():
    f0 = 187.3e3
    f = np.array(G.log_grid(1.234e3, 100e6, 37))
    (name, v), = M.noise_figures(f, np.full(len(f), 2e-12), f0)
    assert name == "out_noise_na"
    assert rel(v, 2e-12 * math.sqrt(1.5 * f0) * 1e9) < 1e-9


@pytest.mark.parametrize("ppd,tol", [(50, 5e-4), (100, 1.5e-4)])
def test_noise_one_over_f(ppd, tol):
    f0 = 229e3
    f = np.array(G.log_grid(1e3, 100e6, ppd))
    s0 = 1e-24
    (_, v), = M.noise_figures(f, np.sqrt(s0 * f0 / f), f0)
    assert rel(v, math.sqrt(s0 * f0 * math.log(4)) * 1e9) < tol


@pytest.mark.parametrize("grid,fragment", [
    ((1e3, 400e3, 50), "does not cover the band"),
    ((150e3, 100e6, 50), "does not cover the band"),
    ((1e3, 100e6, 10), "6 points inside the band"),
])
def test_noise_refusals(grid, fragment):
    f = np.array(G.log_grid(*grid))
    with pytest.raises(M.Refused, match=re.escape(fragment)):
        M.noise_figures(f, np.full(len(f), 1e-12), 229e3)


# ------------------------------------------------------------------------------------------
# THD sweep on arrays

SWEEP_AMPS = (5e-9, 10e-9, 20e-9, 40e-9, 60e-9)


def sweep_case(rng, amps=SWEEP_AMPS, hd2_per_amp=0.5e6, h0=0.5, f0=100e3, fund_scale=1.0):
    """Blocks of (time, amplitude, output) with HD2 = hd2_per_amp * amplitude and HD3 = HD2/10;
    the THD reaches 1 % at 20 nA / hypot(1, 0.1) with the defaults."""
    t_start = 100e-6
    blocks = []
    for amp in amps:
        t = q9(G.tran_grid(rng, t_start + 9.3 / f0, f0, 40, 120))
        hd2 = hd2_per_amp * amp
        fund = h0 * amp * fund_scale
        x = q9(tone(t, f0, [fund, fund * hd2, fund * hd2 / 10], [0.4, 1.0, 2.0]))
        blocks.append((["time", "amp", "i(vamm)"], np.column_stack([t, np.full(len(t), amp), x])))
    f = np.array(G.log_grid(1e3, 10e6, 50))
    return blocks, f0, h0, t_start, f, np.full(len(f), 1e-11)


def test_sweep_known():
    rng = np.random.default_rng(21)
    figs = dict(M.sweep_figures(*sweep_case(rng)))
    k = 0.5e6 * math.hypot(1, 0.1)
    for amp in SWEEP_AMPS:
        name = M.sweep_thd_name(amp)
        assert abs(figs[name] - 100 * k * amp) < 5e-4, (name, figs[name])
    noise = 1e-11 * math.sqrt(150e3)
    assert rel(figs["out_noise_na"], noise * 1e9) < 1e-9
    for level, tag in ((1.0, "1"), (2.0, "2")):
        amp = level / 100 / k
        assert rel(figs[f"amp_{tag}pct_na"], amp * 1e9) < 1e-3
        assert abs(figs[f"dr_{tag}pct_db"] - 20 * math.log10(0.5 * amp / math.sqrt(2) / noise)) < 0.01


def test_sweep_twice_the_distortion_halves_the_amplitude():
    rng = np.random.default_rng(22)
    once = dict(M.sweep_figures(*sweep_case(rng)))
    twice = dict(M.sweep_figures(*sweep_case(rng, hd2_per_amp=1e6)))
    assert rel(twice["amp_1pct_na"], once["amp_1pct_na"] / 2) < 2e-3
    assert abs(once["dr_1pct_db"] - twice["dr_1pct_db"] - 20 * math.log10(2)) < 0.02


@pytest.mark.parametrize("kw,fragment", [
    (dict(amps=(5e-9, 20e-9, 10e-9, 40e-9, 60e-9)), "does not rise from"),
    (dict(amps=(60e-9, 40e-9, 20e-9, 10e-9, 5e-9)), "does not rise from"),
    (dict(amps=(1e-9, 2e-9, 3e-9)), "does not rise through 1 %"),
    (dict(amps=(5e-9, 10e-9)), "2 amplitudes, at least 3"),
    (dict(fund_scale=1.25), "fundamental"),
    (dict(hd2_per_amp=5e6), "does not rise through 1 %"),
])
def test_sweep_refusals(kw, fragment):
    rng = np.random.default_rng(23)
    with pytest.raises(M.Refused, match=re.escape(fragment)):
        M.sweep_figures(*sweep_case(rng, **kw))


def test_sweep_amplitude_column_not_constant():
    rng = np.random.default_rng(24)
    blocks, *rest = sweep_case(rng)
    blocks[2][1][10, 1] *= 1.01
    with pytest.raises(M.Refused, match="block 3: the amplitude column"):
        M.sweep_figures(blocks, *rest)


def write_sweep(folder, case):
    blocks, f0, h0, t_start, f, v = case
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "thd_sweep.dat"), "w") as fh:
        for names, rows in blocks:
            fh.write(G.fmt_header(names))
            fh.writelines(G.fmt_row(row) for row in rows)
    with open(os.path.join(folder, "noise.dat"), "w") as fh:
        fh.write(G.fmt_header(["frequency", "onoise_spectrum"]))
        fh.writelines(G.fmt_row(row) for row in zip(f, v))
    with open(os.path.join(folder, "sweep_meta.txt"), "w") as fh:
        fh.write(f"f0_hz = {f0}\nh0 = {h0}\nt_start = {t_start}\n")


def test_cli_sweep(tmp_path):
    rng = np.random.default_rng(25)
    case = sweep_case(rng)
    write_sweep(str(tmp_path), case)
    figs = figures(run_cli("sweep", str(tmp_path)))
    direct = M.sweep_figures(*case)
    assert [n for n, _ in figs] == [n for n, _ in direct]
    assert all(rel(a, b) < 1e-5 for (_, a), (_, b) in zip(figs, direct))
    os.remove(tmp_path / "noise.dat")
    assert_refused(run_cli("sweep", str(tmp_path)), "noise.dat: missing file")


# ------------------------------------------------------------------------------------------
# startup on arrays

def settle_data(finals, bumps, t_stop=1e-3):
    t = np.linspace(0, t_stop, 2001)
    cols = []
    for F, (amp, tc, width) in zip(finals, bumps):
        i = F * (1 + amp * np.exp(-((t - tc) / width) ** 2))
        i[t < 10e-6] = 0.0
        cols.append(i)
    return t, np.column_stack(cols)


def test_startup_known_deviation():
    t, ib = settle_data([250e-9, 240e-9, 260e-9], [(0.04, 300e-6, 20e-6), (-0.02, 500e-6, 10e-6), (0.5, 20e-6, 10e-6)])
    figs = dict(M.startup_figures(t, ib, 250e-9, 110e-6, 1e-3))
    assert abs(figs["settle_pct"] - 4.0) < 4e-3       # the bump at 300 us; the early one is before t_from
    assert rel(figs["ib1_final_ua"], 0.25) < 1e-6 and rel(figs["ib3_final_ua"], 0.26) < 1e-6


@pytest.mark.parametrize("final", [1e-12, -250e-9, 0.49 * 250e-9, 2.01 * 250e-9])
def test_startup_dead_or_runaway_reads_100(final):
    t, ib = settle_data([250e-9, final, 250e-9], [(0.01, 300e-6, 20e-6)] * 3)
    notes = []
    figs = dict(M.startup_figures(t, ib, 250e-9, 110e-6, 1e-3, notes=notes))
    assert figs["settle_pct"] == 100.0
    assert rel(figs["ib2_final_ua"], final * 1e6) < 1e-9
    assert len(notes) == 1 and "ib2" in notes[0]


def test_startup_refusals():
    t, ib = settle_data([250e-9] * 3, [(0.01, 300e-6, 20e-6)] * 3, t_stop=0.95e-3)
    with pytest.raises(M.Refused, match="short of t_to"):
        M.startup_figures(t, ib, 250e-9, 110e-6, 1e-3)
    t, ib = settle_data([250e-9] * 3, [(0.01, 300e-6, 20e-6)] * 3)
    with pytest.raises(M.Refused, match="after t_from"):
        M.startup_figures(t[250:], ib[250:], 250e-9, 110e-6, 1e-3)
    with pytest.raises(M.Refused, match="i0_nom_a must be positive"):
        M.startup_figures(t, ib, 0.0, 110e-6, 1e-3)


I0 = 250e-9
BENCH_NAMES = ["ib1", "ibf", "ibs", "icopy", "id1"]
BENCH_SCALES = [1.0, 1.0, 2.5, 0.5, 1.0]


def test_startup_five_scaled_known():
    finals = [250e-9, 240e-9, 650e-9, 115e-9, 270e-9]
    amps = [0.01, -0.02, 0.03, -0.045, 0.015]
    t, ib = settle_data(finals, [(a, 200e-6 + 100e-6 * j, 15e-6) for j, a in enumerate(amps)])
    notes = []
    figs = M.startup_figures(t, ib, I0, 110e-6, 1e-3, notes=notes, names=BENCH_NAMES,
                             scales=BENCH_SCALES)
    assert [n for n, _ in figs] == ["settle_pct"] + [f"{n}_final_ua" for n in BENCH_NAMES]
    assert rel(figs[0][1], 4.5) < 1e-6 and notes == []          # icopy's bump, column 4
    for (_, v), final in zip(figs[1:], finals):
        assert rel(v, final * 1e6) < 1e-9
    # the same scales as a dict by name, ib1 and ibf left to the default 1
    by_name = M.startup_figures(t, ib, I0, 110e-6, 1e-3, names=BENCH_NAMES,
                                scales={"ibs": 2.5, "icopy": 0.5, "id1": 1.0})
    assert by_name == figs


@pytest.mark.parametrize("final,scale,reads_100", [
    (2.5 * I0, 2.5, False),
    (2.5 * I0, 1.0, True),       # right for IBS, a runaway against 1 x I0
    (1.0 * I0, 2.5, True),       # 0.4 of IBS's nominal
    (0.5 * I0, 0.5, False),
    (0.5 * I0, 2.5, True),
    (1.0 * I0, 0.5, False),      # twice the copy's nominal: the edge of the range
    (1.1 * I0, 0.5, True),
])
def test_startup_scale_sets_the_range(final, scale, reads_100):
    t, ib = settle_data([I0, final], [(0.01, 300e-6, 20e-6), (0.03, 400e-6, 20e-6)])
    notes = []
    figs = dict(M.startup_figures(t, ib, I0, 110e-6, 1e-3, notes=notes, names=["ib1", "ibs"],
                                  scales={"ibs": scale}))
    assert rel(figs["ibs_final_ua"], final * 1e6) < 1e-9
    if reads_100:
        assert figs["settle_pct"] == 100.0
        assert len(notes) == 1 and notes[0].startswith("ibs ends at")
    else:
        assert rel(figs["settle_pct"], 3.0) < 1e-6 and notes == []


@pytest.mark.parametrize("order", ["ascending", "descending"])
@pytest.mark.parametrize("worst", range(5))
def test_startup_picks_the_worst(worst, order):
    others = [0.01, 0.02, 0.03, 0.04]
    if order == "descending":
        others.reverse()
    amps = others[:worst] + [0.05] + others[worst:]
    finals = [s * I0 for s in BENCH_SCALES]
    t, ib = settle_data(finals, [(a, 300e-6, 20e-6) for a in amps])
    figs = M.startup_figures(t, ib, I0, 110e-6, 1e-3, names=BENCH_NAMES, scales=BENCH_SCALES)
    assert rel(figs[0][1], 5.0) < 1e-6


def test_startup_default_names_any_count():
    t, ib = settle_data([I0], [(0.02, 300e-6, 20e-6)])
    assert [n for n, _ in M.startup_figures(t, ib, I0, 110e-6, 1e-3)] == ["settle_pct", "ib1_final_ua"]
    t, ib = settle_data([I0] * 5, [(0.02, 300e-6, 20e-6)] * 5)
    names = [n for n, _ in M.startup_figures(t, ib, I0, 110e-6, 1e-3)]
    assert names == ["settle_pct"] + [f"ib{j}_final_ua" for j in range(1, 6)]


@pytest.mark.parametrize("kw,fragment", [
    (dict(scales={"ibz": 2.5}), "scale_ibz names no column of startup.dat"),
    (dict(scales={"ibs": 0.0}), "scale_ibs must be a positive number, is 0"),
    (dict(scales={"icopy": -0.5}), "scale_icopy must be a positive number, is -0.5"),
    (dict(scales={"ibs": math.inf}), "scale_ibs must be a positive number"),
    (dict(scales={"ibs": math.nan}), "scale_ibs must be a positive number"),
    (dict(scales=[1.0, 1.0, 2.5, 0.5]), "4 scales for 5 currents"),
    (dict(scales=[1.0, 1.0, -2.5, 0.5, 1.0]), "scale_ibs must be a positive number"),
    (dict(names=BENCH_NAMES[:4]), "4 names for 5 currents"),
    (dict(names=["ib1", "ibf", "ibs", "ibf", "id1"]), "current ibf appears twice"),
    (dict(names=["ib1", "ibf", "ibs", "i(vcopy)", "id1"]), "current name 'i(vcopy)' is not a plain name"),
])
def test_startup_scale_and_name_refusals(kw, fragment):
    kw.setdefault("names", BENCH_NAMES)
    t, ib = settle_data([I0] * 5, [(0.01, 300e-6, 20e-6)] * 5)
    with pytest.raises(M.Refused, match=re.escape(fragment)):
        M.startup_figures(t, ib, I0, 110e-6, 1e-3, **kw)


def test_startup_no_current_refused(tmp_path):
    t = np.linspace(0, 1e-3, 11)
    with pytest.raises(M.Refused, match="no current"):
        M.startup_figures(t, np.zeros((11, 0)), I0, 110e-6, 1e-3)
    (tmp_path / "startup.dat").write_text(" time\n" + "".join(f" {x:.8e}\n" for x in t))
    (tmp_path / "startup_meta.txt").write_text("i0_nom_a = 2.5e-07\nt_from = 0.00011\nt_to = 0.001\n")
    with pytest.raises(M.Refused, match=re.escape("startup.dat: no current")):
        M.measure_dir("startup", str(tmp_path))


def test_startup_dir_reads_names_and_scales(tmp_path):
    finals = [250e-9, 240e-9, 650e-9, 115e-9, 270e-9]
    t, ib = settle_data(finals, [(0.02, 300e-6, 20e-6)] * 5)
    rows = "".join(" " + " ".join(f"{v:.8e}" for v in row) + "\n" for row in np.column_stack([t, ib]))
    (tmp_path / "startup.dat").write_text("# c\n time " + " ".join(BENCH_NAMES) + "\n" + rows)
    meta = "i0_nom_a = 2.5e-07\nt_from = 0.00011\nt_to = 0.001\nscale_ibs = 2.5\nscale_icopy = 0.5\n"
    (tmp_path / "startup_meta.txt").write_text(meta)
    figs = M.measure_dir("startup", str(tmp_path))
    assert [n for n, _ in figs] == ["settle_pct"] + [f"{n}_final_ua" for n in BENCH_NAMES]
    assert rel(figs[0][1], 2.0) < 1e-6
    assert all(rel(v, f * 1e6) < 1e-8 for (_, v), f in zip(figs[1:], finals))
    # without the scales, IBS (2.6 x I0) and the copy (0.46 x I0) read 100
    (tmp_path / "startup_meta.txt").write_text("i0_nom_a = 2.5e-07\nt_from = 0.00011\nt_to = 0.001\n")
    notes = []
    assert M.measure_dir("startup", str(tmp_path), notes)[0] == ("settle_pct", 100.0)
    assert [n.split()[0] for n in notes] == ["ibs", "icopy"]


# ------------------------------------------------------------------------------------------
# the command line on the committed cases

def case_dirs(kind):
    base = os.path.join(CASES, kind)
    return sorted(d for d in os.listdir(base) if os.path.isdir(os.path.join(base, d)))


@pytest.mark.parametrize("case", case_dirs("ac"))
def test_cli_ac(case):
    d = os.path.join(CASES, "ac", case)
    p = run_cli("ac", d)
    f0, q, h0, f3, ratio = split_ac(figures(p))
    truth = np.loadtxt(os.path.join(d, "expected.txt"), comments="#")
    grid = "coarse" if "coarse" in case else "fine"
    kind = case.split("_")[0]
    tf, tq, th = (TOL_IDEAL,) * 3 if kind == "ideal" else TOL_REAL[(kind, grid)]
    for j in range(8):
        assert truth[j, 0] == j
        assert rel(f0[j], truth[j, 1]) < tf + TOL_CLI, (j, f0[j], truth[j, 1])
        assert rel(q[j], truth[j, 2]) < tq + TOL_CLI, (j, q[j], truth[j, 2])
        assert rel(h0[j], truth[j, 3]) < th + TOL_CLI, (j, h0[j], truth[j, 3])
    assert rel(f3 * 1e3, f0[3]) < TOL_CLI and rel(ratio, f0[7] / f0[0]) < TOL_CLI
    # the functions on the same file give the same figures
    direct = M.ac_figures(M.read_wrdata(d, "ac.dat", 4))
    assert [n for n, _ in direct] == AC_NAMES
    assert all(rel(a, b) < TOL_CLI for (_, a), (_, b) in zip(figures(p), direct))


@pytest.mark.parametrize("case", case_dirs("ac4"))
def test_cli_ac4(case):
    d = os.path.join(CASES, "ac4", case)
    p = run_cli("ac4", d)
    fc, per_code, tune3 = split_ac4(figures(p))
    truth = np.loadtxt(os.path.join(d, "expected.txt"), comments="#")
    tf, tb, tg, ta = TOL_AC4_REAL[100]
    for j in range(8):
        code, fc_true, bw, gain, att_low, att_high = truth[j]
        assert code == j
        assert rel(fc[j], fc_true) < tf + TOL_CLI, (j, fc[j], fc_true)
        assert rel(per_code[j][0], bw) < tb + TOL_CLI, (j, per_code[j][0], bw)
        assert rel(per_code[j][1], gain) < tg + TOL_CLI, (j, per_code[j][1], gain)
        assert abs(per_code[j][2] - min(att_low, att_high)) < ta + 1e-5, (j, per_code[j][2])
    _, _, _, att_low, att_high = truth[3, 1:]
    assert rel(tune3[0] * 1e3, fc[3]) < TOL_CLI and rel(tune3[1], fc[7] / fc[0]) < TOL_CLI
    assert abs(tune3[2] - att_low) < ta + 1e-5 and abs(tune3[3] - att_high) < ta + 1e-5
    assert tune3[4] == per_code[3][2] == min(tune3[2], tune3[3])
    if case in G.LOPSIDED:
        assert tune3[4] == (tune3[2] if case == "low_worse" else tune3[3])
        assert abs(tune3[2] - tune3[3]) > 1.0
    # the functions on the same file give the same figures
    direct = M.ac4_figures(M.read_wrdata(d, "ac4.dat", 4))
    assert [n for n, _ in direct] == AC4_NAMES
    assert all(abs(a - b) <= TOL_CLI * abs(b) + 1e-6 for (_, a), (_, b) in zip(figures(p), direct))


def test_cli_ac4_signoff_dir_default():
    d = os.path.join(CASES, "ac4", "stagger")
    assert figures(run_cli("ac4", env={"SIGNOFF_DIR": d})) == figures(run_cli("ac4", d))


# The garbled classes of ac.dat that the shared parser and structure checks refuse, with the
# same message for ac4.dat
AC4_SHARED_GARBLED = [
    "ac_empty", "ac_nan", "ac_inf", "ac_truncated", "ac_short_line", "ac_unsorted",
    "ac_duplicate", "ac_columns", "ac_missing_code", "ac_code_order", "ac_repeated_code",
    "ac_appended_twice", "ac_code_not_constant", "ac_few_rows", "ac_no_header", "ac_blank_line",
    "ac_mixed_line",
]


@pytest.mark.parametrize("case", AC4_SHARED_GARBLED)
def test_ac4_shared_garbled(tmp_path, capsys, case):
    src = os.path.join(CASES, "garbled", case)
    shutil.copyfile(os.path.join(src, "ac.dat"), tmp_path / "ac4.dat")
    message = read_pairs(os.path.join(src, "expect.txt"))["message"]
    assert M.main(["ac4", str(tmp_path)]) == 2
    out, err = capsys.readouterr()
    assert out == ""
    lines = err.splitlines()
    assert len(lines) == 1 and lines[0].startswith("measure: refused: ac4.dat: "), err
    assert message in lines[0], (message, lines[0])


THD_TOL = {"basic": 5e-4, "low": 5e-4, "coarse_grid": 2e-3}   # percentage points


@pytest.mark.parametrize("case", case_dirs("thd"))
def test_cli_thd(case):
    d = os.path.join(CASES, "thd", case)
    figs = figures(run_cli("thd", d))
    assert [n for n, _ in figs] == ["thd_pct", "hd2_pct", "hd3_pct", "thd_half_pct", "fund_na"]
    exp = {k: float(v) for k, v in read_pairs(os.path.join(d, "expected.txt")).items()}
    for name, v in figs:
        if name == "fund_na":
            assert rel(v, exp[name]) < 1e-4 + TOL_CLI
        else:
            assert abs(v - exp[name]) < THD_TOL[case], (name, v, exp[name])


@pytest.mark.parametrize("case,tol", [("flat", 1e-9), ("one_over_f", 5e-4)])
def test_cli_noise(case, tol):
    d = os.path.join(CASES, "noise", case)
    (name, v), = figures(run_cli("noise", d))
    exp = float(read_pairs(os.path.join(d, "expected.txt"))["out_noise_na"])
    assert name == "out_noise_na" and rel(v, exp) < tol + TOL_CLI


@pytest.mark.parametrize("case,currents", [
    ("settling", ["ib1", "ib2", "ib3"]),
    ("dead", ["ib1", "ib2", "ib3"]),
    ("scaled", BENCH_NAMES),
])
def test_cli_startup(case, currents):
    d = os.path.join(CASES, "startup", case)
    p = run_cli("startup", d)
    figs = figures(p)
    assert [n for n, _ in figs] == ["settle_pct"] + [f"{n}_final_ua" for n in currents]
    exp = {k: float(v) for k, v in read_pairs(os.path.join(d, "expected.txt")).items()}
    assert list(exp) == [n for n, _ in figs]
    assert rel(figs[0][1], exp["settle_pct"]) < 1e-3
    for name, v in figs[1:]:
        assert abs(v - exp[name]) <= 1e-6 * abs(exp[name]) + 1e-6, (name, v, exp[name])
    if case == "dead":
        assert figs[0][1] == 100.0 and "ib2 ends at" in p.stderr
    else:
        assert figs[0][1] < 100.0 and p.stderr == ""


REQUIRED_GARBLED = {
    "ac_empty", "ac_missing", "ac_nan", "ac_truncated", "ac_unsorted", "ac_columns", "ac_duplicate",
    "ac_nopeak", "ac_one_peakless", "ac_missing_code", "ac_code_order", "thd_few_periods",
    "thd_fund_off", "thd_hd2_not_halving", "thd_time_not_increasing", "noise_band_not_covered",
    "startup_short", "startup_scale_unknown", "startup_scale_zero", "startup_scale_negative",
    "startup_no_current", "startup_short_row", "startup_name_repeated", "startup_name_not_plain",
    "startup_late_start", "startup_window_reversed", "startup_i0_zero", "ac4_missing",
    "ac4_missing_code", "ac4_code_order", "ac4_nan", "ac4_two_passbands", "ac4_low_edge_outside",
    "ac4_half_fc_outside", "ac4_high_edge_outside", "ac4_double_fc_outside",
}


def test_garbled_classes_present():
    assert REQUIRED_GARBLED <= set(case_dirs("garbled"))


@pytest.mark.parametrize("case", case_dirs("garbled"))
def test_cli_garbled(case):
    d = os.path.join(CASES, "garbled", case)
    exp = read_pairs(os.path.join(d, "expect.txt"))
    assert_refused(run_cli(exp["mode"], d), exp["message"])


@pytest.mark.parametrize("mode,files", [
    ("ac", ["ac.dat"]),
    ("ac4", ["ac4.dat"]),
    ("thd", ["thd.dat", "thd_half.dat", "thd_meta.txt"]),
    ("noise", ["noise.dat", "noise_meta.txt"]),
    ("startup", ["startup.dat", "startup_meta.txt"]),
])
def test_cli_zero_byte_files(tmp_path, mode, files):
    src = {"ac": "ac/ideal_coarse_a", "ac4": "ac4/stagger", "thd": "thd/basic", "noise": "noise/flat",
           "startup": "startup/settling"}[mode]
    for empty in files:
        d = tmp_path / ("case_" + empty.replace(".", "_"))
        shutil.copytree(os.path.join(CASES, src), d)
        (d / empty).write_text("")
        assert_refused(run_cli(mode, str(d)), f"{empty}: empty file")


@pytest.mark.parametrize("mode,src,fname", [
    ("thd", "thd/basic", "thd_half.dat"),
    ("noise", "noise/flat", "noise.dat"),
    ("startup", "startup/settling", "startup.dat"),
])
def test_cli_stale_appended_block(tmp_path, mode, src, fname):
    """A one-block file holding two blocks (a rerun appended to a stale file) is refused."""
    d = tmp_path / "case"
    shutil.copytree(os.path.join(CASES, src), d)
    text = (d / fname).read_text()
    (d / fname).write_text(text + text)
    assert_refused(run_cli(mode, str(d)), f"{fname}: 2 blocks of data, expected 1")


def test_cli_not_text(tmp_path):
    (tmp_path / "ac.dat").write_bytes(b"\x00\xff\xfe garbage\n")
    assert_refused(run_cli("ac", str(tmp_path)), "not a text file")


def test_cli_no_dir_no_signoff_dir():
    assert_refused(run_cli("ac"), "no DIR given and SIGNOFF_DIR is not set")


def test_cli_signoff_dir_default():
    d = os.path.join(CASES, "noise", "flat")
    a = figures(run_cli("noise", env={"SIGNOFF_DIR": d}))
    b = figures(run_cli("noise", d, env={"SIGNOFF_DIR": os.path.join(CASES, "noise", "one_over_f")}))
    assert a == b


@pytest.mark.parametrize("args,fragment", [
    ((), "usage:"),
    (("fft", CASES), "unknown mode 'fft'"),
    (("ac", CASES, "extra"), "usage:"),
    (("ac", os.path.join(CASES, "no_such_dir")), "no such directory"),
])
def test_cli_bad_arguments(args, fragment):
    assert_refused(run_cli(*args), fragment)


def test_module_main_in_process(capsys):
    d = os.path.join(CASES, "garbled", "ac_one_peakless")
    assert M.main(["ac", d]) == 2
    out, err = capsys.readouterr()
    assert out == "" and err.startswith("measure: refused: ac.dat: code 5")
    assert M.main(["noise", os.path.join(CASES, "noise", "flat")]) == 0
    out, err = capsys.readouterr()
    assert out.startswith("out_noise_na = 0.70330")


# ------------------------------------------------------------------------------------------
# the committed cases are what the generator writes

def test_committed_cases_are_current(tmp_path):
    files = G.generate(str(tmp_path))
    committed = set()
    for sub in G.SUBDIRS:
        for dirpath, _, names in os.walk(os.path.join(CASES, sub)):
            committed |= {os.path.relpath(os.path.join(dirpath, n), CASES) for n in names}
    assert committed == set(files), "rerun python3 tests/cases/generate.py"
    for rel_path in files:
        with open(os.path.join(CASES, rel_path), encoding="utf-8", newline="") as a, \
                open(os.path.join(tmp_path, rel_path), encoding="utf-8", newline="") as b:
            text = a.read()
            assert text == b.read(), f"{rel_path} differs: rerun python3 tests/cases/generate.py"
        assert text.startswith(G.GENERATED), rel_path
