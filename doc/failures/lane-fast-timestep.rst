Lane and pi_steps: ngspice stops at the fast corner
===================================================

In the whole signoff run, the lane at fast stopped with "Timestep too small" on padp, first at
12.28 ns and, once the CTLE legs were scaled for the balance point, at 1.90 ns. pi_steps at fast
stopped at 0.53 ns on the bias's vref node. Gear integration made the lane stop earlier (1.37 ns),
a 1 ps step limit ran pi_steps through, and at tt a 4 ps limit made the lane stop at 0.48 ns.

Cause
-----

The named node is not where the trouble is. Run side by side on the same fast deck (2 ps limit,
cells of 20 December, 2.5 ns), the lane stopped at exactly 1.9005 ns with the default solver and
with KLU. With the lane instance moved ahead of the channel in the deck, it stopped at the same
instant but named ``xlane.xbias.vref``. With ``set ngdebug`` ngspice printed "non-convergence,
node chp is nan", and chp is the first node of the deck that no source fixes. So the whole solution
vector is NaN, and ngspice names the first node of its list: padp in the lane, vref in pi_steps,
whose bias comes first.

With every node saved, the last accepted steps before both stops we reproduced (1.90 ns with
pulse clocks, 1.275 ns with B-source clocks) show ck0 and ck180 switching at about 120 V/ns, the
divider flip-flop in clkbuf toggling and a data slicer deciding, all with 2 ps steps. At fast the inverters of the clock chains have the highest gain and
the least capacitance (cscale 0.85), so over a 2 ps step the trapezoidal companion conductance
(2C/h) no longer holds down each stage's linearised gain. The first Newton iterate then runs far
past the rails, and the model returns NaN there. ngspice cuts
the step by 8 and retries, but OSDI devices load from the previous iterate (the NaN) rather than
from a prediction, so every retry fails down to 2.5e-24 s.

Tried on copies of the fast deck
--------------------------------

All runs are the lane at fast, cells of 20 December, ``.options klu``, run to 2.6 ns or 3 ns.

.. list-table::
   :header-rows: 1

   * - change
     - result
   * - none (pulse clocks, pwl transmitter, 2 ps)
     - stops at 1.9005 ns
   * - default solver instead of KLU
     - stops at 1.9005 ns
   * - clocks and transmitter as B sources (no breakpoints), 2 ps
     - stops at 1.275 ns
   * - as above with ``rshunt=1e9``
     - stops at 1.275 ns
   * - as above with ``chgtol=1e-16``, so that the truncation error sees femtofarad nodes
     - stops at 1.337 ns
   * - as above with Gear, order 2
     - stops at 1.337 ns
   * - as above with a 1.5 ps limit
     - runs to 2.6 ns
   * - as above with a 1 ps limit
     - runs to 3 ns

Gear and backward Euler put less companion conductance on each node than the trapezoidal rule
for the same step, which is why Gear made things worse. A tighter truncation error check does not
help, because the step that fails is the first one into an edge, chosen while the node was quiet.

Fix
---

The lane bench limits the step to 1.5 ps at fast and keeps 2 ps at tt and slow, and it takes the
clocks and the transmitter from B sources (doc/runs/lane_cost.rst). The whole lane at fast then
runs through its 10.8 ns, in about 600 CPU seconds (doc/runs/lane_corners.rst). A 3 ps limit at
tt stopped the same way at 2.44 ns, so 2 ps is also the most that tt allows. The pi_steps deck at fast needs a step of 1.5 ps or less as well.
