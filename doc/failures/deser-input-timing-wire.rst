Deserialiser bench: input timing after the routes
=================================================

Bench ``deser`` drives each slicer from its own source, timed for the clock delay from ip to ck0
that the corner gives. The route estimates moved that delay from 87 ps to 93.9 ps at slow with
``wire = 1`` and to 109.4 ps with ``wire = 2`` (66.1 and 71.1 ps at fast; 93.1, 106.6, 65.9 and
70.6 ps after clkbuf's driver change, in ``make wire-loads``), so at ``wire = 2`` an
input changed 30.3 ps from its sampling edge at slow and 35.3 ps at fast, under the bench's own
40 ps, and the run stopped before it counted a bit.

The inputs are now timed halfway between the two loads' delays (102 ps at slow, 69 ps at fast),
which leaves about 45 ps at slow and 50 ps at fast either way. At slow with ``wire = 2`` the
clocks also settle 0.14 ns later after power-up, which left only 11 bits at the large level
against the bench's 16, so the slow run is one word longer.
