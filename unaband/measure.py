"""UNABAND measurement code: figures from the data files that the benches write.

Run from the project root as a bench's post-script:

    python3 -m unaband.measure MODE [DIR]        MODE: ac | ac4 | thd | noise | startup | sweep

DIR defaults to $SIGNOFF_DIR. Figures go to stdout as lines `name = value`, exit 0. Any refusal
prints one line `measure: refused: ...` on stderr, nothing on stdout, and exits 2: the sign-off
tool judges every printed value, so a run with one bad part prints nothing at all (DR-5).

The functions below also take arrays, for tests and other scripts; they raise Refused.
doc/measure.md holds the definitions, the refusals and the tolerances the tests hold.
Only numpy and the standard library.
"""

import math
import os
import re
import sys

import numpy as np

__all__ = [
    "Refused", "parse_wrdata", "parse_meta", "read_wrdata", "read_meta",
    "measure_bandpass", "ac_figures", "measure_bandpass4", "ac4_figures", "harmonics",
    "thd_figures", "noise_figures",
    "startup_figures", "sweep_thd_name", "sweep_figures", "measure_dir", "format_value", "main",
]

N_CODES = 8                 # TUNE codes 0..7, one AC block each, in order
MIN_AC_ROWS = 20            # rows per AC block
N_HARM = 10                 # harmonics 1..10 in the THD
MIN_PERIODS = 5             # whole periods in the THD window
SAMPLES_PER_PERIOD = 256    # uniform resampling of the THD window
FUND_TOL = 0.20             # fundamental against h0*amp (full) and h0*amp/2 (half)
HD2_RATIO = (0.35, 0.65)    # HD2(half)/HD2(full)
NOISE_MIN_POINTS = 10       # grid points inside f0/2..2*f0
FINAL_RANGE = (0.5, 2.0)    # start-up: a final current outside this x its nominal reads 100
PLAIN_NAME = re.compile(r"[A-Za-z][A-Za-z0-9_]*\Z")   # a start-up current's name, part of a figure's
SWEEP_LEVELS = (1.0, 2.0)   # THD levels (%) whose input amplitude the sweep reports
SWEEP_MIN_POINTS = 3        # amplitudes in a THD sweep
MODES = ("ac", "ac4", "thd", "noise", "startup", "sweep")
USAGE = ("usage: python3 -m unaband.measure {ac|ac4|thd|noise|startup|sweep} [DIR] "
         "(DIR defaults to $SIGNOFF_DIR)")


class Refused(Exception):
    """The data can't give a trustworthy figure; the message says why (one line)."""


# ---------------------------------------------------------------------------------------------
# Parsing

def _is_number(tok):
    try:
        float(tok)
    except ValueError:
        return False
    return True


def _lines(text, name):
    if text == "":
        raise Refused(f"{name}: empty file")
    if not text.endswith("\n"):
        raise Refused(f"{name}: the last line has no newline (truncated file?)")
    return text[:-1].split("\n")


def parse_wrdata(text, ncols, name="data"):
    """Parse ngspice `wrdata` text (wr_vecnames, wr_singlescale, appendwrite).

    Returns a list of blocks (names, rows) with rows an (n, ncols) float array. A block starts
    at a line of vector names (no token is a number); `#` lines are comments. Any other line
    must hold exactly `ncols` finite floats, or with ncols None as many as its block's header
    has names; everything else (a blank line, a short or long row, NaN, inf, a mix of names
    and numbers, data before the first header, a header with no rows under it, a file without
    a final newline) is refused.
    """
    blocks = []
    for lineno, line in enumerate(_lines(text, name), 1):
        s = line.strip()
        if s.startswith("#"):
            continue
        if not s:
            raise Refused(f"{name}: line {lineno}: blank line")
        toks = s.split()
        numeric = [_is_number(t) for t in toks]
        if not any(numeric):
            blocks.append((toks, []))
            continue
        if not all(numeric):
            raise Refused(f"{name}: line {lineno}: mixes names and numbers: {s[:60]!r}")
        if not blocks:
            raise Refused(f"{name}: line {lineno}: data before any header line of vector names")
        width = len(blocks[-1][0]) if ncols is None else ncols
        if len(toks) != width:
            raise Refused(f"{name}: line {lineno}: {len(toks)} columns, expected {width} "
                          f"(wrong columns or a truncated line)")
        vals = [float(t) for t in toks]
        if not all(math.isfinite(v) for v in vals):
            raise Refused(f"{name}: line {lineno}: non-finite value (NaN or inf): {s[:60]!r}")
        blocks[-1][1].append(vals)
    if not blocks:
        raise Refused(f"{name}: no data (no header line, no rows)")
    out = []
    for i, (names, rows) in enumerate(blocks, 1):
        if not rows:
            raise Refused(f"{name}: block {i} (header {' '.join(names)!r}) has no data rows")
        out.append((names, np.array(rows, dtype=float)))
    return out


def parse_meta(text, required, name="meta"):
    """Parse `name = value` lines (value a finite float); `#` lines and blank lines are skipped.

    Refuses an empty file, a line that isn't `name = number`, a repeated name, and a missing
    required name. Returns a dict of floats (extra names are kept and ignored).
    """
    vals = {}
    for lineno, line in enumerate(_lines(text, name), 1):
        s = line.strip()
        if not s or s.startswith("#"):
            continue
        parts = s.split("=")
        key = parts[0].strip()
        if len(parts) != 2 or not key or len(key.split()) != 1 or _is_number(key):
            raise Refused(f"{name}: line {lineno}: not 'name = value': {s[:60]!r}")
        try:
            v = float(parts[1].strip())
        except ValueError:
            raise Refused(f"{name}: line {lineno}: value of {key} is not a number: {s[:60]!r}") from None
        if not math.isfinite(v):
            raise Refused(f"{name}: line {lineno}: value of {key} is not finite")
        if key in vals:
            raise Refused(f"{name}: line {lineno}: {key} given twice")
        vals[key] = v
    missing = [k for k in required if k not in vals]
    if missing:
        raise Refused(f"{name}: missing {', '.join(missing)}")
    return vals


