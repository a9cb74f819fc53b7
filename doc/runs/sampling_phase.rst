Sampling phase: the model's PI code on the transistors
======================================================

The logic finds the PI code on the link model, and the transistor lane then runs at that code. A
bang-bang CDR on the transistors would rest there only if the lane's edge samples fall before the
crossing in about half of the transitions, so the lane bench's row ``lane_edge_balance`` asks for an
early share (``edge_early_pct``) between 30 and 70 % at every corner. The trained lane at wire = 2 read
11 % at tt and 2 % at fast.

Where the phase went
--------------------

We ran the transistor lane at the model's codes with the tree of 636768e, with the deck of
``benches/lane.py`` and the clock inputs, all four slicer clocks and the slicer outputs saved
(a script in build/, not kept), and the model bench at each corner for its figures
(``signoff sim signoff/lepsa.toml model --corner CORNER --out build/model_CORNER``). The codes were those
of the last CI run: boost 9, PI 49, trims 8 and 7 at tt; boost 8, PI 7, trims 15 and 3 at slow; boost 11,
PI 54, trims 2 and 14 at fast (the lane used lpf_trim 8 at tt, which does not touch xp/xn).

.. list-table:: Lane at the model's code, tree of 636768e
   :header-rows: 1

   * - figure
     - tt
     - slow
     - fast
   * - edges early (% of 64 transitions), lane
     - 10.9
     - 51.6
     - 1.6
   * - edges early, model at the same code
     - 53.6
     - 51.1
     - 52.4
   * - ck0 after the eye centre (ps), lane
     - +16.9
     - +16.9
     - +16.2
   * - errors / bits
     - 0 / 128
     - 0 / 128
     - 0 / 128

Then we took the lane apart against the model, edge by edge. Times are from the crossing of the
bench's I clock at its source (20 ps into the run, ``CLOCK_START``). The xp/xn crossings are those of
the 64 transitions in the counted window, folded into one UI.

.. list-table:: Timing of the lane against the model at the model's code
   :header-rows: 1

   * - ps
     - tt
     - slow
     - fast
   * - I clock at the PI input, after its source
     - 1.17
     - 1.03
     - 1.36
   * - ck0 in the lane
     - 37.90
     - 105.34
     - 35.25
   * - ck0 in the model's phase table
     - 35.94
     - 104.91
     - 32.31
   * - the same clock path, code held, 1.375 ns power-up (tt) or 2.75 ns (fast)
     - 37.31
     - 
     - 35.31
   * - slicer window centre after its clock's midpoint, 25 ps clock edge
     - 0.75
     - 1.75
     - 0.00
   * - median xp/xn crossing, model less lane
     - 0.75
     - 0.52
     - 1.34
   * - the same with the model's front end linear
     - 0.02
     - -0.02
     - 0.14
   * - pad waveform, lane behind the model
     - 0.25 to 0.50
     - 0.25 to 0.50
     - 0.25

