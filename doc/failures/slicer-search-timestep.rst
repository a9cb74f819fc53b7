Slicer: offset search sensitive to the time step
================================================

To shorten the mismatch testbench we let ngspice choose its own step, up to 3 ps or 4 ps,
instead of a fixed 1 ps. On the same 12 seeds at tt the offsets moved by up to 3.2 mV from
the fixed-step result, and the two settings disagreed with each other. A fixed 2 ps step moved some samples by one search step (0.35 mV). A decision at a few tenths of
a millivolt is evidently sensitive to the integration error of the latch transient.

A fixed 0.5 ps step gave exactly the same offsets as a fixed 1 ps step on all 12 seeds, so
the testbench keeps a fixed 1 ps step and saves time elsewhere (nine levels per stage, KLU).
The operating point of the 41 latches can need source stepping after gmin stepping fails. The
testbench accepts the stepping warnings and fails on any error, abort or warning once the
transient has started.