def _read_text(directory, fname):
    path = os.path.join(directory, fname)
    if not os.path.isfile(path):
        raise Refused(f"{fname}: missing file (looked in {directory})")
    try:
        with open(path, "r", encoding="utf-8", newline="") as fh:
            return fh.read()
    except UnicodeDecodeError:
        raise Refused(f"{fname}: not a text file") from None
    except OSError as e:
        raise Refused(f"{fname}: cannot be read ({e.strerror})") from None


def read_wrdata(directory, fname, ncols):
    return parse_wrdata(_read_text(directory, fname), ncols, fname)


def read_meta(directory, fname, required):
    return parse_meta(_read_text(directory, fname), required, fname)


def _one_block(blocks, name):
    if len(blocks) != 1:
        raise Refused(f"{name}: {len(blocks)} blocks of data, expected 1 (stale appended runs?)")
    return blocks[0][1]


def _axis(x, name, what, positive=False):
    """A finite, strictly increasing 1-D axis (frequency or time)."""
    x = np.asarray(x, dtype=float)
    if x.ndim != 1:
        raise Refused(f"{name}: {what} is not one-dimensional")
    if not np.all(np.isfinite(x)):
        raise Refused(f"{name}: non-finite {what}")
    if positive and len(x) and x[0] <= 0:
        raise Refused(f"{name}: {what} must be positive (first is {x[0]:g})")
    d = np.diff(x)
    bad = np.nonzero(d <= 0)[0]
    if len(bad):
        i = int(bad[0])
        kind = "a duplicate point" if d[i] == 0 else "out of order"
        raise Refused(f"{name}: {what} not strictly increasing at row {i + 2} of the block "
                      f"({x[i]:.9g} then {x[i + 1]:.9g}: {kind})")
    return x


def _values(y, n, name, what):
    y = np.asarray(y)
    if y.shape[0] != n:
        raise Refused(f"{name}: {what} has {y.shape[0]} values, the axis {n}")
    if not np.all(np.isfinite(y)):
        raise Refused(f"{name}: non-finite {what}")
    return y


# ---------------------------------------------------------------------------------------------
# AC: f0, Q, H0 of a bandpass response

class _Interp:
    """g(y) = P(y)/y**m interpolating g = 1/|H|^2 at the points idx, with y = (f/fr)^2 and P
    the polynomial through y_i**m * g_i (Newton form): m = 1 for 3 or 4 points, 2 for 5.

    For H = s*K/D(s), 1/|H|^2 = |D(jw)|^2/(K^2 w^2) is a polynomial in f^2 divided by f^2:
    three points are exact for a second-order bandpass, four for one with an extra real pole,
    five also with a pole below f0 (1/|H|^2 then has a 1/f^4 term); near the peak any smooth
    response is close to these. Roots are found by bisection on the interpolant, so close grid
    points cost no accuracy.
    """

    def __init__(self, f, mag, idx, fr):
        self.ok = False
        m = mag[idx]
        if not np.all(m > 0):
            return
        self.y = [float(v) for v in (f[idx] / fr) ** 2]
        self.m = 2 if len(idx) >= 5 else 1
        c = [yi ** self.m / float(mi) ** 2 for yi, mi in zip(self.y, m)]
        n = len(c)
        for j in range(1, n):
            for i in range(n - 1, j - 1, -1):
                c[i] = (c[i] - c[i - 1]) / (self.y[i] - self.y[i - j])
        self.c = c
        self.ok = all(math.isfinite(v) for v in c)

    def _p(self, y):
        p, dp = self.c[-1], 0.0
        for i in range(len(self.c) - 2, -1, -1):
            dp = dp * (y - self.y[i]) + p
            p = p * (y - self.y[i]) + self.c[i]
        return p, dp

    def g(self, y):
        return self._p(y)[0] / y ** self.m

    def slope_sign(self, y):
        """Sign of dg/dy: (P'(y)*y - m*P(y)) / y**(m+1), y > 0."""
        p, dp = self._p(y)
        return dp * y - self.m * p


def _bisect(fun, a, b):
    """A root of fun in [a, b], fun(a) and fun(b) of opposite signs (or zero)."""
    fa = fun(a)
    if fa == 0:
        return a
    for _ in range(200):
        mid = 0.5 * (a + b)
        if mid <= a or mid >= b:
            break
        fm = fun(mid)
        if fm == 0:
            return mid
        if (fm > 0) == (fa > 0):
            a, fa = mid, fm
        else:
            b = mid
    return 0.5 * (a + b)


def _peak_model(f, mag, k, idx):
    fr = f[k]
    it = _Interp(f, mag, np.asarray(idx), fr)
    if not it.ok:
        return None
    lo, hi = (f[k - 1] / fr) ** 2, (f[k + 1] / fr) ** 2
    if not (it.slope_sign(lo) < 0 < it.slope_sign(hi)):
        return None
    y = _bisect(it.slope_sign, lo, hi)
    val = it.g(y)
    if not val > 0:
        return None
    hp = 1.0 / math.sqrt(val)
    if not (math.isfinite(hp) and hp >= mag[k] * (1 - 1e-9)):
        return None
    return fr * math.sqrt(y), hp


def _refine_peak(f, mag, k):
    """Frequency and value of the maximum of |H| near grid point k (0 < k < n-1).

    Interpolates 1/|H|^2 (see _Interp) through five points centred on the maximum, else four
    (the next point on the side of the peak), else three; falls back to a parabola in ln f of
    ln |H|, and last to the grid point.
    """
    n = len(f)
    with np.errstate(all="ignore"):
        tries = []
        if k - 2 >= 0 and k + 2 < n:
            tries.append([k - 2, k - 1, k, k + 1, k + 2])
        side = k + 2 if mag[k + 1] >= mag[k - 1] else k - 2
        for extra in (side, 2 * k - side):
            if 0 <= extra < n:
                tries.append(sorted([k - 1, k, k + 1, extra]))
        tries.append([k - 1, k, k + 1])
        for idx in tries:
            p = _peak_model(f, mag, k, idx)
            if p:
                return p
        if mag[k - 1] > 0 and mag[k + 1] > 0:
            u = np.log(f[k - 1:k + 2] / f[k])
            v = np.log(mag[k - 1:k + 2])
            p = np.polyfit(u, v, 2)
            if p[0] < 0:
                up = -p[1] / (2 * p[0])
                if u[0] <= up <= u[2]:
                    return f[k] * math.exp(up), math.exp(np.polyval(p, up))
    return float(f[k]), float(mag[k])


