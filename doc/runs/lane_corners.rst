Lane at every corner
====================

The whole slice on transistors, PRBS7 through the 16 dB channel, with the fixed codes of
benches/lane_codes.toml (boost 9, PI 8, both trims 8, ratio 68, found at typical). Each run is
``PATH=build/venv/bin:$PATH LANE_PLOT=doc/plots/eye_<corner>.png signoff sim signoff/lepsa.toml
lane --corner <corner>`` on 20 December at 11:51, on the working tree of that time, which held
uncommitted changes to ctle_stage, lpf, powcmp and clkbuf (DC-coupled preamplifiers in the clock
chains) and the filter loads in circuits/lane.sp. The bench counts 16 words from 2.75 ns of a
10.8 ns run. The comparator auto-zeroes from power-up to 8 ns and integrates until 9.75 ns, and
its energy is weighted to the product's cycle (8 ns auto-zero, 1016 UI window, 1 ns hold).

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - slow
     - fast
   * - errors / bits
     - 0 / 128
     - 0 / 128
     - 2 / 128
   * - edge-word errors / steady bits checked
     - 0 / 63
     - 0 / 63
     - 0 / 63
   * - edges sampled early (% of transitions)
     - 100
     - 100
     - 97
   * - eye height (mV)
     - 185.70
     - 174.67
     - 182.40
   * - eye width (UI)
     - 0.793
     - 0.774
     - 0.851
   * - ck0 against the eye centre (ps)
     - -6.3
     - +1.2
     - -13.9
   * - comparator decision (up)
     - 1
     - 1
     - 1
   * - energy (pJ/bit)
     - 0.471
     - 0.361
     - 0.617
   * - of which comparator (pJ/bit)
     - 0.0026
     - 0.0032
     - 0.0029
   * - step limit (ps)
     - 2
     - 2
     - 1.5
   * - CPU (s), user and system
     - 463
     - 453
     - 598
   * - CPU per counted bit (s)
     - 3.6
     - 3.5
     - 4.7

The same command 17 minutes earlier, before the clkbuf change, gave 0 errors at every corner
(tt 183.65 mV, 0.795 UI, +0.6 ps, 481 s; slow 174.43 mV, 0.773 UI, +24.5 ps, 427 s; fast
182.33 mV, 0.851 UI, -11.1 ps, 624 s). With the new clock chains ck0 at fast comes 13.9 ps before
the eye centre with typical's PI code, and bits 127 and 139, each the first bit after a run of four
or five, were read wrong. The eye at xp/xn stayed open through the whole run (186 mV before the
window, 198 mV in it and 201 mV after it), so these errors come from behind the slicer inputs at
that sampling phase, not from the comparator's window.

Every edge bit between two equal data bits equals them at every corner. Across a transition the
edge bit nearly always equals the older data bit: at tt the zero crossings at xp/xn lie 38 to
52 ps (47 ps on average) after the point of the largest opening, so the edge slicers, half a UI
after the data slicers, sample before the crossing. A bang-bang CDR on these edges will settle
with the data slicers about 16 ps later than the largest opening. Before the clkbuf change, at
slow, where ck0 came 24 ps late, the edges fell mostly after the crossing (5 % early).

The comparator draws about 0.04 mW in the lane at tt (0.042 mW during auto-zero, 0.041 mW in the
window), against 0.3 mW in the plan. Its ``up`` stayed high from power-up through the decision at
the end of the window at tt and fast, so these runs alone do not show the decision changing.
