Deserialiser bench cost
=======================

Bench ``deser`` powers up the slice's clock path (bias, both interpolators, clkbuf), four slicers
and both deserialisers, and times every clocked stage once the clocks have settled. Nearly all of
its CPU time goes into the transient decks, so the cost follows the simulated time and the number
of time points.

Where the time went
-------------------

Until commit 93847ac the bench ran two decks at each corner. The words deck (mismatch seed 1 on
both interpolators) ran to 4.55 ns at slow and 4.05 ns at fast, and a clock deck (seeds 1 and 2 on
both interpolators and clkbuf, with copies of the clock ports as load) ran to 3.0 and 2.0 ns with
a 1 ps step. Both were long only because the bias charged vbn from zero. At slow vbn was still
0.309 V where the words deck began to count bits (1.63 ns) and reached the bias's operating point
(0.343 V) only at 4.5 ns, and ck90's skew still moved 0.21 ps over the clock deck's last 0.5 ns.

Changes
-------

- vbn is held at the bias's operating point from the start, through 1 ohm from a source set by an
  operating point of the bias and both interpolators at the bench's codes, as benches/pi.py does
  for its phase table. ck0 then settles at 0.34 to 0.5 ns, and every deck stops at 3.3 ns, which
  still counts 2.8 to 3 ns of words (19 or more bits at the 100 mV level for each seed).
- The clock deck is gone. Each mismatch seed gets its own words deck, with the mismatch on both
  interpolators and clkbuf, and the clock figures are read from the last four periods of each
  words deck with the same 0.25 ps drift check. The clocks then carry their real loads.
- The slicer inputs are B sources. As V sources every corner of their PWL cut the time step: a
  fast deck took 2377 time points, 910 of them shorter than 1.9 ps, and with B sources it took
  1817, of which 21.

vbn held against vbn from zero
------------------------------

Bench ``deser`` of commit 93847ac (``signoff sim signoff/lepsa.toml deser --corner slow``, and
``--corner fast``) was run beside the same bench with vbn held and nothing else changed, run by
hand on the same cells. The figures below are read from the same window (from 1.63 ns at slow and
0.84 ns at fast, where the bench without the hold counts from) by the bench's own functions.

.. list-table::
   :header-rows: 1

   * - figure
     - slow, from zero
     - slow, held
     - fast, from zero
     - fast, held
   * - setup min (ps)
     - 41.36
     - 41.60
     - 39.18
     - 38.89
   * - hold min (ps)
     - 44.09
     - 44.13
     - 38.18
     - 38.18
   * - slicer delay (ps)
     - 31.24
     - 31.19
     - 15.28
     - 15.28
   * - word change, earliest and latest (ps)
     - 73.00, 84.35
     - 73.00, 84.28
     - 35.89, 43.13
     - 36.03, 43.32
   * - clock delay ip to ck0 (ps)
     - 106.61
     - 106.99
     - 70.59
     - 70.63
   * - clkbuf power (mW)
     - 0.472
     - 0.454
     - 0.661
     - 0.652
   * - quadrature error, clock deck (ps)
     - 1.62
     - 1.83
     - 0.60
     - 0.59
   * - duty-cycle error, clock deck (%)
     - 2.32
     - 2.54
     - 1.26
     - 1.24

At fast, where vbn is within 2 % of its operating point when counting starts, every figure of the
ckc and retiming stages is the same within 0.01 ps. The setup minimum differs by 0.29 ps because
clkbuf's divider started one ck0 period later with the hold (its first edge after 2 ns at 2.151
instead of 2.026 ns), which sends other bits to the two flip-flops of the 4 GHz stage. At slow the
differences are the rest of vbn's settling. Counted from 3.0 ns, where vbn is within 4 mV,
the two slow decks agree within 0.04 ps on setup and hold, 0.07 ps on word timing and 0.11 ps on
the clock delay. The clock deck without the hold read the skew at slow before it had settled, so
its quadrature and duty-cycle errors read low by 0.2 ps and 0.2 %.

