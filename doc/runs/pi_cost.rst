Interpolator bench cost
=======================

Three benches drive the interpolators on a bench clock. Bench ``pi`` runs the I interpolator alone
through every code (a nominal deck and mismatch seeds 1 and 2). The phase table, read by benches
``lane`` and ``model``, runs the I interpolator alone through codes 0 to 16 (``phase_table_pi``)
and the whole clock path (both interpolators, clkbuf, the slicers and the deserialisers' clock
ports) through the even codes 0 to 16 (``phase_table``). Bench ``pi_steps`` runs the whole clock
path across I codes 16 and 48. In the CI run of 374668c the phase table cost 118 to 147 CPU-s a
reading and was read 9 times, bench ``pi`` cost 141 to 173 CPU-s a corner and ``pi_steps`` 265 at
slow and 302 at fast.

Time points
-----------

Between clock edges the step limit sets the step, and near them the sources do. The four pulse clocks
put eight breakpoints into each period, and ngspice cuts the step to a tenth after each one, so
the phase-table deck took 2878 time points for 4.17 ns against a 2 ps limit and the nominal deck
4262 for 9.4 ns against 5 ps. The clocks are now B sources with the same trapezoid, built as in the
lane bench, and the select wires that change are B sources with ``pwl(time, ...)``. Neither sets
breakpoints.

A B source's ``pwl()`` goes on past its last point along its last segment, so each select wire
ends on a flat segment one period after the last window. A wire that never changes is a plain
DC source.

Without breakpoints the points no longer crowd around the clock edges, and a straight line
between two points 5 ps apart placed an output crossing up to 0.21 ps off (a 1 ps deck thinned to
every fifth point). ``rising_crossings`` now places each crossing on the cubic through the two
points around it and one more on either side, which brings the thinned deck to 0.07 ps. On a
linear edge it gives the same crossing as before.

Phase table
-----------

Now that vbn is held at the bias's operating point, ck0 needs neither three periods a code nor a
1 ns power-up. In the phase-table decks of the CI run of 374668c, the first ck0 edge after each code
change lay within 0.05 ps of the third at slow and fast and within 0.09 ps at tt, where the three
edges wander by that much without a trend. From the fourth edge on (0.4 ns) ck0 moved by less
than 0.005 ps a period at every corner. The deck therefore powers up for five periods and reads
each even code on the one edge that follows its change by three quarters of a period. The
extrapolation over three edges is gone. An edge read from the code before would put code 16 two
code steps off code 0 plus a quarter, which fails the unfolding.

Each reading was run side by side with the one of 374668c through ``pi.phase_table`` with the
header and cells of the CI run's bench ``model``, by a script that runs both versions of the bench
module. The old version gave the CI run's table to the last digit. CPU is user plus system of the
whole run (``/usr/bin/time``), the bias's operating point included.

.. list-table::
   :header-rows: 1

   * - corner
     - CPU 374668c (s)
     - CPU now (s)
     - time points, path and alone
     - largest difference (ps)
   * - tt
     - 143.1
     - 49.1
     - 2878 and 1217 to 914 and 559
     - 0.098 (code 0)
   * - slow
     - 134.2
     - 42.1
     - 2878 and 1217 to 914 and 559
     - 0.074 (code 2)
   * - fast
     - 130.7
     - 47.3
     - 2878 and 1217 to 914 and 559
     - 0.146 (code 9)

The rms difference over the 64 entries is 0.045, 0.033 and 0.064 ps at tt, slow and fast. Codes 16
to 63 are codes 0 to 15 turned by whole quarter periods, so codes 0 to 15 hold every figure:

