Design review
=============

This is the project's review table. It lists every finding of the reviews of the UNABAND plan:
DR-1 to DR-5 from the first review, the two cases of the second review, DR-6 to DR-11 from the
review of the plan's version 3, DR-12 to DR-15 from the review of its version 4 (the macro
and the noise), and DR-16 to DR-20 from the review of its version 5 (the fourth-order version and
the balanced core). Each row gives the failing case, its severity, the fix (or why
there is none) and the test or run that covers it, with the figures that the run gave.

Severity is *high* when a binding row of the specification fails without the fix, *medium* when a
project row or the margin of a binding row is at stake, and *low* otherwise.

Runs
----

Every run named here is at commit 88319b2 (2026-12-25) unless a row names another commit.
Unless a row names another run, a figure of the second-order filter comes from ``signoff run
signoff/unaband.toml`` (run S), with every leaf (core, input stage, bias) drawn and extracted,
at the corners tt, ss_cold and ff_hot; its table is ``build/signoff/unaband/spec/table.md``. ``make signoff`` ran it after the leaves' and the
macros' own configurations (run L: ``signoff/core.toml``, ``signoff/input.toml``,
``signoff/bias.toml``, ``signoff/macro.toml``), each SIGNOFF PASS. The fourth-order filter's
figures come from ``signoff run signoff/unaband4.toml`` (run S4, every leaf drawn and extracted,
the link included), which ends SIGNOFF OPEN with its missed rows on the pending list, and from
the link's and the fourth-order macro's own configurations (run L4: ``signoff/link.toml`` and
``signoff/macro4.toml``, each SIGNOFF PASS). Block-bench figures come from ``signoff sim
signoff/unaband.toml tb_cccii tb_buffer --corner tt,ss_cold,ff_hot`` (run B, schematic blocks,
no mismatch), the noise table from ``signoff sim signoff/unaband.toml noise --at c0=2p,47p,1n
--at tune=3`` (run N, every leaf extracted), and the noise split from ``make noise-split``
(schematics).

Table
-----

