Clock buffer: duty cycle under the route loads
==============================================

In the rerun at both wire loads (``make wire-loads``) the slicer clocks' duty-cycle error read
4.26 % at slow with ``wire = 2`` against 3 %, and 2.44 % with ``wire = 1``. The deserialiser
bench's clock deck alone, per phase and seed, showed every phase's high time shorter by about
1.4 % more at ``wire = 2`` than at ``wire = 1`` (mean -2.3 % against -0.8 %), on top of
about 2 % from mismatch.

clkbuf's output drivers had equal pmos and nmos fins, so the rising edge was the slower one, and
the routes to the slicers and deserialisers (15.8 um, 2.79 fF at ``wire = 1``) stretched it further.
With 11 pmos fins the phases went 2 % high, and with 9 they sit between: 1.80 % and 2.32 % at slow
with ``wire = 1`` and ``wire = 2``, 1.14 % and 1.26 % at fast (deserialiser clock deck, 3 seeds,
16:55 UTC). The drivers now have 9 pmos fins against 8 nmos fins.
