Model: settling and balance figures that ignored the corner's own state
=======================================================================

``settle_us`` was the time at which ready rose. The sequencer raises ready after the ADAPT and LOCK
time-outs too, so a run whose boost pinned or whose CDR never locked would still have printed 9.6 to
13 us, inside the 20 us row. The bench now takes the harness's ``settle_us``, which is None unless the
run ended with the boost settled, the CDR locked and no time-out or pin flag. For such a channel it
prints the run's length (21 us), which fails the row, and writes the channel's flags to stderr. The
model's own figures still follow, so the eye and the codes of a failing run can be read.
``test_unsettled_channel_fails_the_settling_row`` feeds the bench a pinned, timed-out result.

``balance_codes`` worked out P2/P1 with the nominal filters (gains 2.3 and 1.3, corners 192 MHz and
3.84 GHz) and a flip ratio of exactly 6.8, with +-3 % and +-5 % around them. The corner's front end
entered through the waveform, but neither the filters that the lpf bench measured at taucal's trim nor
the comparator's measured ratio error did. The function now takes both from the block figures and puts
the spreads on top of them. On the same block figures the margin to codes 1 and 14 went from 3.93,
2.73 and 1.71 codes at tt, slow and fast to 3.92, 2.96 and 1.52, and the largest distance from the
best-eye code from 1.81, 1.79 and 3.24 to 2.08, 2.00 and 3.45 (model bench runs of 2026-12-20 before
and after the change). ``tests/test_model_balance.py`` checks the codes against a closed form in
which a swapped sign of the comparator error or a filter corner moves the answer by a quarter code or
more.
