CTLE stage output pole below 16 GHz
===================================

The first CTLE stage (300-fin pair, 320 ohm loads, 6-unit cross-coupled tail) put the
output pole of both stages between 8 and 14 GHz at the highest boost code, against a
16 GHz target. The pole is read as G / (2 pi C) of the output admittance at 8 GHz in the
``ctle`` testbench (``signoff sim signoff/lepsa.toml ctle``, all three corners).

Two things caused it. The cross-coupled pair cancelled enough of the load conductance to
raise the output resistance from 320 to about 510 ohm. At the highest code the sources
are held at AC ground, so the pair's Cgd is multiplied through the previous stage's
output impedance, and stage 1 also carried the full gate capacitance of stage 2.

We cut the cross-coupled tail (now 1 unit), raised the pair tails to 50 units with
207 ohm loads, and added neutralisation capacitors from each input to the output of its
own sign (6.3 fF against 7.2 fF of Cgd). The poles now read 16.8 GHz at slow and 18.2 GHz
at tt (stage 1, highest code), and the ctle1 input capacitance fell from 29 fF to 19.5 fF
at slow.
