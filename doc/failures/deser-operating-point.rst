Deserialiser testbench: no operating point
==========================================

The first run of the deserialiser testbench at tt stopped before the transient. Gmin and source
stepping both failed and ngspice reported "Transient op failed, timestep too small". The deck holds
about fifty static latches, the cross-coupled inverters of clkbuf and the slicers' set-reset
latches, and every one of them is bistable, so the operating point search has many solutions to
fall between.

We now start the transient from zero with `uic` and ramp every supply from 0 V to vdd over 200 ps.
This is also the power-up case that the divider has to survive, since its state is arbitrary and
there is no reset. Words are read only after 2 ns, and the run at tt then checked every bit of both
words with no error.
