# UNABAND bias cell

The bias cell `unaband_bias` (`cells/unaband_bias.sp`, testbench `benches/tb_bias.sp`, layout
`layout/bias.py`) makes the filter's one current I0 from a weak-inversion beta multiplier and
scales it by the TUNE code. It sources I0 into the core (IB1), I0 into the input stage's reference
diode (IBF) and 2.5 I0 into the input stage's fold (IBS).

| port | direction | what it carries |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| TUNE0, TUNE1, TUNE2 | in | logic levels, 0 or VDD; weights 3, 6 and 12 units |
| IB1 | out | I0 from a pfet into the core's sink diode (pin at 0.4 to 0.9 V) |
| IBF | out | I0 into the input stage's reference diode |
| IBS | out | 2.5 I0 into the input stage's fold node (about 1.0 to 1.2 V) |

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
under it at tt). The copies P1, PF and PS source I0, I0 and 2.5 I0.

Start-up has two kickers. While VC is low (no current), three long pfets pull ST up, and XS3 pulls
PB down, which starts the beta multiplier. XS4 pulls the TUNE mirror node PI down at the same
time. From below, P0's diode charges PI in about a microsecond. From VDD, I0 alone would have to
slew the 5.6 pF of the pfet copies' gates, which took about 25 us at ss_cold in the start-up bench
before XS4 was added. Once VC rises, ST falls to 5 mV or less and both kickers leak picoamperes.

## Sizes
- Every nfet unit is 9/8 um, so K, the code weights and I0(0)/Iref are counts of one device. M1
  and the base group are 504 um² for matching, and M1 at W/L 7.9 stays in weak inversion up to
  1 uA.
- Every pfet is a count of one 17.875/3.5 um finger: P0, P1 and PF have 8 fingers (500 um²), PS
  has 20, M3 and M4 have 8 each and XVC one. The copies are then exact counts of P0, and the
  outputs' spread without mismatch is 0.0011 % at most. In this kit's L = 2 to 4 um bin these
  pfets move only 0.46 to 0.67 % for a pin swing of 0.4 to 0.9 V, where 50/10 and 25/20 um moved
  2 to 4.5 %.
- XVC is one finger of M3, so the replica branch carries Iref/8 instead of a unit's Iref/7, and
  the unit drains sit 14 mV under V(NB) at tt (1.9 mV with the former XVC of 20 um). With this and
  the new fingers together, I0 at code 0 and tt went from 0.2521 to 0.2511 uA (`signoff sim
  signoff/unaband.toml tb_bias --corner tt` at commits abcb101 and fc4dd36).
- The switches are 0.42/2 um a unit, at the replica's density, and leak 38 pA at most when off.
- At ss, -40 C, 1.62 V and TUNE=7, M3 takes 1.03 V and leaves 0.59 V for the cascode, M2 and R,
  and P0 takes 1.09 V and leaves 0.53 V for a switch and a unit. No branch stacks a pfet diode, an
  nfet diode and a saturated device. These levels and the drain levels above come from a
  transient of the schematic in a scratch deck, which is not committed.

## Layout
`layout/bias.py` draws the cell with klayout.db into `build/layout/unaband_bias.gds` (`make
layout`) and renews the picture `layout/unaband_bias.png`. The cell is 170.3 um wide and 169.2 um
tall (0.0288 mm²), with its origin at the lower left. Inside it uses li, metal 1 (vertical) and
metal 2 (horizontal). Metal 3 carries only the pads and their short straps, and metal 4 and 5 stay
free.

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
- At the top, all pfets share one n-well. The copies of PI stand in two rows, and the loop mirror
  (M3, M4 and XVC) beside the lower one. Tap strips lie below, between and above the rows, so no
  p-diffusion is 15 um or more from a tap.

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

In the pfet rows each pair of fingers shares its drain. Both rows of copies read PS PF P0 P1 PS
PS PS P1 P0 PF PS between two dummy fingers, and the loop mirror reads M4 M3 M4 M3 M3 M4 M3 M4
after a dummy finger, with XVC last.

Each port is a labelled metal-3 pad of 2.4 x 2.4 um on the cell's edge (coordinates in um, in the
cell's own frame).

| port | edge | pad centre |
|---|---|---|
| VSS | top | (1.20, 167.96) |
| IB1 | top | (14.60, 167.96) |
| IBF | top | (29.60, 167.96) |
| IBS | top | (44.60, 167.96) |
| VDD | top | (59.60, 167.96) |
| TUNE0 | bottom | (17.30, 1.20) |
| TUNE1 | bottom | (20.48, 1.20) |
| TUNE2 | bottom | (23.68, 1.20) |

