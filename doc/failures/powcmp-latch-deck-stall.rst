Comparator latch seeds: ngspice stops when az rises after the decision
======================================================================

The first version of the latch seed decks in the powcmp testbench ran each cut-out latch for its
whole period and read up 1 ns after strobe fell, as the comparator decks do. At tt and slow all
100 decks ran through, but at fast the third deck of seed 4 stopped with "timestep too small" at
3.54 ns, 40 ps after az rose again, and ngspice named the latch's azb node. The whole comparator
does not stall there because the rest of the block loads az and azb, which the cut-out copy
does not have.

up has reached its rail 0.5 ns after strobe in every deck at tt and slow (checked on the waveforms
of those runs), so the decks now read up 0.6 ns after strobe and end 0.1 ns later, before az
rises. A level of up still within 40 % of the supply from mid-rail at that time fails the bench.
All 20 seeds then ran through at fast.

A decision train of breakpoints spaced 20 ps or 8 ps instead of 4 ps, and a bare 10 ps step
limit without a train, were tried to make the decks cheaper. The first and the last stopped
right after the decision; the 8 ps train ran through, but moved seed 3's threshold at slow by
0.25 mV against the 4 ps train. The decks keep the comparator's 4 ps train.
