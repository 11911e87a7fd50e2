# UNABAND bias cell

The bias cell `unaband_bias` (`cells/unaband_bias.sp`, testbench `benches/tb_bias.sp`, layout
`layout/bias.py`) makes the filter's one current I0 from a weak-inversion beta multiplier and
scales it by the TUNE code. It sources I0 into the input stage's reference diode (IBF) and 2.5 I0
into the input stage's fold (IBS). In the second-order filter `unaband`, IB1 carries I0 into the
core, and IBA and IBB are tied to VDD. In the fourth-order filter `unaband4`, IB1 carries I0 into
the link, IBA carries 1.3 I0 into core 1 (section 1, tuned above fc) and IBB carries 0.8 I0 into
core 2 (section 2, tuned below fc).

| port | direction | what it carries |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| TUNE0, TUNE1, TUNE2 | in | logic levels, 0 or VDD; weights 3, 6 and 12 units |
| IB1 | out | I0, into the core's sink diode (pin at 0.4 to 0.9 V), or into the link in `unaband4` |
| IBF | out | I0 into the input stage's reference diode |
| IBS | out | 2.5 I0 into the input stage's fold node (about 1.0 to 1.2 V) |
| IBA | out | 1.3 I0 into core 1 of `unaband4`; tied to VDD in `unaband` |
| IBB | out | 0.8 I0 into core 2 of `unaband4`; tied to VDD in `unaband` |

## How it works
M1 (a diode of 7 units) and M2 (56 units, K = 8) share the gate NB, with R under M2 and a 1:1
pfet mirror (M3, M4) forcing equal currents. In weak inversion with the bulks at VSS, M2's source
settles at (n_s/n_b) VT ln K, so Iref = (n_s/n_b) VT ln K / R. In EKV the slope factors cancel, but
in this kit's nfet_01v8 they do not: n_s/n_b is about 1.27 at 27 C. That is why R is 265 kOhm
rather than the 215 kOhm that VT ln K / R suggests. The conveyors' RX = 1/gms carries the same
factor, so f0 still follows only R and C.

The TUNE mirror copies NB into units of Iref/7: a base of 7 units, always on, and bits of 3, 6 and
12 units behind nfet switches, summed into the pfet diode P0, so I0 = Iref (7 + 3 code)/7, from
0.25 to 1.00 uA at tt. The switches double as cascodes. Their high level VC = V(NB) + Vgs(switch)
comes from a replica branch, so every unit's drain sits near V(NB), the drain voltage of M1 (14 mV
under it at tt). The pfet copies of P0 source I0 (P1 and PF), 2.5 I0 (PS), 1.3 I0 (PA) and 0.8 I0
(PB).

Start-up has two kickers. While VC is low (no current), three long pfets pull ST up, and XS3 pulls
PB down, which starts the beta multiplier. XS4 pulls the TUNE mirror node PI down at the same
time. From below, P0's diode charges PI in about a microsecond. From VDD, I0 alone would have to
slew the gates of the pfet copies. Before XS4 was added, that took about 25 us at ss_cold in the
start-up bench, with the four copies of that time (5.6 pF). Once VC rises, ST falls to 5 mV or
less and both kickers leak picoamperes.

## Sizes
- Every nfet unit is 9/8 um, so K, the code weights and I0(0)/Iref are counts of one device. M1
  and the base group are 504 um² for matching, and M1 at W/L 7.9 stays in weak inversion up to
  1 uA.
