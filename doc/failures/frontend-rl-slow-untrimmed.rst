Return loss at slow with the termination at code 8
==================================================

The ``rl`` testbench reads 9.58 dB at slow (``signoff sim signoff/lepsa.toml rl --corner slow``),
below the specification's 10 dB, while tt (11.3 dB) and fast (12.7 dB) pass. The bench
holds the termination at code 8 because the calibration does not exist yet.

At slow every resistor is 15 % high, so code 8 gives 115.8 ohm differential, and the pad
capacitance is 15 % high as well. The bench also prints the code that a calibration to
100 ohm would pick and the return loss at that code: code 14 and 10.4 dB at slow.

The first trim switches were a fifth of their legs, and at ss, 0.665 V and 125 C they
were weak enough that slow needed code 15, the end of the range. The switches were
doubled (now a tenth of each leg) and the step raised from 2.3 % to 2.5 % of the nominal
conductance, which leaves one code of margin at slow. Closing the row needs the
calibration in the lane.
