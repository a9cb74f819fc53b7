powcmp: kickback and the set-reset latch biased the decision
=============================================================

In the powcmp bench at tt, mismatch seed 3 at code 68 still decided up at 1.04
of the nominal ratio although lip - lin read -7.5 mV just before the decision,
so its flip came out at 1.08. A transient with all windows at the nominal ratio
decided up every time while lip - lin read -2 to -5 mV. Two causes showed up in
the waveforms of lip, lin, on and op around the decision.

* lip and lin hang on the 50 fF storage capacitors, whose other plates sit on
  the 40 kohm preamplifier outputs with almost no capacitance to ground. The
  common-mode kickback of the StrongARM moved lip - lin from -7.3 mV to about
  0 mV before on and op separated. The same path let the 1 GHz ripple of the
  squared 504 MHz test signal reach the latch at about +-5 mV.
* The set-reset latch loaded on and op with gates whose capacitance depends on
  the state it held, so small inputs kept the previous decision.

A larger StrongARM (64-fin input pair) made the kickback worse, and seed 3 then
decided up even at -20 mV.

We added 50 fF from each preamplifier output to vss, which puts a real
capacitance behind lip and lin and a 2 ns pole in front of the latch, and two
inverters between each StrongARM output and the set-reset latch. The buffered
version stalled with "timestep too small" at the az edge after a down decision,
and 2 fF on each buffer node removed that. In the bench's decks at code 68 the
flip is then 1.016 nominal and 1.006, 1.011 and 1.00 for seeds 1 to 3 (seed 3
decides down at +0.6 mV, so the bench falls back to the midpoint).
``signoff sim signoff/lepsa.toml powcmp --corner tt`` agrees (flip 1.016 at
code 68, mismatch error 1.07 %). Code 102 moved from 0.91 to 0.93, and code 34
still does not flip inside 0.88 to 1.12.

The first two windows after the operating point read about 15 to 25 mV higher
at lip - lin than later windows at the same ratio. That came from the phase of
the bench's lpf1 tone, which moved from window to window
(powcmp-bench-phase.rst).

The StrongARM now sits behind a second preamplifier whose own 50 fF capacitors to vss give
lip and lin their capacitance to ground, and every StrongARM device was made four times
larger to halve its offset (powcmp-latch-offset.rst). The seeds' latch thresholds found by the
bench's ladder at tt stayed within 1.5 mV, so the kickback of the larger pair does not
reach the decision as it did here.