- P0 is 10 fingers of 14.3/3.5 um (500 um²), each carrying a tenth of I0, and every copy is a
  count of the same finger (the copy row's table below), so 1.3 I0 and 0.8 I0 are counts as well
  as 2.5 I0. The loop mirror is a count of one 17.875/3.5 um finger, with 8 for M3, 8 for M4 and
  one for XVC. Since the copies are exact counts of P0, the outputs' spread without mismatch stays
  in the thousandths of a percent (the results below). In this kit's L = 2 to 4 um bin these
  pfets move by less than a percent for a pin swing of 0.4 to 0.9 V, where fingers of 50/10 and
  25/20 um moved 2 to 4.5 %.
- XVC is one finger of M3, so the replica branch carries Iref/8 instead of a unit's Iref/7, and
  the unit drains sit 14 mV under V(NB) at tt (1.9 mV with the former XVC of 20 um). With this and
  the new fingers together, I0 at code 0 and tt went from 0.2521 to 0.2511 uA (`signoff sim
  signoff/unaband.toml tb_bias --corner tt` at commits abcb101 and fc4dd36).
- The switches are 0.42/2 um a unit, at the replica's density, and leak 38 pA at most when off.
- At ss, -40 C, 1.62 V and TUNE=7, M3 takes 1.03 V and leaves 0.59 V for the cascode, M2 and R,
  and P0 takes 1.09 V and leaves 0.53 V for a switch and a unit. No branch stacks a pfet diode, an
  nfet diode and a saturated device. These levels and the drain levels above come from a
  transient of the schematic in a scratch deck, which is not committed, with P0 still in 8
  fingers of 17.875 um (the same total width and length as now).

## Layout
`layout/bias.py` draws the cell with klayout.db into `build/layout/unaband_bias.gds` (`make
layout`) and renews the picture `layout/unaband_bias.png`. The cell is 170.32 um wide and 179.12 um
tall (30508 um², 0.0305 mm²), with its origin at the lower left. Inside it uses li, metal 1
(vertical) and metal 2 (horizontal). Metal 3 carries only the pads and their straps down to the
copies' buses, and metal 4 and 5 stay free.

From the bottom up, the cell holds these parts.
- Along the bottom edge, beside the TUNE pads, sit the input inverters and switch drivers, the
  two kickers, the replica, the start-up detector and the TUNE switch-cascodes (one row of 28
  fingers). The pfets among them share an n-well above the n-row, with one wiring channel between
  the two rows.
- Nine rows of the 9/8 um unit hold both unit arrays. M1 and M2 fill a 7 x 9 array and the TUNE
  units a 7 x 4 array beside it. A ring of dummies surrounds both, and the column between them is
  shared.
- The resistor runs up the left edge beside the arrays: the five segments of 111.5 um with a dummy
  segment on each side, all at the kit's width of 0.69 um.
- Above the arrays, M2's 56 cascodes stand in one row of fingers.
- At the top, all pfets share one n-well. The copies stand in three rows, and the loop mirror
  (M3, M4 and XVC) in two rows beside them, its lower row level with the lowest row of copies.
  Tap strips lie below, between and above the rows, so no p-diffusion is 15 um or more from a tap.

The script draws the arrays from the unit counts of the schematic (the same numbers as its `m=`).
Each group's units lie in pairs about the array's centre. An odd group takes the centre where
there is one, or shares a pair next to it with another odd group. For example, the arrays come out
as follows (row 8 at the top; 1 and 2 are M1 and M2, B is the TUNE base and 0 to 2 are the TUNE
bits, dots are dummies).

```
mirror array                  TUNE array
. . . . . . . . . . .        . . . . . .
. 2 2 2 1 2 2 2 2 2 .        . 2 1 B 2 .
. 2 2 1 2 2 2 2 2 2 .        . 1 0 B 2 .
. 2 1 2 2 2 2 2 2 2 .        . 1 B 2 2 .
. 2 2 2 2 1 2 2 2 2 .        . 2 0 B 2 .
. 2 2 2 2 2 2 2 1 2 .        . 2 2 B 1 .
. 2 2 2 2 2 2 1 2 2 .        . 2 B 0 1 .
. 2 2 2 2 2 1 2 2 2 .        . 2 B 1 2 .
. . . . . . . . . . .        . . . . . .
```

The copy row is one common centroid over 3 rows of 26 fingers of 14.3/3.5 um, with a dummy finger
at each end of every row. Each finger has a drain of its own at one end of a diffusion of two
fingers that share their source, so every finger sees the same diffusion ends and neighbours
whichever copy it belongs to, and odd counts fit as well as even ones.

| copy | drain | fingers | current |
|---|---|---|---|
| P0 | PI (the diode) | 10 | I0 |
| P1 | IB1 | 10 | I0 |
| PF | IBF | 10 | I0 |
| PS | IBS | 25 | 2.5 I0 |
| PA | IBA | 13 | 1.3 I0 |
| PB | IBB | 8 | 0.8 I0 |

The 76 fingers leave two places of the 78, the outermost of the middle row, for dummies. PB, PA
and P0 take their places first, so each of them is spread evenly over the whole array, and the odd
PA and PS share the middle pair. The map below is the drawn cell's (row 2 at the top; 0, 1, F, S,
A and B are P0, P1, PF, PS, PA and PB, dots are dummies, and the end dummies are left out).

