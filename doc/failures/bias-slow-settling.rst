Bias: vbn took over 4 ns to settle at slow
==========================================

A run of both interpolators and the clock buffer behind the real bias at slow (PI code 10, supplies
ramped over 200 ps) showed ck0 skipping edges until 3.4 ns and vbn still rising at 3.9 ns (0.264 V,
on its way to 0.342 V). The ``pi_steps`` bench failed at slow for the same reason ("the divide-by-4
output has fewer than three rising edges"), and the transistor lane at typical saw the sampling
phase drift by 3 ps between 4 and 11 ns.

The cause is the load on vbn: the CTLE tails (808 fins), the two interpolators' 200 fF of
decoupling each and the filters' tails, about 0.5 pF in all, charged by a single 25 uA reference
unit. The output mirror and the diode-connected reference are now four units in parallel at the
same current density, so vbn keeps its level and the I x R law, for 0.05 mW more. The same run
then gave a regular ck0 from 1 ns and vbn within 2 mV of its final value at 2 ns.
