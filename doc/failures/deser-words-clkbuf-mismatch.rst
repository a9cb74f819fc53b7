Deserialiser bench: the words deck stopped at fast with clkbuf's mismatch
=========================================================================

The words deck of bench ``deser`` carried threshold mismatch on both interpolators only, while the
separate clock deck put seeds 1 and 2 on the interpolators and clkbuf. The bench said why: with
clkbuf's mismatch in it, the words deck had stopped at fast. So the retiming margins were measured
without clkbuf's quadrature error (1.62 ps at slow in the CI run of 70918a7).

The stop came from the simulator, not from the circuit. On 20 December, with clkbuf's inputs still
AC coupled and the bias powering up from zero, the deck stopped with "timestep too small" on vbn at
1.59 ns (deser-clock-startup.rst). We rebuilt that state from the bench of commit d7ef65a and the
AC-coupled clkbuf of its parent, seed 1 on both interpolators and clkbuf, and ran its words deck by
hand with ngspice at fast. It stopped at 1.213 ns with "Timestep too small ... timestep = 2.5e-24:
trouble with node xbias.vref". With ``set ngdebug`` KLU called the matrix singular, at numerical
rank 3886 and then 2439 on every shorter retry. That is the signature of the failure described in
lane-fast-timestep.rst: with a 2 ps step at fast the first Newton iterate into a fast edge runs past
the rails, the OSDI devices return NaN, every retry starts from the NaN, and ngspice names the first
node of its list (the bias comes first in this deck). The same deck with d7ef65a's DC-coupled clkbuf
ran through 1.8 ns. Which step fails depends on how the clock edges, the slicer decisions and the
bias's power-up line up, as the inputs once timed for 64 ps against 69 ps at fast also showed.

The stop no longer shows with the current cells. The words deck with seed 1 on both interpolators
and clkbuf ran through its 4.05 ns at fast with the 2 ps step and the bias from zero (the bench's
own deck, run by hand on the cells of commit 93847ac). The bench now holds vbn at the bias's
operating point from the start, which removes the bias's power-up, where the clock deck had stalled
at fast with a 2 ps step. It runs one words deck for each seed with the mismatch on both
interpolators and clkbuf, at slow and fast with the 2 ps step, and all four decks ran through in
``signoff sim signoff/lepsa.toml deser pi_steps -j 2`` on branch deser (commit bdf2932). A deck that
stops early still fails the bench, because every deck must reach its stop time.
