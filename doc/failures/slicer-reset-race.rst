Slicer: output reset racing the next evaluation
===============================================

One larger LVT sizing used a 1-fin NMOS in the first inverter behind each latch node. At slow,
0.42 V common mode and ``wire = 2``, the delay testbench failed with a wrong decision in cycle 2.
The inverter output fell 35 ps after the falling clock edge, and the second inverter had not
released its set PMOS 100 ps after the rising edge, 25 ps before the next one. A set device still
on at the next evaluation fights the clear device on the same output, which we take as the cause.

The first inverters now have 2-fin NMOS devices. At slow with ``wire = 2`` the set devices are
released 33 ps after the falling clock edge, 29 ps before the next evaluation.
