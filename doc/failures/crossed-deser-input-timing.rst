Deserialiser bench: slicer inputs mistimed at the fast crossings
================================================================

Bench ``deser`` times each slicer input for the clock delay from ip to ck0 that it expects at the
corner (102 ps at slow, 69 ps at fast), and it stops when an input changes within 40 ps of its
sampling edge. A crossing keeps the corner's name, so the fast crossings get the fast timing.

After the bench began to hold vbn at the bias's operating point and to put clkbuf's mismatch into
the words decks, it stopped at both fast crossings of doc/runs/crossed_corners.rst. The delay there
is 79.7 ps (fast process, 125 C, 0.665 V) and 79.8 ps (fast process with R and C at +15 %), so an
input changed 38.6 and 39.4 ps from its sampling edge. The margin was the same from ck0's settling
to the end of the run, so it is the inputs' timing and not the start-up (``signoff sim
signoff/lepsa.toml deser --corner fast --at temp=125 --at vdd=0.665``, and ``--at rscale=1.15 --at
cscale=1.15``, on branch deser, commit bdf2932). Both slow crossings ran through with every bit
right, 45.78 ps of setup and 46.96 ps of hold at least.

This is not fixed. The inputs could be timed from the clock delay of the run itself, for example
from an operating point or a short clock-only deck, rather than from the corner's name. It stands
in signoff/pending as ``crossed-deser``.
