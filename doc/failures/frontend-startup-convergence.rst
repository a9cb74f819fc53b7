Start-up transient stopped at fast
==================================

The start-up check in the ``op`` testbench ramps every block supply from 0 V. At fast,
with a 200 ns ramp, ngspice stopped at 80 ns with "timestep too small" on padp
(``signoff sim signoff/lepsa.toml op --corner fast``).

The bench transmitter held the pads at 0.47 V while vdd was still near 0.2 V, so the
pmos ESD clamps were forward biased into a supply that was ramping. A real module's
transmitter is AC coupled and cannot hold the pads up like that, so the start-up decks
now ramp the transmitter's common mode together with the supplies. The bias then
settles within 0.3 mV of its operating point at every corner, on 1 ns and 200 ns ramps.
