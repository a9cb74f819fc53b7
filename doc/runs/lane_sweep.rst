Boost sweep of the lane at typical
==================================

``python3 benches/sweep.py --codes 0-15 --jobs 3 --behavioural lpf,powcmp,slicer,pi,clkbuf,deser``

PRBS7 through the 16 dB channel at typical, 256 UI simulated and 176 bits counted, with term, bias
and both CTLE stages on transistors and the back end behavioural (the eye at xp/xn depends on the front
end alone). PI code 16, trims at code 8. ``offset`` is where the data slicers' clock falls against the
centre of the eye (positive: late).

.. list-table::
   :header-rows: 1

   * - boost
     - errors
     - eye height (mV)
     - eye width (UI)
     - offset (ps)
   * - 0
     - 27
     - -22.1
     - 0.000
     - -19.4
   * - 1
     - 10
     - -12.1
     - 0.000
     - -11.6
   * - 2
     - 2
     - 0.3
     - 0.057
     - -6.7
   * - 3
     - 0
     - 15.6
     - 0.369
     - -1.8
   * - 4
     - 0
     - 34.2
     - 0.494
     - 2.1
   * - 5
     - 0
     - 56.1
     - 0.576
     - 4.1
   * - 6
     - 0
     - 81.5
     - 0.639
     - 7.0
   * - 7
     - 0
     - 110.5
     - 0.689
     - 8.0
   * - 8
     - 0
     - 141.6
     - 0.731
     - 10.9
   * - 9
     - 0
     - 156.1
     - 0.765
     - 14.8
   * - 10
     - 0
     - 168.6
     - 0.776
     - 18.7
   * - 11
     - 0
     - 181.9
     - 0.781
     - 21.6
   * - 12
     - 0
     - 190.6
     - 0.784
     - 23.6
   * - 13
     - 0
     - 191.7
     - 0.787
     - 24.6
   * - 14
     - 0
     - 191.9
     - 0.787
     - 24.6
   * - 15
     - 0
     - 191.0
     - 0.771
     - 25.5

The eye opens from code 3 and flattens above code 12. Code 13 is taken for the lane: it has the best
eye height (192 mV) and lies inside the codes 2 to 13 that spectral balancing must reach. The CTLE's
delay grows with boost by about 3 ps a code, so the PI code is chosen after the boost, from the
offset that the lane prints.
