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
