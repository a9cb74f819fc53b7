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

The levels, seeds, resolution and bracket of the offset search are unchanged. Three stages of
seven levels are close to the fewest ascending trials that reach 0.5 mV from a 60 mV bracket (20
with stages of 7, 7 and 6), and fewer levels would move every offset for one cycle in 21.

Bench ``slicer`` before and after
---------------------------------

Commit 374668c (before) and commit f3da581 (after) were run side by side with
``signoff sim signoff/lepsa.toml slicer --corner CORNER`` under ``/usr/bin/time -v``, one corner
at a time, on 21 December on a machine that other runs kept loaded. CPU is user plus system time
of the whole bench.

======  ==============  =============  ======
corner  before (CPU s)  after (CPU s)  change
======  ==============  =============  ======
tt      86.8            75.9           -13 %
slow    112.8           98.4           -13 %
fast    101.3           87.6           -14 %
======  ==============  =============  ======

The search decks took 906 time points instead of 1097 and about 2490 iterations instead of about
2960 (stage 1 to 3 of ``slicer_figures`` at tt, rerun with ``rusage``). Each point now takes
slightly more iterations (2.74 against 2.68). We take it that the short steps after each breakpoint
converged in fewer iterations than the rest.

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

All 40 offsets are the same at tt and slow. At fast seed 22 reads 0.386 mV instead of 0.781 mV,
one step of the last stage, which moves the mean by 0.010 mV and the 3-sigma offset by 0.008 mV.
Its threshold lies within a few tenths of a millivolt of a level of the last stage, where the exact
shape of the input ramp and the clock edge decide the trial. The largest other differences are
0.021 ps of delay and 0.05 uW of power, from where the time points fall on the clock edge.

Link-model figures before and after
-----------------------------------

``slicer_figures`` of both commits was run by hand on the cells and corner headers of the
clean-clone CI run of 374668c (the model bench's block folders), two processes at a time, three
times at tt and twice at slow and fast.

======  ========================  ========================  ======
corner  before (CPU s)            after (CPU s)             change
======  ========================  ========================  ======
tt      17.4, 24.0, 23.0          12.4, 18.5, 15.3          -28 %
slow    20.8, 21.3                20.1, 19.4                -6 %
fast    20.9, 21.3                17.1, 14.3                -25 %
======  ========================  ========================  ======

On this loaded machine the same run varied by a factor of 1.4, so we also counted device
evaluations, rerunning every transient deck of one run of each with ``rusage``:

.. list-table:: Newton iterations of ``slicer_figures``, before and after
   :header-rows: 1

   * - deck (instances)
     - tt before
     - tt after
     - slow before
     - slow after
   * - search, 3 stages (9)
     - 8894
     - 7482
     - 9165
     - 7757
   * - sampling window (2)
     - 16013
     - 5860
     - 16212
     - 6015
   * - delay (1)
     - 4891
     - 4160
     - 5035
     - 4338
   * - instance-iterations
     - 116,963
     - 83,218
     - 119,944
     - 86,181
   * - change
     -
     - -29 %
     -
     - -28 %

The transient decks of the slow pair, rerun one after the other, took 22.5 CPU seconds before and
16.4 after, so the small change of the slow pair above is the load.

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
- PWL inputs as V sources with the B-source clock: 945 time points and 2636 iterations against
  906 and 2496 with B-source inputs, on the same tt stage-1 deck of bench ``slicer``.
