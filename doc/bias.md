# UNABAND bias cell

The bias cell `unaband_bias` (`cells/unaband_bias.sp`, testbench `benches/tb_bias.sp`) makes the
filter's one current I0 from a weak-inversion beta multiplier and scales it by the TUNE code. It
sources I0 into the core (IB1), I0 into the input stage's reference diode (IBF) and 2.5 I0 into
the input stage's fold (IBS).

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
0.250 to 1.000 uA at tt. The switches double as cascodes. Their high level VC = V(NB) + Vgs(switch)
comes from a replica branch, so every unit's drain sits at V(NB), the drain voltage of M1. The
copies P1, PF and PS source I0, I0 and 2.5 I0.

Start-up has two kickers. While VC is low (no current), three long pfets pull ST up, and XS3 pulls
PB down, which starts the beta multiplier. XS4 pulls the TUNE mirror node PI down at the same time.
From below, P0's diode charges PI in about a microsecond. From VDD, I0 alone would have to slew
the 5.6 pF of the pfet copies' gates, which took about 25 us at ss_cold in the start-up bench before XS4 was added. Once VC rises, ST falls to 5 mV
or less and both kickers leak picoamperes.

## Sizes
- Every nfet unit is 9/8 um, so K, the code weights and I0(0)/Iref are counts of one device. M1
  and the base group are 504 um² for matching, and M1 at W/L 7.9 stays in weak inversion up to
  1 uA.
- The pfets on DC gates are 143/3.5 um (500 um²). In this kit's L = 2 to 4 um bin they move only
  0.5 % for a pin swing of 0.4 to 0.9 V, where 50/10 and 25/20 um moved 2 to 4.5 %.
- PS is five fingers of 71.5 um. The narrower fingers make IBS about 0.7 % more than 2.5 times
  IB1 (`tb_bias` reads an output spread of 0.67 to 0.76 % with no mismatch).
- The switches are 0.42/2 um a unit, at the replica's density, and leak 38 pA at most when off.
- At ss_cold and TUNE=7, M3 takes 1.02 V and leaves 0.60 V for the cascode, M2 and R, and P0 takes
  1.09 V and leaves 0.53 V for a switch and a unit. No branch stacks a pfet diode, an nfet diode
  and a saturated device.

## Results
From `signoff sim signoff/unaband.toml tb_bias --corner tt,ss_cold,ff_hot` (schematic, bench code
TUNE=3, no mismatch). The row `bias_startup` holds the start-up figure at every corner.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| I0 at codes 0..7 (uA) | 0.2521 ... 1.0063 | 0.1811 ... 0.7225 | 0.3381 ... 1.3487 |
| I0(7)/I0(0) | 3.992 | 3.990 | 3.989 |
| I0 at code 0, -40 C / 85 C (uA) | 0.2056 / 0.2902 | 0.1811 / 0.2567 | 0.2405 / 0.3381 |
| start-up error at 110 us..1 ms (%) | 3.5e-6 | 1.7e-4 | 8.7e-8 |
| change of I0 for a pin swing of 0.4 to 0.9 V (%) | -0.54 | -0.67 | -0.46 |
| supply current of the cell itself (uA) | 1.108 | 0.800 | 1.493 |
| output spread, IB1, IBF and IBS/2.5 (%) | 0.67 | 0.76 | 0.67 |

I0 follows VT/R: at tt it is 18.4 % lower at -40 C and 15.1 % higher at 85 C than at 27 C.

## Not run
We have not run the outputs' noise, TUNE switching transients, supply ripple, ramps other than
10 us, or mismatch on the bias alone. The bias stays a schematic; it is not drawn.
