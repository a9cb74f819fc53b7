lpf: output compression from the pmos current sources
=====================================================

The first filter had three-device pmos stacks carrying 70 % of each tail, so
that the load resistors could be large enough for a gain of 2.3. A dc sweep of
the differential input at tt (the lpf experiment deck, 10 kohm load) showed the
slope falling to 60 % at 0.1 V differential input and to 33 % at 0.2 V. The
stacks ran out of source-drain voltage as soon as the output rose about 0.1 V
above its common mode, and the input pair's sources followed the input far
enough to squeeze the tails.

We moved to 48-fin slvt input devices, which lift the sources to 0.23 V, and to
single 24-fin pmos devices carrying three quarters of the tail, whose vdsat is
small. The output now stays linear for about 0.17 V per side around a common
mode of 0.46 V (lpf1) and 0.54 V (lpf2). A gain of 2.3 at 0.7 V cannot carry
larger swings, so lpf1 still compresses when xp/xn exceeds about 0.15 V
differential at low frequency. This residual limit is not fixed.