def _crossing(f, mag, lo, hi, level):
    """Frequency in [f[lo], f[hi]] (hi = lo + 1) where |H| crosses `level` (mag[lo] and
    mag[hi] on either side of it, in either order).

    Interpolates 1/|H|^2 (see _Interp) through five points about the bracket, else four
    (one neighbour each side), else three; falls back to linear interpolation in ln f and
    ln |H|.
    """
    n = len(f)
    with np.errstate(all="ignore"):
        ua, ub = math.log(f[lo]), math.log(f[hi])
        if mag[lo] > 0 and mag[hi] > 0:
            va, vb, vt = math.log(mag[lo]), math.log(mag[hi]), math.log(level)
            w = (vt - va) / (vb - va) if vb != va else 0.5
        else:
            w = (level - mag[lo]) / (mag[hi] - mag[lo])
        w = min(max(w, 0.0), 1.0)
        est = math.exp(ua + w * (ub - ua))
        five = [[lo - 2, lo - 1, lo, hi, hi + 1], [lo - 1, lo, hi, hi + 1, hi + 2]]
        if w >= 0.5:
            five.reverse()
        near, far = (lo - 1, hi + 1) if w < 0.5 else (hi + 1, lo - 1)
        tries = five + [[lo - 1, lo, hi, hi + 1], sorted([lo, hi, near]), sorted([lo, hi, far])]
        fr = f[lo]
        ya, yb = 1.0, (f[hi] / fr) ** 2
        target = 1.0 / level ** 2
        for idx in tries:
            if idx[0] < 0 or idx[-1] >= n:
                continue
            it = _Interp(f, mag, np.asarray(idx), fr)
            if not it.ok:
                continue
            fun = lambda y: it.g(y) - target
            if fun(ya) * fun(yb) <= 0:
                return fr * math.sqrt(_bisect(fun, ya, yb))
    return est


def _grid_peak(freq, h, name):
    """(f, |H|, index of the largest |H|) of a sweep. Refuses fewer than 3 points, |H| zero
    everywhere, and a maximum at either end of the sweep ("no peak inside the sweep")."""
    f = _axis(freq, name, "frequency", positive=True)
    n = len(f)
    if n < 3:
        raise Refused(f"{name}: {n} points, too few for a peak")
    mag = np.abs(_values(h, n, name, "H")).astype(float)
    k = int(np.argmax(mag))
    if mag[k] <= 0:
        raise Refused(f"{name}: no peak inside the sweep (|H| is zero everywhere)")
    if k == 0 or k == n - 1:
        end = "low" if k == 0 else "high"
        raise Refused(f"{name}: no peak inside the sweep (|H| is largest at the {end} end, "
                      f"{f[k]:.6g} Hz)")
    return f, mag, k


def measure_bandpass(freq, h, name="ac"):
    """f0, H0, Q of one bandpass response.

    freq: frequencies in Hz, strictly increasing; h: complex H (or |H|) at those frequencies.
    f0 is the frequency of the maximum of |H| (refined between grid points), H0 = |H(f0)|,
    Q = f0/(fh - fl) with fl, fh the crossings of H0/sqrt(2) nearest to the peak.
    Returns a dict with f0, h0, q, fl, fh. Refuses a peak at an end of the sweep or a -3 dB
    point outside it ("no peak inside the sweep").
    """
    f, mag, k = _grid_peak(freq, h, name)
    f0, h0 = _refine_peak(f, mag, k)
    level = h0 / math.sqrt(2.0)
    if mag[k] <= level:
        raise Refused(f"{name}: the sweep is too coarse for this peak (no point above the -3 dB "
                      f"level near {f0:.6g} Hz)")
    below = np.nonzero(mag[:k] <= level)[0]
    above = np.nonzero(mag[k + 1:] <= level)[0]
    if len(below) == 0 or len(above) == 0:
        side = "below" if len(below) == 0 else "above"
        raise Refused(f"{name}: no peak inside the sweep (no -3 dB point {side} the maximum "
                      f"at {f0:.6g} Hz)")
    a = int(below[-1])
    b = k + 1 + int(above[0])
    fl = _crossing(f, mag, a, a + 1, level)
    fh = _crossing(f, mag, b - 1, b, level)
    if not (fl < f0 < fh):
        raise Refused(f"{name}: -3 dB points {fl:.6g} and {fh:.6g} Hz do not straddle f0 = {f0:.6g} Hz")
    q = f0 / (fh - fl)
    res = {"f0": f0, "h0": h0, "q": q, "fl": fl, "fh": fh}
    if not all(math.isfinite(v) for v in res.values()):
        raise Refused(f"{name}: non-finite result {res}")
    return res


def _ac_rows(blocks, name):
    """The rows of the 8 blocks of an AC file (each a (names, rows) pair or a rows array, rows =
    frequency, code, Re H, Im H), checked for their structure: codes 0..7 in order, each block
    one constant integer code, enough rows, frequency positive and rising."""
    rows = [b[1] if isinstance(b, tuple) else np.asarray(b, dtype=float) for b in blocks]
    if len(rows) != N_CODES:
        raise Refused(f"{name}: {len(rows)} blocks, expected {N_CODES} (one per TUNE code 0..7, in order)")
    for j, d in enumerate(rows):
        if d.ndim != 2 or d.shape[1] != 4:
            raise Refused(f"{name}: block {j + 1}: expected 4 columns (frequency code hre him)")
        if len(d) < MIN_AC_ROWS:
            raise Refused(f"{name}: block {j + 1}: {len(d)} rows, at least {MIN_AC_ROWS} needed")
        c = d[:, 1]
        if not np.all(np.isfinite(d)):
            raise Refused(f"{name}: block {j + 1}: non-finite value")
        if not np.all(c == c[0]):
            raise Refused(f"{name}: block {j + 1}: the code column is not constant")
        if abs(c[0] - round(c[0])) > 1e-6:
            raise Refused(f"{name}: block {j + 1}: code {c[0]:g} is not an integer")
        if int(round(c[0])) != j:
            raise Refused(f"{name}: block {j + 1} has code {int(round(c[0]))}, expected {j} "
                          f"(codes 0..7, each once, in order)")
        _axis(d[:, 0], f"{name}: code {j}", "frequency", positive=True)
    return rows


