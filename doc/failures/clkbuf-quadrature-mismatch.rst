Clock buffer: quadrature error over 3 ps with mismatch at slow
==============================================================

The deserialiser testbench drives clkbuf from both interpolators (Q at the I code plus 16, code 8)
on the slice's bias. With threshold mismatch on the interpolators alone (delvtrand, 7.5 mV/sqrt(nfin),
seed 1) ck90 sat 0.1 to 0.7 ps from its place at slow, and two seeds at fast differed by 0.02 ps,
so the sixteen unit cells average their mismatch out. With the same draws on clkbuf's devices too,
ck90 sat -4.14 ps (seed 1) and -1.90 ps (seed 2) from its place at slow, and the largest error of
the three phases against ck0 was 4.46 ps, against the plan's 3 ps (bench ``deser``, slow, run in
/tmp/deser/f1_slow on 2026-12-20).

The buffer's chains are built from 2-fin inverters with 1-fin cross-coupled keepers, so each device
carries 5 to 7.5 mV of threshold mismatch, and at slow the first stages see the interpolators'
143 mV swing with slow edges. The two chains (I and Q) are independent, so their delay mismatch
shows directly as skew.

One attempt scaled every device of the chains by four, which halves each draw. At slow the delay
from the bench clock to ck0 then grew by about 1.2 ps per period after start-up, and ck0 stopped
toggling at 3.5 ns (run in /tmp/deser/f3_slow, with the bias started at its operating point). The
unscaled buffer shows the same growth (97 ps at 1 ns to 114 ps at 4 ns, run in /tmp/deser/a3_slow)
but keeps running over the 4 ns of the bench. The growth comes from the interpolators' output
common mode, which falls by 110 mV between 1.5 and 4 ns as vbn settles and reaches the buffer's
inputs through the coupling capacitors (deser-clock-startup.rst). The scaled version was taken back.

The skew also moves with that drift. With seed 1 on the buffer, ck90 went from 0 at 1.2 ns to
-4.46 ps at 4 ns and was still moving, so the bench's figure, taken 1.5 to 2.0 ns after power-up,
reads low at slow (2.21 ps over seeds 1 and 2). This stays open. The fix needs a vbn that settles
within about 1 ns, then larger devices in the buffer's first stages, where the slow edges turn
threshold mismatch into delay.

The drift is gone with clkbuf's DC-coupled input preamplifiers (clkbuf-input-coupling.rst). With
seed 1 on both interpolators and clkbuf, ck90 sat +1.12 ps from its place at 1.5 ns, +1.30 ps at
2.0 ns and +1.52 ps at 3.25 ns at slow (development deck of the clock deck, /tmp/clkbuf/dev). The
clock deck now runs to 3.0 ns and checks that the skew has settled, and reads 1.43 ps of quadrature
error and 1.91 % of duty-cycle error over seeds 1 and 2 at slow (/tmp/clkbuf/a3_deser_slow,
2026-12-20). vbn still settles slowly, but it no longer moves the clocks.
