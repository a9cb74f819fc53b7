Balancing, comparator and calibration bench cost
================================================

Bench ``balance`` runs the front end, both balancing filters and powcmp behind the 16 dB channel,
one deck at the lowest and one at the highest boost, each an 8 ns auto-zero and one 15.875 ns
window. Bench ``powcmp`` drives the comparator alone through the filters' output impedances, with
75 ns periods (the stretched 9.6 ns auto-zero, a 63.5 ns window and the gap), in three code decks,
three mismatch decks and sixty small latch decks. Benches ``rcal`` and ``taucal`` run the logic's
search on seeded copies of their blocks, one ngspice run per trial, and the block figures of
benches ``model`` and ``lane`` read powcmp's code-68 deck, the nominal comparator offsets and
taucal's sixteen replica decks. Nearly all of their CPU goes into ngspice.

Where the time went
-------------------

We counted the time points of the decks of the baseline CI run of 374668c.

.. list-table::
   :header-rows: 1

   * - deck
     - time points
     - at the step limit
     - below 2 ps
   * - balance_boost0, tt (10 ps limit)
     - 4429
     - 1750
     - 1222
   * - code68, tt (100 ps limit)
     - 5193
     - 3690
     - 1276
   * - code34, tt
     - 2094
     - 1483
     - 519
   * - calcmp_offset_s1, rcal, tt (20 ps limit)
     - 2242
     - 2073
     - 39

In the balance decks the transmitter's PWL V sources set two breakpoints at every bit transition,
about 420 in a deck, and ngspice cuts the step to a tenth after each. With the same waveform from
B sources, the tt deck at the lowest boost took 2805 time points instead of 4429. In the powcmp
decks the step limit sets most points, and the rest come from the 4 ps decision train at each fall
of strobe. The calcmp decks sit at their 20 ps limit almost everywhere. Their operating point is
expensive for its size, because every calibration deck falls back to gmin stepping. In taucal's
replica deck at code 12 (tt, ``.options acct``) the operating point took 612 of 903 Newton
iterations, and in an rcal trial at tt that fell back after a partial ``.nodeset``, 617 of 1324.

Changes
-------

- The balance transmitter is a pair of B sources with the same waveform (``pwl(time, ...)``),
  which set no breakpoints, and the step limit is 8 ps instead of 10 ps. The deck ends 0.1 ns
  after the window's period instead of 1 ns, since the last read of up is at its end.
- Each trial of the taucal search starts its operating point from the same copy's trial before
  (``.nodeset`` on the nodes inside the instances, from the initial solution in that deck's log),
  and each replica deck from the code before. By hand, the replica deck at code 12 started from
  code 11 took 5 iterations for its operating point instead of 612, and 0.19 instead of 0.40 CPU s, with the same time
  constant and margin within 1 nV. The first deck of each copy and the offset decks are unchanged.

The comparator's protocol (the 8 ns auto-zero, the window and strobe, the decision train and the
read delay) is the same in every deck.

Figures before and after
------------------------

Bench ``balance`` before is the baseline CI run of 374668c, after is
``signoff sim signoff/lepsa.toml balance --corner CORNER`` of commit 63c7264, one run per corner.
Both votes are the same at every corner (lowest 1, highest 0).

.. list-table::
   :header-rows: 1

   * - figure
     - tt, before
     - tt, after
     - slow, before
     - slow, after
     - fast, before
     - fast, after
   * - latch_lowest_mv
     - 244.752
     - 244.713
     - 22.5994
     - 22.6198
     - 460.044
     - 460.069
   * - latch_highest_mv
     - -311.182
     - -310.33
     - -54.8076
     - -54.644
     - -402.892
     - -401.241
   * - p2_over_p1_lowest
     - 2.3019
     - 2.30267
     - 2.8128
     - 2.8088
     - 1.83053
     - 1.82982
   * - p2_over_p1_highest
     - 13.4036
     - 13.3158
     - 14.925
     - 14.824
     - 9.62056
     - 9.57106
   * - lpf1_rms_lowest_mv
     - 30.3718
     - 30.3598
     - 23.3767
     - 23.3918
     - 36.0905
     - 36.0927
   * - lpf1_rms_highest_mv
     - 31.2413
     - 31.3784
     - 24.2663
     - 24.3743
     - 36.8968
     - 37.0333
   * - xp_swing_lowest_mv
     - 238.699
     - 238.82
     - 219.016
     - 219.162
     - 237.426
     - 237.472
   * - xp_swing_highest_mv
     - 753.995
     - 756.793
     - 726.203
     - 731.101
     - 736.081
     - 733.441
   * - xp_cm_mv
     - 451.452
     - 451.441
     - 427.602
     - 427.603
     - 471.676
     - 471.679

The largest difference is 0.68 %, P2/P1 and the xp swing at the highest boost at slow. The
window, ratio code and vote count are unchanged.

Bench ``taucal`` of commit b99190a was run side by side with that of 374668c
(``signoff sim signoff/lepsa.toml taucal --corner CORNER``). The block figures were read by a
small script that calls ``rcal_figures`` and ``taucal_figures`` of each commit, side by side, on
the cells and corner headers of the baseline's bench ``model``.

.. list-table::
   :header-rows: 1

   * - run
     - tt
     - slow
     - fast
   * - bench ``taucal``, every printed figure
     - same
     - same
     - same
   * - block figures, largest difference of the 16 replica time constants (ps)
     - 1.4e-6
     - 1.5e-6
     - 1.6e-6
   * - block figures, largest difference of the 16 replica margins (mV)
     - 2.0e-6
     - 2.0e-6
     - 1.1e-5
   * - block figures, term and replica resistances, rcal margins, both offsets
     - same
     - same
     - same

