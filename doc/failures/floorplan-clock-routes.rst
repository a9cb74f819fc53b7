Floorplan: unequal sampling-clock routes
========================================

The first route estimate gave each sampling clock its own length from clkbuf to its slicer and
deserialiser ports: 11.8 um for ck90 up to 17.8 um for ck270, 2.08 to 3.14 fF at ``wire = 1``.
Two copies of clkbuf's output chain at slow with ``wire = 2``, one loaded as ck0 and one as ck90,
put 3.70 ps between their rising edges, and ck270 against ck90 4.58 ps (review of the route
estimates). The quadrature budget is 3 ps and the duty-cycle limit 3.75 ps.

The four sampling clocks are now routed to one length, the longest of them (15.8 um), so their
loads match and only clkbuf's own mismatch skews them. The pads' pair is matched the same way,
since padn's pad pin had taken padp's length.
