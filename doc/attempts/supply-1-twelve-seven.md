# Supply at TUNE=7, attempt 1: IBA and IBB of 12 and 7 tenths

Row: `idd4`, the fourth-order filter's supply at TUNE=7, at most 40 uA.

The bias's counts for IBA and IBB were lowered from 13 and 8 to 12 and 7 tenths of I0 in a
scratch copy. Run as `signoff sim signoff/unaband4.toml idd4 ac4 thd4 --schematic --samples 0`,
each corner at its own supply and temperature.

| figure | result | limit |
|---|---|---|
| supply at TUNE=7, ff_hot | 42.6 uA | at most 40 uA |
| THD at TUNE=0, ss_cold | 1.87 % | at most 2 % |
| gain at fc, ss_cold | 0.343 | 0.35 to 0.65 |

The supply still missed, and the gain at fc fell below its row.
