Phase interpolator phase drifts after a code step
=================================================

In the code-stepping transient the output phase kept moving for several
periods after a code change. On one quadrant at the fast corner the phase of
code 6 read 29.7 ps, 30.6 ps and 31.0 ps in the three periods after the step
(0.5 ps of drift in the last period), so a measurement taken too early reads
the wrong step.

The cause is vbn. When a cell changes phase, the newly selected tail gate is
charged from vbn through the pass tree, and the 2f ripple of the steering
pairs' common source couples back through the tails. The bench reference
(25 uA into one diode unit) has about 5 kohm of output resistance, so vbn
recovers slowly and every tail follows it.

A 200 fF decoupling capacitor on vbn inside the interpolator cut the
last-period drift to about 0.2 ps, and the pass devices were widened from 2 to
6 fins. The bench holds each code for three periods, measures in the last one
and fails if the phase still moves by more than 0.25 ps over that period. It
prints the largest such movement as ``settle_ps``. A lower-impedance vbn (a
local replica per interpolator) would settle faster and is not built yet.
