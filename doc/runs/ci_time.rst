CI time
=======

CI runs `make test` on a clean clone: pytest beside ``signoff run signoff/lepsa.toml``, whose spec
check runs every bench at its corners and whose faults group then reruns the rows of the five
planted faults. It must finish within 30 minutes on 8 cores and use about 100 CPU-minutes, so that a
2-core machine stays inside CI's 120 minutes. Neither holds yet.

.. list-table:: Clean-clone CI runs (``/usr/bin/time -v bash .ci/run``)
   :header-rows: 1

   * - run
     - wall
     - CPU (user and system)
     - spec check
     - flow start, length
     - faults group
   * - 70918a7
     - 48.3 min
     - 246.8 min
     - 1674 s
     - 337 s, 1337 s
     - 1177 s
   * - 835281a
     - 40.0 min
     - 248.4 min
     - 1696 s
     - 439 s, 1257 s
     - 643 s
   * - c061d30
     - 39.6 min
     - 245.6 min
     - 1659 s
     -
     - 662 s

A run of 763b388 in between took 61.3 minutes while four other jobs shared the machine, and bench
``model`` timed out there (doc/failures/model-bench-timeout.rst), so its figures are left out.

Where the time goes
-------------------

In the run of 835281a the stock flow was the longest chain: it started when the benches ahead of it
in the specification's order had freed a slot, and its detailed router took 47 CPU-minutes, its
first three passes rerouting every net (doc/failures/flow-route-cost.rst). The transistor lane took
695, 611 and 899 CPU seconds at typical, slow and fast, and its block figures, which bench ``lane``
and bench ``model`` each measure at every corner, 317 to 366 CPU seconds a reading. Among the
faults, the layout slip reruns the router's first pass (313 s of wall time on 8 threads), and the
lpf slip reruns bench ``model`` at three corners one after another (about 10.5 minutes).

.. list-table:: Wall seconds of the benches summed over their corners
   :header-rows: 1

   * - bench
     - 70918a7
     - 835281a
   * - lane
     - 3294
     - 3321
   * - model
     - 1406
     - 937
   * - deser
     - 922
     - 674
   * - pi_steps
     - 735
     - 886
   * - pi
     - 688
     - 880
   * - slicer
     - 438
     - 590
   * - powcmp
     - 416
     - 481
   * - balance
     - 352
     - 413
   * - rcal, taucal
     - 365
     - 441
   * - flow
     - 1337
     - 1257

What was cut
------------

These are the recorded attempts at the cost.

1. The router (doc/failures/flow-route-cost.rst): padded cells and M2 and M3 derated at global
   routing took the flow from 73 to 52 CPU-minutes on 3 cores.
2. A store of ngspice results keyed by each deck's content took bench ``lane`` at typical from 1071
   to 583 CPU seconds with the same figures. It was dropped unmerged, because benches share no
   results and write no cache.
3. The runs of 590d353 to 835281a:

   - The phase table holds vbn at the bias's operating point from the start and powers up for 1 ns
     instead of 2.75 ns (4 ns at slow): 2878 time points instead of 4060 to 4900, with tables
     within 0.09 ps of the old (doc/model.rst).
   - OpenMP's idle threads in the stock flow sleep instead of spinning: global placement took 60
     CPU seconds instead of 279 (doc/failures/flow-spinning-threads.rst).
   - Bench ``model`` and bench ``lane`` run the interpolator's decks and the logic's build beside
     their other block figures, so bench ``model`` took 241 to 282 s a corner instead of 340 to 370
     (``signoff sim model`` at the three corners, same figures), and the faults group fell from 1177
     to 643 s.
   - Bench ``deser`` holds vbn in the same way and reads its clocks from its two seeded words decks:
     472 to 295 and 468 to 343 CPU seconds at slow and fast, side by side (doc/runs/deser_cost.rst).

Tried and not kept: looser ngspice tolerances on the phase table (``reltol=2e-3``, Gear, a larger
``vntol``) took 188 to 204 CPU seconds against 195, because the 2 ps step limit and the sources'
breakpoints set the time points. Instance multipliers on parallel interpolator cells gave a different
output in ngspice (70 mV of a 155 mV swing on two cells against one with m = 2). Reading every
fourth code of the phase table would have missed the clock buffer's correction by up to 0.44 ps at
fast. A 30 % core at density 0.4 cost the router's first pass more (18.8 against 17.7 CPU-minutes,
1368 against 1259 violations).

What remains
------------

By the side-by-side figures above the cuts save about 20 CPU-minutes of work, but the run of
835281a used as much CPU as that of 70918a7. The same work cost more CPU there: the transistor lane
took 695, 611 and 899 CPU seconds against 603, 571 and 802, and the detailed router 2791 CPU seconds
(user) against 2408. We put that down to the load, not measured apart: the flow now reaches its
router while the spice benches still run, and bench ``model`` and bench ``lane`` run two or three
processes each. With more processes than cores
the benches that did not change also took 15 to 35 % longer in wall time (bench ``pi`` 688 to 880 s,
bench ``slicer`` 438 to 590 s). pytest took 368 s beside it instead of 145 s, with 956 cases instead
of 859.

What is left is out of reach with the present design: the router's first three passes (about 40
CPU-minutes, and about 15 more under the layout slip), the transistor lane (about 37 CPU-minutes for
128 counted bits at the step limits of doc/failures/lane-fast-timestep.rst) and the block figures
read twice at every corner (about 33 CPU-minutes) already pass 100 CPU-minutes. Larger cuts need the
design to change: the interpolators hold 896 of the lane's 2235 devices and most of the phase
table's, and 1257 tie cells sit on the set pins of the logic's reset flip-flops.
