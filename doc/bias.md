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
RESULTS

## Not run
NOTRUN
