pi_steps: ngspice stalls on unloaded outputs of the port loads
==============================================================

The ``pi_steps`` bench stopped at fast at 0.53 ns of the power-up with "timestep too small" on
``xbias.vref``, and at tt at 5.05 ns, 50 ps after a code step, on the same node. The bias was not
the cause. A copy of the fast deck that saved every node showed that the last accepted steps ran
normally on ``vref`` while ``lec4`` and ``ldc4``, the outputs of the two deserialiser port loads on
ck4g, went from 0.79 V to 10.7 V in one step. These outputs drove nothing in the bench. The kit's
cards have no junction capacitance and the deck had no wire load on them, so they were nodes
without capacitance behind a 4-fin inverter, which ngspice could not follow through a fast edge.
The named node says little: once the solution runs to NaN, ngspice names the first node of its
list (lane-fast-timestep.rst), and a copy with the slicer inputs changed named ``sq29`` at the same
instant.

Tried on copies of the first fast deck (``steps_16``, 1.2 ns, 2 ps step limit, 2026-12-20):

.. list-table::
   :header-rows: 1

   * - change
     - result
   * - none
     - stops at 0.527 ns on ``xbias.vref``
   * - 100 fF on ``vref`` and on ``x`` in the bias
     - stops at 0.656 ns on ``xbias.vref``
   * - slicer inputs at 0.46 V and 0.44 V instead of one shared node
     - stops at 0.527 ns on ``sq29``
   * - wire load on the ``c`` outputs of the port loads
     - stops at 1.048 ns on ``xbias.vref``
   * - wire load on every output of the port loads and slicers, slicer inputs apart
     - runs through 1.2 ns
   * - at tt, slicer inputs apart (5.4 ns)
     - runs through 5.4 ns

The bench now puts ``{cwire}`` on every output of the slicers and port loads, and the slicers sample
a steady 20 mV input, so none of them sits at its metastable point. The bias is unchanged. The
outputs are still light, and a 5 ps step limit stalls again at fast at 0.42 ns on the same nodes, so
the clock path keeps the 2 ps limit (with KLU, which ran the power-up through).
