CI time
=======

CI runs `make test` on a clean clone: pytest beside ``signoff run signoff/lepsa.toml``, whose spec
check runs every bench at its corners and whose faults group then reruns the rows of the five
planted faults. A later machine may have only two cores, and CI must finish within 120 minutes
there, so the whole run is held to at most 120 CPU-minutes (user and system), 30 minutes on 8 cores
and 100 minutes on two.

.. list-table:: Clean-clone CI runs (``/usr/bin/time -v bash .ci/run``, ``CI=true``, no HOME)
   :header-rows: 1

   * - run
     - cores
     - wall
     - CPU (user and system)
     - spec check
     - faults group
   * - 70918a7
     - 8
     - 48.3 min
     - 246.8 min
     - 1674 s
     - 1177 s
   * - 835281a
     - 8
     - 40.0 min
     - 248.4 min
     - 1696 s
     - 643 s
   * - c061d30
     - 8
     - 39.6 min
     - 245.6 min
     - 1659 s
     - 662 s
   * - 374668c
     - 8
     - 25.0 min
     - 157.2 min
     - 1074 s
     - 395 s
   * - 615a2f9
     - 8
     - 17.2 min
     - 112.6 min
     - 817 s
     - 177 s
   * - 7af91d9
     - 8
     - 15.7 min
     - 102.2 min
     - 728 s
     - 176 s
   * - 7af91d9
     - 2
     - 52.1 min
     - 101.9 min
     - 2590 s
     - 500 s
   * - 5c38b2b
     - 8
     - 20.3 min
     - 131.4 min
     - 950 s
     - 230 s
   * - 83a83d3
     - 8
     - 11.2 min
     - 72.4 min
     - 517 s
     - 130 s

The runs of 374668c and later were made on this machine with nothing else running. The run of
615a2f9 came first, and the two runs of 7af91d9 are those of the present code. Their code differs in
two places. The flow bench starts as many threads as the cores that its process may run on, so
taskset held the router to two threads in the 2-core run, where it would have counted the machine's
8 (on 8 cores nothing changes). The lane and interpolator benches take their bench clocks from one
function in lepsa/bench.py, and the decks that they write are the same to the byte. All three runs
printed the same figure for every item.

The run of 5c38b2b was made last, without process accounting. Against 7af91d9 it moves the deck's
initial solution and .nodeset lines into lepsa/bench.py and gives the slicer's clock the shared
trapezoid expression, and it printed the same figure for every item. The run of 83a83d3, also
without process accounting, differs from 5c38b2b in documents only. Its datasheet tables, generated
again from its folder, match those of 7af91d9 in every figure.

The same work cost 112.6, 102.2, 131.4 and 72.4 CPU-minutes in four 8-core runs. The transistor lane's
deck, the same to the byte, took 300, 266 and 416 CPU-s at tt, slow and fast in the run of 7af91d9
and 409, 370 and 516 in the run of 5c38b2b, and the detailed router 1268 against 1410 CPU-s, so the
machine's speed moved by up to a third between runs made an hour apart, and by nearly a factor of
two from 5c38b2b to 83a83d3. The run of 5c38b2b is over the 120 CPU-minutes, and the design has no
margin yet against that spread. Held to two cores, 131
CPU-minutes would still take about 70 minutes, inside CI's 120. Five runs of one interpolator deck, alone or two at a time, took 9.6
to 14.5 CPU-s within two minutes on this machine. A run of 374668c held to two cores by an earlier
session took 119.6 minutes and 236 CPU-minutes, and the same commit took 180 CPU-minutes on 8 cores
there, against 157.2 here.

Where the CPU goes
------------------

The kernel's process accounting (``accton``, read with ``dump-acct``) was on during the runs of
374668c and 7af91d9, and ``ps`` was sampled every 2 s to name each process. Each figure below is
the CPU of one bench's whole process tree at one corner, in seconds. Bench ``lane`` is
``benches/model.py --lane``: its block figures, the logic's settling runs on the model and the
transistor lane.

.. list-table:: CPU seconds of each bench
   :header-rows: 1

   * - bench
     - 374668c, 8 cores, tt / slow / fast
     - 7af91d9, 8 cores
     - 7af91d9, 2 cores
   * - lane
     - 760 / 717 / 883
     - 419 / 388 / 536
     - 418 / 388 / 523
   * - model
     - 301 / 289 / 299
     - 121 / 125 / 126
     - 113 / 113 / 113
   * - flow
     - 1581
     - 1498
     - 1428
   * - deser (slow and fast)
     - 224 / 239
     - 170 / 204
     - 158 / 181
   * - pi_steps (slow and fast)
     - 265 / 302
     - 132 / 165
     - 164 / 181
   * - pi
     - 143 / 141 / 173
     - 59 / 56 / 60
     - 58 / 47 / 53
   * - balance
     - 132 / 135 / 135
     - 70 / 76 / 76
     - 78 / 109 / 135
   * - slicer
     - 92 / 93 / 88
     - 60 / 62 / 60
     - 60 / 64 / 66
   * - powcmp
     - 82 / 85 / 90
     - 75 / 72 / 70
     - 77 / 77 / 65
   * - rcal
     - 38 / 41 / 41
     - 36 / 34 / 34
     - 54 / 48 / 37
   * - taucal
     - 48 / 44 / 42
     - 28 / 28 / 38
     - 31 / 28 / 28
   * - logic
     - 68
     - 46
     - 42
   * - op, ctle, lpf, rl, reset, channel (all corners)
     - 133
     - 93
     - 89
   * - spec check, all benches
     - 7704
     - 5016
     - 5025
   * - faults: lpf slip (bench model at three corners)
     - 649
     - 353
     - 350
   * - faults: layout slip (detailed routing from the global route)
     - 710
     - 551
     - 525
   * - faults: logic, ctle and reset slips
     - 90
     - 65
     - 66
   * - pytest
     - 189
     - 61
     - 64
   * - whole run, every process
     - 9399
     - 6105
     - 6091