```
row 2   0 F B S A S 1 0 F S A S B F 0 1 A S S S 1 B 0 A F S
row 1   . 1 A S S S 1 B 0 A F S A S S F A 0 B 1 S S S A 1 .
row 0   S F A 0 B 1 S S S A 1 0 F B S A S F 0 1 S A S B F 0
```

Both rows of the loop mirror read M4 M4 M3 M3 M3 M3 M4 M4 after a dummy finger. The lower row
ends with XVC and the upper one with a dummy, and their stripes are joined across the tap strip
between them.

Each port is a labelled metal-3 pad of 2.4 x 2.4 um on the cell's edge. The outputs and the
supplies lie on the top edge and the TUNE pins on the bottom edge. The pad centres below are in
um, in the cell's own frame, as read from the drawing.

| port | x | y | metal |
|---|---|---|---|
| VSS | 1.20 | 177.92 | metal 3 |
| IB1 | 14.60 | 177.92 | metal 3 |
| IBF | 29.60 | 177.92 | metal 3 |
| IBS | 44.60 | 177.92 | metal 3 |
| IBA | 59.60 | 177.92 | metal 3 |
| IBB | 74.60 | 177.92 | metal 3 |
| VDD | 89.60 | 177.92 | metal 3 |
| TUNE0 | 17.295 | 1.20 | metal 3 |
| TUNE1 | 20.485 | 1.20 | metal 3 |
| TUNE2 | 23.675 | 1.20 | metal 3 |

## Results
The bias's configuration `signoff/bias.toml` was run by `make signoff` (`signoff run
signoff/bias.toml`) at commit 88319b2 on 25 December 2026, and its report gives the verdict
PASS. DRC finds no violation in the kit's KLayout deck or in Magic's full rules.
LVS matches 45 devices and the 10 ports, in the configuration's port order, and the extraction
holds 2982 fF of wiring and no resistors. The row `bias_startup` is met at every corner, and the
fault `bias_kicker_gate_on_vc` is caught there (100 % at every corner).

The same run's bias bench, on the extracted cell at the bench code TUNE=3 with no mismatch, gave
the figures below. I0 is the mean of IB1, IBF and IBS/2.5, and the spread covers all five outputs
(IB1, IBF, IBS/2.5, IBA/1.3 and IBB/0.8).

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| I0 at codes 0..7 (uA) | 0.2511 ... 1.0022 | 0.1803 ... 0.7197 | 0.3367 ... 1.3433 |
| I0(7)/I0(0) | 3.992 | 3.991 | 3.990 |
| I0 at code 0, -40 C / 85 C (uA) | 0.2046 / 0.2890 | 0.1803 / 0.2557 | 0.2393 / 0.3367 |
| start-up error at 110 us..1 ms, row `bias_startup` (%) | 4.7e-6 | 1.2e-4 | 2.7e-6 |
| change of I0 for a pin swing of 0.4 to 0.9 V (%) | -0.54 | -0.67 | -0.46 |
| supply current of the cell itself (uA) | 1.101 | 0.796 | 1.486 |
| output spread (%) | 0.0008 | 0.0015 | 0.0002 |

I0 follows VT/R: at tt it is 18.5 % lower at -40 C and 15.1 % higher at 85 C than at 27 C.

## Not run
No figure here comes from the schematic at this commit, the filter's rows with this cell are not
given here, and mismatch has not been simulated on the bias alone. The pin test moves only IB1,
IBF and IBS, so the output resistance of IBA and IBB is not measured. We have not run the outputs'
noise on their own, TUNE switching transients beyond the retuning bench, supply ripple or ramps
other than 10 us. The bias's layout has no row of its own on wire resistance (the extraction is
capacitance only), and antenna rules are not run.
