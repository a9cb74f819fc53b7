B-source pwl() runs on past its last point
==========================================

When the interpolator benches' select wires were first written as B sources with
``pwl(time, ...)``, a test deck of one wire stepping from 0 to vdd at 100 to 120 ps read 5.51 V at
250 ps with vdd at 0.735 V. The V source's PWL holds its last value, and the B source's ``pwl()``
does not.

Cause
-----

``pwl()`` in a B-source expression extends its first and last segments along their slopes. The
wire's last segment was the step itself, so the level kept rising past vdd after the step.

Fix
---

Every select wire that changes now ends on a flat segment, a last point one period after the last
code window with the level of the point before it, and begins with a flat segment from time 0. A
wire that never changes is a DC source. A pytest case checks that every such wire ends flat and
past the last window.
