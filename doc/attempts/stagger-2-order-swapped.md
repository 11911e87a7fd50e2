# Stagger spread, attempt 2: the order swapped, the link as built

Rows: `bandwidth`, `gain_fc` and `attenuation` of the fourth-order filter, with 30 samples.

Section 1 is the high section (IBA of 13 tenths of I0) and section 2 the low one (IBB of 8
tenths), joined by the link cell as built. This is the committed design. Run first with `signoff
sim` on the schematics with 30 samples at every corner, then by `signoff run
signoff/unaband4.toml` with every leaf drawn and extracted.

| figure | schematics | extracted | limit |
|---|---|---|---|
| bandwidth over fc, 30 samples | 0.42 to 0.71 | 0.395 to 0.657 (98 of 720 outside) | 0.47 to 0.66 |
| gain at fc, 30 samples | | 0.319 to 0.611 (17 of 720 below) | 0.35 to 0.65 |
| attenuation at fc/2 and 2 fc, 30 samples | | 14.36 to 19.25 dB (5 of 90 below) | at least 15 dB |
| bandwidth over fc without mismatch | | 0.545 to 0.556 | 0.47 to 0.66 |

The sigma of the sections' f0 ratio is 3.6 % at tt and 4.6 to 4.9 % at ss_cold on the
schematics, where the rows' window holds the worst of 30 samples only below about 2.9 %.
