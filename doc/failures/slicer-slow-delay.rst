Slicer: clock to output too slow at the slow corner
===================================================

With the output latch isolated by two inverters per side, the slicer built from LVT devices
(tail 8 fins, input pair 8, latch 4 and 4) reached 45.4 ps from the clock to the later output
at slow, 1 mV input and the lowest input common mode of 0.42 V, against the 45 ps target. The
StrongARM took 21 ps to bring its falling node to mid-rail and the first inverter another 11 ps,
because the fixed 0.15 fF wire load on every net dominated the small devices. Scaling the LVT
devices up by about half gave 35 ps, but 43.6 ps with ``wire = 2``.

All devices are now SLVT, the tail is 16 fins, the pair 12, the latch NMOS 8, and the first
inverters are skewed high so that they see the falling node early. The delay at slow is
24.7 ps (29.7 ps with ``wire = 2``) for 31 uW at tt, which is well inside the 0.1 mW budget.
