Deserialiser testbench: clocks from the interpolators start late and drift at slow
==================================================================================

The deserialiser testbench used to drive clkbuf with ideal quadrature clocks of 0.3 V per side. It
now powers up the bias, both interpolators (Q at the I code plus 16, mismatch seed 1 on both) and
clkbuf from the bench's 8 GHz clocks. The first run of that deck at slow read two wrong bits in
the first counted word, and the deck that holds the further mismatch seeds stopped at fast.

At slow, ck0 runs at its period only from about 1.0 ns, because vbn rises slowly under the two
interpolators' decoupling (0.272 V at 1 ns, 0.327 V at 2 ns, 0.342 V at 3.9 ns). The words read
shortly after the clocks start hold bits sampled before they ran, and these were the wrong bits. The
delay from the bench clock to ck0 then keeps growing, from 97 ps at 1 ns to 114 ps at 4 ns. The
interpolators' tails follow vbn's last 20 mV, so their output common mode falls from 0.48 V at
1.5 ns to 0.37 V at 4 ns, and clkbuf's AC-coupled inputs follow that step only as fast as their
feedback resistors restore the bias (run in /tmp/deser/drift_slow, interpolators and clkbuf alone).
Starting the bias at its operating point did not help, because vbn then dips to 0.30 V while it
charges the interpolators and comes back just as slowly. At fast the clocks run from 0.5 ns and the
delay settles at 66.7 ps within 1.3 ns.

The bench now finds where ck0 settles (every later period within 2 % of 125 ps), counts only bits
sampled after that point and aligns the received stream on its last three words. Margins and word
timing are taken from the same point. The slicer inputs are timed for a clock delay of 109 ps at
slow and 65 ps at fast, and the run checks that no input changes within 40 ps of its sampling edge.

The deck with the further seeds stopped at fast with "timestep too small" on the bias's vref node
at 0.42 ns of the power-up with a 2 ps step limit, with and without KLU and with gear integration.
Starting the bias at its operating point moved the stop to 0.19 ns. The deck runs through with a
1 ps limit, which it now uses. The words deck runs through at fast with 2 ps, unless clkbuf also
takes mismatch, in which case it stopped on vbn at 1.59 ns, so its seed stays on the interpolators.

With clkbuf's inputs DC coupled (clkbuf-input-coupling.rst) the delay from the bench clock to ck0
at slow is 87.2 ps at 1.5 ns and 87.3 ps at 3.5 ns (/tmp/clkbuf/a1_deser_slow, 2026-12-20), so
the slicer inputs are now timed for 87 ps there. ck0 still starts only once vbn has come up.
