# UNABAND bias cell (unaband_bias): design notes

`cells/unaband_bias.sp`, bench `benches/tb_bias.sp`. Ports `VDD VSS TUNE0 TUNE1 TUNE2 IB1 IB2 IB3`.

## Circuit
- **Beta multiplier.** M1 (diode, 7 units) and M2 (56 units, K = 8) share the gate NB; R (5 × res_high_po,
  w = 0.69 um, l = 111.5 um, 265 kΩ at 27 C) under M2; bulks at VSS; pfet mirror M3 (diode) / M4
  (W/L = 143/3.5) forces equal currents. Unit nfet: W/L = 9/8, the same device everywhere.
- **Cascode level.** VC = V(NB) + Vgs(switch unit), made by a replica branch (pfet copy of Iref/7
  into a switch-unit diode on a mirror-unit diode). VC is the gate of M2's cascode and the high level
  of the TUNE switches, so M2 and every mirror unit have M1's drain voltage.
- **TUNE mirror.** From NB: base 7 units (always on), bits of 3, 6, 12 units behind nfet switches
  (W/L = 0.42/2 per unit, which double as cascodes), summed into one pfet diode P0. TUNEk drives two
  inverters; the second is sourced from VC. P1..P3 (separate instances, 143/3.5 each) source I0
  out of IB1..IB3.
- **Start-up.** Detector: three series pfets 0.42/15 (gate VC) pull ST up, 2 units (gate NB) pull
  it down; kicker nfet 0.42/4 (gate ST) pulls PB down. With no current VC = 0, so ST goes high and
  the kicker sinks 13–19 uA from PB; once running VC ≈ 0.96–1.23 V, ST sits at ≤ 5 mV.

## Equations
- Weak inversion, bulk at VSS: I ∝ exp((VG − Vth0 − n_b·VS)/(n_s·VT)), so M1/M2 at equal
  currents give VS(M2) = (n_s/n_b)·VT·ln K and **Iref = (n_s/n_b)·VT·ln K / R**. In EKV n_s = n_b and
  the slope factor cancels (Iref = VT ln K / R, R ≈ 215 kΩ); in this kit's nfet_01v8 it does not:
  the unit device gives n_s = 1.60, n_b = 1.27, n_s/n_b = 1.27 at 27 C (1.33 at −40 C, 1.24 at
  85 C; run E5). Hence R = 265 kΩ for Iref = 0.25 uA at 27 C typical.
- **I0(code) = Iref·(7 + 3·code)/7** (unit = Iref/7): 0.250, 0.357, …, 1.000 uA at codes 0..7.
- The conveyor's RX = 1/gms = (n_s/n_b)·VT/I0 for the same reason, so f0 ∝ 1/RX still tracks only
  R and C if MX and the bias units share n_s/n_b (not checked here).
- Supply current of the cell (outputs excluded): 2·Iref (M3, M4) + Iref/7 (VC branch) + I0 (P0)
  + detector (pA at tt, 14 nA at ff_hot): 1.11 uA at tt TUNE=3, 1.54 uA at tt TUNE=7.

## Size reasons
- Unit count sets every ratio (K, I0(0)/Iref, the code weights); groups of units are one instance
  with `m = mult = N` (mismatch drawn over the group's area), independent groups separate instances.
- M1, the base group: 504 um² (7 units) for matching; M1 at W/L 7.9 keeps 41–43 mV per e-fold up to
  1 uA (weak inversion).
- pfets on DC gates, 143/3.5 = 500 um²: σ(I)/I ≈ 0.5–0.6 % per copy (from the 30-sample spread).
  L in the 2–4 um bin: 0.5 % current change for a pin swing of 0.4–0.9 V, against 2–4.5 % for
  50/10 and 25/20 (the kit's output conductance is not set by L above 4 um).
- Switch W/L 0.42/2 per unit: same density as the replica, pA leakage when off (38 pA, XW2, ff_hot).
- Headroom, ss_cold TUNE=7 (run E4): M3 Vsg 1.02 V leaves 0.60 V for cascode + M2 + R; P0 Vsg
  1.09 V leaves 0.53 V for switch + unit; VC branch pfet has 0.39 V VSD; IB1 at 0.62 V leaves P1
  1.00 V. No branch stacks a pfet diode, an nfet diode and a saturated device.

## Results
Run A: `signoff sim signoff/unaband.toml tb_bias --corner C` (C = tt, ss_cold, ff_hot), bench code
TUNE=3. Run B: the same with `--samples 30 -j 2` (mismatch, one seed per sample; checked that the
samples differ).

| figure (run A) | tt | ss_cold | ff_hot |
|---|---|---|---|
| i0_code0..7_ua | 0.2515 0.3591 0.4667 0.5742 0.6817 0.7892 0.8966 1.0040 | 0.1807 0.2579 0.3352 0.4124 0.4895 0.5666 0.6437 0.7207 | 0.3373 0.4815 0.6257 0.7698 0.9138 1.0578 1.2018 1.3457 |
| I0(7)/I0(0) | 3.992 | 3.989 | 3.990 |
| i0_code0_tmin_ua (−40 C) / tmax (85 C) | 0.2050 / 0.2895 | 0.1807 / 0.2562 | 0.2398 / 0.3373 |
| startup_settle_pct | 2.3e-6 | 1.7e-4 | 6.5e-8 |
| i0_pin_shift_pct (0.4→0.9 V) | −0.54 | −0.67 | −0.46 |
| idd_self_ua | 1.108 | 0.800 | 1.493 |
| ib_spread_pct, run B: mean / σ / worst of 30 | 0.87 / 0.46 / 2.17 | 1.07 / 0.56 / **2.65** | 0.80 / 0.42 / 1.99 |
| I0(7)/I0(0), run B range | 3.965–4.006 | 3.959–4.007 | 3.966–4.003 |

I0 over temperature, as it is (tt): −18.5 % at −40 C, +15.1 % at 85 C against 27 C (PTAT/R).

Scratch decks, plain ngspice, not committed: E1 start-up (10 us ramp) over tt ss ff sf fs × −40 27
85 C × 1.62 1.98 V × TUNE 0 and 7, nominal R, 500 us: all 60 start, worst deviation over 110–500 us
from the 500 us value 6e-5 %; I0 at tt 27 C moves +1.06 % from 1.62 to 1.98 V. E2 all nodes at 0 V with VDD already full (`uic`),
ss and ff, −40 and 85 C: all start. E3 kicker removed, tt: the bias stays at 5–75 pA (the zero
state exists; the start-up leaves it). E4 node voltages and branch currents at TUNE=7 with signoff's
corner headers; IB within 5 % of final at 23 us (tt), 36 us (ss_cold), 18 us (ff_hot) at TUNE=0.
E5 n_s, n_b of the 7-unit device at 0.23–0.28 uA, tt.

## Not run
Noise of the outputs (.noise); TUNE switching transients; supply ripple; ramps other than 10 us and
the step of E2; R and C corners with sf/fs; mismatch beyond 30 samples at the three corners; any
layout (the bias stays a schematic).
