Lane run cost
=============

Almost all of the lane's CPU time goes into evaluating its 2235 BSIM-CMG devices, about 21 ms
for one Newton iteration of the whole lane on these machines. A run therefore costs
(time points) x (iterations per point) x 21 ms. The bench powers the lane up from zero, counts
16 words (128 bits) from 2.75 ns and stops at 10.8 ns, with a step limit of 2 ps at tt and slow
and 1.5 ps at fast.

Where the time goes
-------------------

We ran the lane deck of the clean-clone CI run of 374668c at tt by hand (``ngspice -b`` under
``/usr/bin/time -v``, one thread, ``.options acct`` added for the statistics), on 21 December:

.. list-table::
   :header-rows: 1

   * - item
     - value
   * - time points (10.8 ns / 2 ps = 5400)
     - 5428, none rejected
   * - Newton iterations
     - 21744, 4.0 a point
   * - analysis time
     - 517 s
   * - device and matrix load
     - 455 s
   * - KLU factor and solve
     - 24 s and 6 s
   * - truncation error
     - 13 s

So the step limit, and not the truncation error, sets the step almost everywhere. The 28 points
above the limit's 5400, 0.5 % of the run, fit the five breakpoints of the supply ramps and the
comparator controls, each followed by a few short steps, though we did not check them one by one.
Turning those sources into B sources would save no more than that, so they stay. The only large
factor left was the iterations per point.

Time points
-----------

ngspice's default ``chgtol`` (1e-14 C) is larger than the charge on any femtofarad node, so the
error check hardly ever cuts a step. The limit cannot be raised far, because a 3 ps limit at tt
(stopped at 2.44 ns) and a 2 ps limit at fast both end in a NaN solution (Lane and pi_steps:
ngspice stops at the fast corner). So we removed the time points that ngspice adds itself. After
every breakpoint it cuts the step to a tenth of the last one, and the pulse sources of the four
clocks put eight breakpoints into every 125 ps. The clocks and the transmitter are B sources with
the same waveforms (a trapezoid built from ``floor``, ``min`` and ``max``, and ``pwl(time, ...)``),
which set no breakpoints.

Newton tolerance
----------------

An OSDI device starts every Newton solve from the last solution, without a prediction, so the
first iterate of a point can be far off on the nodes that switch during the step. ngspice then
accepts the point when the last two iterates differ by less than ``reltol`` times the node's
value plus ``vntol``. Since the step limit holds every step, the iterations are already in their
quadratic range, and the accepted point is far more accurate than the test. Loosening the test
therefore drops a whole iteration from most points while the waveforms hardly move.

We ran the tt deck to 3 ns with each setting, two runs at a time, on 21 December. The differences
are against the unchanged deck from 0.5 ns on.

.. list-table::
   :header-rows: 1

   * - options added to ``klu``
     - iterations
     - v(xp) - v(xn), largest difference (mV)
     - ck0 rising edges, largest difference (ps)
   * - none
     - 5826
     - 0
     - 0
   * - ``vntol=1e-4``
     - 5687
     - 0.004
     - 0.002
   * - ``reltol=1e-2 vntol=1e-5``
     - 5216
     - 0.29
     - 0.019
   * - ``reltol=3e-2 vntol=1e-4``
     - 4631
     - 0.30
     - 0.034
   * - ``reltol=5e-2 vntol=1e-4``
     - 4431
     - 0.32
     - 0.048
   * - ``reltol=0.1 vntol=1e-4``
     - 4320
     - 0.32
     - 0.045
   * - ``reltol=0.1 vntol=1e-3``
     - 4277
     - 0.32
     - 0.062
   * - ``reltol=0.1 vntol=1e-3 abstol=1e-8``
     - 4230
     - 0.51
     - 0.075
   * - ``reltol=0.1 vntol=1e-2``
     - 4178
     - 0.89
     - 0.38

The iterations level off near 4200 (2.8 a point, where two is the least ngspice takes), because
the remaining third iterations come from Newton steps of more than a tenth of a node's voltage on
the switching nodes. A looser ``abstol`` or ``vntol`` gains little there and moves the waveforms
more. The bench now sets ``.options klu reltol=0.1 vntol=1e-3``.

Side by side
------------