B sources against V sources
---------------------------

The seed-1 words deck of the new bench at fast was run by hand once with each kind of source, both
at the same time, on a trial of the deserialiser's new sizes (the same sizes, and in cka's local
buffer a 2-fin second stage that was later taken back):

.. list-table::
   :header-rows: 1

   * - figure
     - V sources
     - B sources
   * - CPU (s)
     - 232.2
     - 192.3
   * - time points
     - 2377
     - 1817
   * - setup, hold min (ps)
     - 43.87, 40.71
     - 43.82, 40.74
   * - slicer delay (ps)
     - 15.26
     - 15.08
   * - quadrature error (ps), duty-cycle error (%)
     - 0.631, 1.28
     - 0.620, 1.30
   * - clock delay (ps)
     - 70.36
     - 70.47

The slicer delay is the slowest 1 mV decision, which follows its input's exact level at the clock
edge, so it moves most.

Cost before and after
---------------------

The bench of commit 93847ac (before) and of commit bdf2932 (after) were run with
``signoff sim signoff/lepsa.toml deser --corner slow`` and ``--corner fast`` under
``/usr/bin/time``, two runs at a time on this machine between 06:59 and 07:16 UTC on 21 December.
CPU is user plus system time of the whole bench:

======  ==============  =============  ======
corner  before (CPU s)  after (CPU s)  change
======  ==============  =============  ======
slow    472.8           294.6          -38 %
fast    468.5           343.0          -27 %
======  ==============  =============  ======

A first pair of runs of commit 93847ac at 05:51 took 499.1 and 480.5 CPU s, and the CI run of
70918a7 took about 510 and 412. The after bench runs two words decks of 3.3 ns at each corner
instead of one words deck of 4.55 or 4.05 ns and a clock deck of 3.0 or 2.0 ns at a 1 ps step.
The decks of both corners take 1667 time points, so a fast deck costs more for each point.

Where the cost lies now
-----------------------

The seed-1 words deck of the clean-clone CI run of 374668c at fast was rerun by hand with
``rusage``. It took 1668 time points for 3.3 ns, which is the 2 ps step limit everywhere, since
every source of the deck is a B source and sets no breakpoints. It took 7143 Newton iterations in
118.7 CPU seconds, of which 110.1 s went to loading the matrix, so the cost is the evaluation of
the deck's devices at every iteration. A second run of the same deck, stopped and resumed at fixed
times (which added 18 time points), gave the iterations along the run:

=============  ===========  ==========  ====================
span (ns)      time points  iterations  iterations per point
=============  ===========  ==========  ====================
0 to 0.2       116          396         3.4
0.2 to 0.6     206          886         4.3
0.6 to 1.5     456          1978        4.3
1.5 to 2.5     506          2196        4.3
2.5 to 3.3     402          1744        4.3
=============  ===========  ==========  ====================

The power-up takes fewer iterations per point than the rest, and bits are counted from where ck0 settles
(0.34 to 0.5 ns) to the end, so the deck has no span that could go without changing the bits
counted. The step limit cannot be raised, since 2 ps is the largest step at which the clock
chains run through at fast (doc/failures/lane-fast-timestep.rst), and no operating point can be
found for the deck's latches (doc/failures/deser-operating-point.rst).

Tried on copies of the same deck, and not kept:

================================  ==========================  ==========================
change                            iterations, base deck       iterations, changed deck
================================  ==========================  ==========================
``reltol=2e-3``, first 0.6 ns     1269                        1254
``method=gear``, first 0.6 ns     1269                        1301
``bypass=1``, whole deck          7143                        7143
================================  ==========================  ==========================

The bypass run took 114.2 CPU seconds beside 116.4 for the base deck, run at the same time, with
the same iterations. We take it that this ngspice evaluates its OSDI devices at every iteration
whatever the option. The bench is therefore unchanged. It still costs two words decks of about 115 CPU seconds at each of
slow and fast.
