Slicer bench cost
=================

Bench ``slicer`` finds the threshold of the slicer without mismatch and of 40 seeded samples by a
search of three stages. Each stage is one deck that steps the inputs of all 41 slicers through
seven ascending levels, one level a clock cycle, and each stage sweeps the bracket of the stage
before it with 0.3 mV to spare on both sides. The first stage spans -30 to +30 mV and the last
reads the threshold to 0.39 mV, within the bench's 0.5 mV limit. A delay deck and an AC deck
follow. The link model's figures (``slicer_figures``, read by bench ``model`` and bench ``lane``)
run the same search on 8 seeds, a sampling-window sweep, a delay deck at one common mode and a
``.noise`` run of the input pair.

Where the time went
-------------------

Every transient deck runs at a fixed 1 ps step, which the offsets need
(doc/failures/slicer-search-timestep.rst). Nearly all of the CPU time is the evaluation of the
BSIM-CMG devices, so a deck costs its time points times its Newton iterations per point times its
instances. The stage-1 deck of bench ``slicer`` at tt, rerun by hand with ``rusage``, took 2973
iterations over 1097 time points in 30.0 CPU seconds, of which 27.7 s went to loading the matrix.

- The pulse clock and the PWL inputs set breakpoints, and ngspice cuts the step to a tenth after
  each. A 972.5 ps deck at a 1 ps step took 1097 time points instead of about 975.
- The first clock edge came at 107.5 ps. Until then the deck only held its operating point, which
  already is the reset state with the clock low.
- The sampling-window deck of ``slicer_figures`` swept all 37 step times from -6 to +12 ps in
  0.5 ps steps, one cycle each, and took 5719 time points and 16013 iterations at tt. Only the
  cycles near the two turns of its decisions tell anything.

Changes
-------

- The clock is a B source with the pulse's trapezoid (``floor``, ``min`` and ``max`` of
  ``time``), and every input is a B source with ``pwl(time, ...)`` on the same points. B sources
  set no breakpoints.
- The first clock edge comes at 32.5 ps (``CLOCK_DELAY`` of 25 ps), in every deck of the bench.
- The sampling window is swept in two decks. The first takes every sixth step time (-6, -3, 0, 3,
  6, 9 and 12 ps). The second takes the seven step times from the last high to the first low of
  the first, 0.5 ps apart, separately for the early and the late instance. Each turn is therefore
  still read after a run of high decisions, and the window's range and resolution stay as they
  were.
- After the first stage the top level of each span is not simulated. It lies 0.3 mV above a level
  that read high in the stage before, and had it read low it would either have failed the search
  or left the bracket where it was. The lowest level still runs, so every flip is read after low
  decisions as before. The second and third stage decks take six cycles instead of seven, and the
  search 19 trials instead of 21.

The levels, seeds, resolution and bracket of the offset search are unchanged. Three stages of
seven levels are close to the fewest ascending trials that reach 0.5 mV from a 60 mV bracket (20,
with stages of 7, 7 and 6), and fewer levels a stage would move every offset.

Bench ``slicer`` before and after
---------------------------------

Commit 374668c (before) was run side by side with commit f3da581 (the first three changes) and
again with commit 14525e1 (all four), with ``signoff sim signoff/lepsa.toml slicer --corner
CORNER`` under ``/usr/bin/time -v``, one corner at a time, on 21 December on a machine that other
runs kept loaded. CPU is user plus system time of the whole bench.

======  ==============  ==============  ======  ==============  ===============  ======
corner  before (CPU s)  f3da581         change  before (CPU s)  14525e1          change
======  ==============  ==============  ======  ==============  ===============  ======
tt      86.8            75.9            -13 %   82.7            71.1             -14 %
slow    112.8           98.4            -13 %   87.0            68.7             -21 %
fast    101.3           87.6            -14 %   73.8            62.0             -16 %
======  ==============  ==============  ======  ==============  ===============  ======

The same bench took 74 to 113 CPU seconds from one pair to the next, so we also counted the
Newton iterations, rerunning every transient deck of the tt pair of 14525e1 with ``rusage``:

=====================  ======================  ======================
deck (instances)       before                  after
=====================  ======================  ======================
search stage 1 (41)    2973 (1097 points)      2496 (906 points)
search stage 2 (41)    3000 (1097 points)      2181 (781 points)
search stage 3 (41)    3017 (1097 points)      2192 (781 points)
delay (3)              4956 (1819 points)      4211 (1541 points)
=====================  ======================  ======================

That is 294,262 instance-iterations against 383,458, 23 % fewer (counted at tt only). Each point
of a search deck takes slightly more iterations than before (2.78 against 2.73). We take it that
the short steps after each breakpoint converged in fewer iterations than the rest.

