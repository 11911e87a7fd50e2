# Made-up sign-off runs for the record tests

The run folders here are written by `generate.py` beside this file
(`python3 tests/cases/record4/generate.py`); do not edit them. `good/` holds the four runs that
`make record` reads. Each other folder holds one `unaband4` run that the record must refuse:
`unfinished` (no report.json), `cut_short` (verdict PARTIAL), `other_configuration` (the report
of another configuration), `garbled_report`, `garbled_values` (a line of three fields),
`garbled_number`, `empty` (values.csv with its header only), `no_curve` (no ac4 bench to
draw) and `stale_input` (a run made on a file that differs from the work tree's). A missing run is a folder that doesn't exist.

`expected/` holds what `unaband/record.py` writes from `good/`, without the first line, which
names the date and the commit. The second-order files are those that `unaband/record.py` at
commit 64d856e, before it recorded the fourth-order runs, writes from `good/unaband` and
`good/macro` (run again on 2026-12-25, byte for byte), and the fourth-order one was written by
the version that added it.
