Time-constant calibration: rounding and the replica's parasitics
================================================================

The first taucal threshold was the charge at 1 ns of a time constant half a step below the
target. For a code that raises the time constant this rounds the wrong way: the typical run
(``signoff sim ... taucal --corner tt``) picked code 7 at -4.95 % while code 8 lay at +0.7 %.
The threshold is now taken half a step above the target.

The replica's time constant, fitted between 0.3 ns and 0.9 ns of the window, is about 4 % above
8.95k x (bank) at every code (812 ps at code 0 against 769 ps). The charge switch, the
comparator's input and the wire loads add to the RC. The resistor's switch end also carries 4 fF
(below that, ngspice stopped with "timestep too small" at the first charge edge at fast, and at
code 15 it still did until the switch's driver went from 8 fins to 2), and that charge passes on
to y after the window, which the comparator sees but the fit does not. At tt the
two together put the decision 13 mV above the charge of a bare RC, so the divider was moved from
0.5076 to 0.5263 of vdd, which brought the typical search back to code 7 (-1.6 %).

That search then centred the replica on the bare 8.95k x 153.5f, but lpf1 was centred on
192 MHz at code 8, where the replica read 1.43 ns, 4.2 % above the bare RC. Code 7 at tt would
have moved lpf1's corner by a whole step. The target is now the replica's own time constant at
code 8 at tt.

lpf1's load then went from 8.95k to 5.81k with cascoded sources. With one such resistor the
replica would end the window near 0.66 of vdd, above the comparator's input range at slow, so
the replica now has two in series (1.85 ns at code 8 at tt, 3.6 % above 2 x 5.81k x 153.5f).

The bank steps by 5.5 % of lpf1's capacitance at code 8. At slow the whole RC is 32 % high,
so one step is 7.3 % of the target, and codes 3 and 4 lie at -2.97 % and +4.38 %. With the
decision half a typical step (2.7 %) above the target the slow search picked code 4, because the
replica also reads about 1.5 % fast at slow. The divider now sits at 0.4329 of vdd, about 1 %
above the target at tt, and leaves about 2.5 mV to either side of the decisions at code 8 (tt)
and code 4 (slow). Slow then picks code 3 and meets the 3 % row by 0.03 %, which only a finer
bank in lpf.sp can widen. At fast the search ends at code 15, the top of the range.

A 20 fF decoupling capacitor on th, added for the power-up at fast, kept the kick of the
input switch on th for over a nanosecond and moved the decision by about 1 mV. th now has 2 fF.

The filters were then redesigned with cascoded sources (lpf-gain-ratio.rst) and centred on the
codes that taucal picked at that time (7, 3 and 14), while the taucal target moved on to the
replica's time constant at code 8 at tt. The two no longer agreed: taucal settled at codes 8, 3
and 15, and the lpf bench, which takes taucal's code, read 6.16 % at tt and 3.76 % at fast
(``signoff sim signoff/lepsa.toml lpf taucal --corner tt,slow,fast``). Running the replica and
the filters code by code at each corner put the replica's time constant at 1.765, 1.823 and
1.758 ns where the filters sit on their corners. The target is now 1.77 ns and the divider
0.4425 of vdd (133.8k over 106.2k): taucal settles at codes 7, 3 and 14 with residuals of -1.44,
+1.29 and -0.51 %, and the filters read 1.78, 1.82 and 0.54 % there (same command, 12:55 UTC).
