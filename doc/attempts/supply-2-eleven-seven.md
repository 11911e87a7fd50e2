# Supply at TUNE=7, attempt 2: IBA and IBB of 11 and 7 tenths

Row: `idd4`, the fourth-order filter's supply at TUNE=7, at most 40 uA.

The bias's counts for IBA and IBB were 11 and 7 tenths of I0 in a scratch copy. Run as `signoff
sim signoff/unaband4.toml idd4 ac4 thd4 --schematic --samples 0`, each corner at its own supply
and temperature.

| figure | result | limit |
|---|---|---|
| supply at TUNE=7, ff_hot | 41.0 uA | at most 40 uA |
| THD at TUNE=0, ss_cold | 2.05 % | at most 2 % |

The supply still missed, and THD went over its row.