.. list-table::
   :header-rows: 1
   :widths: 8 26 8 30 28

   * - Case
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by, with its result
   * - DR-1
     - THD at TUNE=0, 20 nA-peak at f0: the first cut gave 5.09 % at ss_cold, 3.63 % at tt and
       2.72 % at ff_hot against 2 %, almost all HD2, as the exp-law estimate said (5.3, 3.7 and
       2.8 %).
     - high
     - Attempt 1 of the THD path. The input stage feeds the core a third of the input current
       (r = 0.328 at tt), and the output gain 1/r is taken outside the inductor loop. HD2 falls
       by r. The pseudo-differential core was not needed.
     - Row ``thd`` (``thd`` bench, every corner): 1.33 % tt, 1.86 % ss_cold, 0.99 % ff_hot, met.
       The measurement refuses a run whose HD2 does not halve at half amplitude.
   * - DR-2
     - Excess phase of the loop nodes D2, E2 and ZIN makes the inductor lag and raises Q and H0
       by 1/(1 - Q phi_e).
     - high
     - A lead zero that tracks I0. One of C1's two units sits on a pfet diode fed 0.75 I0, so
       the lead and the lag both scale as 1/I0 against f0.
     - ``tb_cccii`` (run B): the lags of D and E at each code's f0 are 1.5 to 2.3 and 1.5 to
       2.9 degrees. ``tb_buffer`` (run B): the lag of the current into NC is 2.9 to 4.2 degrees.
       Rows ``q`` and ``h0`` (8 codes, 30 samples, 3 corners): Q 2.21 to 2.92, H0 0.436 to
       0.565, met.
   * - DR-3
     - H0 under mismatch: the NC sink, the X sinks and c/c' set H0 = (c/c') I3/(Is1 + Is2), and
       the plan had understated their spread.
     - high
     - Every sink of the core (the X sinks, the NC sink, the lead zero's feed and the cascode
       bias) is a count of one 2/16 um unit and copies one diode on IB1. The layout draws the
       units as one common-centroid group of three rows of seven (the NC sink's 5 and the lead
       zero's 3 about the centre, a dummy at the centre and at each row's ends), c with c' and
       the loop mirrors a and b as interdigitated groups, and the schematics carry the finger
       split that the layout draws. With the bias and the input stage drawn, H0 came within
       0.4 % of its upper limit; the output gain's 0.93:1 mirror re-centred it (design failure
       notes, "H0 came within 0.4 % of its upper limit").
     - Row ``h0``, 30 samples at each corner: 0.436 to 0.565 against 0.4 to 0.6, met (run S;
       0.469 to 0.598 before the re-centring, ``signoff run signoff/unaband.toml`` at commit
       7799332).
   * - DR-4
     - The follower's gate-to-source gain beta is about 0.82, not 1, so L = RX1 RX2 C1/beta and a
       model without beta misses f0 by about 9 %.
     - medium
     - c' = 1.31 (about 1/beta with the sinks' Early offset) and I3 = 1.25 I0 restore L. The
       model of the next issue carries beta.
     - ``tb_cccii`` (run B): beta 0.822 at tt, 0.811 to 0.813 at ss_cold, 0.828 to 0.829 at
       ff_hot. ``tb_buffer`` (run B): c' 1.275 to 1.284. The model carries beta: row
       ``model_f0``, 1.38 / 1.67 / 1.41 %, met.
   * - DR-5
     - A bench could pass a broken circuit: one dead code among eight, a start-up device that
       never releases, THD from numerical noise.
     - high
     - Any refusal makes the measurement exit non-zero and print nothing. All 8 codes must be
       measured in order. A current that ends outside 0.5 to 2 times its nominal reads 100. THD
       runs at reltol 1e-5 over whole periods, with a half-amplitude run whose HD2 must halve.
     - ``tests/test_measure.py``, 303 tests, all passing. The start-up measurement now judges
       each watched current against its own nominal (IB1, IBF, IBS, the copy and Id1).
   * - Second review, case 1
     - The loop mirrors a, b and c' set Id2 = I3/(a b c'), so their mismatch moves Id1 = Is1 +
       Is2 - Id2 and with it f0 and Q; small mirrors starved conveyor 1.
     - high
     - The loop mirrors got matching area, and their lag is cancelled by the lead zero rather
       than by a conductance at IN.
     - Row ``f0_tune3_mismatch`` (30 samples, 3 corners): 174.7 to 338.0 kHz. Row
       ``q_cold_100`` (100 samples, ss_cold): Q 2.10 to 2.68. Both met.
   * - Second review, case 2
     - The fixture left out the transducer: with a piezo's 1 nF straight on IN, f0 at TUNE=3 fell
       to 55.6 kHz.
     - high
     - The specification's owner set the transducer (the specification, section on the
       transducer): C0 = 47 pF nominal with 100 MOhm at PIN, 1 nF as robustness rows. UNABAND has
       an isolating input stage as a fifth block, and every bench drives PIN through the
       transducer.
     - Row ``f0_tune3_transducer`` (C0 = 1 nF, tt): 238.7 kHz, met. Every system bench includes
       the fixture with C0 = {c0}.
   * - DR-6
     - The output gain 1/r drawn from ZIN would add 0.03 to 0.05 rad of loop lag, moving Q and H0
       by 7 to 15 %.
     - high
     - The gain is taken outside the loop: the c branch drives an nfet diode, and mirrors of
       0.93 and 3 bring the output back to H0 = 1/2. ZIN's load is the first cut's.
     - Rows ``q`` and ``h0`` as under DR-2. ``tb_buffer`` (run B): the output gain is 2.83 to
       2.95 and lags 10 to 15 degrees at f0, outside the loop. The lag of the current into NC is
       2.9 to 4.2 degrees, as with the first cut's buffer.
   * - DR-7
     - A cancelled standing current from the input stage leaves a DC error of several percent of
       I0 at IN, which moves H0 and can switch conveyor 1 off.
     - high
     - The stage is biased in proportion to I0, and its copy (a third of its output diode, on
       the output branch, 8/16 um units) is half of conveyor 2's X sink. No current is cancelled.
     - Row ``input_copy`` (``tb_input`` on the extracted stage and bias, 30 samples, 3
       corners): the copy is 0.468 to 0.521 of I0, design 0.5, met. The copy is drawn 4 %
       wider than the diode's unit to centre its DC (design failure notes, "The copy's DC
       missed its row once the bench ran on the bias"). Rows ``h0``, ``q``, ``f0_tune3_mismatch`` and ``q_cold_100`` as above.
   * - DR-8
     - Charging C0 at power-up (0.4 nC at 1 nF) keeps the filter off its operating point past
       110 us, and a bench that watches only the bias passes.
     - high
     - A precharge kicker sources tens of microamperes into the common gate's drain while the
       fold carries nothing, and the stage's own loop lands PIN. A second kicker in the bias
       starts the TUNE mirror node from below.
     - Rows ``startup`` (47 pF), ``startup_1n`` and ``startup_2n``, every corner: worst 0.065 %,
       0.16 % and 0.64 % at 110 us, met. The bench watches IB1, IBF, IBS, the copy and Id1.
   * - DR-9
     - The stage's resonance with C0 lifts H0 at the top codes.
     - medium
     - The stage's bias follows I0, so its resonance stays at the same multiple of f0 at every
       code. The booster's output conductance damps it. No phase goal is set, since f0, Q and H0
       are read from the magnitude.
     - Row ``input_flat`` (C0 = 47 pF, every code, over each run's own f0): the transfer stays
       within 1.8 to 4.38 % of its value at f0 over f0/2 to 2 f0, met. Row ``input_step``:
       overshoot 9.8 % at most with 47 pF and 1 nF, met (the stage re-centred under DR-13).
   * - DR-10
     - Scaling I0 and C alone meets THD only at 28 to 35 uA.
     - low
     - No fix needed: the path was dropped before any circuit, and attempt 1 met THD.
     - Row ``idd`` (TUNE=7, 1.8 V, 27 C): 19.7 uA tt, 17.5 uA ss_cold, 22.9 uA ff_hot, met.
   * - DR-11
     - A 1 nF transducer turns the stage's voltage noise into tens of nA, more than the test
       signal.
     - medium
     - The nominal transducer is micromachined (47 pF); a bulk piezo's 1 nF is a robustness
       case whose noise is recorded, not promised.
     - Run N, output noise over f0/2 to 2 f0 at TUNE=3 (table below). The stretch row ``noise``
       misses (3.20 to 6.52 nA against 2 nA) and stays on the pending list. At 1 nF the noise
       is now 5.7 to 10.7 nA, after the input stage of DR-14.
   * - DR-12
     - The bias's circuit faults, made in the schematic alone, can't be caught once the bias is
       drawn: the extraction no longer matches the schematic, or simulates unchanged.
     - high
     - Each circuit fault of a drawn block is one slip made in the schematic and the layout script
       alike, with ``build = "make layout"``; the bias's arrays are drawn from the schematic's
       unit counts. The bias's kicker fault and its TUNE2 fault were remade so.
     - Run S's fault table, every leaf drawn: ``bias_kicker_gate_on_vc`` caught by ``startup``
       (100 %), ``bias_tune2_nine_units`` caught by ``model_f0`` (19.0 to 19.5 %),
       ``tune_bit_order`` caught by ``logic_bench`` (7 failed checks). Run L: the kicker fault
       caught by ``bias_startup`` (100 %), the input stage's layout fault
       ``input_copy_drain_on_nd`` and the core's ``c2_unit_without_via3`` caught by LVS. Five
       faults, all caught.
   * - DR-13
     - The drawn input stage's node B (the booster's drain, the common gate's gate) sets its
       resonance with C0, and its wiring can push ``input_flat`` over its limit.
     - medium
     - B's capacitance budgeted from the extraction: 19.5 fF on the schematic against 42.7 fF
       extracted (a scratch AC run at tt, TUNE=3's currents), so the schematic runs carry an
       ideal 20 fF on B for the wiring. The stage re-centred on it: the booster at L = 0.3 um for
       damping, the output diode at 8/16 um units, the load XPB made of 16 of XPD's units
       (matched area). Design failure notes, "B's wiring doubled its capacitance".
     - ``signoff/input.toml`` (run L), the stage extracted, 30 samples at every corner:
       ``input_flat`` 4.46 % at worst (ff_hot, sample 20) against 5 %, ``input_step`` 11.0 %
       against 20 %, met. Run S on every leaf extracted: 4.38 % and 9.8 %.
   * - DR-14
     - Part of the output noise, the input stage's voltage noise across C0, doesn't scale with r
       and was 2.18 / 1.40 / 3.25 nA at 47 pF.
     - medium
     - The booster on 2 I0 (16 of XPD's units) with its load's gate behind a low-pass, within
       the supply headroom (idd at ff_hot 22.9 uA against 25). Each attempt is in the design
       failure notes with its figure.
     - Run N: sqrt(N(47 pF)² − N(2 pF)²) = 0.66 / 0.43 / 1.03 nA. The noise split (make
       noise-split) puts the input stage sixth of seven groups. ``input_step``,
       ``input_flat``, ``input_copy`` and the start-up rows held, as above.
   * - DR-15
     - The noise–THD argument used anchors from another netlist.
     - low
     - Redone from one commit (88319b2) in the project's noise notes: N(2 pF)·THD is 6.16 /
       5.92 / 6.37 nA·%, and even with each corner's own THD margin and supply margin spent on
       r and I0 the noise stays at 2.8 / 2.5 / 3.2 nA. The conclusion stands at every corner:
       the single-ended core can't reach the stretch row; a balanced core is the next step.
     - Run S (``thd``, ``idd``), run N and the noise split, all at commit 88319b2. The stretch
       row stays on the pending list with 6.52 nA.
   * - DR-16
     - The balanced core's two signal paths can't have equal mirror nodes, so the halves' HD2
       phases differ and THD is about 1.9 to 2.7 % at ss_cold.
     - high
     - Not built. The balanced core waits for a block bench of two halves with a shared
       floating C2 that measures the residual HD2 with 30 samples at ss_cold (the plan's
       section on the balanced core). The single-ended core is the one signed off.
     - Nothing runs yet. The pending list holds it under ``balanced-core``.
   * - DR-17
     - A half detuned by its f0 spread puts its HD2 at a phase of about 4Q times the offset, so
       about one sample in six would miss 2 %.
     - medium
     - Not built, for the reason of DR-16. The shared floating C2 is the fix to be measured on
       the same two-half bench.
     - Nothing runs yet (``balanced-core`` on the pending list).
   * - DR-18
     - Cutting the fold to each half's X sink starves the input stage: ``input_flat`` would rise
       to about 17 %.
     - medium
     - Not built, for the reason of DR-16. The input stage keeps its fold of 1.5 I0.
     - Nothing runs yet (``balanced-core`` on the pending list). ``input_flat`` as built: DR-13.
   * - DR-19
     - Core 1's OUT sources its standing current, about 2.8 times its bias, where core 2's IN
       needs a sink of half its X sink.
     - medium
     - The link cell. A slow sink takes 34 of every 37 parts of OUT1's current below about
       fc/10, a diode of 3 units keeps the rest, and a copy of 4 units sinks 0.4 I0 from IN2, a
       count of OUT1's own current. A cascode with its gate at VMID holds the diode's drain at
       IN2's level, so the copy's VDS is the diode's. The signal gain is 1.18 against 4/3
       counted (design failure notes, "The link's slow gate took the signal from IN's level").
       The sections' order was swapped against the plan: section 1 is the high one (IBA of 13
       tenths of I0) and section 2 the low one (IBB of 8 tenths), because the plan's order gave
       THD 2.90 % at ss_cold. Section 2's modulation is then above section 1's, so the rule that
       it stays at or below was given up for THD.
     - Run L4: ``link_copy`` 0.478 to 0.514 of section 2's X sink against 0.45 to 0.55 (30
       samples, every corner, worst ss_cold). Run S4: ``thd4`` 1.32 / 1.91 / 0.96 %,
       ``startup4`` 0.36 / 0.63 / 0.05 %, ``fc_tune3`` 174.9 to 322.4 kHz, met.
   * - DR-20
     - The sections' f0 ratio spreads more than the plan counted: its sigma is 3.6 % at tt and
       4.6 to 4.9 % at ss_cold on the schematics, against 2.5 %. The rows' window holds the
       worst of 30 samples only below about 2.9 %.
     - medium
     - None within these blocks. The two cores are drawn mirrored with their reference units
       facing, and the link's copy is a count. Three attempts (the plan's order, the order
       swapped, an inverting link) are in the design failure notes, "The stagger's spread with
       mismatch is wider than its rows". A core with about half of today's f0 spread, or a trim
       of the stagger, would be needed.
     - Run S4, 30 samples: ``bandwidth`` 0.395 to 0.657 (98 of 720 outside 0.47 to 0.66),
       ``gain_fc`` 0.319 to 0.611 (17 of 720 below 0.35), ``attenuation`` 14.36 to 19.25 dB (5
       of 90 below 15 dB), all three missed and on the pending list. Without mismatch
       ``bandwidth_nominal`` is 0.545 to 0.556, met at every code and corner.

