Boost sweep of the lane at typical
==================================

``python3 benches/sweep.py --codes 0-15 --jobs 5 --behavioural lpf,powcmp,slicer,pi,clkbuf,deser``

PRBS7 through the 16 dB channel at typical, 208 UI simulated and 144 bits counted, with term, bias
and both CTLE stages on transistors and the back end behavioural (the eye at xp/xn depends on the
front end alone). The CTLE legs are the ones scaled by 1.8 for the balance point
(doc/failures/ctle-balance-range.rst). PI code 8, trims at code 8. ``offset`` is where the data
slicers' clock falls against the centre of the eye (positive: late); the behavioural clock buffer
has no delay, so it is not the transistor lane's offset.

.. list-table::
   :header-rows: 1

   * - boost
     - errors
     - eye height (mV)
     - eye width (UI)
     - offset (ps)
   * - 0
     - 35
     - -20.16
     - 0.0000
     - 13.85
   * - 1
     - 9
     - 6.83
     - 0.2603
     - -17.60
   * - 2
     - 0
     - 45.10
     - 0.5336
     - -9.79
   * - 3
     - 0
     - 90.02
     - 0.6483
     - -5.88
   * - 4
     - 0
     - 137.88
     - 0.7210
     - -1.98
   * - 5
     - 0
     - 157.50
     - 0.7668
     - 3.88
   * - 6
     - 0
     - 174.32
     - 0.7733
     - 6.81
   * - 7
     - 0
     - 185.39
     - 0.7776
     - 9.74
   * - 8
     - 0
     - 186.40
     - 0.7807
     - 12.67
   * - 9
     - 0
     - 186.06
     - 0.7760
     - 14.63
   * - 10
     - 0
     - 184.70
     - 0.7580
     - 15.61
   * - 11
     - 0
     - 183.58
     - 0.7352
     - 18.54
   * - 12
     - 0
     - 184.50
     - 0.7201
     - 17.56
   * - 13
     - 0
     - 190.33
     - 0.7019
     - 17.56
   * - 14
     - 0
     - 201.57
     - 0.6620
     - 15.61
   * - 15
     - 0
     - 202.90
     - 0.6257
     - 11.70

The eye opens at code 2 and is flat at 183.6 to 186.4 mV from code 7 to 12, where it is also widest
(0.78 UI at code 8). Above code 12 the height grows with the overshoot while the width shrinks.
Code 9 is taken for the lane: it sits on the flat top of the eye and at the balance point of the
linear study at typical (9.35, doc/runs/balance_study.rst), which is where spectral balancing
should settle. The CTLE's delay moves with boost, so the PI code was chosen after the boost, from
five lane runs at code 9 with every block on transistors (``benches/sweep.py`` with no stand-ins,
before the comparator's common-mode replicas went in):

.. list-table::
   :header-rows: 1

   * - PI code
     - errors
     - bits
     - eye height (mV)
     - eye width (UI)
     - offset (ps)
   * - 6
     - 0
     - 144
     - 185.38
     - 0.7752
     - -6.71
   * - 8
     - 0
     - 144
     - 184.38
     - 0.7764
     - 0.55
   * - 10
     - 0
     - 144
     - 185.41
     - 0.7749
     - 2.79
   * - 12
     - 0
     - 144
     - 185.51
     - 0.7747
     - 5.85
   * - 14
     - 0
     - 144
     - 185.65
     - 0.7748
     - 8.23

PI code 8 puts the data slicers' clock 0.55 ps after the eye centre and is taken for the lane.
