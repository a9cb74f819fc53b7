Logic: the comparator got no time to decide
===========================================

The first boost_adapt dropped pcmp_strobe and raised pcmp_az on the same clk2g edge. In
circuits/powcmp.sp the StrongARM's tail is driven by NOR(strobe, az), so it evaluates only while
both are low, and the powcmp and balance benches had always given it 1 ns there. With no gap the
latch kept its power-up state. A comparator model that decides only while both are low, asking
for more boost in every window, walked the code to 0 and pinned it low instead of at 15 (160
windows, 0 decisions over 12 us, Icarus). The logic's own harness had missed it because its
comparator answered at the strobe's fall and ignored az.

boost_adapt now holds both low for two clk2g cycles after each window and reads pcmp_up three
cycles after the strobe falls, while the set-reset latch holds it, so a vote takes 145 cycles.
The harness's comparator (tb/common.py) decides only in that gap, and
``test_comparator_gets_1ns_with_strobe_and_az_low`` fails on the old RTL.

The same reading of the RTL found four smaller faults, each mended with its own test (rows G2 to
G5 of doc/design_review.rst): a calibration time-out left calib busy so the filter calibration
never started and raised no flag; the error counter stopped while the PRBS checker was out of
lock and stopped short of all ones; and a boost loop that held on 4-of-8 ties never counted as
settled, so adaptation timed out with the flag of a channel beyond reach.