def _each_code(rows, measure, name):
    """measure(freq, h, label) on every code; a refusal of any code refuses them all, naming up
    to three."""
    res, errors = [], []
    for j, d in enumerate(rows):
        try:
            res.append(measure(d[:, 0], d[:, 2] + 1j * d[:, 3], f"code {j}"))
        except Refused as e:
            errors.append(str(e))
    if errors:
        more = f"; and {len(errors) - 3} more codes" if len(errors) > 3 else ""
        raise Refused(f"{name}: " + "; ".join(errors[:3]) + more)
    return res


def ac_figures(blocks, name="ac.dat"):
    """Figures of mode ac from the blocks of ac.dat (each a (names, rows) pair or a rows array,
    rows = frequency, code, Re H, Im H). Every code must measure, or nothing is returned."""
    res = _each_code(_ac_rows(blocks, name), measure_bandpass, name)
    figs = [(f"f0_code{j}_khz", r["f0"] / 1e3) for j, r in enumerate(res)]
    for r in res:
        figs += [("q", r["q"]), ("h0", r["h0"])]
    figs += [("f0_tune3_khz", res[3]["f0"] / 1e3), ("tune_ratio", res[7]["f0"] / res[0]["f0"])]
    return figs


# ---------------------------------------------------------------------------------------------
# AC4: fc, bandwidth, gain at fc and attenuation of the fourth-order (stagger-tuned) response

PEAK_STEPS = 16             # slope samples a grid interval in the fourth-order peak search


def _five_point(f, mag, i, upper_first=False):
    """The interpolant of 1/|H|^2 (see _Interp) through five grid points about the interval
    [f[i], f[i+1]], as P(f^2)/f^4: exact for any bandpass of order four or less. Of the two
    stencils i-2..i+2 and i-1..i+3 the first that fits the grid is taken (i-1..i+3 first if
    upper_first), else the five points at that end of the grid; None if the grid has fewer
    than five points or no stencil gives a finite interpolant."""
    n = len(f)
    stencils = [list(range(i - 2, i + 3)), list(range(i - 1, i + 4))]
    if upper_first:
        stencils.reverse()
    end = min(max(i - 2, 0), n - 5)
    stencils.append(list(range(end, end + 5)))
    for idx in stencils:
        if idx[0] >= 0 and idx[-1] < n:
            it = _Interp(f, mag, np.asarray(idx), f[i])
            if it.ok:
                return it
    return None


def _magnitude_at(f, mag, x):
    """|H| at frequency x (f[0] <= x <= f[-1]) from the grid: the five-point interpolant
    (_five_point) of the interval holding x, the stencil centred nearer x; else linear in ln f
    and ln |H| between the two grid points."""
    n = len(f)
    i = min(max(int(np.searchsorted(f, x, side="right")) - 1, 0), n - 2)
    if x == f[i]:
        return float(mag[i])
    with np.errstate(all="ignore"):
        it = _five_point(f, mag, i, upper_first=x * x > f[i] * f[i + 1])
        if it is not None:
            g = it.g((x / f[i]) ** 2)
            if math.isfinite(g) and g > 0:
                return 1.0 / math.sqrt(g)
        if mag[i] > 0 and mag[i + 1] > 0:
            w = math.log(x / f[i]) / math.log(f[i + 1] / f[i])
            return math.exp(math.log(mag[i]) + w * (math.log(mag[i + 1]) - math.log(mag[i])))
    return float(mag[i] + (mag[i + 1] - mag[i]) * (x - f[i]) / (f[i + 1] - f[i]))


def _interval_extremes(f, mag, i):
    """The least and the greatest |H| over [f[i], f[i+1]], each as (frequency, |H|).

    Between the grid points |H| is the five-point interpolant (_five_point); its slope is
    sampled at PEAK_STEPS sub-steps and every change of sign bisected, so two extremes inside
    one interval are both found. Without a five-point stencil, the grid values.
    """
    ends = [(float(f[i]), float(mag[i])), (float(f[i + 1]), float(mag[i + 1]))]
    least, greatest = min(ends, key=lambda p: p[1]), max(ends, key=lambda p: p[1])
    with np.errstate(all="ignore"):
        it = _five_point(f, mag, i)
        if it is None:
            return least, greatest
        ys = np.linspace(1.0, (f[i + 1] / f[i]) ** 2, PEAK_STEPS + 1)
        slopes = [it.slope_sign(float(y)) for y in ys]
        for j in range(PEAK_STEPS):
            rising = slopes[j + 1] > 0
            if (slopes[j] > 0) == rising:
                continue
            y = _bisect(it.slope_sign, float(ys[j]), float(ys[j + 1]))
            g = it.g(y)
            if not (math.isfinite(g) and g > 0):
                continue
            point = (float(f[i]) * math.sqrt(y), 1.0 / math.sqrt(g))
            if rising and point[1] > greatest[1]:
                greatest = point
            elif not rising and point[1] < least[1]:
                least = point
    return least, greatest


