lpf: the 3.84 GHz filter runs out of output window at the highest boost code
=============================================================================

We drove both filters with the xp/xn waveform that the front end delivers at
boost 15 through the 16 dB channel (tt, stored from a balance deck over two
PRBS7 periods, 527 mV peak to peak differential), through 50 ohm, with the
comparator's input replica as load, and compared P2/P1 at the filter outputs
with ideal first-order filters (gains 2.3 and 1.3, corners 192 MHz and
3.84 GHz) applied to the same input in numpy.

============================  ==========  ==========  ===========
Input                         lpf1 power  lpf2 power  P2/P1 error
============================  ==========  ==========  ===========
full swing                    0.979       0.922       -5.8 %
quarter swing                 1.006       0.995       -1.1 %
============================  ==========  ==========  ===========

Powers are given relative to the ideal filters. lpf2 loses most of the power,
because its output follows the input almost over the whole band and swings
about 0.1 V per side around 0.55 V.

The input pair is not the cause. With its drains held at 0.45 V or 0.55 V by
sources, the degenerated pair stays within 0.8 % of its small-signal
transconductance up to 0.13 V differential input. The limit is the output
window. A dc sweep of lpf2 at tt shows that its incremental gain per side stays
within 10 % of its peak only for outputs between about 0.39 V and 0.56 V.
Above that window the pmos current sources lose output resistance. Below it,
the input device whose gate is high has its source lifted to about 0.36 V, so
its drain leaves saturation. At 0.7 V the stage needs about 0.1 V for the
tail, 0.26 V of source swing, 0.1 V across the input device, 0.2 V of output
swing and 0.1 V for the pmos source, which adds up to more than the supply.

The following variants were tried with the same dc sweep and, where promising,
the same transient. None gave a window wider than about 0.17 V.

* Input pair and tails doubled, degeneration raised to keep the gain.
* Two-device slvt pmos stacks, which raise the output resistance but need
  more headroom at the top.
* Resistors from the outputs to vss, to bring lpf2's common mode down.
* Load resistors to a midpoint that drives small pmos devices, which holds
  both filters at the same common mode (0.46 V). The transient read -4.1 %,
  but its gains (2.28 and 1.32) alone would have read about +4 %, so the
  compression was no smaller.
* Resistor tails, which are linear down to 0 V but set the current by the
  gate-source voltage.

Halving both gains fixes the linearity. With the degeneration raised to
9.33 kohm (gains 1.30 and 0.72), the same transient leaves about -0.3 % of
compression once the small-signal gain ratio error is taken out. The ratio
P2/P1 depends only on the ratio of the gains, so the balance condition is
unchanged if the comparator's input coupling ratios are doubled to keep its
squarer levels.

The degeneration is now 8 kohm, which brings the gains to 1.43 and 0.80 at tt in the
cascoded filters (lpf-gain-ratio.rst). The comparator's squarers therefore see 0.62 of
the former amplitude, and its coupling ratios have not been changed with it. Since the
CTLE legs were scaled, xp/xn reaches 793 mVpp at boost 15, so the balance study
(``make balance-study``, doc/runs/balance_study.rst) measures the filters on the lane's
own transient at tt, at the code taucal picks (7):

==========  ===========  ====================  ====================
boost code  xp/xn        P2/P1 against ideal   compression only
==========  ===========  ====================  ====================
0           241 mVpp     -4.2 %                -1.8 %
9           478 mVpp     -3.8 %                -1.6 %
15          793 mVpp     -19.0 %               -16.9 %
==========  ===========  ====================  ====================

The second column compares with first-order filters of gains 2.3 and 1.3 at 192 MHz and
3.84 GHz, the third with first-order filters of the transistor filters' own small-signal
gains and corners, so the difference is the trim step at code 7 (lpf1 1.8 % high). The
first design read -5.4 % and -19.0 % at codes 9 and 15 on the same kind of run. Code 15
is not better because the cascodes hold lpf2's common mode at about 0.41 V, so its
output runs into the input device's triode region on the large swings. That code only
has to vote for less boost, and P2/P1 still reads 12.2 there against the target 6.8.
