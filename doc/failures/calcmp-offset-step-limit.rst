Calibration comparator: a longer step limit stops ngspice at the decision
=========================================================================

The offset decks of the rcal and taucal testbenches spend 2073 of their 2242 time points at the
20 ps step limit, and their figures are decisions only, so we tried a longer limit on them. By
hand, taucal's offset deck of seed 1 at fast (from the baseline CI run of 374668c, only the limit
changed) stopped with "timestep too small" at 3.300, 3.270 and 3.221 ns with a limit of 30, 50
and 100 ps, 0.22 to 0.30 ns after the first strobe rose, and ngspice named the bias's vref node.
At 40 ps the same deck ran through.

A limit that fails at 30 ps and passes at 40 ps gives no margin to rely on for other seeds and
corners, so the offset and trial decks keep 20 ps.
