# Supply at TUNE=7, attempt 3: 12 and 7 tenths, the link's reference on half of I0

Row: `idd4`, the fourth-order filter's supply at TUNE=7, at most 40 uA.

The bias's counts for IBA and IBB were 12 and 7 tenths of I0, and the link's reference ran on
half of I0 (IB1 of 5 tenths), in a scratch copy. Run as `signoff sim signoff/unaband4.toml idd4
ac4 thd4 --schematic --samples 0`, each corner at its own supply and temperature.

| figure | result | limit |
|---|---|---|
| supply at TUNE=7, ff_hot | 42.0 uA | at most 40 uA |
| gain at fc, ss_cold | 0.347 | 0.35 to 0.65 |

The supply still missed, and the gain at fc fell below its row. The counts stay 13 and 8.