.. list-table:: Phase of ck0 (ps)
   :header-rows: 1

   * - code
     - tt before
     - tt now
     - slow before
     - slow now
     - fast before
     - fast now
   * - 0
     - 67.450
     - 67.548
     - 89.289
     - 89.343
     - 53.121
     - 53.117
   * - 1
     - 69.117
     - 69.143
     - 91.221
     - 91.214
     - 54.405
     - 54.434
   * - 2
     - 71.018
     - 70.952
     - 93.369
     - 93.296
     - 55.860
     - 55.955
   * - 3
     - 73.134
     - 73.118
     - 95.554
     - 95.521
     - 57.953
     - 57.972
   * - 4
     - 75.675
     - 75.708
     - 98.068
     - 98.063
     - 60.493
     - 60.416
   * - 5
     - 78.251
     - 78.276
     - 100.434
     - 100.462
     - 63.156
     - 63.108
   * - 6
     - 81.170
     - 81.180
     - 103.021
     - 102.969
     - 66.553
     - 66.521
   * - 7
     - 83.752
     - 83.815
     - 105.380
     - 105.388
     - 69.540
     - 69.489
   * - 8
     - 86.099
     - 86.116
     - 107.598
     - 107.597
     - 72.084
     - 72.016
   * - 9
     - 88.224
     - 88.258
     - 109.717
     - 109.724
     - 74.422
     - 74.277
   * - 10
     - 90.099
     - 90.123
     - 111.664
     - 111.659
     - 76.230
     - 76.201
   * - 11
     - 91.831
     - 91.861
     - 113.469
     - 113.454
     - 77.980
     - 77.972
   * - 12
     - 93.379
     - 93.441
     - 115.166
     - 115.134
     - 79.518
     - 79.484
   * - 13
     - 94.861
     - 94.914
     - 116.679
     - 116.654
     - 80.858
     - 80.896
   * - 14
     - 96.240
     - 96.277
     - 118.108
     - 118.089
     - 82.038
     - 82.152
   * - 15
     - 97.522
     - 97.538
     - 119.376
     - 119.331
     - 83.240
     - 83.280

The largest difference, at code 9 at fast, comes from the interpolator deck alone (5 ps limit),
and the old deck was no closer to the truth. Against the same deck run at fast with a 1 ps limit,
the interpolator's moves from code 0 of the old deck were up to 0.155 ps off with the straight-line
crossings (0.05 ps with the cubic), and those of the new deck are up to 0.114 ps off. A 3 ps and a
4 ps limit gave 0.081 and 0.18 ps for 924 and 696 points, so the error is the grid's and not a
trend, and the 5 ps limit was kept.

Bench pi
--------

``signoff sim signoff/lepsa.toml pi --corner tt`` was run on this branch beside the same command
on 374668c. Slow and fast were not run.

.. list-table::
   :header-rows: 1

   * - figure
     - 374668c
     - now
   * - step_max_ps
     - 3.0842
     - 3.1245
   * - step_min_ps
     - 1.1551
     - 1.1429
   * - reversals
     - 0
     - 0
   * - swing_mv
     - 212.94
     - 213.26
   * - power_mw
     - 1.484
     - 1.4833
   * - settle_ps
     - 0.067087
     - 0.071394
   * - seeds
     - 2
     - 2
   * - nominal step (ps)
     - 1.221 to 3.084
     - 1.207 to 3.125
   * - seed 1 step (ps)
     - 1.194 to 3.069
     - 1.183 to 3.071
   * - seed 2 step (ps)
     - 1.155 to 3.049
     - 1.143 to 3.065
   * - time points, nominal and each seed
     - 4262 and 4022
     - 1903 and 1778
   * - CPU (s)
     - 127.6
     - 73.0

The largest difference is 0.041 ps in step_max_ps, inside the grid error of the interpolator deck
above, and 0.32 mV in swing_mv.

Bench pi_steps
--------------

The old deck let the bias power up from zero for 1.5 ns. It had not settled by then: at slow the
first counted edges still moved by 3.18 and 1.93 ps before the first code step and crept by 0.64,
0.37 and 0.24 ps after it, so ``edge_step_max_ps`` at slow (3.185) was the bias's power-up and not
a code step. vbn must stay free here, since the steps are there to show its dip. So the bias now
starts at its operating point, with ``.ic`` on vbn and on every node of the bias taken from an operating point of the bias
and both interpolators, and its supply is steady from the start while the other supplies still
ramp. The power-up only has to start clkbuf's latches and dividers, and it is 0.875 ns. Before
the first code step ck0 still moves by up to 0.51 ps at slow and 0.22 ps at fast, well below the
steps.

