powcmp: simulation leaks on the held nodes
==========================================

The comparator netlist carried four 1 Gohm resistors, from each current-memory gate (ga, gb)
to its integration node and from each offset store (lip, lin) to vr. They gave every held
node a dc path so that an operating point could be found in either phase. They cannot be
drawn, and they hid whether the held nodes droop through junction and gate leakage at
125 C.

The resistors are gone. No operating point is needed with az low: every bench starts with az
high, which ties each held node to its source through its switch. The benches keep gmin at
1e-15 and give the set-reset latch its state with .ic, both written by
``powcmp.protocol_lines``, which the powcmp and balance benches share.

The powcmp bench ends the code-68 run with a window without signal and prints how far the
charge on the held capacitors moves over it (``hold_droop_mv``, the memory gates against vdd
and the offset stores across their plates), the difference between the two sides of each
pair (``hold_droop_differential_mv``), and where lip - lin ends in percent of ratio
(``hold_offset_pct``), which bounds all that the holds leave behind. At slow
(``signoff sim signoff/lepsa.toml powcmp --corner slow``, 2026-12-20) the held charge moved by
0.056 mV over the window, the two sides of each pair agreed to 0.001 mV, and lip - lin ended at
0.52 % of ratio, where one percent of ratio is 0.19 mV at lip - lin. Droop is far below what the
decision needs.