def measure_bandpass4(freq, h, name="ac4"):
    """fc, bandwidth, gain at fc and attenuation of one fourth-order bandpass response.

    freq: frequencies in Hz, strictly increasing; h: complex H (or |H|) at those frequencies.
    The peak is the maximum of |H| over every grid interval within 3 dB of the grid's maximum,
    between grid points from the interpolant of measure_bandpass (_interval_extremes). fl and
    fh are the outermost crossings of peak/sqrt(2), which must bound one connected band, on the
    grid and between its points. fc = sqrt(fl*fh), bw = (fh - fl)/fc, gain_fc = |H(fc)|,
    att_low_db and att_high_db the peak over |H(fc/2)| and |H(2 fc)| in dB, and att_db the
    lesser of the two. Refuses a peak or an edge outside the sweep, a dip below the level
    inside the band ("two passbands"), and fc/2 or 2 fc outside the sweep.
    """
    f, mag, k = _grid_peak(freq, h, name)
    n = len(f)

    # peak: every interval within 3 dB of the grid's maximum
    cut = mag[k] / math.sqrt(2.0)
    extremes = {i: _interval_extremes(f, mag, i) for i in range(n - 1)
                if max(mag[i], mag[i + 1]) > cut}
    f_peak, peak = max((e[1] for e in extremes.values()), key=lambda p: p[1])
    level = peak / math.sqrt(2.0)

    # one band above the -3 dB level, on the grid and between its points
    above = np.nonzero(mag > level)[0]
    if len(above) == 0:
        raise Refused(f"{name}: the sweep is too coarse for this peak (no point above the -3 dB "
                      f"level near {f_peak:.6g} Hz)")
    gaps = np.nonzero(np.diff(above) > 1)[0]
    if len(gaps):
        g = int(gaps[0])
        raise Refused(f"{name}: two passbands (|H| falls below peak/sqrt(2) between "
                      f"{f[above[g]]:.6g} and {f[above[g + 1]]:.6g} Hz)")
    for i in range(int(above[0]), int(above[-1])):
        f_dip, dip = extremes[i][0]
        if dip <= level:
            raise Refused(f"{name}: two passbands (|H| falls below peak/sqrt(2) near "
                          f"{f_dip:.6g} Hz, between grid points)")
    a, b = int(above[0]) - 1, int(above[-1]) + 1
    if a < 0:
        raise Refused(f"{name}: the lower -3 dB edge is outside the sweep (|H| is above "
                      f"peak/sqrt(2) at its first point, {f[0]:.6g} Hz)")
    if b > n - 1:
        raise Refused(f"{name}: the upper -3 dB edge is outside the sweep (|H| is above "
                      f"peak/sqrt(2) at its last point, {f[-1]:.6g} Hz)")
    fl = _crossing(f, mag, a, a + 1, level)
    fh = _crossing(f, mag, b - 1, b, level)
    if not fl < fh:
        raise Refused(f"{name}: -3 dB edges {fl:.6g} and {fh:.6g} Hz are not in order")

    # figures at fc, fc/2 and 2 fc
    fc = math.sqrt(fl * fh)
    for where, x in (("fc/2", fc / 2), ("2 fc", 2 * fc)):
        if not f[0] <= x <= f[-1]:
            raise Refused(f"{name}: {where} = {x:.6g} Hz is outside the sweep "
                          f"({f[0]:.6g}..{f[-1]:.6g} Hz)")
    gain_fc = _magnitude_at(f, mag, fc)
    low, high = _magnitude_at(f, mag, fc / 2), _magnitude_at(f, mag, 2 * fc)
    if not (gain_fc > 0 and low > 0 and high > 0):
        raise Refused(f"{name}: |H| is zero at fc, fc/2 or 2 fc")
    att_low = 20 * math.log10(peak / low)
    att_high = 20 * math.log10(peak / high)
    res = {"peak": peak, "f_peak": f_peak, "fl": fl, "fh": fh, "fc": fc, "bw": (fh - fl) / fc,
           "gain_fc": gain_fc, "att_low_db": att_low, "att_high_db": att_high,
           "att_db": min(att_low, att_high)}
    if not all(math.isfinite(v) for v in res.values()):
        raise Refused(f"{name}: non-finite result {res}")
    return res


def ac4_figures(blocks, name="ac4.dat"):
    """Figures of mode ac4 from the blocks of ac4.dat (laid out as ac.dat). Every code must
    measure, or nothing is returned."""
    res = _each_code(_ac_rows(blocks, name), measure_bandpass4, name)
    figs = [(f"fc_code{j}_khz", r["fc"] / 1e3) for j, r in enumerate(res)]
    for r in res:
        figs += [("bw", r["bw"]), ("gain_fc", r["gain_fc"]), ("att_db", r["att_db"])]
    tune3 = res[3]
    figs += [("fc_tune3_khz", tune3["fc"] / 1e3), ("fc_tune_ratio", res[7]["fc"] / res[0]["fc"]),
             ("att_low_tune3_db", tune3["att_low_db"]), ("att_high_tune3_db", tune3["att_high_db"]),
             ("att_tune3_db", tune3["att_db"])]
    return figs


# ---------------------------------------------------------------------------------------------
# THD

def _interp_cubic(t, x, tq):
    """4-point Lagrange interpolation of x(t) at tq (t strictly increasing, tq inside [t0, tn]).

    Error O(h^4), so the non-uniform steps of a transient add no spurious harmonics of note;
    where a stencil is so uneven that its weights grow large, linear interpolation is used.
    """
    n = len(t)
    i = np.searchsorted(t, tq, side="right") - 1
    i_lin = np.clip(i, 0, n - 2)
    if n < 4:
        return np.interp(tq, t, x)
    i = np.clip(i, 1, n - 3)
    s = i[:, None] + np.arange(-1, 3)[None, :]
    ts = t[s]
    w = np.ones_like(ts)
    for j in range(4):
        for m in range(4):
            if m != j:
                w[:, j] *= (tq - ts[:, m]) / (ts[:, j] - ts[:, m])
    y = np.sum(w * x[s], axis=1)
    wild = np.max(np.abs(w), axis=1) > 8.0
    if np.any(wild):
        t0, t1 = t[i_lin[wild]], t[i_lin[wild] + 1]
        x0, x1 = x[i_lin[wild]], x[i_lin[wild] + 1]
        y[wild] = x0 + (x1 - x0) * (tq[wild] - t0) / (t1 - t0)
    return y


