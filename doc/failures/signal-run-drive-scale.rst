Signal run: the pad drive lost after a second analysis
======================================================

Bench ``op``'s signal run scales the transmitter so that the pads replay the lane's table. The
scale comes from an operating point in the same deck (pad voltage over open-circuit drive), and
``alterparam padscale=$&...`` passes it on before the transient. The first deck of the compression
study ran several operating points after that one and read the scale again each time, and ngspice
stopped with ``RHS "drive*(0.02)" invalid``. A ``let`` vector belongs to the plot of the analysis
that was current when it was made, and each ``reset`` and ``op`` opens a new plot, so the vector
was no longer visible.

Bench ``op`` reads the scale once, right after its own operating point, so it was not hit. The
study now gets the ratio from its own short deck and writes every drive level into the next deck
as a number.
