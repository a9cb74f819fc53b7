Flow bench: the router counted the machine's cores under taskset
================================================================

A clean-clone CI run held to two cores with ``taskset -c 0,1`` was started on 38e5cea and stopped a
few minutes in, once a reading of benches/flow.py showed that it would pass ``NUM_CORES=8`` to the
stock flow. signoff itself
runs two benches at a time there, since it counts the cores that its process may run on.

Cause
-----

benches/flow.py took its default core count from ``os.cpu_count()``, which counts the machine's
cores and ignores the CPU affinity that taskset, or a CI runner's limit, sets. The router's eight
threads would have shared two cores with the other bench.

Fix
---

The default is now ``len(os.sched_getaffinity(0))``, as signoff's own. On 8 cores nothing changes.
Held to two cores, the run of 7af91d9 gave the detailed router two threads and printed the same
figures as the 8-core runs (doc/runs/ci_time.rst).
