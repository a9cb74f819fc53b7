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

The votes now turn over, after three changes with their own notes. The CTLE legs were scaled so that the balance
point moves to about code 9 at tt (ctle-balance-range.rst). That alone did not turn the votes:
at code 15 the filters now read 10.8 to 12.5 against the target 6.8, but the comparator still
voted up, because the filters' common-mode drop under the 0.79 V peak-to-peak swing reached the
squarer gates (powcmp-filter-common-mode.rst). With the comparator's common-mode replicas, an
8 ns auto-zero and the filters' banks sized for the comparator's load (lpf-trim-range.rst), the
balance bench at tt votes up in every window at code 0 and down in every window at code 15. The
filters' own error is not fixed. Ideal first-order filters applied to the same xp/xn waveform, as
in the first measurement, give P2/P1 6.18 to 6.22 at code 9 where the transistor filters read 5.80
to 5.88 (5 to 6 % low), 3 % low at code 0 and 18 to 19 % low at code 15, against a 3 % share of the
ratio budget. This stays open with the balance margin that the model has to show.

The filters were reworked since (lpf-gain-ratio.rst, lpf-output-window.rst). The balance
study's transient at tt now reads P2/P1 3.8 % low at code 9 against ideal filters, of which
1.6 % is compression and the rest the trim step, 4.2 % low at code 0 and 19 % low at code
15. The balance bench with the new filters has not been rerun here.
