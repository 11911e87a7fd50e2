# Stagger spread, attempt 1: the plan's order

Rows: `bandwidth`, `gain_fc` and `attenuation` of the fourth-order filter, with 30 samples.

The sections were in the plan's order, the low section first and the high one behind the link,
on the first link cell. Run with `signoff sim` on the schematics, with 30 samples at ss_cold at
three codes, from a scratch deck that wired the top level by hand and is not committed.

| figure | result | limit |
|---|---|---|
| bandwidth over fc, ss_cold, 30 samples | 0.41 to 0.67 | 0.47 to 0.66 |
| THD at TUNE=0, ss_cold | 2.90 % | at most 2 % |

Both rows missed. THD set the next attempt's order. The design failure notes give the cause in
"The stagger's spread with mismatch is wider than its rows" and "THD 2.9 % at ss_cold with the
section tuned above fc last".
