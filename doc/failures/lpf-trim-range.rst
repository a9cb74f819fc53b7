lpf: one trim code cannot hold both corners at every corner
===========================================================

Both filters share one 4-bit code. At code 8 the corners are 191 MHz and
3.81 GHz at tt, 159 MHz and 3.24 GHz at slow, and 261 MHz and 4.80 GHz at fast
(lpf bench with the comparator's input as load). The code that the bench finds
nearest nominal brings them to 198 MHz and 3.75 GHz at slow (code 4, worst
3.4 %) and to 193 MHz and 4.00 GHz at fast (code 15, worst 4.1 %), against 3 %.

Device capacitance on the 3.84 GHz filter's output does not follow cscale, so
the two filters want different codes at the extreme corners, and the fast corner
runs out of range at code 15. Widening the LSB from 5.25 % to 5.5 % of cload
moved fast from 5.8 % to 4.8 % before the load was completed. Still open: less
device capacitance on the lpf2 output, or one more bank bit.

Fixed with the comparator's common-mode pickoffs, which added 3.3 fF to each lpf2 output and
made things worse first: 6.5 % at slow and 12.7 % at fast, because the fixed comparator load
was half of lpf2's capacitance and a sixth of lpf1's. The filter now takes the comparator's
share as a parameter (cext) and its fixed capacitor gives way to it, so cload counts the bank,
the fixed capacitor and the comparator's inputs at code 8, and both filters trim by about the
same fraction of it. The filter's own device capacitance is not in cload. The lpf bench
then reads 1.15 % at tt (code 8), 1.69 % at slow (code 5) and 2.45 % at fast (code 15), after the
comparator's h-path shunt was retuned to 19.2 fF. Fast still needs the last code, so nothing is
left there for the calibration's residual, while slow leaves four codes unused: the bank sits low
for the RC spread (0.72 to 1.32), and a bank of 0.48 plus 0.055 per code would centre it. Not done
yet.

The cascoded filters (lpf-gain-ratio.rst) first showed the other half of the problem.
lpf2's corner moved only 1.96 times over the codes where lpf1's moved 2.32 times, so the
ratio of the two corners ran from 17.7 at code 0 to 21.0 at code 15 and slow, at code 3,
missed lpf2's corner by 5.7 %. The bank switches had been sized for lpf1, and their drain
capacitance with the wire on each bank node stayed on lpf2's 12 fF whether a bit was on or
off. The switches now scale with cload (at least one fin), and the corner ratio stays
within 19.1 to 20.2 over every code at every corner.

The trim code is now the one taucal settles at when benches/taucal.py is there. Its
replica reads 1351 ps at code 7 and 1431 ps at code 8 against a 1374 ps target at tt, so it
settles one code below the code nearest nominal for the filters as drawn (7, 3 and 14 at tt,
slow and fast). The load resistors are set so that the filters meet their corners at those
codes (1.78, 1.82 and 0.54 % worst error). Fast keeps one code of range. If the replica's
offset is changed, the load resistors must follow.
