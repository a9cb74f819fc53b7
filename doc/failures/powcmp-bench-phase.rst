powcmp: the bench's flip ratios rode on the lpf1 tone's phase
==============================================================

The first powcmp bench drove lpf1's output with a 63 MHz sine that ran on through the auto-zero,
so each window began at a different point of the tone (it advanced 0.57 of a cycle every 72.5 ns
period). The auto-zero shorts the filter outputs at the comparator's pins, and lpf1 then needs
about 4 ns to come back. How much lpf1 power a window loses depends on where the tone stands when
az falls, and the coupling nodes also keep whatever the pins carried when az rose.

In hand runs of the bench's deck at tt, code 68, every window at the nominal ratio, lip - lin
settled at +21.7 mV when every window began at a zero crossing of the tone and at -1.5 mV when
every window began at a peak, against 2.6 to 3 mV per percent of ratio. The first bench placed
its four ratios in windows of four different phases, so its flips (1.021, 1.012 and 1.005 at
codes 34, 68 and 102) came from that pattern. The drift over the first 150 ns noted in
powcmp-decision-bias.rst was the same effect.

The bench now keeps the tone in step with the protocol. The auto-zero is stretched to 9.6 ns so
that each 74 ns period holds whole cycles of both tones (94.5 MHz for lpf1, 567 MHz for lpf2),
and the lpf1 phase is set for each window while az is high. The flip is the mean of a window
that starts at a zero crossing and one that starts at a peak, which is exact for a loss that is
quadratic in the signal. Each 0-degree window follows one that ended at a zero crossing, the first
window of a run is not measured, and the ratio is taken from the pins themselves after lpf1 has
recovered, so it does not rest on an estimate of the filter's output impedance.

With that bench and the old 19.2 fF h-path shunt the comparator flipped at 1.063, 1.048 and 1.031
of nominal at codes 34, 68 and 100 (6.3 %, ``signoff sim signoff/lepsa.toml powcmp --corner tt``,
2026-12-20). The shunt was set to 18.6 fF (flips 1.030, 1.024 and 1.012) and then to 18.1 fF,
and the pickoff's to twice that. After the filters' gains were halved, the bench's lpf1 tone
went from 100 to 50 mV peak, the level that bench ``balance`` reads at lpf1's output (36 to 38 mV
rms at fast), and the source impedance follows the filters' instance values in benches/lpf.py.
The same command on 2026-12-20 then gave:

.. list-table::
   :header-rows: 1

   * - corner
     - flip at code 34
     - 68
     - 100
     - worst error
     - 0 to 90 degree shift
   * - tt
     - 1.008
     - 1.005
     - 1.003
     - 0.82 %
     - -5.3 %
   * - slow
     - 1.011
     - 1.002
     - 1.000
     - 1.14 %
     - -3.0 %
   * - fast
     - 1.011
     - 1.006
     - 1.003
     - 1.07 %
     - -10.8 %

The shift is how far the flip moves between a window that starts at a zero crossing and one
that starts at a peak. Data reaches lpf1 at random phase, so each vote carries part of it as
noise about the mean that the bench reports, and the boost loop must average over enough
windows.
