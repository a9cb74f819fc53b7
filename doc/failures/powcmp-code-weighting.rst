powcmp: the flip ratio moves with the ratio code
================================================

The powcmp bench at tt (``signoff sim signoff/lepsa.toml powcmp --corner tt``,
one transient per code, sine inputs at 63 MHz and 504 MHz) flips at 1.00 of the
nominal ratio at code 68, at 0.91 at code 102, and not at all between 0.88 and
1.12 at code 34. With three mismatch seeds at code 68 it flips at 0.96, 0.97
and 1.08. The h-path shunt capacitor was set at code 68, so that code is right
by construction; the others show a weight that grows more slowly than the code.

A disabled P1 cell is switched off at its tail, which changes the gate
capacitance that it puts on the l coupling nodes, and so the l attenuation
moves with the code. We tried keeping every P1 cell running and steering a
disabled cell's current to vdd. In the same bench that moved the flip to about
2.1 at code 34, 1.2 at code 68 and 0.9 at code 102, which is worse, so it was
taken out again. The cause of the remaining code dependence is not yet found;
the next step is to measure each binary cell's signal current alone.

After the plain current replicas were replaced by whole squarer cells on a
common-mode pickoff of each path (powcmp-filter-common-mode.rst) and the h-path
shunt was retuned to 19.2 fF, the same bench flips at 1.021, 1.012 and 1.005 at
codes 34, 68 and 102, within 2.1 % against 5 %, and the three seeds at code 68
flip within 0.9 %. The replicas now carry the same gate-leakage offset from vq
and the same common-mode dependence as the cells they balance, which would
explain the code dependence, but no run separated that from the retuning.
