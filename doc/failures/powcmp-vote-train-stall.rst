Comparator flip decks: ngspice stops with a coarser decision train
==================================================================

Each decision of the powcmp decks gets a train of breakpoints spaced 4 ps, and every breakpoint
cuts the time step to a tenth, so the trains hold about a quarter of the time points of a flip
deck. The flip and mismatch decks read lip - lin 50 ps before strobe falls, ahead of the train,
and only check that up follows it, so we tried a train spaced 8 ps on those decks and kept the
4 ps train on the latch decks, whose thresholds had moved with the spacing.

By hand, the code-34 deck of bench ``powcmp`` at tt then took 1831 time points instead of 2094
and 7.9 instead of 9.2 CPU s, and lip - lin before the decisions moved by 7 uV or less. In the
whole bench at tt (``signoff sim signoff/lepsa.toml powcmp --corner tt``) the deck of mismatch
seed 1 stopped with "timestep too small" at 147.206 ns, 6 ps after the second fall of strobe, and
ngspice named the bias's vref node.

The flip and mismatch decks keep the 4 ps train.
