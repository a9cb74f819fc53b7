powcmp: no decision when az follows strobe at once
==================================================

The StrongARM evaluates while both strobe and az are low. With az rising at the
same instant as strobe fell, that interval was empty, so up never changed from
its reset state in any window of the first transient runs (tt, code 68, ratios
0.8 to 1.25 of nominal, up stayed 0).

The control timing now leaves a gap of at least 1 ns (two clk2g cycles) between
the fall of strobe and the rise of az. The decision is taken in that gap and the
set-reset latch holds it through the next az and window.
