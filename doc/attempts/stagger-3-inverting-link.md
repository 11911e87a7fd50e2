# Stagger spread, attempt 3: an inverting link

Rows: `bandwidth`, `gain_fc` and `attenuation` of the fourth-order filter, with 30 samples.

A scratch link cell, not committed, inverted the signal between the sections, meant to make the
two sections' common current error move their f0 together. Run with `signoff sim` on the
schematics with 30 samples, from a scratch deck, beside the design as built (attempt 2) in the
same scratch measure of the stagger's spread.

| figure | inverting link | link as built | limit |
|---|---|---|---|
| spread of the stagger (scratch measure) | 0.0659 | 0.0649 | |
| bandwidth over fc, 30 samples | 0.41 to 0.73 | 0.42 to 0.71 | 0.47 to 0.66 |

The spread was no smaller. Raising the link's gain to centre the gain at fc raises THD with it
(about 2 % at a gain of 0.43 at ss_cold), so the gain window can't be centred either. A core
whose f0 spread is about half of today's, or a trim of the stagger, would be needed.
