"""Tests of the record of the sign-off runs, the fourth-order budget's mismatch and the datasheet's
pending rows, on the made-up runs of tests/cases/record4. No simulation is run."""

import importlib.util
import os
import re

import pytest

from model import budget
from unaband import datasheet, record

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "record4")
GOOD = os.path.join(CASES, "good")
RECORDS = ("signoff-figures.csv", "signoff-codes.csv", "signoff-figures4.csv")
FIRST = re.compile(r"^# Written by unaband/record\.py \(make record\) from signoff run "
                   r"signoff/(unaband4?)\.toml and signoff/(macro4?)\.toml of \d{4}-\d\d-\d\d "
                   r"at commit [0-9a-f]{7,}( with uncommitted changes)?, verdicts OPEN and PASS; "
                   r"do not edit$")


def load_generator():
    spec = importlib.util.spec_from_file_location("generate_record4",
                                                  os.path.join(CASES, "generate.py"))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def arguments(out, **runs):
    folders = {name: os.path.join(GOOD, name) for name in ("unaband", "macro", "unaband4", "macro4")}
    folders.update(runs)
    return ["--run", folders["unaband"], "--macro", folders["macro"], "--run4",
            folders["unaband4"], "--macro4", folders["macro4"], "--out", str(out)]


# the committed cases

def test_record_cases_are_current(tmp_path):
    files = load_generator().generate(str(tmp_path))
    committed = set()
    for case in load_generator().CASES:
        for folder, _, names in os.walk(os.path.join(CASES, case)):
            committed |= {os.path.relpath(os.path.join(folder, n), CASES) for n in names}
    assert committed == set(files), "rerun python3 tests/cases/record4/generate.py"
    for name in files:
        with open(os.path.join(CASES, name), "rb") as a, open(tmp_path / name, "rb") as b:
            assert a.read() == b.read(), f"{name} differs: rerun tests/cases/record4/generate.py"


# a good pair of runs

def test_record_writes_both_orders(tmp_path, capsys):
    assert record.main(arguments(tmp_path)) == 0
    capsys.readouterr()
    for name in RECORDS:
        lines = (tmp_path / name).read_text().split("\n")
        with open(os.path.join(CASES, "expected", name)) as fh:
            assert lines[1:] == fh.read().split("\n"), name
        names = FIRST.match(lines[0])
        assert names, lines[0]
        assert names.groups()[:2] == (("unaband4", "macro4") if name.endswith("4.csv")
                                      else ("unaband", "macro"))
    for name in ("ac_codes.png", "f0_temperature.png", "ac4_vs_ac.png"):
        with open(tmp_path / "plots" / name, "rb") as fh:
            data = fh.read()
        assert data.startswith(b"\x89PNG") and len(data) < 200_000, name


def test_record_second_order_as_before(tmp_path, capsys):
    """The second-order records from the good runs are those that record.py at 64d856e writes,
    before it recorded the fourth order (expected/, lines after the first)."""
    assert record.main(arguments(tmp_path)) == 0
    capsys.readouterr()
    for name in RECORDS[:2]:
        body = (tmp_path / name).read_bytes().split(b"\n", 1)[1]
        with open(os.path.join(CASES, "expected", name), "rb") as fh:
            assert body == fh.read(), name


# refused runs: nothing is written

REFUSED = [
    ("missing", {"unaband4": os.path.join(CASES, "missing", "unaband4")}, "is no folder"),
    ("missing_second_order", {"unaband": os.path.join(CASES, "missing", "unaband")},
     "is no folder"),
    ("unfinished", {"unaband4": os.path.join(CASES, "unfinished", "unaband4")},
     "has no report.json"),
    ("cut_short", {"unaband4": os.path.join(CASES, "cut_short", "unaband4")}, "was cut short"),
    ("other_configuration", {"unaband4": os.path.join(CASES, "other_configuration", "unaband4")},
     "not signoff/unaband4.toml"),
    ("macro_for_filter", {"macro4": os.path.join(GOOD, "unaband4")}, "not signoff/macro4.toml"),
    ("garbled_report", {"unaband4": os.path.join(CASES, "garbled_report", "unaband4")},
     "report.json can't be read"),
    ("garbled_values", {"unaband4": os.path.join(CASES, "garbled_values", "unaband4")},
     "line 7 has 3 fields"),
    ("garbled_number", {"unaband4": os.path.join(CASES, "garbled_number", "unaband4")},
     "'0.5x' is not a number"),
    ("empty", {"unaband4": os.path.join(CASES, "empty", "unaband4")}, "holds no figures"),
    ("no_curve", {"unaband4": os.path.join(CASES, "no_curve", "unaband4")}, "ac4.dat is missing"),
    ("stale_input", {"unaband4": os.path.join(CASES, "stale_input", "unaband4")},
     "made on other files than the work tree's (cells/unaband4.sp)"),
]