Inside bench ``lane`` the transistor lane took 300, 266 and 416 CPU-s in the 8-core run of 7af91d9
(2.3, 2.1 and 3.2 CPU-s a counted bit), and each reading of the block figures 100 to 116 CPU-s,
against 478 to 634 and 231 to 276 in the run of 374668c. The detailed router took 1268 CPU-s of the
flow's 1498, passes 0 and 1 alone 1044.

What was cut
------------

Every change was run side by side with the old deck on the same figures, and its record gives the
largest difference.

- Bench clocks and select wires as B sources, so that they set no breakpoints, in benches ``pi``,
  ``pi_steps``, ``slicer`` and ``balance`` and in the phase table. The phase table reads each code
  on one ck0 edge after a power-up of five periods, since vbn is held at its operating point, and
  pi_steps starts its bias from its operating point. The phase table took 42 to 49 CPU-s a reading
  against 131 to 143, and it is read nine times a run (doc/runs/pi_cost.rst).
- The transistor lane's Newton test at ``reltol=0.1`` and ``vntol=1e-3``: the step limit sets
  every step, so the iterations are already converging fast when the test stops them, and a point
  takes three iterations instead of four. Every bit came out the same at every corner, and the eye
  height moved by 0.07 mV at most (doc/runs/lane_cost.rst).
- The slicer's sampling-window sweep in two passes, coarse and then fine around each turn, and an
  offset search that does not simulate again a level that it has already read
  (doc/runs/slicer_cost.rst).
- taucal's trials start their operating point from the trial before, which saves its gmin
  stepping, and bench ``balance`` ends its deck after the last read (doc/runs/balance_cost.rst).
- The logic without a reset on its data-path registers, the interpolator wires decoded once, and
  the core at 50 % utilisation: 8140 cells routed in the run of 7af91d9 instead of 9047
  (doc/logic.rst). The router's cost hardly moved in CI.
- The logic's Verilator model compiled as one C++ file, about 24 CPU-s a build instead of 31 (11
  builds a run), and the model bench's tests no longer build it under a faked harness (pytest 61
  CPU-s instead of 189).

Solver options
--------------

KLU is on in every transient deck of the lane, the clock path, the interpolator, the deserialiser,
bench ``balance``, the comparator and the slicer, where the matrix holds hundreds of devices. It is
off in the AC and noise decks, because ngspice's ``.noise`` breaks under it and the AC decks take a
few seconds, and in the calibration comparators' transient decks, where a seed deck of bench
``rcal`` took 2.52 CPU-s without it and 2.69 with it. Tolerances are ngspice's defaults everywhere
but in the transistor lane.

Tried and not kept
------------------

- The router's thread count: detailed routing's first two passes took 15 min 11 s of CPU with six
  threads and 15 min 12 s with two, run side by side from the global route of 615a2f9.
- Verilator's run-time library at ``-O0`` (about 4 CPU-s less a build), since the logic's runs on
  the model were not measured with it.
- A 150 ps step limit on the comparator's flip decks, the 2.5 ps step limit on the lane, and
  ``method=gear`` on the lane and the deserialiser: each moved figures more than it saved
  (doc/runs/balance_cost.rst, doc/runs/lane_cost.rst, doc/runs/deser_cost.rst).
- Bench ``deser``: its words decks already run at the 2 ps step limit with B sources, 4.3
  iterations a point, and 110 of 119 CPU-s in the devices.

Earlier rounds
--------------

Before 374668c, padded cells and derated M2 and M3 at global routing took the flow from 73 to 52
CPU-minutes on 3 cores (doc/failures/flow-route-cost.rst). OpenMP's idle threads in the stock flow
sleep instead of spinning (doc/failures/flow-spinning-threads.rst). The phase table held vbn at the
bias's operating point and powered up for 1 ns instead of 2.75 ns, bench ``model`` and bench
``lane`` run the interpolator's decks and the logic's build beside their other block figures, and
bench ``deser`` holds vbn as well (doc/runs/deser_cost.rst). A store of ngspice results keyed by
each deck's content was dropped unmerged, because benches share no results and write no cache.
Looser tolerances on the phase table, instance multipliers on the interpolator's cells and a
phase table read at every fourth code were tried and not kept.

Two cores
---------

The run held to two cores (``taskset -c 0,1 /usr/bin/time -v bash .ci/run`` on a clean clone of
7af91d9, with ``CI=true`` and no HOME) took 52.1 minutes and 101.9 CPU-minutes. The spec check took
43.2 minutes, with pytest beside it for its first 3 minutes, and the faults group 8.3 minutes.
signoff ran two benches at a time, and the flow bench held one of the two places for most of the
spec check, with its detailed router on two threads for 21.6 minutes. Every item printed the same
figure as in the 8-core runs. It took as much CPU as the 8-core run of the same commit (101.9
against 102.2 CPU-minutes), and its detailed router 1212 CPU-s against 1268.
