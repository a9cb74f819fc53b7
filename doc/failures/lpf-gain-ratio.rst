lpf: gain ratio drifts at the fast corner
=========================================

With the load resistors tuned at tt (8.95 kohm and 4.845 kohm), the lpf bench
read a gain ratio of 1.7694 at tt and 1.7684 at slow, but 1.668 at fast
(``signoff sim signoff/lepsa.toml lpf --corner fast``), 5.7 % below 1.77 against
a 1 % budget.

The ratio is that of the two filters' output conductances, since both share one
transconductor design. An operating point of both filters showed that the pmos current
sources made up a third of lpf1's output conductance (64 uS next to 112 uS of resistor at
tt), while lpf2's pmos sat at the edge of triode (0.15 V across it against a vdsat of
0.14 V) and gave 116 uS. The tt ratio therefore rested on a device half in triode, which
was deeper in triode at slow and saturated at fast. Two-device pmos stacks (ratio 1.79
at tt, 1.76 at slow, 1.67 at fast) and a 60 % pmos share did not help.

The following were tried with the lpf bench at all three corners:

===============================================  =========================  ===========
Variant                                          ratio tt / slow / fast     note
===============================================  =========================  ===========
degeneration 8 kohm, then 12 kohm                1.793 / 1.796 / 1.688      gain only
pmos fins from rload, equal common mode          1.424 / 1.362 / 1.422      needs new loads
every device scaled with 1/rload                 1.408 / 1.323 / 1.477      gm-dependent
lpf2 on its resistor alone (3.12 kohm)           1.985 / 1.900 / 1.941      lpf1's pmos
as above, pmos 2x wider                          1.952 / 1.929 / 1.850      lpf1's pmos
cascoded weak-inversion pmos, 0.29 V on loads    1.727 / 1.719 / 1.724      kept
===============================================  =========================  ===========

The fix keeps the transconductor and puts a cascode on each pmos source. Both devices are
wide enough for weak inversion, and a resistor in the cascode bias sets 0.13 V across the
source device at every corner. The load resistors drop 0.29 V of the tail, and the pmos
fins follow rload so that the cascodes carry the rest, most of lpf1's tail and 4 % of
lpf2's. The output conductance is then the resistors' within a few percent, so
the ratio is that of the resistors. This needs new load values, 5.81 kohm and 3.165 kohm,
because the old ones were sized around the pmos conductance. With them the lpf bench reads
1.777, 1.768 and 1.773 at tt, slow and fast at the code that taucal picks (7, 3 and 14).
