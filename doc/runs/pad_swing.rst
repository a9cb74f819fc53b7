Pad swing of the lane
=====================

The lane bench does not print its pad voltage, so we rebuilt the lane's input side on its own:
the transmitter of ``benches/lane.py`` (0.8 Vppd into a matched load, 25 ps edges) with the lane's
PRBS7 bits and run length, ``channel_long``, and term, both CTLE stages and the bias at the codes
of ``benches/lane_codes.toml`` (boost 9, termination trim 8). The deck starts from the operating
point of the first bit held for good, which the lane never sees, so the figures are taken from the
lane's eye window on (2.6 ns to the end, just over one PRBS7 period).

The run was ``python3 benches/pad_swing.py --corners tt,slow,fast --jobs 2 --table`` on branch
headroom, with the circuits of commit 33175e8.

.. list-table::
   :header-rows: 1

   * - corner
     - largest (V)
     - smallest (V)
     - peak to peak (Vppd)
   * - tt
     - 0.3101
     - -0.2992
     - 0.609
   * - slow
     - 0.3339
     - -0.3213
     - 0.655
   * - fast
     - 0.2830
     - -0.2741
     - 0.557

The widest swing comes at the end of the pattern's run of seven ones, and the next widest at the end
of the six zeros that follow it. The slow corner is the widest because its resistors are 15 % high
and the termination stays at trim code 8, so the pads see about 115 ohm.

The same run wrote ``benches/pad_wave.csv``: the slow corner's differential pad voltage from 0.6 ns
before its largest value to 0.9 ns after it, every 5 ps, so it holds both runs. Bench ``op`` replays
this table at the pads at every corner. It first finds the ratio of pad voltage to open-circuit
drive from an operating point at the corner, then scales the transmitter by its inverse, so the pads
reach the table's 0.334 V whatever the termination (``signal_pad_peak_v`` of bench ``op``, 0.3338 V
at slow and 0.3337 V at fast).
