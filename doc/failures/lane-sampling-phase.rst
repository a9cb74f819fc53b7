Lane: 11 errors with the sampling clock 14 ps early
===================================================

The first whole transistor lane at typical (boost 13, PI code 3, 13 ns run) counted 11 errors in
144 bits, although the eye at xp/xn was 169 mV high and 0.79 UI wide. The PI code had been taken
from a lane with a behavioural interpolator and clock buffer, whose delay differs from the
transistor ones: ``sample_offset_ps`` read -14.3 ps, so ck0 sampled 14 ps before the eye centre,
and the errors sat in the first words while the bias was still settling (see
bias-slow-settling.rst). The PI code was moved 7 codes later, to 10, from that offset.
