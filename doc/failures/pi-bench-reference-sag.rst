pi bench: the bench reference sagged under the code changes
===========================================================

Every code change charges one tail gate of the moved cell from vbn and empties the one it leaves
to ground, so a run that changes code every few periods draws a steady current from vbn. The
``pi`` bench fed vbn from a single 25 uA unit (a current source into a 4-fin diode), which sagged
under that load, so its power and swing figures belonged to the bench rather than to the
interpolator. Nominal decks at tt, 5 ps step limit and KLU, run on 2026-12-20:

.. list-table::
   :header-rows: 1

   * - reference
     - code change
     - PI supply current
     - smallest swing
   * - 1 unit
     - every 3 periods
     - 2.016 mA
     - 227.8 mV
   * - 4 units
     - every 3 periods
     - 2.100 mA
     - 217.6 mV
   * - 4 units
     - every period
     - 2.051 mA
     - 223.6 mV

The current falls in proportion to the rate of change over the reference's strength, which puts
the static current near 2.12 mA. With four units the two readings of code 0 agreed within 0.02 ps
instead of 0.11 ps, and no step moved by more than 0.12 ps.

In the lane the CDR changes the code at most once a nanosecond, eight periods, on the bias block's
four units, so the sag there is below 0.3 %. The bench now changes code every period to keep within
its CPU budget, and its reference is 64 units at the same current density (1.6 mA into 256 fins),
which keeps the sag near 0.2 %. The power (1.41 mW) and swing (228.65 mV) recorded at tt before came
from the sagging single unit; the bench now reads 1.48 mW and 216.9 mV there (``signoff sim
signoff/lepsa.toml pi --corner tt``, 2026-12-20).