@pytest.mark.parametrize("case, runs, message", REFUSED, ids=[c for c, *_ in REFUSED])
def test_record_refuses(tmp_path, capsys, case, runs, message):
    out = tmp_path / "doc"
    assert record.main(arguments(out, **runs)) == 1
    err = capsys.readouterr().err
    assert message in err and "nothing was recorded" in err, err
    assert not out.exists() or not any(out.rglob("*")), case


def test_record_refusal_keeps_the_records(tmp_path, capsys):
    assert record.main(arguments(tmp_path)) == 0
    before = {p: p.read_bytes() for p in tmp_path.rglob("*") if p.is_file()}
    assert record.main(arguments(tmp_path, unaband4=os.path.join(CASES, "no_curve",
                                                                  "unaband4"))) == 1
    capsys.readouterr()
    assert {p: p.read_bytes() for p in tmp_path.rglob("*") if p.is_file()} == before


# the fourth-order budget's mismatch

def test_budget4_mismatch_from_the_fourth_order_record():
    sigma = budget.mismatch_sigma_pct(os.path.join(CASES, "expected", "signoff-figures4.csv"),
                                      "fc_tune3")
    assert sorted(sigma) == ["ff_hot", "ss_cold", "tt"]
    assert sigma["tt"] == pytest.approx(3.765 / 145.3 * 100)


def test_budget4_mismatch_refused_without_a_record(tmp_path):
    with pytest.raises(budget.fit.FitError, match="no recorded sign-off figures"):
        budget.mismatch_sigma_pct(str(tmp_path / "signoff-figures4.csv"), "fc_tune3")
    with pytest.raises(budget.fit.FitError, match="holds no fc_tune3 row"):
        budget.mismatch_sigma_pct(os.path.join(CASES, "expected", "signoff-figures.csv"),
                                  "fc_tune3")


def test_budget4_table_with_mismatch_reads_back(tmp_path, monkeypatch):
    monkeypatch.setattr(budget, "BUDGET4", str(tmp_path / "budget4.csv"))
    monkeypatch.setattr(datasheet, "DOC", str(tmp_path))
    table = {(t, c): (100e3 * (1 + c) * (1 + 1e-3 * (t - 27)), 0.55) for t in (-40, 27, 85)
             for c in range(8)}
    rows = [("temperature, -40 to 85 C", (-4.0, 5.0), (-0.05, 0.03)),
            ("mismatch, 3 sigma at TUNE=3", (-7.5, 7.5), (float("nan"),) * 2)]
    budget.write4(rows, {"tt": table}, {"tt": 2.5, "ss_cold": 1.5})
    _, lines, notes, worst = datasheet.budget4_tables()
    assert notes == []
    assert worst == {"corner": "tt", "fc_tune3_sigma_over_mean_pct": "2.5"}
    assert "| mismatch, 3 sigma at TUNE=3 | -7.5 to +7.5 | in the row bandwidth |" in lines


# the datasheet's pending rows

def test_datasheet_pending_keys(tmp_path, monkeypatch):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "pending").write_text(
        "stretch-noise4  the stretch row misses\n"
        "unaband4:spec:bandwidth  misses with 30 samples\n"
        "macro*:spec:*_fc_*  made up for this test\n"
        "balanced-core  not built\n")
    monkeypatch.setattr(datasheet, "ROOT", str(tmp_path))
    keys = datasheet.pending_keys()
    assert datasheet.is_pending(keys, "unaband4", "bandwidth")
    assert not datasheet.is_pending(keys, "unaband4", "bandwidth_nominal")
    assert not datasheet.is_pending(keys, "unaband", "bandwidth")
    assert datasheet.is_pending(keys, "unaband4", "noise4")
    assert datasheet.is_pending(keys, "macro4", "macro4_fc_tune3")
    assert not datasheet.is_pending(keys, "unaband4", "balanced-core")


def test_datasheet_missed_rows():
    spec = {"min": 0.47, "max": 0.66, "config": "unaband4"}
    table = {("bandwidth", "", c): {"min": "0.40", "max": "0.60", "mean": "0.55"}
             for c in datasheet.CORNERS}
    line, met = datasheet.characteristic(table, spec, "bandwidth", "", "Bandwidth", "", "E", 3,
                                         pending=True)
    assert not met and line.endswith("| E | missed, open |")
    line, met = datasheet.characteristic(table, spec, "bandwidth", "", "Bandwidth", "", "E", 3)
    assert not met and line.endswith("| E | missed |")
    text = datasheet.misses_text(["bandwidth", "idd4", "thd4"], ["bandwidth", "idd4"])
    assert "stands on the pending list" in text
    assert "The row `thd4` misses without a row on the pending list" in text
    assert "The row `bandwidth` misses" in text and "The row `idd4` misses" in text
    assert "Without mismatch the bandwidth meets its row" in text
    text = datasheet.misses_text(["bandwidth", "gain_fc", "attenuation"], ["bandwidth"])
    assert "The rows `bandwidth`, `gain_fc` and `attenuation` miss at" in text
    assert datasheet.misses_text([], []) == "Every row is met."
