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
