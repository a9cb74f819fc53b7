powcmp: transient stalls at the decision
========================================

Runs with a 20 ps or 50 ps maximum step stopped with "timestep too small" at
the first StrongARM evaluation, and at the operating point the set-reset latch
sat at its metastable point (q and qb near 0.33 V), after which the run also
stalled within a nanosecond. A 2 ps step over the whole run works but took
4.5 minutes for two windows.

The benches now give the latch its state with .ic, lower gmin to 1e-15, and
place breakpoints every 2 ps from 30 ps before to 300 ps after each decision,
with a 50 ps step elsewhere. Two windows then take about 27 s, and the decisions
match the 2 ps run. Any deck that contains powcmp needs the same treatment, or a
1 ps step.
