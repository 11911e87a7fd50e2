# UNABAND: the project's review table

The findings of the plan's design review (UNABAND plan: design review, DR-1 to DR-5), each with
the test or run that covers it here and its result. Unless named otherwise the figures are from
`signoff run signoff/unaband.toml` of 2026-12-24 on the schematic netlists (the core is not drawn
yet), whose table is `build/signoff/unaband/spec/table.md`; block-bench figures are from
`signoff sim signoff/unaband.toml tb_cccii|tb_buffer --corner C` of the same day.

| finding | covered by | result |
|---|---|---|
| DR-1 THD misses at every corner | `thd` bench, TUNE=0, every corner (row `thd`) | missed, as predicted: see the table below; the row is on `signoff/pending` |
| DR-2 excess phase raises Q and H0 | `tb_cccii` (lags of D and E), `tb_buffer` (lag of the OUTC current), rows `q` and `h0` at every code | lags at the typical f0: D 1.4-2.0 deg, E 1.3-2.6 deg, OUTC 2.6-3.8 deg; cancelled by the core's lead zero: Q 2.18-2.83, H0 0.461-0.541 over 8 codes, 30 samples, 3 corners: met |
| DR-3 H0's mismatch budget | row `h0`, 30 samples at each corner (240 values a corner) | 0.469-0.523 tt, 0.461-0.522 ss_cold, 0.485-0.541 ff_hot against 0.4-0.6: met |
| DR-4 follower gain beta about 0.79 | `tb_cccii` prints beta at every code | beta 0.821 tt, 0.808-0.812 ss_cold, 0.827-0.828 ff_hot; carried as c' = 1.31 and I3 = 1.25 I0 in the buffer (`tb_buffer`: cp_dc 1.293-1.296, i3 1.232-1.250) |
| DR-5 benches that could pass a broken circuit | `tests/test_measure.py` (180 cases: analytic responses, sines, every garbled class); `ac` refuses unless all 8 codes are measured in order; `startup`'s settle_pct reads 100 outside 0.5-2 x I0; `thd` with reltol 1e-5, whole periods after 20 periods, the fundamental checked against H0 x 20 nA, and a half-amplitude run whose HD2 must halve | all tests pass; the THD runs' HD2 halves at every corner (the measurement would refuse otherwise) |

## DR-1: measured THD against the exp-law figures
| corner | exp-law (beta about 0.79) | measured `thd_pct` | HD2 at half amplitude |
|---|---|---|---|
| tt | 3.7 % | 3.63 % | 1.82 % |
| ss_cold | 5.3 % | 5.09 % | 2.56 % |
| ff_hot | 2.8 % | 2.72 % | 1.37 % |

The measurement agrees with the exp-law within 0.2 %-points: the single-ended core's HD2 sets
THD, as DR-1 says, and no sizing changes it. The next issue tries, in order, the
pseudo-differential core and then the 3x scaling, each recorded in the design-failure notes.
(Half-amplitude figures: `signoff sim signoff/unaband.toml thd --corner C`, thd_half_pct.)

## What the review did not foresee
- The follower's source transconductance is 0.81 Id/VT in this kit's nfet_01v8 (`tb_cccii`,
  rxvt 1.21-1.41), not Id/VT; the bias's beta multiplier has the same factor (n_s/n_b = 1.27), so
  its R is 265 kOhm rather than 215 kOhm. f0 still follows R and C; the capacitor unit was scaled
  to 1.09 pF to put f0 at TUNE=3 on 243 kHz at tt.
- The loop mirrors a, b and c' do carry a matching burden (second review of the plan, case 1):
  see the project's record of the second review of the plan, case 1.
