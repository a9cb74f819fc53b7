powcmp: squarer drains in the linear region
===========================================

In the first version the current memories were four-device slvt stacks, which
held the integration nodes at 0.28 V. The squarer sources sit near 0.2 V, so the
input devices had less than 0.1 V across them and left saturation as soon as the
node fell during the window. With equal 0.13 V peak-to-peak at the squarer gates
the P2 squarer moved its drain current by 2.6 % instead of the 19 % that the
exponential law gives, and the response changed with the node voltage (tt,
experiment deck with 0-V probes in the squarer drains).

Two-device 16-fin stacks now hold the nodes at 0.42 V, which leaves the squarers
0.2 V of drain-source voltage.
