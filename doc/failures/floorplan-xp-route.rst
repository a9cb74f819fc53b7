Floorplan: the data-slicer input route
======================================

The first floorplan put lpf1 and lpf2 beside the deserialisers, so xp and xn ran 42.6 um from
ctle2 to the slicer column and on to both filters, 8.07 fF per side at ``wire = 1``. At slow with
``wire = 2`` this pulled ctle2's output pole from 18.6 GHz to 12.7 GHz in bench ``ctle`` (review
of the route estimates, ``signoff sim ... ctle --corner slow --at wire=2``), against the 16 GHz
that the CTLE's budget asks for with its real load.

The filters now sit right under the slicer column with their inputs on their top edges, and
ctle2's outputs face the column. xp and xn come to 19.0 um and 3.61 fF. Drawn at five minimum
widths on M4, the route's own Elmore delay into 10 fF is 0.91 ps, under the 1 ps that the
floorplan script allows a data route. At slow with ``wire = 2`` ctle2's pole reads 15.5 GHz
(doc/runs/wire_loads.rst), still under the budget's 16 GHz, and the lane's eye moves by less than
1 mV between the two loads.
