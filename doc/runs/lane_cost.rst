Lane run cost at typical
========================

Almost all of the lane's CPU time goes into evaluating its 2235 BSIM-CMG devices, about 22 ms
for one Newton iteration of the whole lane on these machines. A run therefore costs
(time points) x (iterations per point) x 22 ms. Everything below was run on 20 December with
the cells of that morning (one snapshot for every row), ngspice 45, ``.options klu``, one thread,
on a machine that other runs kept fully loaded, so the absolute times are high.

Time points
-----------

The step limit, and not the truncation error, sets the step almost everywhere: ngspice's
default ``chgtol`` (1e-14 C) is larger than the charge on any femtofarad node, so the error
check hardly ever cuts a step. The limit cannot be raised, because a 3 ps limit at tt
(stopped at 2.44 ns) and a 2 ps limit at fast both end in a NaN solution (see
doc/failures/lane-fast-timestep.rst). So we removed the time points that ngspice adds
itself. After every breakpoint it cuts the step to a tenth of the last one, and the pulse
sources of the four clocks put eight breakpoints into every 125 ps. The clocks and the
transmitter are now B sources with the same waveforms (a trapezoid built from ``floor``,
``min`` and ``max``, and ``pwl(time, ...)``), which set no breakpoints.

Iterations per point stayed at about four whatever the tolerances: ``abstol=1e-9`` gave 6238
iterations against 6253 and ``reltol=2e-3`` gave 6160 over the same 3 ns, so neither was kept.
OSDI devices start every Newton solve from the last solution without a prediction.

Counted window
--------------

A bit reaches its word about 2.2 ns after it leaves the transmitter, most of it the channel's
1.1 ns. The old bench counted 144 bits from 4 ns in a 13 ns run. The bench now counts 16 words
(128 bits) from 2.75 ns and stops at 10.8 ns, with the comparator's auto-zero from power-up to
8 ns and its window up to 9.75 ns. An operating point instead of the power-up would save at
most 0.55 ns and cannot be found for the lane (doc/failures/lane-operating-point.rst).

Before and after
----------------

Side by side at tt, same cells, 10.55 ns, words counted from 2.5 ns (the first version of the
new window), run by hand with the lane deck (``/usr/bin/time -v ngspice -b``):

.. list-table::
   :header-rows: 1

   * - figure
     - pulse and pwl sources
     - B sources
     - tolerance
   * - errors / bits
     - 0 / 128
     - 0 / 128
     - exact
   * - eye height (mV)
     - 184.79
     - 184.33
     - 1
   * - eye width (UI)
     - 0.7963
     - 0.7955
     - 0.01
   * - sample offset (ps)
     - 0.54
     - 0.61
     - 1
   * - energy (pJ/bit)
     - 0.4532
     - 0.4532
     - 1 %
   * - CPU (s)
     - 573
     - 460
     -

Over the first 3 ns the B sources cut the time points from 2185 to 1516 and the iterations from
8183 to 6253. v(xp) - v(xn) differed by 0.94 mV rms (3.0 mV at most) and the ck0 edges by 0.11 ps
at most. The old bench on the same cells (13 ns, 144 bits from 4 ns, comparator frozen) gave
184.38 mV, 0.776 UI and 0.4529 pJ/bit in 745 s, so 5.2 s a bit against 3.6 s a bit now.

The width differs from the old bench's because the window holds other bits, not because of
the solver: both columns above use the new window. With the final window (16 words from 2.75 ns,
10.8 ns) the bench cost 463 s at tt, 453 s at slow and 598 s at fast (doc/runs/lane_corners.rst),
3.5 to 4.7 s a counted bit, still above the budget of 5 CPU-minutes a corner.
