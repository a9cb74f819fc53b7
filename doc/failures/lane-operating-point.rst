Lane: no operating point with every block on transistors
========================================================

The first run of the whole transistor lane at typical stopped before the transient with "Transient
op failed, timestep too small", after gmin and source stepping. The lane holds the slicers'
set-reset latches, about fifty static latches in the deserialisers, the divider and the
comparator's latch, all bistable, so the operating-point search has many solutions to fall between.

The lane bench now starts from zero with ``uic`` and ramps every supply, and the transmitter's
common mode with them, over 200 ps. This is the power-up that the divider and the bias start-up
must survive anyway, and bits are only counted after 4 ns.