The step limit is 2.5 ps. We checked it against a 1 ps limit on steps_16 at fast, with copies of
both the old and the new deck run by hand (``ngspice -b``). The two 1 ps decks read 1.646 and
1.683 ps and agreed within 0.04 ps on every code step from the second on. The new deck read 1.711 ps with a 2 ps limit and 1.658 ps with 2.5 ps, and the old deck
read 1.488 ps with 2 ps. The old fast figure was thus 0.16 ps low from its time grid.

``signoff sim signoff/lepsa.toml pi_steps --corner slow`` and ``--corner fast`` were run on this branch
beside the same command on 374668c:

.. list-table::
   :header-rows: 1

   * - figure
     - slow, 374668c
     - slow, now
     - fast, 374668c
     - fast, now
   * - edge_step_max_ps
     - 3.1851
     - 2.2079
     - 1.4915
     - 1.6578
   * - divider_faults
     - 0
     - 0
     - 0
     - 0
   * - time points a deck
     - 3743
     - 1965
     - 3743
     - 1972
   * - CPU (s)
     - 251.2
     - 146.9
     - 247.8
     - 163.0

On the code steps themselves, from the second step on, the two decks differ by up to 0.23 ps at
slow and 0.17 ps at fast, the old deck's grid error and the old bias's creep included.

Tried and not kept
------------------

.. list-table::
   :header-rows: 1

   * - change
     - result
   * - pi_steps with vbn held through a switch that opens 0.375 ns before the first step, 0.875 ns
       power-up at slow and 0.75 ns at fast, 2 ps limit
     - 2.253 ps at slow, 3.713 ps at fast: when the switch opened at fast the bias's inner nodes
       had not settled, and ck0 moved by up to 3.7 ps around 0.8 ns
   * - pi_steps with the bias from its operating point and a 2 ps limit
     - 2.234 ps at slow, 1.711 ps at fast, 2452 points a deck
   * - phase_table_pi with a 3 ps and a 4 ps limit
     - moves up to 0.081 and 0.18 ps off the 1 ps deck, against 0.114 ps with 5 ps
   * - phase_table_pi with ``chgtol=1e-16``
     - 561 points against 559 and moves up to 0.148 ps off, so the truncation error still does
       not set the step

Slow and fast
-------------

After the merge, ``signoff sim signoff/lepsa.toml pi --corner slow,fast -j 2`` and ``signoff sim
signoff/lepsa.toml model --corner fast`` were run on the merged tree beside each other, and compared
with the clean-clone CI run of 374668c. The two corners of bench ``pi`` took 140.6 CPU-s together
against 313.4 in that run.

.. list-table::
   :header-rows: 1

   * - figure
     - slow, 374668c
     - slow, now
     - fast, 374668c
     - fast, now
   * - step_max_ps
     - 2.7486
     - 2.6873
     - 3.5128
     - 3.5846
   * - step_min_ps
     - 1.3055
     - 1.2963
     - 1.0204
     - 1.0041
   * - reversals
     - 0
     - 0
     - 0
     - 0
   * - swing_mv
     - 108.60
     - 107.85
     - 313.69
     - 311.68
   * - power_mw
     - 1.1605
     - 1.1599
     - 1.9225
     - 1.9216
   * - settle_ps
     - 0.0449
     - 0.0404
     - 0.0569
     - 0.0682

The largest move is 0.072 ps in step_max_ps at fast, 0.42 ps inside the row's 4 ps. Bench
``model`` at fast read the same codes as in the CI run (boost 7 and 12, interpolator 51 and 53), the
same settling time (4.56 us) and jitter tolerance (0.8 UIpp), and an eye of 183.81 mV against
183.48 mV, in 153.6 CPU-s against 299.4 (block figures 128.8 CPU-s against 276.2).
