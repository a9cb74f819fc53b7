LEPSA datasheet
===============

LEPSA is a 16 Gb/s NRZ receiver slice in the ASAP7 FinFET kit at 0.7 V. A two-stage CTLE, whose
boost is adapted by spectral balancing, feeds four StrongARM slicers at half rate. A phase
interpolator on the bench's 8 GHz quadrature clocks places the samples, two 1:8 deserialisers bring
data and edge samples to 2 GHz, and the logic closes the CDR and the boost loop. The design is
pre-layout, on the kit's predictive models, so every transistor figure comes from schematics with
estimated wire loads.

Floorplan estimate
------------------

No analog block is drawn, so the slice's routes are estimated from a floorplan sketch
(``make floorplan``, lepsa/floorplan.py). Each block's area comes from its devices: a fin takes
27 nm by two 54 nm gate pitches, and we allow ten times that for dummies, guard rings, well ties
and the block's own routing. The kit has no capacitor or resistor device, so capacitors are taken
as MOM combs at 4 fF/um2 and resistors as a 1 kohm/square layer at 0.02 um2 per kohm. The pads'
own 200 fF sit in the pad ring and are not counted.

Blocks are placed by hand with the signal flowing from the pads on the left to the logic on the
right, the clocks coming down from the top and the balancing loop below the data path. A route's
length is the half perimeter of its pins' box times the Steiner correction for its pin count
(Cheng, "RISA: accurate and efficient placement routability modeling", ICCAD 1994, with the values
of the crossing-count table in VPR's placer). A pin sits
halfway between its block's centre and the edge facing the net's other ends, except where a short
route matters and the pin is placed by hand. The termination legs sit at the pads, and ctle1's
input pair faces them, so the pads' route reaches only ctle1's gates. ctle2's outputs face the
slicer column with both filters' inputs just below it, and the filters' outputs face the
comparator's inputs. The pads' pair and the four sampling clocks are routed to equal lengths.

Each route's capacitance is its length times the capacitance per micron of its layer, taken from
the layer RC table of the ASAP7 platform of the OpenROAD flow scripts (0.15 to 0.19 fF/um for a
minimum-width line on M2 to M7). It comes on top of the 0.15 fF local-net estimate, and the
parameter ``wire`` scales both. The slice is signed off at ``wire = 2``, and
doc/runs/wire_loads.rst gives every row at both loads. The kit's device card carries no junction
or fringe capacitance, so the wire loads are the only diffusion estimate.

The lane carries the routes' capacitance but not their resistance. The fast routes are drawn five
minimum widths wide, which the kit's width table allows, and each one's Elmore delay into 10 fF
stays under its budget (1 ps for the data path and the 8 GHz clocks, 4 ps for the divided clocks,
8 ps for the words), so the floorplan script fails if a route goes over. Note that a line wider
than the minimum carries more area capacitance than the table's figure, which the estimate covers
only through ``wire = 2``.

.. include:: runs/floorplan.rst

.. figure:: plots/floorplan.png

   Floorplan estimate of the analog slice, from lepsa/floorplan.py.