The lane's edge decisions came later against its own crossings than the model's by the sum of three
rows: ck0 (2.0, 0.4 and 2.9 ps), the slicer's window (0.75, 1.75 and 0 ps) and the crossings (0.75,
0.5 and 1.3 ps), 3.5, 2.7 and 4.3 ps in all. ck0's share broke down into the clock's source-to-PI
delay, which the model had not counted, the code-0 phase taken after a 1.4 ns power-up while ck0
creeps for another 1.5 to 3 ns (0.6 ps at tt, 1 ps at slow, seen in the lane's own ck0), and at fast
1.5 ps at code 54 because clkbuf's delay follows the interpolator's swing, which the interpolator's own
moves leave out. The crossings row comes from the model's compression of the pad waveform: without
it the model's crossings agree within 0.15 ps, while its eye height is worse (21 mV rms from the
lane's xp/xn against 14 mV). The model's early share at tt falls from 65 % at code 47 to 25 % at code
51, 5.7 ps later, so these few picoseconds decide the row. At slow the early share changes little
over 5 ps, which is why slow read 52 %.

Clock path's phase after a code step
------------------------------------

Stepping the code in the clock-path deck does not give the static phase within a period or two. At
fast, one run held code 4 for 2.3 ns and stepped to 6 (a script in build/, not kept): vbn dipped from 356.6
to 351.6 mV and recovered in about two periods, and ck0 came 0.96, 0.54, 0.32 and 0.19 ps short of its
settled 66.56 ps on the first four edges. At slow ck0 was still creeping 0.05 to 0.1 ps a period three
periods after each step. With vbn held on a bench capacitor from the end of the power-up the table at
slow read 105.32 ps at code 7, against 105.34 ps in the lane.

Attempts
--------

Each lane bench run is ``PATH=build/venv/bin:$PATH signoff sim signoff/lepsa.toml lane --corner CORNER
--out build/lane_CORNER`` on the commit named, so the codes come from the logic on the model at the
same corner. Attempt 0 is the lane's deck at CI's codes from the first table.

.. list-table::
   :header-rows: 1

   * - attempt, commit
     - change
     - tt
     - slow
     - fast
   * - 0, 636768e
     - none (lane at CI's codes)
     - 10.9 % (PI 49)
     - 51.6 % (PI 7)
     - 1.6 % (PI 54)
   * - 1, a04c230
     - phase table from the clock's source after 2.75 ns of power-up; slicer window centre in the model
     - 40.6 % (PI 48)
     - not run
     - not run
   * - 2, fff74f6
     - phase table read through the whole clock path for the even codes
     - 62.5 % (PI 47)
     - not run
     - 12.5 % (PI 53)
   * - 3, 97ef50b
     - vbn held in the table's deck after the power-up
     - 62.5 % (PI 47)
     - 59.4 % (PI 6)
     - 12.5 % (PI 53)

Attempts 2 and 3 gave the same codes at tt and at fast, and the lane at fixed codes is the same deck,
so it read the same figures. The row is met at tt and slow and missed at fast, where the best figure
is 12.5 %.

Lane at every corner
--------------------

The lane bench on 97ef50b, one corner a run, three side by side (``PATH=build/venv/bin:$PATH signoff
sim signoff/lepsa.toml lane --corner CORNER --out build/lane_CORNER``). The eye is taken over exactly
one PRBS7 period (127 bits) at xp/xn, the same bits as the model's eye, and ``eye_error_pct`` compares
the two. CPU is user and system time of the whole bench, the model's part included.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - slow
     - fast
   * - boost, PI code (term_trim, lpf_trim)
     - 9, 47 (8, 7)
     - 8, 6 (15, 3)
     - 11, 53 (2, 14)
   * - edges early (% of transitions)
     - 62.5
     - 59.4
     - 12.5
   * - ck0 after the eye centre (ps)
     - +15.0
     - +13.6
     - +15.0
   * - eye height (mV), width (UI)
     - 185.7, 0.771
     - 160.6, 0.762
     - 200.6, 0.788
   * - errors / bits
     - 0 / 128
     - 0 / 128
     - 0 / 128
   * - model's best eye (mV), eye_error_pct
     - 186.3, 0.31
     - 166.1, 3.43
     - 203.2, 1.30
   * - phase table (s CPU, ``cpu_interpolator_s``)
     - 229
     - 309
     - 235
   * - lane bench (s CPU, ``cpu_total_s``)
     - 996
     - 1017
     - 1236

The phase table (``cpu_interpolator_s``, which also holds the clock's noise run) now costs 230 to 310
CPU seconds a corner, against 102 at tt in attempt 1, where only code 0 ran through the clock path
for 2.9 ns. The clock path now runs for 5.9 ns (7.2 ns at slow). The model bench pays the same. The clock
path read at every fourth code instead of every second ran 20 % cheaper (165, 187 and 175 against
207, 226 and 222 CPU seconds at tt, slow and fast, ``phase_table`` called side by side on 2026-12-20
on the tree of 47ff041), but its table lay up to 0.25, 0.27 and 0.45 ps off, the largest at code 54
at fast, next to the code the logic picks there, so every even code is kept.

With the retimed logic
----------------------

The logic's timing repair changed the CDR filter's pipeline and the boost loop's, so the codes that
the logic finds moved. A clean-clone CI run of 47ff041 (``.ci/run``, 2026-12-20), with this phase
table, gave:

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - slow
     - fast
   * - boost, PI code (term_trim, lpf_trim)
     - 10, 16 (8, 7)
     - 7, 6 (15, 3)
     - 12, 53 (2, 14)
   * - edges early (% of transitions)
     - 53.1
     - 68.8
     - 14.1
   * - ck0 after the eye centre (ps)
     - +17.2
     - +12.6
     - +15.0
   * - eye height (mV), width (UI), errors / bits
     - 184.5, 0.752, 0 / 128
     - 158.3, 0.778, 0 / 128
     - 199.8, 0.777, 0 / 128
   * - eye_error_pct
     - 1.57
     - 5.91
     - 0.39

With the edge votes balanced at tt, ck0 still samples 17 ps after the eye's centre. A bang-bang
detector rests where the crossings' median meets the edge clock, half a UI before the data clock, and
this channel's crossings lie late against the middle of the eye's open region, so the offset belongs
to the CDR and not to the model. The row stays missed at fast after the three attempts above, with
14.1 % as this run's figure.

What is left at fast
--------------------

Sorting the transitions of the fast lane by where their xp/xn crossing lies shows a clean threshold:
every crossing up to 15.9 ps after the bit centre plus half a UI was sampled late, every one from
16.0 ps early. ck90 crossed its midpoint at 14.99 ps on that scale, so the edge slicer decided 0.96 ps
after its clock's midpoint, where the slicer bench gives 0 ps. The same sort gives 0.94 ps at tt
(bench 0.75 ps) and about 0.4 ps at slow (bench 1.75 ps). The slicer bench drives a linear 25 ps clock
ramp and holds the inputs' common mode at 0.45 V, while the lane's xp/xn sit at 0.453, 0.439 and
0.472 V and its ck90 rises in 15, 24 and 10 ps (20 to 80 %) at tt, slow and fast. With the lane's common
mode and edge the bench read 0.75, 0.5 and 0.5 ps (build/probe, not kept), closer at every corner. On
the model with the fast corner's figures the early share at code 53 would fall from 56 % to 51 % with
0.5 ps and to 41 % with 1.0 ps, while the lane read 12.5 % there. The rest is the model's compression,
which puts its own crossings 0.5 ps later than its linear front end does, and the step from code 53 to
54, 3.3 ps at fast. Measuring the slicer's sampling instant at the lane's common mode and clock edge,
and keeping the crossings of the linear front end, are the next changes; neither was run on the lane.

One code earlier the transistors balance. The lane's deck at fast with boost 11, PI 52 and trims 2 and
14 (``benches/lane.py`` ``deck`` and ``measure`` called from a script in build/, not kept, on
97ef50b) read 68.75 % early, ck0 10.0 ps after the eye centre, 200.3 mV and 0.788 UI, and no error in
128 bits. The model reads 70 % at code 52 and 56 % at code 53, so its CDR's rounded mean lands on 53.
