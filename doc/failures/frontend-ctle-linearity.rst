CTLE compression at full transmitter swing
==========================================

With 360 ohm of degeneration and a 3-unit cross-coupled tail, two stages at the lowest
code compressed by 7 dB at 0.8 Vppd on the pads. The figure is the secant gain at full
swing over the small-signal gain, from static points in the ``ctle`` testbench
(``compression_db``), first seen in a plain ngspice deck of the same chain at tt.

Each half of the pair has its own tail, so at DC each source follows its gate. Once the
differential input passes about 0.2 Vppd the tail on the low side leaves saturation and
its current falls, which also lifts the output common mode. The cross-coupled pair
steers fully at small swings and loses its gain boost on large ones.

We raised the degeneration to 700 ohm and cut the cross-coupled tail to one unit. The
chain now compresses by 2.0 dB at tt, 2.8 dB at slow (where the untrimmed termination
lets 0.86 Vppd onto the pads) and 1.7 dB at fast. The price is DC gain, now -7.0 dB for
the two stages at tt, and the peaking at the highest code rose to 19 dB, so the
capacitor legs were scaled down by about half.
