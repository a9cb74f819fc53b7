lpf: gain ratio outside 1 % where the corners cross
===================================================

The ``lpf`` testbench meets its 1.752 to 1.788 window at the locked corners (1.7769, 1.7678
and 1.7730 at tt, slow and fast) but not at three of the four crossings: 1.7928 at slow and
-40 C, 1.7903 at fast, 125 C and 0.665 V, and 1.7493 at slow with R and C at -15 % (run
folders ``/tmp/cross/fe/*``, 20 December). The fourth, fast with R and C at +15 %, reads 1.7704.

The two filters share one transconductor design, so their ratio should be that of the loads,
5.81/3.165 = 1.836. It is lower because something else hangs on every output. We drove each
output pair with a differential AC current at 100 kHz, inputs quiet, on the lpf bench's own
deck at code 8 (ngspice, run by hand), and compared the output resistance with the load:

====================  ===========  ===========  ==========  ==========  =========  ==========
corner                Rout1 / R1   Rout2 / R2   extra G1    extra G2    Rout1 /    gain
                                                (uS)        (uS)        Rout2      ratio
====================  ===========  ===========  ==========  ==========  =========  ==========
tt                    0.940        0.972        10.9        9.2         1.7765     1.7769
slow                  0.913        0.955        14.2        12.9        1.7553     1.7678
fast                  0.944        0.976        12.0        9.2         1.7762     1.7730
slow, -40 C           0.959        0.981        6.5         5.3         1.7937     1.7928
fast, 125 C, 0.665 V  0.891        0.933        24.7        26.6        1.7532     1.7903
fast, R and C +15 %   0.942        0.975        9.2         7.1         1.7738     1.7704
slow, R and C -15 %   0.915        0.963        18.9        14.2        1.7431     1.7493
====================  ===========  ===========  ==========  ==========  =========  ==========

Both filters carry about the same extra conductance, mostly the input pair's drain seen
through the degeneration, with lpf1's cascoded pmos adding 1 to 5 uS. The same conductance
is 1.84 times larger against lpf1's load, so the ratio falls by about g (R1 - R2), and g
runs from 5 uS cold to 27 uS hot. Holding the ratio inside +-1 % needs g to move by less
than about 7 uS over all corners. At fast, 125 C and 0.665 V a second effect happens to
cancel the first. lpf2's output sits 23 mV below lpf1's (0.375 V against 0.398 V), its
pair is left with 0.14 V across it, and its transconductance drops 2 % below lpf1's.

Two changes were tried in a scratch copy of the tree and not kept:

==========================================  =====================================  ===========
change                                      ratio tt / slow / fast                 crossings
==========================================  =====================================  ===========
input pair stacked two high                 1.792 / 1.764 / 1.791                  1.734 to 1.804
lpf1 and lpf2 pmos cascodes stacked         1.7756 at tt                           not run
==========================================  =====================================  ===========

The stacked pair raises the output resistance at tt but runs short of Vds at the hot corners,
so the spread grew. The fix needs a transconductor whose output conductance stays below a
few uS at 125 C with the outputs near 0.38 V, for example a cascode on the input pair with
the common mode of both filters raised to make room for it, and equal output common modes
in lpf1 and lpf2. That moves the filters' gains, so the lane, the balance bench and the
comparator's replica would follow. Nothing was changed in circuits/lpf.sp.
