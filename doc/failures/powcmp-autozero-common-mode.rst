powcmp: the auto-zero moved the squarer common mode
===================================================

The first auto-zero took the squarer gates off the coupling nodes and tied them
to vq. Gate leakage through the 1 to 2.2 Mohm bias resistors holds the coupling
nodes 1 to 1.5 mV below vq, so every window started with a common-mode step that
the stored currents did not contain. The P1 squarer current moves about 2.5 % per
millivolt of common mode, which is as large as the signal, and the step depends
on how many squarer cells the code enables. In the powcmp bench at tt the
latch-input difference at the nominal ratio read +63 mV at code 34 and +10 mV at
code 68 and 102, and code 34 did not flip between 0.85 and 1.15.

Shorting the two gates to each other instead kept the common mode but left the
charge sharing between gate and coupling node: the differential step then
alternated in sign from window to window with the signal phase (latch-input
difference -388, +81, -370, +73 mV at code 34).

The auto-zero now shorts the filter outputs at the comparator's pins. The
squarers see no signal, nothing is switched at their gates, and the coupling
nodes keep both their charge and their common mode.
