lpf: the filters read P2/P1 8 % low in the transistor lane
==========================================================

The balance bench at tt (``signoff sim signoff/lepsa.toml balance --corner tt``,
ratio code 68, 15.875 ns windows, 3 votes) gave up in every window at both ends
of the boost range (up_share_lowest = 1, up_share_highest = 1), so at the
highest code the comparator still asked for more boost.

A second run of the same deck at boost 15 stored xp/xn and the filter outputs
over two PRBS7 periods. The filter outputs' power ratio was 6.53, while ideal
first-order filters with gains 2.3 and 1.3 and corners 192 MHz and 3.84 GHz,
applied to the same xp/xn waveform, give 7.09. The comparator's vote was right
for what the filters delivered; the filters were 8 % off, against a 5 % budget
for the whole ratio. xp/xn swung 529 mV peak to peak at this code, which drives
the transconductors well into compression, and the comparator's auto-zero short
adds some capacitance on the lpf2 output that the lpf bench does not model. With
ideal filters the highest code would sit only 4 % above the 6.8 target, so the
CTLE range leaves little room as well.

Not fixed. The next steps are to measure the filters' response at the lane's
swing, put the comparator's input switch in the lpf bench's load, and run the
balance bench again.
