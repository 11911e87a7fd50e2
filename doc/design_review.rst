Second review of the plan
=========================

Cases from a second review of the UNABAND plan, raised by reading the plan and the
specification. Each case below held for the plan; with each, the shortest run that shows it,
what was done, and where the project keeps it. Figures are from ``signoff run
signoff/unaband.toml`` of 2026-12-24 (schematic netlists) unless a case names another run.

Case 1: the loop mirrors set f0 and Q
-------------------------------------

The plan held that mirrors a and b carry no matching burden. They do: conveyors 1 and 2 share
IN, so Id1 = Is1 + Is2 - Id2, and the DC loop sets Id2 = I3/(a b c'). An error in a b c' moves
Id1 by the same amount the other way, and f0 and Q follow sqrt(Id1). With small mirrors the
worst sample starves conveyor 1.

Shown by: the ``ac`` bench with 30 mismatch samples at ss_cold. A first core with 6-10 um2 loop
mirrors and a loss follower (a conductance at IN whose current follows Id2, which raised the
leverage to 1.42) gave Q down to 1.66; a scratch operating-point bench put sigma(Id2) at 7.6 %
and sigma(Id1) at 14 %. A cascode that starved mirror b switched conveyor 1 off outright.

Done: the loop mirrors got matching area (a: 25 um2 pfets, b: 2/8 um nfets in moderate
inversion, c': 31 and 39 um2 pfets; about 4 % sigma for a b c' at -40 C by the plan's
mismatch figures), and the lag that this area adds is cancelled by a zero that tracks I0 (one
of C1's two units on a pfet diode fed 0.7 I0), not by a conductance at IN. Result: Q 2.17-2.59
over 100 samples at ss_cold (row ``q_cold_100``), 2.18-2.83 over 30 at each corner (row
``q``); f0 at TUNE=3 with 30 samples 174-195 kHz at ss_cold, 231-252 kHz at tt, 303-326 kHz at
ff_hot (row ``f0_tune3_mismatch``). Both project rows stay in the configuration.

Case 2: the fixture leaves out the transducer
---------------------------------------------

The plan's fixture puts 100 MOhm and 2 pF on IN and assumes an isolating front end that neither
the specification's four blocks nor the plan's cells contain. With a piezo's C0 = 1 nF straight
on IN the tank detunes: f0 at TUNE=3 falls from 243 to 55.6 kHz at tt, Q rises to 7.1-8.0 and
H0 falls to 0.33-0.37 (project row ``f0_tune3_transducer``, the fixture's ``c0`` set to 1 nF).

Not done: a current buffer that absorbs 1 nF needs an input impedance well under the 400 Ohm of
1 nF at 400 kHz; a common-gate input at a few uA (10-30 kOhm) would need a boosting loop gain of
several hundred at 400 kHz, which the 25 uA budget does not carry beside the filter, and it
would be a fifth block that the specification does not list.
The row stays in the configuration, failing, on the pending list, for the specification's
owner to decide what the transducer equivalent circuit is and where its front end lives.
