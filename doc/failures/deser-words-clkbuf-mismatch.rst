Deserialiser bench: the words deck stopped at fast with clkbuf's mismatch
=========================================================================

The words deck of bench ``deser`` carried threshold mismatch on both interpolators only, while the
separate clock deck put seeds 1 and 2 on the interpolators and clkbuf. The bench said why: with
clkbuf's mismatch in it, the words deck had stopped at fast. So the retiming margins were measured
without clkbuf's quadrature error (1.62 ps at slow in the CI run of 70918a7).

The stop came from the simulator, not from the circuit. On 20 December, with clkbuf's inputs still
AC coupled and the bias powering up from zero, the deck stopped with "timestep too small" on vbn at
1.59 ns (deser-clock-startup.rst). That has the marks of the failure described in
lane-fast-timestep.rst: with a
2 ps step at fast, the first Newton iterate into a fast clock edge runs past the rails, the OSDI
devices return NaN, and every shorter retry starts from the NaN, so ngspice gives up and names the
first node of its list. Which step fails depends on how the clock edges, the slicer decisions and
the bias's power-up line up, so the same deck with a different seed or input timing can run
through, as the inputs once timed for 64 ps against 69 ps at fast showed.

The stop no longer shows with the current cells. The words deck with seed 1 on both interpolators
and clkbuf ran through its 4.05 ns at fast with the 2 ps step and the bias from zero (the bench's own
deck, run by hand on the cells of commit 93847ac). The bench now holds vbn at the bias's
operating point from the start, which removes the bias's power-up, where the clock deck had stalled
at fast with a 2 ps step. It runs one words deck for each seed with the mismatch on both
interpolators and clkbuf, at slow and fast with the 2 ps step, and all four decks ran through in
``signoff sim signoff/lepsa.toml deser pi_steps -j 2`` on branch deser (commit bdf2932). A deck that
stops early still fails the bench, because every deck must reach its stop time.
