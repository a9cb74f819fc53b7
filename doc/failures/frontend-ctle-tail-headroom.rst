CTLE tail headroom at slow with tails 10 % high
===============================================

The ``op`` testbench moves every tail by -10 % and +10 % through a current injected into
vbn. At slow with +10 % an early version left only 29 mV between Vds and vdssat on the
cross-coupled tail and 36 mV on the ctle2 tails, against a 50 mV target
(``signoff sim signoff/lepsa.toml op --corner slow``).

The tail runs at the reference unit's current density, so its vdssat is 0.144 V at ss
and 125 C. With 10 % more current the ctle1 output common mode falls by about 20 mV, and
ctle2's sources fall with its input.

We widened the input pair from 450 to 640 fins and ran the cross-coupled pair at a lower
density, which lifts the sources. The worst case is now 53 mV on the ctle2 tails (74 mV
with nominal tails). The wider pair costs input capacitance, which the neutralisation
capacitors were raised to 6.3 fF to hold at 19.5 fF per pin at slow.
