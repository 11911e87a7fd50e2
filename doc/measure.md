# Measurement code: `unaband/measure.py`

Turns the data files a bench writes into figures for the sign-off tool. Only numpy and the
standard library. Tests: `python3 -m pytest tests` (`tests/test_measure.py`, about 300 cases,
about 20 s).

## Use

    python3 -m unaband.measure MODE [DIR]        MODE: ac | ac4 | thd | noise | startup | sweep

Run from the project root (a bench's `post = "python3 -m unaband.measure ac"`). DIR defaults to
`$SIGNOFF_DIR`; neither given is a refusal.

- Success: stdout holds only lines `name = value`, value a plain decimal float with 7
  significant digits and no exponent (`q = 2.487123`, `ib2_final_ua = 0.000012`); exit 0.
  Mode `startup` may add `measure: note: ...` lines on stderr (why a current reads 100).
- Refusal: one line `measure: refused: <file>: <reason>` on stderr, **nothing** on stdout, exit 2.
  A refusal of any part refuses the whole run (DR-5): with one dead TUNE code, none of the
  other seven codes' figures is printed either. An unexpected error is a refusal too
  (`measure: refused: internal error (...)`).

The same work is importable on arrays, raising `measure.Refused`: `parse_wrdata(text, ncols)`,
`parse_meta(text, required)`, `measure_bandpass(freq, h)`, `ac_figures(blocks)`,
`measure_bandpass4(freq, h)`, `ac4_figures(blocks)`,
`harmonics(t, x, f0, t_start)`, `thd_figures(...)`, `noise_figures(freq, onoise, f0_hz)`,
`startup_figures(t, currents, i0_nom_a, t_from, t_to, names=None, scales=None)`,
`measure_dir(mode, dir)`, `main(argv)`. `parse_wrdata(text, None)` takes each block's column
count from its header line.

## Files

Data files are ngspice `wrdata` output with `set wr_vecnames`, `set wr_singlescale` (and
`appendwrite` for several blocks): a line of vector names (no token a number) heads each block;
`#` lines are comments; every other line holds exactly the expected number of finite floats.
Refused: an empty file, a file with no data, a last line without its newline (truncated), a
blank line, a row with too few or too many columns, NaN or inf, a line mixing names and
numbers, data before the first name line, a name line with no rows under it, a file that is
not text. ngspice writes a complex vector as two columns (real, imaginary) under its name
twice; the scale (frequency, time) once, real part only. Keep ngspice's default 9 digits or
more (`numdgt`): a time step below the printed resolution shows as a duplicate time and is
refused.

Meta files (`*_meta.txt`) hold lines `name = number`; `#` lines and blank lines are skipped.
Refused: a missing name, a repeated one, a line that is not `name = number`, a value that is
not a finite number, a missing final newline. Extra names are ignored.

| mode | files | columns of a row |
|---|---|---|
| ac | `ac.dat`: 8 blocks, TUNE codes 0..7 in order | `frequency code hre him` (H = Iout/Iin; e.g. `let code = real(frequency)*0 + 3` and `wrdata ac.dat code h` with h complex) |
| ac4 | `ac4.dat`: laid out as `ac.dat` (the fourth-order filter) | as ac |
| thd | `thd.dat` (amp_a), `thd_half.dat` (amp_a/2): one block each; `thd_meta.txt`: `f0_hz amp_a h0 t_start` | `time iout` |
| noise | `noise.dat`: one block; `noise_meta.txt`: `f0_hz` | `frequency onoise` (A/√Hz; via a 1 Ω CCVS, V/√Hz) |
| sweep | `thd_sweep.dat`: one block an amplitude, amplitudes rising; `noise.dat`: one block; `sweep_meta.txt`: `f0_hz h0 t_start` | `time amp iout` (thd_sweep.dat), `frequency onoise` (noise.dat) |
| startup | `startup.dat`: one block; `startup_meta.txt`: `i0_nom_a t_from t_to`, and `scale_NAME` for a current whose nominal is not 1 × I0 | `time NAME1 … NAMEk`, k ≥ 1 currents as the header names them (A, positive) |

A single-block file with two blocks (a rerun appended to a stale file) is refused, as is an
`ac.dat` or `ac4.dat` with other than 8 blocks.

## Definitions

**ac** (per code, then all codes):
- f0: the frequency of the maximum of |H|. 1/|H|² is interpolated through the grid maximum and
  its neighbours (5 points, else 4, else 3) as P(f²)/f² or P(f²)/f⁴ with P a polynomial (exact
  for a second-order bandpass H0·(s·w0/Q)/(s²+s·w0/Q+w0²) on any grid, and for one with an
  extra real pole above or below f0); the minimum of that interpolant is f0, by bisection on
  its slope. Fallbacks: a parabola in ln f of ln |H|, then the grid point.
- H0 = |H(f0)| from the same interpolant.
- Q = f0/(fh − fl), fl and fh the crossings of H0/√2 nearest the peak on either side, each
  found by bisection on the same kind of interpolant through the bracketing grid points and
  their neighbours (fallback: linear in ln f and ln |H|).
- Printed: `f0_code0_khz` … `f0_code7_khz`; then for code 0, 1, …, 7 the pair `q`, `h0` (each
  name 8 times); then `f0_tune3_khz` = f0(code 3)/1e3 and `tune_ratio` = f0(code 7)/f0(code 0).
- Refused: other than 8 blocks; a block whose code is not its index (missing, repeated or
  out-of-order code), not an integer, or not constant in the block; fewer than 20 rows; a
  frequency not strictly increasing (unsorted: "out of order"; repeated: "a duplicate point")
  or not positive; "no peak inside the sweep": the maximum at either end of the sweep, or no
  point at or below H0/√2 between the peak and an end; "the sweep is too coarse": no grid point
  above H0/√2 (Q above about 4.5 on 10 points a decade). Up to three failing codes are named.

**ac4** (the fourth-order stagger-tuned filter, per code, then all codes): the file is read
and checked as in **ac**, with the same refusals of its structure.
- The peak is the maximum of |H| over the sweep. Between grid points, |H| comes from the
  interpolant of **ac** through five grid points about each interval (the form P(f²)/f⁴ is
  exact for any bandpass of order four or less, so for two ideal second-order sections).
  Every interval within 3 dB of the grid's maximum is searched: the interpolant's slope is
  sampled at 16 steps an interval and each change of sign bisected, so that two peaks in one
  interval are both seen.
- fl and fh are the outermost crossings of peak/√2, found as in **ac**. Between them |H| must
  stay above that level, at the grid points and on the interpolant between them.
- fc = √(fl·fh) and `bw` = (fh − fl)/fc.
- `gain_fc` = |H(fc)| from the same five-point interpolant, on the stencil centred nearer fc
  (at an end of the sweep, the five points there).
- att_low_db = 20·log10(peak/|H(fc/2)|) and att_high_db = 20·log10(peak/|H(2·fc)|), with |H|
  found as for `gain_fc`; `att_db` is the lesser of the two, the worse side.
- Printed: `fc_code0_khz` … `fc_code7_khz`; then for code 0, 1, …, 7 the triple `bw`,
  `gain_fc`, `att_db` (each name 8 times); then `fc_tune3_khz` = fc(code 3)/1e3,
  `fc_tune_ratio` = fc(code 7)/fc(code 0), and code 3's `att_low_tune3_db`,
  `att_high_tune3_db` and `att_tune3_db`.
- Refused: the maximum at either end of the sweep ("no peak inside the sweep"); |H| below
  peak/√2 anywhere between fl and fh ("two passbands"); |H| above peak/√2 at the first or last
  point ("the lower (upper) -3 dB edge is outside the sweep"); fc/2 or 2·fc outside the sweep.
  Up to three failing codes are named, as in **ac**.

**thd**: for each file, K = the largest whole number of periods 1/f0 that ends at the last time
point and starts at or after `t_start`; the window is resampled uniformly at 256 points a period
by 4-point (cubic) Lagrange interpolation of the non-uniform time steps, and harmonics 1..10
are the exact DFT bins K·k (peak amplitudes). HDk = |Hk|/|H1|.
- Printed: `thd_pct` = 100·√(Σₖ₌₂..₁₀ |Hk|²)/|H1| of the full run, `hd2_pct`, `hd3_pct` (full
  run), `thd_half_pct` (half run), `fund_na` (full run's |H1|, nA peak).
- Refused: time not strictly increasing; K < 5 ("only K whole periods"); the full run's
  fundamental more than 20 % from h0·amp_a, the half run's from h0·amp_a/2; HD2(half)/HD2(full)
  outside 0.35..0.65 ("HD2 does not halve": numerical noise or a broken run); a missing file or
  meta name.

**noise**: ∫ onoise² df over f0/2..2·f0, trapezoid on the given grid with the PSD at the band
edges interpolated linearly. Printed: `out_noise_na` = √integral in nA rms. Refused: the grid
does not reach f0/2 and 2·f0; fewer than 10 grid points in the band; a negative density.

**sweep** (the datasheet's THD curve and dynamic range, outside the sign-off): each block of
`thd_sweep.dat` is analysed as the full run of **thd**, at its own amplitude A.
- Printed: `thd_pct_<A in nA>na` for each block (a decimal point written `p`, e.g.
  `thd_pct_2p5na`); `out_noise_na` as **noise**; then for 1 % and 2 % THD the amplitude where the
  THD first rises through that level (log-log interpolation between the bracketing amplitudes),
  `amp_1pct_na` and `amp_2pct_na`, and the dynamic range `dr_1pct_db` and `dr_2pct_db` =
  20·log10(h0·A/√2 / noise).
- Refused: fewer than 3 blocks; an amplitude column that is not one positive value in its block;
  amplitudes that do not rise; a fundamental more than 20 % from h0·A; a level that the THD does
  not rise through inside the sweep; the refusals of **thd** and **noise**.

**startup**: the header line of `startup.dat` names the currents, and the number of names sets
the number of columns. The start-up bench, for example, writes `time ib1 ibf ibs icopy id1` (the
bias outputs IB1, IBF and IBS, the input stage's copy current and conveyor 1's follower
current) with `scale_ibs = 2.5` and `scale_icopy = 0.5` in the meta file. A current's nominal
is its scale × `i0_nom_a`, and a current without a `scale_` line has scale 1.
- For each current, final = its value at `t_to` (linear interpolation) and deviation =
  max |i(t) − final|/final over `t_from`..`t_to` (grid points inside, and the interpolated
  values at both ends), in %. A current whose final lies outside 0.5..2 × its nominal (dead,
  reversed or runaway) reads 100, with a note that names it.
- Printed: `settle_pct` (the worst over all currents), then `NAME_final_ua` for each current
  in column order (`ib1_final_ua`, `ibf_final_ua`, … for the bench above).
- Refused: a header with no current after `time`; a current name that is repeated or is not a
  plain name (a letter, then letters, digits or `_`), since it becomes part of a figure's name;
  a `scale_` line that names no column of `startup.dat` (a typo must not pass silently); a
  scale that is not a positive number; data that end before `t_to` (relative slack 1e-9) or
  start after `t_from`; `t_from` ≥ `t_to`; `i0_nom_a` ≤ 0.

## Tolerances the tests hold

Inputs: generated by `tests/cases/generate.py` (committed under `tests/cases`, checked to be
current) and in memory, printed with ngspice's 9 digits. The command line adds 1e-6 relative
(7 printed digits).

| case | figure | tolerance |
|---|---|---|
| second-order bandpass, ± sign, Q 1.8/2.5/3.2 × H0 0.4/0.5/0.6, f0 80–520 kHz, coarse (10/decade) and fine (100/decade) grids, peaks on and between grid points | f0, Q, H0 | 1e-6 relative (method exact; what is left is the 9-digit print, about 1e-8) |
| same with a weak real pole at 20·f0 | f0, Q, H0 | 1e-6 |
| "realistic": poles at 10·f0 and 15·f0, a zero at 6·f0, a low corner at f0/8; truth = the definitions on the analytic response | f0, Q, H0 | fine and 1000/decade: 1e-6; coarse: f0 1e-4, Q 1e-3, H0 5e-4 (reached: about 2e-5, 2.2e-4, 1e-4) |
| Q 4–6 on a coarse grid | f0, Q, H0 | 1e-6, or the refusal "too coarse"; never a wrong figure |
| fourth-order: two ideal sections of Q 2.5 at fc/α and fc·α, α² = 1.5 and 1.5·(1 ± 0.06 or 0.13), one or two peaks, fc between grid points, on 100 (the bench's sweep) and 10 points a decade; one section alone; Q 2.0 and 3.2 either way round (each side the worse once) | fc, bw, gain_fc | 1e-6 relative (method exact; truth in closed form, or by the definitions on the analytic response for unequal Qs) |
|  | att_low_db, att_high_db, att_db | 1e-5 dB |
| same with poles at 10·fc and 15·fc and a low corner at fc/8; truth = the definitions on the analytic response | fc, bw, gain_fc; attenuations | 100 a decade: 1e-6 and 1e-5 dB; 20 a decade: 5e-4 and 0.005 dB |
| sums of harmonics (e.g. HD2 2 %, HD3 0.5 %; HD2 0.1 %) on non-uniform time grids, a start-up ring before `t_start` | fundamental | 1e-4 relative |
|  | each HDk, THD | 0.0005 percentage points (grids of 40 points a period or more before jitter); 0.002 points on 20..60 |
| THD sweep: HD2 in proportion to A (HD3 a tenth of it), 5 to 60 nA; twice the distortion | THD at each A; amp_1pct_na; dr_1pct_db | 0.0005 points; 1e-3 relative (twice the distortion halves it within 2e-3); 0.01 dB |
| flat noise density | out_noise_na | 1e-9 relative (exact) |
| 1/f density | out_noise_na | 5e-4 relative at 50 points a decade, 1.5e-4 at 100 |
| settling exponentials, a bump inside the window, three currents or five with scales 1, 1, 2.5, 0.5, 1 | settle_pct | 1e-3 relative; finals 1e-6 |
| a Gaussian bump on a grid point, the worst placed in each of five columns | settle_pct | 1e-6 relative; finals 1e-9 |
| a dead (12 pA), reversed, or runaway current, each against its own nominal (e.g. 2.5 × I0 reads 100 at scale 1, 1 × I0 at scale 2.5) | settle_pct | exactly 100 |

Each refusal class above is tested. Most are committed cases under `tests/cases/garbled/` (each
`expect.txt` names the mode and a piece of the message), checked for exit 2, one stderr line and
an empty stdout. The classes of `ac.dat` that the shared parser and structure checks refuse are
run again as `ac4.dat` in mode ac4, in process, with the same messages. A dip below the -3 dB
level between two grid points is tested on arrays (sections 1.72 apart each way, a 3.03 dB
dip, on 10 points a decade), next to a 2.98 dB dip (1.71 apart), which measures. A code that
is not an integer, a frequency that is not positive, a sweep too coarse for its peak and the
refusals of mode sweep are tested on arrays only (mode sweep's command line on a temporary
folder); zero-byte files, a missing DIR and bad arguments are checked in a temporary folder. Tests that fail are never removed: they are listed in `tests/misses.md` and run as
strict expected failures.
