Flow: global placement spent most of its CPU waiting
====================================================

In the clean-clone CI run of 70918a7, global placement (stage 3_3) took 279 CPU-s and 4:42 wall, and
placement without the pins (3_1) 107 CPU-s, while the same stages took 19 to 62 and 16 CPU-s in runs
of the flow on 3 cores outside CI. In CI the flow runs on all 8 cores at nice 10 beside eight spice
benches.

Cause
-----

OpenROAD's threads are OpenMP's, and an OpenMP thread that waits at the end of a parallel loop
spins for a while before it sleeps. With every core taken by a spice bench, the flow's threads are
scheduled one at a time, so the spinning ones burn the time that the one still working needs.
Measured side by side on the same floorplan (3_2_place_iop.odb of a flow run), stage 3_3 alone with
8 threads at nice 10 beside 8 busy processes: 299 CPU-s and 12:19 wall as installed, 62 CPU-s and
8:10 wall with ``OMP_WAIT_POLICY=PASSIVE``. On an idle machine the detailed router's first pass from
the same global route took 17.6 CPU-minutes (2:30 wall) as installed and 16.6 (2:20) with the
policy set, with the same 1259 violations.

Fix
---

benches/flow.py sets ``OMP_WAIT_POLICY=PASSIVE`` in the environment of the stock flow's make, and a
test checks it.
