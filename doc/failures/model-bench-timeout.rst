Model bench: the time-out at typical and slow in CI
===================================================

In the clean-clone CI run of 763b388 bench ``model`` did not finish at typical and slow within its
10 minutes, so ``settle`` and ``jtol`` had no value there and the spec check ended in an error. The
block figures alone had taken 9.3 minutes at typical (06:43 to 06:52 in that run), against about 4
in a run beside two others, and the bench was stopped in the jitter search.

Cause
-----

That run shared the machine with three other jobs on four cores, and pytest ran beside signoff for
12 minutes. Since 34072ef and 08ba1fa the bench also runs the interpolator's decks and the logic's
build beside its other block figures, so six model and lane benches put up to 18 processes on 8
cores in the first minutes. In the CI run of 70918a7 the bench had already taken 7.9 minutes, which
left little room under 10.

Fix
---

The bench's time-out is 20 minutes (signoff/parts/model.toml), as a guard against a hung run; the
lane bench, which does the same work and then the transistor lane, has 45.