## Results
The drawn bias alone passes `signoff run signoff/bias.toml -j 2` at commit cac5cf3 with SIGNOFF
PASS. DRC finds no violation in the kit's KLayout deck or in Magic's full rules, LVS matches 43
devices and the 8 ports, and the extraction holds 2467 fF of wiring. The row `bias_startup` is met
at every corner, and the fault `bias_kicker_gate_on_vc` is caught there (100 % at every corner).

The bias bench on the extracted cell (`signoff sim signoff/bias.toml tb_bias --corner
tt,ss_cold,ff_hot`) and on the schematic (`signoff sim signoff/unaband.toml tb_bias --schematic
--corner tt,ss_cold,ff_hot`), at cac5cf3 and fc4dd36 (the schematic is the same at both), at the
bench code TUNE=3 and with no mismatch, agree in every current to five digits. Only the start-up error differs.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| I0 at codes 0..7 (uA) | 0.2511 ... 1.0022 | 0.1803 ... 0.7197 | 0.3367 ... 1.3433 |
| I0(7)/I0(0) | 3.992 | 3.991 | 3.990 |
| I0 at code 0, -40 C / 85 C (uA) | 0.2046 / 0.2890 | 0.1803 / 0.2557 | 0.2393 / 0.3367 |
| start-up error at 110 us..1 ms, extracted (%) | 6.2e-6 | 1.2e-4 | 3.2e-6 |
| start-up error at 110 us..1 ms, schematic (%) | 2.8e-6 | 2.0e-4 | 7.9e-8 |
| change of I0 for a pin swing of 0.4 to 0.9 V (%) | -0.54 | -0.67 | -0.46 |
| supply current of the cell itself (uA) | 1.101 | 0.796 | 1.487 |
| output spread, IB1, IBF and IBS/2.5 (%) | 0.0005 | 0.0011 | 0.0001 |

I0 follows VT/R: at tt it is 18.5 % lower at -40 C and 15.1 % higher at 85 C than at 27 C.

With the bias's layout key in `signoff/unaband.toml`, every system bench runs on the extracted
bias and core, with the input stage as a schematic. `signoff run signoff/unaband.toml --only
spec,faults -j 2` at cac5cf3 met every row and caught all three faults. The rows that the bias
drives read as follows (tt / ss_cold / ff_hot).

| row | limit | result |
|---|---|---|
| `f0_tune3` | 140 to 360 kHz | 243.6 / 186.2 / 318.2 kHz |
| `tune_ratio` | at least 3.3 | 3.754 / 3.709 / 3.761 |
| `startup` | at most 5 % | 0.00063 / 0.0149 / 0.00002 % |
| `startup_1n`, `startup_2n` | at most 5 % | 0.079 % and 0.97 % at worst, both at ss_cold |
| `bias_startup` | at most 5 % | 6.2e-6 / 1.2e-4 / 3.2e-6 % |
| `retune` | at most 5 % | 0 / 5.5e-5 / 0 % |
| `idd` (at 1.8 V, 27 C, TUNE=7) | at most 25 uA | 18.65 / 16.53 / 21.71 uA |
| `model_f0` | within 5 % | 2.08 / 2.70 / 1.99 % |

The fault `bias_tune2_nine_units` moved `model_f0` to 19.7 to 20.7 %, and `bias_kicker_gate_on_vc`
moved `startup` to 100 % at every corner. Both are made in the schematic and the layout script
alike.

The extracted bias lowers H0 at tt without mismatch from 0.512 to 0.514 over the codes with its
schematic to 0.500 to 0.504 (the two `ac` runs below). We have not traced the cause. IBS, the
input stage's fold node, carries 61 fF of wiring inside the cell.

The extracted bias adds 322 devices and 184 capacitors to every system bench. At cac5cf3, `signoff
sim signoff/unaband.toml ac --corner tt -j 2` (the nominal run, the 1 nF run and 100 mismatch
samples) took 6 min 30 s with the key and 3 min 58 s without it in a scratch copy, or 12.1 against
7.4 CPU minutes, on this shared machine. The whole run above took 20 min 16 s on two cores.

## Not run
We have not run the outputs' noise on their own, TUNE switching transients beyond the retuning
bench, supply ripple, ramps other than 10 us, or mismatch on the bias alone (the system rows with
samples simulate it only inside the whole filter). The bias's layout has no row of its own on wire
resistance (the extraction is capacitance only), and antenna rules are not run.
