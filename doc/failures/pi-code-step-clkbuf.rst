Code steps move ck0 by more than the static step
================================================

``pi_steps`` read 5.0 ps at slow against 4 ps, while the largest static step of the interpolator
is 2.75 ps at slow and the steps across a quadrant boundary are about 1.3 ps. The phase of the
interpolator output steps cleanly. On the tt deck of the boundary at code 16 (both interpolators, the bias,
clkbuf and the lane's loads, 2 ps step limit, run on 2026-12-20) the differential interpolator
output moved by +1.41, +1.30, +1.23, +1.49 and -1.48 ps at the five steps, each within the first
period after the change, and by less than 0.02 ps a period after that. ck0 moved by +0.40, +0.44,
+1.86, +2.04 and -2.97 ps on the first edge after each step and then crept 0.1 to 0.25 ps a period
for several nanoseconds. The extra movement is in clkbuf's delay, which fell by 0.7 to 1.0 ps
at the steps that change a cell's low Gray bit, rose by 0.6 to 0.7 ps at those that change the high
bit, and fell by 1.5 ps at the step back from 18 to 17.

The interpolator output carries a short differential pulse at a code step. Averaged over the
period of the step it was -0.8 and +0.7 mV at the low-bit steps and +2.9, +3.8 and +11 mV at the
high-bit steps. A high-bit change swaps the cell from the ``ga`` to the ``gb`` branch, so the old tail
gate is emptied through two devices while the new one fills from vbn through two others, and for
some tens of picoseconds the cell's current is neither the old phase nor the new one. clkbuf's
inputs are AC coupled (10 fF into inverters that bias themselves through 50 kohm), so they hold that
pulse as a shift of the baseline (``xp`` minus ``xn`` was 9 mV after the step from 18 to 17) that
decays in about 300 ps. ck0 moves by the shift over the input slope, about 1.5 ps, and then creeps
back. The static bench reads the interpolator output directly and does not see it.

Two other causes were ruled out on the same deck. With the Q interpolator held at code 30, the
pattern stayed within 0.3 ps, so it is not the two interpolators stepping together. vbn dipped by
2.5 mV and the output common mode rose by 3 mV at every step, with the same sign for both kinds
of step, so the common mode does not explain the changes of sign.

One change was tried on a copy of the same deck: the devices that empty ``ga`` and ``gb`` widened
from 1 to 4 fins. The first-edge moves became +0.20, +0.27, +1.54, +1.71 and -2.94 ps, so the
high-bit steps improved by 0.3 ps and the step back not at all; the change was not kept. A second
copy drove ``Ngb``, ``Nda``, ``Ngq``, ``Ngib``, ``Ndi`` and ``Ndqb`` from a second local inverter
instead of the select wire, so that both sides switch one inverter apart in the same sense. At
slow around boundary 16 the high-bit steps up fell from 2.44 and 2.54 ps to 1.69 and 1.76 ps and
the steps back from -4.76 and -4.40 ps to -4.41 and -4.11 ps. That is not enough, and it was not kept.

Not fixed yet. Each select wire drives one side of the bias tree directly and the other through the
cell's own inverter, so at a high-bit change ``Ngb`` and ``Nda`` switch one inverter delay ahead
of ``Nga`` and ``Ndb``. On a rising bit vbn is shorted to ground through ``Nga`` and ``Nda`` for that
delay; on a falling bit both branch nodes float and the new tail starts late. Driving both sides of
the tree from matched local signals, so that the branch that closes and the branch that opens switch
together, should remove the pulse at its source. In clkbuf, a differential first stage or a shorter
coupling time constant would keep the pulse from lasting.

With the deck fixes of pi-steps-unloaded-outputs.rst the four boundary runs at slow (four periods
a code, every change at the same point of the clock cycle, 2.5 ns power-up, run on 2026-12-20) read
4.76, 3.64, 3.33 and 3.69 ps at boundaries 16, 32, 48 and 0. A variant that held each code for two
periods and an eighth, so that the changes walked through the clock cycle, read only 3.74 ps and
was dropped because it missed the worst case. ``pi_steps`` now runs boundaries 16 and 48, which
between them change each Gray bit of a cell both ways in both branches of the bias tree, and reads
3.17 ps at tt, 4.65 ps at slow and 2.24 ps at fast (``signoff sim signoff/lepsa.toml pi_steps``,
2026-12-20). The row still fails at slow.

clkbuf's inputs are now DC coupled through differential preamplifiers (clkbuf-input-coupling.rst),
and ck0 moves once by about the static step. ``pi_steps`` reads 2.15 ps at slow and 1.83 ps at fast
(/tmp/clkbuf/a1_steps_slow and a1_steps_fast, 2026-12-20), and the four boundaries at slow read
2.15, 2.18, 1.78 and 2.12 ps. The interpolator's select timing is unchanged.
