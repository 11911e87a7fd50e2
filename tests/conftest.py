"""pytest set-up for the measurement tests.

Puts the project root (for `unaband`) and tests/cases (for the generator `generate`) on the path,
and marks every test listed in tests/misses.md as xfail(strict=True): a listed miss still runs,
is reported as an expected failure, and fails the run the day it starts passing.
"""

import os
import re
import sys

import pytest

sys.dont_write_bytecode = True      # keep tests/cases free of __pycache__

TESTS = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(TESTS)
for _p in (os.path.join(TESTS, "cases"), ROOT):
    if _p not in sys.path:
        sys.path.insert(0, _p)

MISSES = os.path.join(TESTS, "misses.md")
# A miss is a list item that starts with the test id in backticks, then the reason:
#   - `tests/test_measure.py::test_name[param]`: reason
_ENTRY = re.compile(r"^\s*[-*]\s+`([^`]+::[^`]+)`\s*[:\u2014-]?\s*(.*)$")


def _key(nodeid):
    """'tests/test_measure.py::t[x]' and 'test_measure.py::t[x]' name the same test."""
    path, sep, rest = nodeid.partition("::")
    return os.path.basename(path) + sep + rest


def read_misses():
    out = {}
    if os.path.exists(MISSES):
        with open(MISSES, encoding="utf-8") as fh:
            for line in fh:
                m = _ENTRY.match(line)
                if m:
                    out[_key(m.group(1).strip())] = m.group(2).strip() or "listed in tests/misses.md"
    return out


_unmatched = set()


def pytest_collection_modifyitems(config, items):
    misses = read_misses()
    seen = set()
    for item in items:
        k = _key(item.nodeid)
        if k in misses:
            seen.add(k)
            item.add_marker(pytest.mark.xfail(strict=True, reason=f"tests/misses.md: {misses[k]}"))
    _unmatched.update(set(misses) - seen)


def pytest_terminal_summary(terminalreporter):
    for k in sorted(_unmatched):
        terminalreporter.write_line(f"tests/misses.md lists {k}, which this run did not collect")
