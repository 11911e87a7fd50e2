# Corner crossings

The sign-off judges the filter at three corners: tt, ss_cold (ss, 1.62 V, -40 C, R and C high) and
ff_hot (ff, 1.98 V, 85 C, R and C low). The ranges also allow crossings that none of them covers,
such as a fast process at low supply, or slow passives beside fast transistors. Before the corners
counted as closed we ran each block's shortest bench, and the whole filter's, once at those
crossings. `make crossings` repeats it (`benches/crossings.toml`, about a minute); it is not part of
CI.

## Corners

| corner | process | supply | temperature | R and C |
|---|---|---|---|---|
| ss_cold_lv | ss | 1.62 V | -40 C | nominal |
| ff_hot_lv | ff | 1.62 V | 85 C | nominal |
| ff_cold_hv | ff | 1.98 V | -40 C | nominal |
| ff_rchigh | ff | 1.62 V | 85 C | high |
| ss_rclow | ss | 1.98 V | -40 C | low |

## Results

From `make crossings` of 2026-12-24 (the core extracted, the input stage and the bias as
schematics, no mismatch). The limits of the whole filter are the specification's. The block
limits are the project's guards that each block still does its job.

| row | limit | ss_cold_lv | ff_hot_lv | ff_cold_hv | ff_rchigh | ss_rclow |
|---|---|---|---|---|---|---|
| f0 at TUNE=3 (kHz) | 140 to 360 | 237.1 | 235.5 | 240.7 | 185.5 | 324.7 |
| Q, 8 codes | 1.8 to 3.2 | 2.44 to 2.48 | 2.44 to 2.47 | 2.55 to 2.57 | 2.36 to 2.38 | 2.68 to 2.69 |
| H0, 8 codes | 0.4 to 0.6 | 0.497 to 0.508 | 0.497 to 0.500 | 0.524 to 0.533 | 0.478 to 0.482 | 0.551 to 0.557 |
| THD at TUNE=0 (%) | at most 2 | 1.56 | 1.10 | 1.57 | 1.24 | 1.32 |
| start-up error at 110 us (%) | at most 5 | 0.0006 | 0.0005 | 0.0006 | 0.0048 | 0.00004 |
| input stage overshoot, 47 pF and 1 nF (%) | at most 20 | 4.1 | 1.9 | 0.1 | 1.9 | 5.1 |
| input stage flatness, 47 pF (%) | at most 5 | 3.9 | 4.6 | 3.6 | 4.6 | 3.1 |
| bias start-up error (%) | at most 5 | 0.0002 | 0.000004 | 0.000005 | 0.00003 | 0.00003 |
| conveyor Z's DC over I0, TUNE=0 | 0.85 to 1.15 | 0.978 | 1.001 | 0.996 | 1.001 | 0.991 |
| conveyor iZ/iX, TUNE=7 | -1.1 to -0.9 | -0.985 | -0.992 | -0.994 | -0.992 | -0.992 |
| buffer c' at DC, TUNE=0 | 1.2 to 1.4 | 1.293 | 1.295 | 1.290 | 1.295 | 1.293 |
| buffer output gain, TUNE=7 | 3 to 4 | 3.11 | 3.18 | 3.19 | 3.18 | 3.18 |

Every block kept working and every row held, so no block was mended and no crossing became a row.
The tightest figure is the input stage's flatness at fast and hot with low supply, 4.6 % against
its 5 %; it is the same row that reads 4.6 % at ff_hot in the sign-off.
