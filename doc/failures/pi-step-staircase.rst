Phase interpolator steps bunch in mid-quadrant
==============================================

The first phase interpolator summed fully switched pair currents into its
loads with an output time constant of about 15 ps. The first all-code run at tt
(``python3 benches/pi.py`` on schematics, 1 ps step) gave steps from 0.71 ps to
4.75 ps, so the largest step missed the 4 ps target. The big steps sat around
codes 5 to 7 of each quadrant and the small ones at the quadrant ends.

The cause is the shape of the currents. The bench clocks have 25 ps ramps
(15 ps from 20 to 80 %) and an undegenerated pair switches over well under
100 mV, so each cell's current is close to a square wave with 8 ps edges. Two
square waves 31.25 ps apart only interpolate where their edges overlap, and
elsewhere the output zero crossing follows the phase that holds the majority of
cells. A larger load capacitor helped (3.7 ps with 100 fF at tt) but cost a
quarter of the swing, and it still failed at the fast corner, where R and C are
both 15 % low.

The fix has two parts. Each clock input passes through a first-order RC filter
(800 ohm, 30 fF) inside the interpolator, so the pairs see nearly sinusoidal
clocks, and each pair transistor has 400 ohm of source degeneration, so the
current follows the clock over a wider range. The weighted sum of two
quadrature sinusoids has a largest step of 2.5 ps in the middle of the
quadrant. On one quadrant the fast corner went from 5.3 ps to 3.6 ps.