Step limit at the highest boost
-------------------------------

With B sources and the old 10 ps limit, the highest boost's figures moved by up to 2 % at tt. We
ran the tt deck at the highest boost by hand at several limits against a 2 ps run of each kind of
source:

.. list-table::
   :header-rows: 1

   * - deck
     - time points
     - latch (mV)
     - P2/P1
     - lpf1 rms (mV)
     - xp swing (mV)
   * - V sources, 10 ps (before)
     - 4426
     - -311.18
     - 13.404
     - 31.24
     - 754.0
   * - B sources, 10 ps
     - 2806
     - -313.07
     - 13.675
     - 30.74
     - 748.9
   * - B sources, 8 ps (after)
     - 3360
     - -310.33
     - 13.316
     - 31.38
     - 756.8
   * - B sources, 6 ps
     - 4390
     - -307.27
     - 12.917
     - 32.12
     - 771.6
   * - B sources, 2 ps
     - 12698
     - -303.14
     - 12.465
     - 33.02
     - 778.4
   * - V sources, 2 ps
     - 14292
     - -303.14
     - 12.464
     - 33.02
     - 778.4

At 2 ps both kinds of source agree within 0.01 %, so the B sources give the same waveform. The
fine steps after the old breakpoints had been holding the CTLE's edges at the highest boost, and
without them a 10 ps limit moved every figure away from the 2 ps run. At 8 ps every figure lies
between the old one and the 2 ps run. The bench's highest-boost figures still differ from the
2 ps run by up to 7 % (P2/P1), as they did before. A 6 ps limit costs as many time points as the
old deck and halves that difference. The votes do not depend on it.

Tried and not kept
------------------

- A decision train spaced 8 ps on the flip and mismatch decks of bench ``powcmp``. It stopped
  ngspice in mismatch seed 1 at tt (see "Comparator flip decks: ngspice stops with a coarser
  decision train").
- A 150 ps step limit on the flip and mismatch decks of bench ``powcmp`` (the latch decks kept
  100 ps). Side by side with 374668c it took 77.9, 80.0 and 66.3 CPU s at tt, slow and fast
  against 100.1, 96.6 and 85.7, but every flip moved down by 0.03 to 0.09 % of ratio, and
  ``ratio_error_whole_pct`` from 3.251, 3.780 and 3.100 % to 3.216, 3.709 and 3.075 %. By hand
  on the code-34 deck at tt, the flip moved by 0.02 % of ratio from a 50 ps to the 100 ps limit
  and by 0.06 % to 150 ps, so the longer limit moves the gated figure away from the finer runs.
- A 30, 40, 50 or 100 ps limit on the calcmp offset decks, whose figures are decisions only.
  taucal's seed-1 offset deck at fast stopped with "timestep too small" 0.22 to 0.30 ns after the
  first strobe rose at 30, 50 and 100 ps and ran through at 40 ps (see "Calibration comparator:
  a longer step limit stops ngspice at the decision").
- The same ``.nodeset`` on rcal's trials. rcal inverts its code bits inside the block, and those
  nodes flip between trials, so at tt 16 of the 21 trials with a nodeset still fell back to gmin
  stepping, and the bench took 40.1 CPU s against 41.3 side by side.
- A 15 or 20 ps limit on the balance decks with B sources. The truncation error set the step
  there, and the decks took 2624 and 2610 time points against 2805.

Cost before and after
---------------------

Each pair was run at the same time on this machine on 21 December between 14:00 and 14:42 UTC,
while other runs kept it loaded, under ``/usr/bin/time`` (user plus system CPU of the whole
tree). The balance decks were run by hand with ``ngspice -b``, the old deck from the baseline
run and the new one from the bench run above. A bench is two such decks run at once. For the
block figures the CPU is that of their ngspice runs.

.. list-table::
   :header-rows: 1

   * - run
     - corner
     - before (CPU s)
     - after (CPU s)
     - change
   * - balance_boost15 deck
     - tt
     - 78.3
     - 54.7
     - -30 %
   * - balance_boost15 deck
     - slow
     - 94.4
     - 70.5
     - -25 %
   * - balance_boost15 deck
     - fast
     - 83.1
     - 65.6
     - -21 %
   * - bench ``taucal``
     - tt
     - 46.0
     - 39.3
     - -15 %
   * - bench ``taucal``
     - slow
     - 42.2
     - 40.9
     - -3 %
   * - bench ``taucal``
     - fast
     - 47.5
     - 41.1
     - -13 %
   * - ``rcal_figures`` and ``taucal_figures``
     - tt
     - 17.6
     - 11.1
     - -37 %
   * - ``rcal_figures`` and ``taucal_figures``
     - slow
     - 16.2
     - 11.3
     - -30 %
   * - ``rcal_figures`` and ``taucal_figures``
     - fast
     - 16.1
     - 10.7
     - -34 %

Benches ``powcmp`` and ``rcal`` are unchanged. Against the baseline CI run's accounting (about
400 CPU s for bench ``balance``, 260 for ``powcmp``, 180 for powcmp's deck in the block figures,
120 and 135 for ``rcal`` and ``taucal``, and about 30 a reading for the calibration block figures
over 9 readings), these changes take roughly 100 CPU s off bench ``balance``, 15 off ``taucal``
and 50 off the block figures of a CI run, about 12 % of the cost of these benches. The rest of their cost is the powcmp decks, whose step limit
cannot move without moving the flips, and the calcmp offset decks, whose limit cannot move
without stopping the solver.
