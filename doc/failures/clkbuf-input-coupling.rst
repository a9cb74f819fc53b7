Clock buffer: AC-coupled inputs turned code steps and common-mode moves into edge movement
==========================================================================================

clkbuf now takes each interpolator output through two DC-coupled preamplifiers. Each is an nmos
pair (8 fins, slvt) with a pmos mirror load (8 fins, lvt), the two have swapped inputs, and they share
a 16-fin tail whose gate sits at the supply because the block has no bias port. Their outputs
(``xp``, ``xn``) drive the inverter chains and cross-coupled stages that were there before. The
CMOS levels therefore cross where the differential input crosses, and the interpolators' common
mode only changes the pairs' current.

Cause
-----

Before, each input went through 10 fF into an inverter that biased itself through 50 kohm. Two
misses came from the time constant of about 300 ps that this gave.

A code step that changes a cell's high select bit leaves a short differential pulse on the
interpolator output (pi-code-step-clkbuf.rst). The coupling stored it as a baseline shift, so ck0
moved by up to three times the static step and then crept back. ``pi_steps`` read 4.65 ps at slow
against 4 ps.

At slow, vbn's last 20 mV of settling pulls the interpolators' output common mode down by about
110 mV between 1.5 and 4 ns (deser-clock-startup.rst). The coupled inputs followed only as fast as
the feedback resistors restored their bias, so the delay from the bench clock to ck0 grew from 97 ps
to 114 ps, and with mismatch seed 1 on both interpolators and clkbuf, ck90 drifted from -1.1 ps at
1.5 ns to -4.4 ps at 3.9 ns (clkbuf-quadrature-mismatch.rst).

Fix and results
---------------

Two sizes were first compared on clkbuf alone, driven by ideal sine sources (140 mV per side
through 300 ohm and 10 fF) whose common mode fell by 110 mV between 1 and 2 ns, with the slicers
and two port loads on every phase (development decks in /tmp/clkbuf/dev, 2026-12-20). Both kept
the three phases within 0.7 ps of quadrature, and their delay moved by at most 0.5 ps from 1.5 to
2.0 ns, while the common mode fell, and by less than 0.05 ps after.

.. list-table::
   :header-rows: 1

   * - pair, load, tail fins
     - corner
     - ip to ck0
     - power
   * - 4, 4, 8
     - slow
     - 44.6 ps
     - 0.32 mW
   * - 8, 8, 16
     - slow
     - 41.1 ps
     - 0.43 mW
   * - 4, 4, 8
     - fast
     - 27.3 ps
     - 0.52 mW
   * - 8, 8, 16
     - fast
     - 25.1 ps
     - 0.75 mW

The larger size was kept because its pair halves the threshold mismatch that reaches the
crossing. The table below compares the benches before (clkbuf.sp md5 61ebc4cb) and after (md5
9489e024), all runs of 2026-12-20 with ``signoff sim signoff/lepsa.toml BENCH`` unless named as a
development deck.

.. list-table::
   :header-rows: 1

   * - figure
     - corner
     - before
     - after
   * - ``pi_steps`` edge move, boundaries 16 and 48
     - slow
     - 4.65 ps
     - 2.15 ps (/tmp/clkbuf/a1_steps_slow)
   * - ``pi_steps`` edge move, boundaries 16 and 48
     - fast
     - 2.24 ps
     - 1.83 ps (/tmp/clkbuf/a1_steps_fast)
   * - edge move at boundaries 16, 32, 48 and 0 (development decks of the bench's own deck)
     - slow
     - 4.76, 3.64, 3.33, 3.69 ps
     - 2.15, 2.18, 1.78, 2.12 ps
   * - ck90 skew with seed 1 at 1.5, 2.0, 3.0 and 3.25 ns (development deck of the clock deck)
     - slow
     - -1.1 ps to -4.4 ps at 3.9 ns, still moving
     - +1.12, +1.30, +1.50, +1.52 ps
   * - ip to ck0 at 1.5, 2.5 and 3.5 ns, words deck
     - slow
     - 97 to 114 ps
     - 87.2, 87.2, 87.3 ps

After a code step ck0 now moves once, by about the interpolator's static step, and then holds
within 0.08 ps. The largest move at slow is the step back across the boundary, which is the
largest static step there.

The shorter delay at slow broke the deserialiser testbench's slicer timing on its first run (a
slicer input changed 31.1 ps from its sampling edge, against 40 ps, /tmp/clkbuf/a1_deser_slow).
The slicer inputs are now timed for 87 ps at slow, the delay read from the words deck. At fast the
words deck read 63.8 ps with the inputs timed for 55 ps (/tmp/clkbuf/a2_deser_fast), but with
them timed for 64 ps it stopped at 3.835 ns with "timestep too small" on ``xbias.vref``, after a
singular matrix at ``d0in`` (/tmp/clkbuf/a3_deser_fast). The fast inputs stay timed for 55 ps,
which leaves about 50 ps between every input change and its sampling edge.

The clock deck now runs to 3.0 ns at slow, and it takes its figures from the last four periods
only if ck90's skew moved by less than 0.25 ps over the last 0.5 ns. On the seed-1 deck above that
move was 0.08 ps from 2.5 to 3.0 ns and 0.18 ps from 1.5 to 2.0 ns. At fast the skew moved 0.001 ps
from 2.5 to 3.0 ns (/tmp/clkbuf/a4_deser_fast), so the deck stays at 2.0 ns there, where it costs
about two CPU-minutes less.

The ``deser`` bench with this clkbuf (2026-12-20) reads no errors at slow and fast, 43.7 ps of setup
and 41.8 ps of hold at slow, and over seeds 1 and 2 a quadrature error of 1.43 ps at slow and
0.56 ps at fast and a duty-cycle error of 1.91 % and 0.91 %, with ck90's skew moving 0.15 ps and
0.03 ps over the last 0.5 ns (/tmp/clkbuf/a5_deser_slow, /tmp/clkbuf/a6_deser_fast). clkbuf draws
0.34 mW at slow and 0.54 mW at fast, against 0.14 and 0.19 mW before. The bench took 5.4 and
5.2 CPU-minutes, against 4.8 and 5.8 before. Hold at fast stays at 35.5 ps, as before
(deser-fast-hold.rst).
