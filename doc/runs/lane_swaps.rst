Lane at typical, one block swapped at a time
============================================

The lane bench (benches/lane.py) was first closed with every block behavioural (benches/behavioural/),
then rerun at typical after each block was swapped for its transistor netlist. Each run is PRBS7 through
the 16 dB channel, 256 UI simulated (16 ns), bits counted from the words read after 5 ns, with the codes
of benches/lane_codes.toml at the time of the run (boost 10, PI 16, both trims at 8). The eye is taken at
the data-slicer input, xp/xn.

.. list-table::
   :header-rows: 1

   * - blocks on transistors
     - errors
     - bits
     - eye height (mV)
     - eye width (UI)
     - CPU time
   * - none (all behavioural)
     - 0
     - 176
     - 310
     - 0.62
     - 100 s
   * - term, bias, ctle_stage
     - 0
     - 176
     - 409
     - 0.73
     - 205 s