Each pair below is the lane deck of the clean-clone CI run of 374668c at that corner, unchanged and
with the two tolerances added, both with ``.options acct``, run at the same time by hand on 21
December (``/usr/bin/time -v ngspice -b``, one thread from signoff's start-up file) while other
jobs kept the machine loaded. The figures come from the bench's own ``measure`` on the raw files,
and eye_error_pct from those eye heights against the model's best eye height that bench ``lane``
printed in that CI run. The new deck is the one that the bench now writes, which we checked line by
line at tt.

.. list-table::
   :header-rows: 1

   * - figure
     - tt, old
     - tt, new
     - slow, old
     - slow, new
     - fast, old
     - fast, new
   * - errors / bits
     - 0 / 128
     - 0 / 128
     - 0 / 128
     - 0 / 128
     - 0 / 128
     - 0 / 128
   * - latency (UI)
     - 10
     - 10
     - 10
     - 10
     - 15
     - 15
   * - edge-word errors / steady bits
     - 0 / 63
     - 0 / 63
     - 0 / 63
     - 0 / 63
     - 0 / 63
     - 0 / 63
   * - edge_early_pct
     - 53.125
     - 53.125
     - 68.75
     - 68.75
     - 14.0625
     - 12.5
   * - eye height (mV)
     - 184.479
     - 184.414
     - 158.326
     - 158.317
     - 199.799
     - 199.801
   * - eye_error_pct
     - 1.575
     - 1.541
     - 5.875
     - 5.881
     - 0.396
     - 0.395
   * - eye width (UI)
     - 0.75158
     - 0.75119
     - 0.77804
     - 0.77782
     - 0.77709
     - 0.77710
   * - sample offset (ps)
     - 17.198
     - 17.164
     - 12.575
     - 12.671
     - 14.950
     - 14.989
   * - comparator up
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
   * - energy (pJ/bit)
     - 0.49283
     - 0.49280
     - 0.38162
     - 0.38163
     - 0.64214
     - 0.64219
   * - Newton iterations
     - 21744
     - 16226
     - 20111
     - 15474
     - 29429
     - 22066
   * - time points
     - 5428
     - 5428
     - 5433, 12 rejected
     - 5428
     - 7226
     - 7226
   * - CPU (s), user and system, first pair
     - 496.0
     - 381.5
     - 425.4
     - 351.0
     - 610.8
     - 455.8
   * - CPU change
     -
     - -23.1 %
     -
     - -17.5 %
     -
     - -25.4 %
   * - CPU (s), second pair
     - 437.8
     - 318.0
     - 419.0
     - 339.3
     -
     -
   * - CPU change
     -
     - -27.4 %
     -
     - -19.0 %
     -
     -

The supplies' shares of the energy moved by 0.0001 pJ/bit at most, the largest relative change
being the deserialiser's at fast (0.7 %, 0.01239 against 0.01248 pJ/bit), and the total by 0.01 %.
The eye height moved by 0.07 mV at most, the width by 0.0004 UI and the sample offset by 0.10 ps
(slow). The only count that moved is edge_early_pct at fast, where one of the 64 transitions
changed from an early to a late edge sample (14.06 to 12.50 %). Over the whole run ck0's rising
edges moved by 0.09, 0.43 and 0.39 ps at most at tt, slow and fast, and v(xp) - v(xn) by 0.60, 0.55
and 1.07 mV.

The iterations fell by 25 % at tt and fast and by 23 % at slow, where the old deck also rejected
12 points. The CPU time follows the iterations, less the truncation-error check and the output,
which cost the same for every point (about 6 % of a run). The CPU changes scatter more than that,
because the load of the other jobs changed the cost of one iteration by up to 7 % between the two
runs of a pair, and the shorter run spends all of its time in the busier part. The second
pairs gave identical waveforms to the first ones (every saved vector equal), so only the CPU
times differ between them.

So the tolerances make the lane 23 to 27 % cheaper at tt and 25 % at fast, but only 18 to 19 %
at slow, short of a quarter there. More would need fewer time points, that is a longer step,
and 3 ps at tt already ends in the NaN stop. We did not try a longer step at slow.

Tried and not kept
------------------

.. list-table::
   :header-rows: 1

   * - change, tt deck to 3 ns
     - time points
     - iterations
     - largest difference, v(xp) - v(xn) and ck0
   * - none
     - 1516
     - 5826
     -
   * - ``method=gear``
     - 1551, 51 rejected
     - 6124
     - 32 mV, 0.37 ps
   * - 2.5 ps step limit
     - 1229, 30 rejected
     - 4985
     - 5.8 mV, 0.17 ps

Gear took more iterations and rejected points. A 2.5 ps limit at tt saves 14 % of the
iterations, but it rejected 30 points in 3 ns, where 2 ps rejects none, and it moved the waveforms
ten times as much as the tolerances did. We did not run it further, since 3 ps at tt ends in the
NaN stop and fast cannot take a longer step at all.

Earlier runs
------------

Before the B sources, tolerances alone had been tried on the same 3 ns of the tt deck with the
tolerances of that time: ``abstol=1e-9`` gave 6238 iterations against 6253 and ``reltol=2e-3``
gave 6160, so neither was kept then. That reltol was 50 times tighter than the one now used.

Side by side at tt on 20 December, same cells, 10.55 ns, words counted from 2.5 ns (the first
version of the window), run by hand with the lane deck (``/usr/bin/time -v ngspice -b``):

.. list-table::
   :header-rows: 1

   * - figure
     - pulse and pwl sources
     - B sources
     - tolerance
   * - errors / bits
     - 0 / 128
     - 0 / 128
     - exact
   * - eye height (mV)
     - 184.79
     - 184.33
     - 1
   * - eye width (UI)
     - 0.7963
     - 0.7955
     - 0.01
   * - sample offset (ps)
     - 0.54
     - 0.61
     - 1
   * - energy (pJ/bit)
     - 0.4532
     - 0.4532
     - 1 %
   * - CPU (s)
     - 573
     - 460
     -

Over the first 3 ns the B sources cut the time points from 2185 to 1516 and the iterations from
8183 to 6253. v(xp) - v(xn) differed by 0.94 mV rms (3.0 mV at most) and the ck0 edges by 0.11 ps
at most. The old bench on the same cells (13 ns, 144 bits from 4 ns, comparator frozen) gave
184.38 mV, 0.776 UI and 0.4529 pJ/bit in 745 s, so 5.2 s a bit against 3.6 s a bit then.

Counted window
--------------

A bit reaches its word about 2.2 ns after it leaves the transmitter, most of it the channel's
1.1 ns. The old bench counted 144 bits from 4 ns in a 13 ns run. The bench now counts 16 words
(128 bits) from 2.75 ns and stops at 10.8 ns, with the comparator's auto-zero from power-up to
8 ns and its window up to 9.75 ns. An operating point instead of the power-up would save at
most 0.55 ns and cannot be found for the lane (Lane: no operating point with every block on
transistors).