def harmonics(t, x, f0, t_start, nharm=N_HARM, name="tran", spp=SAMPLES_PER_PERIOD):
    """Peak amplitudes of harmonics 1..nharm of x(t) over the largest whole number K of periods
    1/f0 that ends at the last time point and starts at or after t_start. Returns (amps, K).

    The window is resampled uniformly (spp points a period, cubic interpolation) and the
    harmonics are exact DFT bins (K*k). Refuses K < 5.
    """
    t = _axis(t, name, "time")
    x = np.asarray(_values(x, len(t), name, "signal"), dtype=float)
    if not (f0 > 0 and math.isfinite(f0)):
        raise Refused(f"{name}: f0 must be a positive frequency")
    if len(t) < 4:
        raise Refused(f"{name}: {len(t)} time points, too few")
    t_end = t[-1]
    K = int(math.floor((t_end - t_start) * f0 + 1e-9))
    if K < MIN_PERIODS:
        raise Refused(f"{name}: only {max(K, 0)} whole periods of 1/f0 between t_start = {t_start:.6g} s "
                      f"and the last point {t_end:.6g} s; at least {MIN_PERIODS} needed")
    ta = t_end - K / f0
    if ta < t[0] - 1e-9 / f0:
        raise Refused(f"{name}: the data start at {t[0]:.6g} s, after the window's start {ta:.6g} s")
    nn = K * spp
    tq = t_end - (nn - np.arange(nn)) / (spp * f0)      # ta .. t_end - dt, uniform
    tq = np.clip(tq, t[0], t_end)
    with np.errstate(all="ignore"):
        xu = _interp_cubic(t, x, tq)
        spec = np.fft.rfft(xu) * (2.0 / nn)
    amps = np.abs(spec[K * np.arange(1, nharm + 1)])
    if not np.all(np.isfinite(amps)):
        raise Refused(f"{name}: non-finite harmonic amplitude")
    return amps, K


def thd_figures(t_full, i_full, t_half, i_half, f0_hz, amp_a, h0, t_start):
    """Figures of mode thd from the full-amplitude run (amp_a) and the half-amplitude run.

    Refuses a fundamental more than 20 % from h0*amp_a (h0*amp_a/2 for the half run), and an
    HD2(half)/HD2(full) outside 0.35..0.65 (a weakly nonlinear circuit halves HD2 with the input).
    """
    for key, v in (("f0_hz", f0_hz), ("amp_a", amp_a), ("h0", h0)):
        if not (math.isfinite(v) and v > 0):
            raise Refused(f"thd_meta.txt: {key} must be positive, is {v:g}")
    if not math.isfinite(t_start):
        raise Refused("thd_meta.txt: t_start is not finite")
    full, _ = harmonics(t_full, i_full, f0_hz, t_start, name="thd.dat")
    half, _ = harmonics(t_half, i_half, f0_hz, t_start, name="thd_half.dat")
    for fname, a, expect in (("thd.dat", full, h0 * amp_a), ("thd_half.dat", half, h0 * amp_a / 2)):
        dev = a[0] / expect - 1
        if abs(dev) > FUND_TOL:
            raise Refused(f"{fname}: fundamental {a[0] * 1e9:.4g} nA is {dev * 100:+.1f} % from "
                          f"h0*amp = {expect * 1e9:.4g} nA (limit 20 %)")
    hd_full = full[1:] / full[0]
    hd_half = half[1:] / half[0]
    if not hd_full[0] > 0:
        raise Refused("thd.dat: HD2 of the full run is zero; its scaling can't be checked")
    ratio = hd_half[0] / hd_full[0]
    if not (HD2_RATIO[0] <= ratio <= HD2_RATIO[1]):
        raise Refused(f"HD2 does not halve with the input: HD2(half)/HD2(full) = {ratio:.3f}, "
                      f"expected {HD2_RATIO[0]}..{HD2_RATIO[1]} (HD2 {hd_half[0] * 100:.4g} % "
                      f"against {hd_full[0] * 100:.4g} %: numerical noise or a broken run)")
    return [
        ("thd_pct", 100 * math.sqrt(float(np.sum(hd_full ** 2)))),
        ("hd2_pct", 100 * hd_full[0]),
        ("hd3_pct", 100 * hd_full[1]),
        ("thd_half_pct", 100 * math.sqrt(float(np.sum(hd_half ** 2)))),
        ("fund_na", full[0] * 1e9),
    ]


# ---------------------------------------------------------------------------------------------
# Noise

def noise_figures(freq, onoise, f0_hz, name="noise.dat"):
    """out_noise_na: sqrt of the integral of onoise^2 over f0/2..2*f0 (trapezoid on the grid,
    band edges interpolated linearly in the PSD), in nA rms. onoise in A/sqrt(Hz)."""
    f = _axis(freq, name, "frequency", positive=True)
    v = np.asarray(_values(onoise, len(f), name, "noise density"), dtype=float)
    if not (math.isfinite(f0_hz) and f0_hz > 0):
        raise Refused(f"noise_meta.txt: f0_hz must be positive, is {f0_hz:g}")
    if np.any(v < 0):
        raise Refused(f"{name}: negative noise density")
    lo, hi = f0_hz / 2, 2 * f0_hz
    if len(f) == 0 or f[0] > lo or f[-1] < hi:
        span = f"{f[0]:.6g}..{f[-1]:.6g} Hz" if len(f) else "nothing"
        raise Refused(f"{name}: the grid ({span}) does not cover the band {lo:.6g}..{hi:.6g} Hz")
    inside = int(np.count_nonzero((f >= lo) & (f <= hi)))
    if inside < NOISE_MIN_POINTS:
        raise Refused(f"{name}: {inside} points inside the band {lo:.6g}..{hi:.6g} Hz, "
                      f"at least {NOISE_MIN_POINTS} needed")
    psd = v ** 2
    mid = (f > lo) & (f < hi)
    ff = np.concatenate([[lo], f[mid], [hi]])
    pp = np.concatenate([[np.interp(lo, f, psd)], psd[mid], [np.interp(hi, f, psd)]])
    integral = float(np.sum(0.5 * (pp[1:] + pp[:-1]) * np.diff(ff)))
    return [("out_noise_na", math.sqrt(integral) * 1e9)]


# ---------------------------------------------------------------------------------------------
# THD against amplitude, and the dynamic range

