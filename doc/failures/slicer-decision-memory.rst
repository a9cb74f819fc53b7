Slicer: decision memory through the output latch
================================================

The first slicer drove a NAND set-reset latch straight from the StrongARM nodes an and ap.
Fed with a differential input of 1 mV that changes sign every cycle, it returned the same
decision on every clock at tt, slow and fast (a 1.1 ns transient with a 250 ohm source and
1 fF loads). The likely cause is that the held state sets the gate capacitance of the NAND
inputs. On the side whose series NMOS has its source grounded the channel is formed, on the
other it is not, and the latch node with the larger load falls more slowly. The last decision
was favoured by more than 1 mV.

We put an inverter behind each latch node and drove a set PMOS and a clear NMOS per output,
with a weak keeper. The set PMOS was still driven from an and ap directly, and the offset
search of ``benches/slicer.py`` at tt then stopped on the slicer without mismatch with
"decisions not monotonic (0000101111)". Forcing the previous decision low or high before each
test level showed thresholds of -0.25 mV and +0.25 mV. We take the set PMOS to be the cause,
because its gate capacitance depends on whether its output is already high.

The set devices now take a second inverter, so each latch node drives only one inverter whose
state is the same after every reset. The same forced test reads a memory of at most 0.3 mV at
slow and below 0.1 mV at tt. The search still takes the first high decision of an ascending
sweep, so every threshold is read after a run of low decisions.
