Lane and pi_steps: ngspice stops at the fast corner
===================================================

In the whole signoff run, the lane at fast stopped at 12.28 ns of 13 ns with "Timestep too small"
on padp, and pi_steps at fast stopped at 0.53 ns, during the power-up, on the bias's vref node.
Both benches limit the step to 2 ps with the default trapezoidal integration.

Two changes were tried on copies of the fast decks. Gear integration made the lane stop earlier,
at 1.37 ns, again on padp. A 1 ps step limit ran the first pi_steps deck through (568 s, largest
ck0 step 2.1 ps), but doubles the run time of every deck, and the lane at 1 ps was stopped
before it ended to free the machine. The bias alone starts at fast with a 2 ps limit, so the
trouble comes from the blocks around it. The cause is still open, and both fast rows stand in
signoff/pending.

Two more cases showed up with the CTLE legs scaled for the balance point and the lane at boost 9.
The lane at fast now stops at 1.90 ns, again on padp. At tt, with ``.options klu`` and the step
limit raised from 2 ps to 4 ps, it stopped at 0.48 ns on padp too, while 2 ps and 3 ps limits ran
through. So padp is where the solver gives up whenever the step is coarse or the devices are fast,
which points at the pad node (channel end, termination with its ESD devices and ctle1's input)
rather than at the blocks behind it. Still open.
