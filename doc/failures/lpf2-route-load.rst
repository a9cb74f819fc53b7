Balancing filters: lpf2's corner with the routes doubled
========================================================

With the routes in place, the filters' fixed capacitors first gave way to the comparator's inputs
plus the route and local wire at ``wire = 1`` (cext of 27.7 fF and 6.44 fF). At slow with
``wire = 2`` the lpf bench then read 3.10 % (lpf2 at 3720.8 MHz against 3840 MHz), over the 3 %
row (``signoff sim signoff/lepsa.toml rl lpf op ctle``, default wire of 2).

lpf2's whole node is 12 fF, and its wire-dependent part is larger than its 1 um route suggests.
The output's local estimate and route come to 0.34 fF at ``wire = 1``, and the bank's switch
nodes add their own wire loads in series with every bank capacitor that is off. Between
``wire = 1`` and ``wire = 2`` lpf2's corner moves by 4.8 %, while lpf1's 153.5 fF hardly notice.
Sizing the fixed capacitor for one end of that range put the whole move on one side.

The fixed capacitors then gave way to 1.5 times the route and local wire, which the review of the
route estimates read at 1.92 % at slow with ``wire = 2`` and 2.99 % with ``wire = 1``. The rerun at
both loads still found 3.62 % at slow with ``wire = 2``: a 5.6 % swing between the loads leaves no
room for the shared trim's own step of 5.5 %.

lpf2 now runs at half the impedance: 1.5825 kohm on 24.55 fF, with its pair, tails and pmos sources
doubled and its degeneration halved (``scale = 2``), so its gain and output levels stay as they
were and the gain ratio reads the same 1.768 to 1.777. The same wire loads are then half as large a
share of the node, and lpf2 moves by 2.8 % between the loads at slow. Its cload was centred between
slow with ``wire = 1`` and fast with ``wire = 2``, and the filters now read 2.35, 2.57 and 1.41 %
with ``wire = 1`` and 1.11, 0.83 and 2.49 % with ``wire = 2`` at typical, slow and fast
(doc/runs/wire_loads.rst). Both filters together draw 471 uW at typical instead of 338 uW
(bench lpf).
