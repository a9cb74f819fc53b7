Lane at typical, one block swapped at a time
============================================

The lane bench (benches/lane.py) was first closed with every block behavioural (benches/behavioural/),
then rerun at typical after blocks were swapped for their transistor netlists. Each run is PRBS7
through the 16 dB channel with both trims at code 8; the eye is taken at the data-slicer input,
xp/xn. The runs were made with ``benches/sweep.py`` (one boost code, the other codes from
benches/lane_codes.toml at the time) or with the lane bench by hand, and their folders were not
kept. Early runs simulated 16 ns and counted words from 5 ns with a 1 ps step limit; from the
whole transistor lane on, 13 ns from 4 ns with a 2 ps limit, to halve the run time.

.. list-table::
   :header-rows: 1

   * - blocks on transistors
     - boost, PI
     - errors / bits
     - eye height (mV)
     - eye width (UI)
     - ngspice time
   * - none (all behavioural)
     - 10, 16
     - 0 / 176
     - 310
     - 0.62
     - 100 s
   * - term, bias, ctle_stage (before their final sizing)
     - 10, 16
     - 0 / 176
     - 409
     - 0.73
     - 205 s
   * - term, bias, ctle_stage
     - 13, 16
     - 0 / 176
     - 192
     - 0.79
     - 287 s
   * - the above and slicer
     - 13, 3
     - 0 / 176
     - 193
     - 0.79
     - 361 s
   * - every block (1 ps limit, 16 ns)
     - 13, 3
     - 4 / 176
     - 184
     - 0.79
     - 1770 s
   * - every block
     - 13, 3
     - 11 / 144
     - 169
     - 0.79
     - 965 s
   * - every block
     - 13, 10
     - 0 / 144
     - 169
     - 0.79
     - 1067 s

The errors with PI code 3 came from a sampling phase taken from the behavioural clock path (see
doc/failures/lane-sampling-phase.rst). With code 10 the data slicers' clock sits 1.9 ps after the
eye centre. The last run draws 0.41 pJ/bit: CTLE 3.05 mW, PI 2.76 mW, filters 0.27 mW, clkbuf
0.15 mW, deserialisers 0.12 mW, term 0.10 mW, slicers 0.08 mW, bias 0.08 mW and comparator 0.02 mW
(its strobe is held low in the lane).
