# Output noise: where it comes from, and what the single-ended core allows

The stretch row `noise` asks for at most 2 nA rms of output noise current over f0/2 to 2 f0 at
TUNE=3. It is missed at every corner. This note gives the split of that noise by device, the part
that the transducer's C0 adds, and the argument that bounds what the single-ended core can reach.
Every figure below comes from commit 88319b2 (2026-12-25), from the runs named beside it, unless
it names another commit or the design failure notes:

- run S: `signoff run signoff/unaband.toml` (every leaf drawn and extracted), SIGNOFF PASS;
- run N: `signoff sim signoff/unaband.toml noise --at c0=2p,47p,1n --at tune=3` (the same
  extracted netlists);
- the split: `make noise-split`, which writes the generated table "Output noise by device group"
  (`signoff sim signoff/unaband.toml noise_split --corner tt,ss_cold,ff_hot --schematic --at
  c0=2p,47p`, ngspice's per-device summary of `.noise`, schematic netlists);
- the THD sweep: `make curves` (`signoff sim signoff/unaband.toml thd_sweep --corner tt --at
  tune=0`).

Corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, R and C high) and ff_hot (ff, 1.98 V,
85 C, R and C low); three figures are tt / ss_cold / ff_hot.

## The total against C0 (run N)

| C0 | tt | ss_cold | ff_hot |
|---|---|---|---|
| 2 pF | 4.63 nA | 3.17 nA | 6.44 nA |
| 47 pF (the row) | 4.68 nA | 3.20 nA | 6.52 nA |
| 1 nF | 8.11 nA | 5.74 nA | 10.72 nA |

The input stage's voltage noise, turned into current by C0, enters like the signal. Its part at
47 pF is sqrt(N(47 pF)² − N(2 pF)²) = 0.66 / 0.43 / 1.03 nA, down from 2.18 / 1.40 / 3.25 nA
before this issue's input stage (the design failure notes, "The input stage's voltage noise was
half the output noise at 47 pF", give each attempt on the way with its figure). The booster now
runs on 2 I0 and its load's gate sits behind a low-pass, which took 1.4 uA of supply at tt (18.72
to 20.10 uA in the supply row, same notes).

The worst figure fell from 7.83 nA to 6.52 nA at ff_hot. Of that, 7.83 to 7.19 nA is the quieter
input stage (`signoff run signoff/unaband.toml` at commit 7799332, every leaf extracted, before
the output gain moved); 7.19 to 6.60 nA is
the output gain's re-centring (H0 scaled by 0.925, the failure note "H0 came within 0.4 % of its
upper limit"), which lowers the output noise and the signal alike and leaves the noise referred
to the input as it was. The last step, 6.60 nA (run N at commit a96ddc8) to 6.52 nA, came with the
bias cell's new copy row for the fourth-order version, the only circuit change since. The split's
bias group fell from 1.44 to 1.22 nA at tt and from 1.93 to 1.65 nA at ff_hot (the split at
commit a96ddc8 against this one), and every other group moved by 0.01 nA at most.

## The split by device (schematic, C0 = 47 pF)

nA rms; the flicker part in brackets; groups add in power. The schematic totals agree with the
extracted run N within 0.01 nA.

| group | tt | ss_cold | ff_hot |
|---|---|---|---|
| conveyor 2 (follower, mirrors a and b) | 3.36 (1.11) | 2.31 (0.88) | 4.68 (1.40) |
| core sinks (reference, X sinks, NC sink, lead-zero feed) | 2.05 (0.28) | 1.37 (0.23) | 2.85 (0.33) |
| output chain (c, c', diodes, output gain) | 1.67 (0.38) | 1.16 (0.32) | 2.29 (0.46) |
| bias | 1.22 (0.09) | 0.87 (0.07) | 1.65 (0.11) |
| buffer and lead zero | 1.22 (0.23) | 0.83 (0.18) | 1.78 (0.29) |
| input stage | 0.73 (0.43) | 0.49 (0.29) | 1.10 (0.64) |
| conveyor 1 | 0.33 (0.15) | 0.22 (0.11) | 0.46 (0.20) |
| all | 4.68 (1.32) | 3.21 (1.03) | 6.53 (1.68) |

The five largest devices are conveyor 2's follower and its two mirror nfets, then the sink
reference XMB and the NC sink XMS3, at every corner. The input stage, with its C0 part, is now
the sixth of seven groups.

## The noise against THD

What is left is the core's, the output chain's and the bias's noise, which reaches OUT multiplied
by 1/r against the signal (r, the share of the input current that the input stage hands the core,
is about 1/3). THD at TUNE=0 is HD2 and grows as the core's signal does: the THD sweep at tt reads
0.333 % at 5 nA peak, 1.331 % at 20 nA and 2.66 % at 40 nA, in proportion to the amplitude, and
the measurement refuses a run whose HD2 does not halve at half amplitude. So raising r by a
factor k multiplies THD by k and divides the r-scaled noise by k.

From run S and run N (N2 is the noise at C0 = 2 pF, the r-scaled part; T the `thd` row; idd the
supply row at TUNE=7, 1.8 V, 27 C):

| | tt | ss_cold | ff_hot |
|---|---|---|---|
| N2 (nA) | 4.63 | 3.17 | 6.44 |
| T (%) | 1.331 | 1.864 | 0.990 |
| N2·T (nA·%) | 6.16 | 5.92 | 6.37 |
| k = 2 % / T | 1.50 | 1.07 | 2.02 |
| idd (uA) | 19.70 | 17.49 | 22.87 |
| s = 25 uA / idd | 1.27 | 1.43 | 1.09 |
| bound: sqrt((N2 / (k·√s))² + (C0 part / √s)²) (nA) | 2.80 | 2.50 | 3.20 |

N2·T is nearly the same at every corner (5.9 to 6.4 nA·%), so no corner is near the row. The
supply left under the idd row can scale every current and capacitor by s at the same f0: each
device's noise current grows as √s while THD falls as 1/s, so r can rise by s more and the
r-scaled part falls by 1/√s (0.89 / 0.84 / 0.96). The bound takes both steps at once, each
corner with its own k and s, which no single circuit can do; it is still 2.5 to 3.2 nA. One
circuit, with k = 1.07 (set by ss_cold) and s = 1.09 (set by ff_hot), would read 4.2 / 2.9 / 5.8
nA. The stretch row is out of reach for the single-ended core behind this input stage, at every
corner, whatever its sizes.

## The next step

A balanced core (the plan's section on the balanced core: two half-filters at I0/2 and C/2 in
antiphase, differenced at OUT) cancels HD2, so r could return to about 1. Taking N2/3 for the
core's share at the same supply, with today's C0 part, gives about 1.7 / 1.1 / 2.4 nA (*est*,
arithmetic on the figures above, no circuit run): tt and ss_cold under the row, ff_hot still over
it by about a fifth. That step is its own issue; this one leaves the row on the pending list with
its best figure.
