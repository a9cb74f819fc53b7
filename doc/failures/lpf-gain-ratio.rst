lpf: gain ratio drifts at the fast corner
=========================================

With the load resistors tuned at tt (8.95 kohm and 4.845 kohm), the lpf bench
reads a gain ratio of 1.7694 at tt and 1.7684 at slow, but 1.668 at fast
(``signoff sim signoff/lepsa.toml lpf --corner fast``), 5.7 % below 1.77 against
a 1 % budget. The ratio depends on the output resistance of the pmos current
sources and the input pair as well as on the load resistors, and that part
moves with process and temperature. Two-device pmos stacks (ratio 1.79 at tt,
1.76 at slow, 1.67 at fast) and a 60 % pmos share did not help.

The fix is not done. The next step is a cascoded load whose output resistance
is at least 50 times rload, which needs the common mode of both filters
brought closer together.
