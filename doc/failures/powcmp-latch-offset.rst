powcmp: the StrongARM's offset was left out of the auto-zero
=============================================================

The auto-zero stores the squarers', memories' and preamplifier's offsets, but the StrongARM
that decides on lip - lin had none of it, so its own offset reached every decision whole. Its
input pair had 16 fins a side, which gives 2.65 mV of offset at one sigma
(7.5 mV/sqrt(nfin) on each device), and the cross-coupled devices add to that.

The filters' gains were halved (lpf.sp, degeneration 4 to 8 kohm), and the comparator now sees
about 50 mV peak at lpf1's output, a quarter of the power it was designed for. At that level
lip - lin moved by 0.53, 0.19 and 0.95 mV per percent of ratio at tt, slow and fast, so one sigma
of the input pair alone was 5.0 %, 13.9 % and 2.8 % of ratio. The slow corner is the weak one
because it runs at 125 C: the squarers' coefficient falls with the square of the thermal
voltage and the preamplifier's gain with the thermal voltage.

Measuring the whole error
-------------------------

The mismatch seeds already gave every device of the comparator its delvtrand, the latch
included, but the bench read each flip from lip - lin, where the latch's offset does not
show. The bench now also finds the StrongARM's threshold from decisions. A source in series
with the gate of Nli2 steps through eight offsets spanning four sigma of the input pair either
way, one 2 ns window without signal each, and the threshold is the middle of the bracket
between the highest latch input that decided down and the lowest that decided up. The whole
flip is the flip at lip - lin moved by that threshold over the slope. Each of the three seeds
gets its own ladder, at every corner. The ``powcmp_ratio`` row reads ``ratio_error_whole_pct``,
the worst of the nominal codes and the seeds. The seeds ran at tt only before, but slow is
where they cost the most ratio. Nominal devices get no ladder in the bench, because a ladder
on them put the threshold within 1 uV of zero at every corner (runs ``final-tt``,
``final-slow`` and ``final-fast``, the bench before md5 a0e981f1).

Note that the series offset moves lip - lin by about a fifth of itself through the latch's
tail node while the StrongARM is in reset. The bench reads lip - lin in every ladder window,
so the bracket is in terms of the input that the latch really saw.

With the old circuit (``circuits/powcmp.sp`` md5 d2319d60) and this bench (a version that
also ran a ladder on nominal devices, with the old circuit's node names for the hold figures),
``signoff sim signoff/lepsa.toml powcmp --corner tt`` (run ``/tmp/powcmp-2/before3-tt``, 91 CPU
seconds) gave a whole error of 11.96 %, so the row missed. The nominal codes were within
0.82 %, and seeds 1 to 3 read latch thresholds of 0.00, 6.08 and -0.01 mV. Seed 2 flipped at
0.880 of the nominal ratio, where its flip at lip - lin alone was 0.996.

Fix
---

A second preamplifier now sits between the first stage's offset store and the latch. It is a
copy of the first stage (8-fin slvt pair, 2-fin tail on vbn, 40 kohm loads, 50 fF to vss) with
its own 50 fF output stores reset to vr during az, so its offset is stored like the first
stage's and the latch's offset is divided by its gain of about 6 at tt and 4 at slow. On its
own this brought the whole error at tt to 0.75 % (run ``try2-tt``, with an earlier two-round
ladder) and left one sigma of the latch's input pair at 3.3 % of ratio at slow, where three
seeds run as a study reached 4.9 % (run ``studyA-slow``). Every StrongARM device was then made
four times larger (64-fin input pair, 32-fin tail), which halves its offset. The kickback that
ruled out a 64-fin pair before (powcmp-decision-bias.rst) did not come back in these runs,
where lip and lin hang on the second stage's capacitors to vss.

The comparator's input network is unchanged, so the filters see the same load. Both changes
together raised the power from 275 to 284 uW at tt and from 363 to 374 uW at fast (runs
``before3-fast`` and ``final-fast``).

Runs
----

All with ``signoff sim signoff/lepsa.toml BENCH --corner CORNER`` on ``circuits/powcmp.sp``
md5 17d6b12f and ``benches/powcmp.py`` md5 a0e981f1, runs in ``/tmp/powcmp-2``. CPU is
user + sys from /usr/bin/time, with the machine's load average near 4.7 of 8 cores.

.. list-table::
   :header-rows: 1

   * - Corner (run)
     - Whole error
     - Nominal codes
     - Seeds 1 to 3, flip
     - Seeds 1 to 3, latch threshold
     - Slope at lip - lin
     - Power
     - CPU
   * - tt (final2-tt)
     - 1.06 %
     - 0.75 %
     - 1.003, 1.011, 0.994
     - 0.0, 0.0, 1.5 mV
     - 2.94 mV/%
     - 284 uW
     - 99 s
   * - slow (final2-slow)
     - 4.32 %
     - 1.14 %
     - 1.006, 1.019, 0.957
     - 0.0, 0.0, 1.5 mV
     - 0.78 mV/%
     - 229 uW
     - 102 s
   * - fast (final2-fast)
     - 0.92 %
     - 0.77 %
     - 0.998, 0.991, 1.007
     - 0.0, 0.2, 1.4 mV
     - 6.54 mV/%
     - 374 uW
     - 87 s

Each ladder brackets the threshold to +-0.76 mV at lip - lin, which is 0.26 % of ratio at tt
and 1.0 % at slow. The bench reports the middle of the bracket. A second, finer ladder would
halve the bracket at the cost of another run per threshold, which the budget of two CPU
minutes a corner does not leave room for. An earlier two-round ladder put seed 3's threshold
at slow at 1.11 mV +-0.25 mV (run ``studyB-slow``), so the slow figure above is more likely
high than low. ``ratio_errors``, which the link model calls, skips the ladders and took 39 CPU
seconds at tt.

At slow, seed 3 is the worst. With its mismatch on one group of devices at a time (run
``/tmp/powcmp-2/sub``, code 68, flips at lip - lin), the h-path squarer and its replica moved
the flip from 1.003 to 0.994. The l-path squarers, the memories, the first stage, the bias and
the latch each moved it by 0.3 % or less. With every device it was 0.976, and its latch
threshold takes that to the figure above. The mismatch ahead of the latch is the larger share
at slow, with the h-path squarer the largest single group, and more gain after the squarers
does not reach it.

Bench ``balance`` (runs ``/tmp/powcmp-2/balance-CORNER``, ``circuits/lpf.sp`` md5 1b405675,
``circuits/ctle_stage.sp`` md5 717aaf6c) voted up at boost code 0 and down at code 15 at tt, slow
and fast. lip - lin stood at +73.6, +8.6 and +279 mV before the vote at code 0 and at -122,
-26.4 and -142 mV at code 15. The earlier slow run recorded +2.5 mV before the vote at code 0 with
one stage; it now has 8.6 mV against a latch whose input pair alone has 1.33 mV of sigma. The
balance runs took 105, 100 and 104 CPU seconds.

A 50 kohm load on the second stage (run ``studyC-slow``) lowered the slope at slow from 0.78 to
0.70 mV/%, because the stage's input pair then leaves saturation, and was not kept.