Output noise against the transducer's C0
----------------------------------------

Run N, nA rms over f0/2 to 2 f0 at TUNE=3, every leaf extracted.

.. list-table::
   :header-rows: 1

   * - C0
     - tt
     - ss_cold
     - ff_hot
   * - 2 pF
     - 4.63
     - 3.17
     - 6.44
   * - 47 pF
     - 4.68
     - 3.20
     - 6.52
   * - 1 nF
     - 8.11
     - 5.74
     - 10.72

The crossings of the corners that the ranges allow are in the project's corner crossings notes.

What the reviews did not foresee
--------------------------------

- In this kit's nfet_01v8 the follower's source transconductance is 0.81 Id/VT, and the beta
  multiplier carries the same factor (n_s/n_b = 1.27). f0 still follows R and C, but the
  capacitor unit is 1.09 pF and R is 265 kOhm.
- The kit's models are binned by width. A sink of 4 um beside a unit of 8 um gave 0.45 of the
  unit's current, not 0.5, and a 1 um pull-up 0.42 of a 10 um reference, not 0.1. Ratioed devices
  are now whole units of one width, and the layout draws fingers at the schematic's width.
- The output gain's mirrors first sat at 800 um² on sub-microampere currents and lagged 30 to 46
  degrees at f0, with their -3 dB point at 2 to 2.6 f0. Smaller mirrors (20/2 um pfets, 4/8 um
  nfets) moved it well above the band at the cost of some H0 spread.