def _level_amplitude(amps, thds, level):
    """The input amplitude where the THD first rises through `level` (log-log interpolation)."""
    for k in range(1, len(amps)):
        if thds[k - 1] < level <= thds[k]:
            a0, a1, t0, t1 = (math.log(v) for v in (amps[k - 1], amps[k], thds[k - 1], thds[k]))
            return math.exp(a0 + (a1 - a0) * (math.log(level) - t0) / (t1 - t0))
    raise Refused(f"thd_sweep.dat: the THD ({thds[0]:.4g} to {thds[-1]:.4g} %) does not rise "
                  f"through {level:g} % between {amps[0] * 1e9:.4g} and {amps[-1] * 1e9:.4g} nA")


def sweep_thd_name(amp):
    """The figure name of the THD at one amplitude of a sweep, e.g. thd_pct_20na, thd_pct_2p5na."""
    return f"thd_pct_{amp * 1e9:.4g}na".replace(".", "p")


def sweep_figures(blocks, f0_hz, h0, t_start, noise_f, noise_v):
    """Figures of mode sweep: THD at each input amplitude (one block of time, amplitude and
    output current each, amplitudes rising), the amplitude at each THD level of SWEEP_LEVELS,
    the output noise over f0/2..2 f0, and the dynamic range at each level: the output's rms
    fundamental h0*A/sqrt(2) over that noise, in dB. Refuses a fundamental more than 20 % from
    h0*A, a block whose amplitude column is not constant, amplitudes that do not rise, and a
    level that the sweep does not cross."""
    for key, v in (("f0_hz", f0_hz), ("h0", h0)):
        if not (math.isfinite(v) and v > 0):
            raise Refused(f"sweep_meta.txt: {key} must be positive, is {v:g}")
    if not math.isfinite(t_start):
        raise Refused("sweep_meta.txt: t_start is not finite")
    if len(blocks) < SWEEP_MIN_POINTS:
        raise Refused(f"thd_sweep.dat: {len(blocks)} amplitudes, at least {SWEEP_MIN_POINTS} needed")
    amps, thds, figs = [], [], []
    for i, (_, rows) in enumerate(blocks, 1):
        amp = rows[0, 1]
        if not amp > 0 or np.any(rows[:, 1] != amp):
            raise Refused(f"thd_sweep.dat: block {i}: the amplitude column is not one positive value")
        if amps and not amp > amps[-1]:
            raise Refused(f"thd_sweep.dat: block {i}: amplitude {amp:.4g} A does not rise from {amps[-1]:.4g} A")
        a, _ = harmonics(rows[:, 0], rows[:, 2], f0_hz, t_start, name=f"thd_sweep.dat block {i}")
        dev = a[0] / (h0 * amp) - 1
        if abs(dev) > FUND_TOL:
            raise Refused(f"thd_sweep.dat: block {i}: fundamental {a[0] * 1e9:.4g} nA is "
                          f"{dev * 100:+.1f} % from h0*amp = {h0 * amp * 1e9:.4g} nA (limit 20 %)")
        thd = 100 * math.sqrt(float(np.sum((a[1:] / a[0]) ** 2)))
        amps.append(amp)
        thds.append(thd)
        figs.append((sweep_thd_name(amp), thd))
    noise = noise_figures(noise_f, noise_v, f0_hz)[0][1] * 1e-9
    figs.append(("out_noise_na", noise * 1e9))
    for level in SWEEP_LEVELS:
        amp = _level_amplitude(amps, thds, level)
        tag = f"{level:g}".replace(".", "p")
        figs.append((f"amp_{tag}pct_na", amp * 1e9))
        figs.append((f"dr_{tag}pct_db", 20 * math.log10(h0 * amp / math.sqrt(2) / noise)))
    return figs


# ---------------------------------------------------------------------------------------------
# Start-up

def _startup_names(names, k, name):
    names = [f"ib{j + 1}" for j in range(k)] if names is None else [str(n) for n in names]
    if len(names) != k:
        raise Refused(f"{name}: {len(names)} names for {k} currents")
    for current in names:
        if not PLAIN_NAME.match(current):
            raise Refused(f"{name}: current name {current!r} is not a plain name (a letter, then "
                          f"letters, digits or _), so it can't name a figure")
    repeated = [current for j, current in enumerate(names) if current in names[:j]]
    if repeated:
        raise Refused(f"{name}: current {repeated[0]} appears twice")
    return names


def _startup_scales(scales, names, name):
    if scales is None:
        values = [1.0] * len(names)
    elif hasattr(scales, "items"):
        unknown = [key for key in scales if key not in names]
        if unknown:
            raise Refused(f"startup_meta.txt: scale_{unknown[0]} names no column of {name} "
                          f"(its currents: {' '.join(names)})")
        values = [scales.get(current, 1.0) for current in names]
    else:
        values = list(scales)
        if len(values) != len(names):
            raise Refused(f"{name}: {len(values)} scales for {len(names)} currents")
    for current, v in zip(names, values):
        v = float(v)
        if not (math.isfinite(v) and v > 0):
            raise Refused(f"startup_meta.txt: scale_{current} must be a positive number, is {v:g}")
    return [float(v) for v in values]