.. list-table:: Figures of bench ``slicer``, before and after
   :header-rows: 1

   * - figure
     - tt before
     - tt after
     - slow before
     - slow after
     - fast before
     - fast after
   * - offset mean (mV)
     - 0.965694
     - 0.965694
     - 1.28389
     - 1.28389
     - 0.843472
     - 0.833611
   * - offset sigma (mV)
     - 4.20855
     - 4.20855
     - 4.38589
     - 4.38589
     - 4.08779
     - 4.08843
   * - offset 3 sigma (mV)
     - 13.5913
     - 13.5913
     - 14.4416
     - 14.4416
     - 13.1069
     - 13.0989
   * - offset max (mV)
     - 9.61389
     - 9.61389
     - 10.0083
     - 10.0083
     - 9.21944
     - 9.21944
   * - delay at 1 mV (ps)
     - 21.0888
     - 21.0761
     - 29.2690
     - 29.2604
     - 15.6435
     - 15.6221
   * - power (uW)
     - 35.0387
     - 35.0225
     - 35.3564
     - 35.3455
     - 39.5810
     - 39.5306
   * - input capacitance (fF)
     - 0.748314
     - 0.748314
     - 0.625288
     - 0.625288
     - 0.933497
     - 0.933497

The figures of 14525e1 are those of f3da581 at every corner, and its offsets.csv is the same
file. All 40 offsets are the same as before at tt and slow. At fast seed 22 reads 0.386 mV instead of 0.781 mV,
one step of the last stage, which moves the mean by 0.010 mV and the 3-sigma offset by 0.008 mV.
Its threshold lies within a few tenths of a millivolt of a level of the last stage, where the exact
shape of the input ramp and the clock edge decide the trial. The largest other differences are
0.021 ps of delay and 0.05 uW of power, from where the time points fall on the clock edge.

Link-model figures before and after
-----------------------------------

``slicer_figures`` of commit 374668c and of commit 14525e1 was run by hand on the cells and
corner headers of the clean-clone CI run of 374668c (the model bench's block folders), two
processes at a time, twice at each corner.

======  ========================  ========================  ======
corner  before (CPU s)            after (CPU s)             change
======  ========================  ========================  ======
tt      21.9, 19.7                12.9, 13.3                -37 %
slow    18.6, 24.9                13.1, 15.5                -34 %
fast    22.9, 18.8                12.7, 13.9                -36 %
======  ========================  ========================  ======

The iterations of every transient deck at tt, rerun with ``rusage``:

.. list-table:: Newton iterations of ``slicer_figures`` at tt, before and after
   :header-rows: 1

   * - deck (instances)
     - before
     - after
   * - search, 3 stages (9)
     - 8894
     - 6793
   * - sampling window (2)
     - 16013
     - 5860
   * - delay (1)
     - 4891
     - 4160
   * - instance-iterations
     - 116,963
     - 77,017

That is 34 % fewer. Read 9 times in a CI run, at about 21 CPU seconds a reading before, the
change saves about 65 CPU seconds.

.. list-table:: ``slicer_figures`` before and after
   :header-rows: 1

   * - figure
     - tt before
     - tt after
     - slow before
     - slow after
     - fast before
     - fast after
   * - offset mean (mV)
     - 1.49444
     - 1.49444
     - 1.81389
     - 1.81389
     - 1.34653
     - 1.34653
   * - offset sigma (mV)
     - 4.90619
     - 4.90619
     - 5.10992
     - 5.10992
     - 4.84730
     - 4.84730
   * - noise (mV rms)
     - 1.46769
     - 1.46769
     - 1.82446
     - 1.82446
     - 1.17997
     - 1.17997
   * - aperture (ps)
     - 5.0
     - 5.0
     - 6.0
     - 6.0
     - 4.5
     - 4.5
   * - sampling point (ps)
     - 0.75
     - 0.75
     - 1.75
     - 1.75
     - 0.0
     - 0.0
   * - delay (ps)
     - 20.733
     - 20.724
     - 28.951
     - 28.949
     - 15.349
     - 15.311

Offsets, noise, aperture and sampling point are the same at every corner. The delay differs by
0.04 ps at most.

Tried and not kept
------------------

- ``.options bypass=1`` gave the same iterations and the same waveforms on the stage-1 deck. The
  OSDI devices of this ngspice have no bypass, and the lower CPU time of one such run was the
  machine's load.
- PWL inputs as V sources beside the B-source clock took 945 time points and 2636 iterations,
  against 906 and 2496 with B-source inputs, on the same tt stage-1 deck of bench ``slicer``.
- Leaving out the lowest level of the later stages as well took bench ``slicer`` at tt to 60.7 CPU
  seconds (run beside the same bench at fast). The first trial then followed the operating point
  instead of a reset after a low decision, and seeds 33 and 40 at tt and seed 1 at fast moved by
  0.2 to 0.4 mV.