def startup_figures(t, currents, i0_nom_a, t_from, t_to, name="startup.dat", notes=None,
                    names=None, scales=None):
    """settle_pct and the final currents from time and k >= 1 currents (columns of `currents`,
    shape (n, k)).

    `names` default to ib1..ibk. `scales` (default all 1) are the nominal sizes in units of
    i0_nom_a, either one per column or a dict by name; a missing name has scale 1 and a name
    that is no column is refused. For each current, final = its value at t_to; deviation =
    max |i - final|/final over t_from..t_to in %, or 100 when final lies outside 0.5..2 x its
    nominal, scale x i0_nom_a (a dead, reversed or runaway start). settle_pct is the worst over
    all currents. `notes`, a list, collects the 100s' reasons.
    """
    t = _axis(t, name, "time")
    ib = np.asarray(currents, dtype=float)
    if ib.ndim != 2:
        raise Refused(f"{name}: expected an array of currents, one a column")
    if ib.shape[1] == 0:
        raise Refused(f"{name}: no current, only time (expected 'time NAME1 ... NAMEk')")
    ib = _values(ib, len(t), name, "current")
    names = _startup_names(names, ib.shape[1], name)
    scales = _startup_scales(scales, names, name)
    if not (math.isfinite(i0_nom_a) and i0_nom_a > 0):
        raise Refused(f"startup_meta.txt: i0_nom_a must be positive, is {i0_nom_a:g}")
    if not (t_from < t_to):
        raise Refused(f"startup_meta.txt: t_from {t_from:g} must be before t_to {t_to:g}")
    if len(t) < 2:
        raise Refused(f"{name}: {len(t)} time points, too few")
    if t[-1] < t_to * (1 - 1e-9):
        raise Refused(f"{name}: the data end at {t[-1]:.6g} s, short of t_to = {t_to:.6g} s")
    if t[0] > t_from:
        raise Refused(f"{name}: the data start at {t[0]:.6g} s, after t_from = {t_from:.6g} s")
    sel = (t > t_from) & (t < t_to)
    devs, finals = [], []
    for j, (current, scale) in enumerate(zip(names, scales)):
        i = ib[:, j]
        final = float(np.interp(t_to, t, i))
        seg = np.concatenate([[np.interp(t_from, t, i)], i[sel], [final]])
        finals.append(final)
        nominal = scale * i0_nom_a
        if not (FINAL_RANGE[0] * nominal <= final <= FINAL_RANGE[1] * nominal):
            devs.append(100.0)
            if notes is not None:
                notes.append(f"{current} ends at {final:.4g} A, outside {FINAL_RANGE[0]}..{FINAL_RANGE[1]} "
                             f"x its nominal {scale:g} x i0_nom_a = {nominal:.4g} A: reads 100")
        else:
            devs.append(100.0 * float(np.max(np.abs(seg - final))) / final)
    figs = [("settle_pct", max(devs))]
    figs += [(f"{current}_final_ua", final * 1e6) for current, final in zip(names, finals)]
    return figs


# ---------------------------------------------------------------------------------------------
# Modes on a run folder

def _ac_dir(d, notes):
    return ac_figures(read_wrdata(d, "ac.dat", 4), "ac.dat")


def _ac4_dir(d, notes):
    return ac4_figures(read_wrdata(d, "ac4.dat", 4), "ac4.dat")


def _thd_dir(d, notes):
    meta = read_meta(d, "thd_meta.txt", ("f0_hz", "amp_a", "h0", "t_start"))
    full = _one_block(read_wrdata(d, "thd.dat", 2), "thd.dat")
    half = _one_block(read_wrdata(d, "thd_half.dat", 2), "thd_half.dat")
    return thd_figures(full[:, 0], full[:, 1], half[:, 0], half[:, 1],
                       meta["f0_hz"], meta["amp_a"], meta["h0"], meta["t_start"])


def _noise_dir(d, notes):
    meta = read_meta(d, "noise_meta.txt", ("f0_hz",))
    data = _one_block(read_wrdata(d, "noise.dat", 2), "noise.dat")
    return noise_figures(data[:, 0], data[:, 1], meta["f0_hz"])


def _startup_dir(d, notes):
    meta = read_meta(d, "startup_meta.txt", ("i0_nom_a", "t_from", "t_to"))
    blocks = read_wrdata(d, "startup.dat", None)
    data = _one_block(blocks, "startup.dat")
    scales = {key[len("scale_"):]: v for key, v in meta.items() if key.startswith("scale_")}
    return startup_figures(data[:, 0], data[:, 1:], meta["i0_nom_a"], meta["t_from"],
                           meta["t_to"], notes=notes, names=blocks[0][0][1:], scales=scales)


def _sweep_dir(d, notes):
    meta = read_meta(d, "sweep_meta.txt", ("f0_hz", "h0", "t_start"))
    blocks = read_wrdata(d, "thd_sweep.dat", 3)
    noise = _one_block(read_wrdata(d, "noise.dat", 2), "noise.dat")
    return sweep_figures(blocks, meta["f0_hz"], meta["h0"], meta["t_start"], noise[:, 0], noise[:, 1])


_MODES = {"ac": _ac_dir, "ac4": _ac4_dir, "thd": _thd_dir, "noise": _noise_dir,
          "startup": _startup_dir, "sweep": _sweep_dir}


def measure_dir(mode, directory, notes=None):
    """Figures [(name, value)] of MODE from the files in `directory`; raises Refused."""
    if mode not in _MODES:
        raise Refused(f"unknown mode {mode!r}; {USAGE}")
    if not os.path.isdir(directory):
        raise Refused(f"{directory}: no such directory")
    with np.errstate(all="ignore"):
        figs = _MODES[mode](directory, notes if notes is not None else [])
    for name, v in figs:
        if not math.isfinite(v):
            raise Refused(f"{mode}: figure {name} is not finite")
    return figs


def format_value(v):
    """A plain decimal float, 7 significant digits, no exponent."""
    return np.format_float_positional(float(v), precision=7, unique=False, fractional=False, trim="0")


def _cli(argv, env):
    if not argv or len(argv) > 2:
        raise Refused(USAGE)
    mode = argv[0]
    if mode not in _MODES:
        raise Refused(f"unknown mode {mode!r}; {USAGE}")
    if len(argv) == 2:
        directory = argv[1]
    else:
        directory = env.get("SIGNOFF_DIR", "")
        if not directory:
            raise Refused(f"no DIR given and SIGNOFF_DIR is not set; {USAGE}")
    notes = []
    figs = measure_dir(mode, directory, notes)
    return figs, notes


def main(argv=None, env=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    env = os.environ if env is None else env
    try:
        figs, notes = _cli(argv, env)
        out = "".join(f"{name} = {format_value(v)}\n" for name, v in figs)
    except Refused as e:
        msg = " ".join(str(e).split())
        sys.stderr.write(f"measure: refused: {msg}\n")
        return 2
    except Exception as e:  # a bug must not print figures either
        msg = " ".join(f"{type(e).__name__}: {e}".split())
        sys.stderr.write(f"measure: refused: internal error ({msg})\n")
        return 2
    for note in notes:
        sys.stderr.write(f"measure: note: {note}\n")
    sys.stdout.write(out)
    sys.stdout.flush()
    return 0


if __name__ == "__main__":
    sys.exit(main())
