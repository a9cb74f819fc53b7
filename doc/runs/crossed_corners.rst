Crossed corners
===============

The three locked corners put the process, supply, temperature and passive spreads together in
the way that is usually worst: slow devices at 0.665 V and 125 C with R and C at +15 %, fast
devices at 0.735 V and -40 C with R and C at -15 %. The specification allows any mix of them,
so we ran the shortest bench of every block once at four crossings where a block could fail
in a way the locked corners hide. These runs are not part of CI and no row is locked on them.

=====================  =======  =========  ======  ================
crossing               process  vdd (V)    temp    rscale, cscale
=====================  =======  =========  ======  ================
slow, -40 C            ss       0.665      -40 C   1.15
fast, 125 C, 0.665 V   ff       0.665      125 C   0.85
fast, R C +15 %        ff       0.735      -40 C   1.15
slow, R C -15 %        ss       0.665      125 C   0.85
=====================  =======  =========  ======  ================

Every run is one ``signoff sim`` from the top of the tree with the corner named and the
crossing set by ``--at``, for example::

    signoff sim signoff/lepsa.toml op ctle rl lpf --corner slow --at temp=-40 -j 2 --out /tmp/cross/fe/slow_cold
    signoff sim signoff/lepsa.toml deser --corner fast --at temp=125 --at vdd=0.665 -j 1 --out /tmp/cross/blocks/deser/fast_hot_low
    signoff sim signoff/lepsa.toml powcmp --corner fast --at rscale=1.15 --at cscale=1.15 -j 1 --out /tmp/cross/blocks/powcmp/fast_rc_high
    signoff sim signoff/lepsa.toml balance --corner slow --at rscale=0.85 --at cscale=0.85 -j 1 --out /tmp/cross/blocks/balance/slow_rc_low

``make crossed-corners`` repeats the whole set. All runs were made on 20 December from commit
4d09637 with the working tree of that morning. The front end (op, ctle, rl, lpf) ran between
11:32 and 11:35 UTC, the other blocks between 11:40 and 12:01 UTC, and deser again between
12:19 and 12:33 UTC after its bench and clkbuf had changed, two ngspice processes at a time.
The cells were these files (git blob hashes, deser's second run in the last line):

======================  ==========  ==================  ==========
file                    blob        file                blob
======================  ==========  ==================  ==========
circuits/term.sp        606891b90e  circuits/slicer.sp  904e73d3a1
circuits/ctle_stage.sp  a13c00e49a  circuits/pi.sp      cfeb35c63e
circuits/bias.sp        8c6be9c813  circuits/clkbuf.sp  38cfb05f14
circuits/lpf.sp         e974b81204  circuits/deser.sp   b0ea7d361f
circuits/calcmp.sp      e050b68523  circuits/powcmp.sp  ba7971faae
circuits/taucal.sp      7f31c81b5f  circuits/rcal.sp    9d3766860d
benches/op.py           d9c7eb7d37  benches/deser.py    6b803f015d
circuits/clkbuf.sp      4e1282ff45  benches/deser.py    532ac21144
======================  ==========  ==================  ==========

The op bench was run again with the file above at 12:05 UTC, at the four crossings and the
locked corners, and printed the same figures.

Results
-------

=============  =======  =====================  ============  ===============  ====================  ===============  ===============
block          bench    row                    limit         slow, -40 C      fast, 125 C, 0.665 V  fast, R C +15 %  slow, R C -15 %
=============  =======  =====================  ============  ===============  ====================  ===============  ===============
term           rl       return_loss            >= 10 dB      10.32 met        12.02 met             10.09 met        12.21 met
ctle_stage     ctle     peaking_low            <= 4 dB       -0.835 met       -0.299 met            -1.004 met       -0.361 met
ctle_stage     ctle     peaking_high           >= 12 dB      27.78 met        20.80 met             29.62 met        19.68 met
ctle_stage     op       ctle_headroom          >= 50 mV      72.35 met        56.71 met             130.9 met        54.49 met
ctle_stage     op       ctle_output_cm         0.42-0.48 V   0.4437 met       0.4166 missed         0.4624 met       0.4420 met
lpf            lpf      lpf_gain_ratio         1.752-1.788   1.7928 missed    1.7903 missed         1.7704 met       1.7493 missed
lpf            lpf      lpf_corners            <= 3 %        1.64 met         5.44 missed           0.23 met         2.85 met
slicer         slicer   slicer_offset          <= 35 mV      13.78 met        15.32 met             13.35 met        15.26 met
slicer         slicer   slicer_samples         >= 40         40 met           40 met                40 met           40 met
pi             pi       pi_step                <= 4 ps       2.80 met         3.27 met              2.80 met         3.21 met
pi             pi       pi_monotonic           0 reversals   0 met            0 met                 0 met            0 met
deser          deser    deser_errors_large     0 bits        0 met            stopped               stopped          0 met
deser          deser    deser_errors_1mv       0 bits        0 met            stopped               stopped          0 met
deser          deser    deser_setup            >= 40 ps      46.21 met        stopped               stopped          46.45 met
deser          deser    deser_hold             >= 40 ps      40.43 met        stopped               stopped          39.57 missed
clkbuf         deser    clkbuf_quadrature      <= 3 ps       0.74 met         stopped               stopped          0.91 met
clkbuf         deser    clkbuf_duty            <= 3 %        1.32 met         stopped               stopped          1.40 met
powcmp         powcmp   powcmp_ratio           <= 5 %        stopped          stopped               1.22 met         1.89 met
rcal           rcal     rcal_residual          +-2 %         0.048 met        0.063 met             0.87 met         0.46 met
taucal         taucal   taucal_residual        +-3 %         0.15 met         0.27 met              -0.22 met        1.50 met
balance        balance  balance_votes_lowest   >= 0.6        1 met            1 met                 1 met            1 met
balance        balance  balance_votes_highest  <= 0.4        0 met            0 met                 0 met            0 met
=============  =======  =====================  ============  ===============  ====================  ===============  ===============

CPU time, user seconds summed over the four crossings: front end 214, slicer 331, pi 495,
deser 573 (second run 950), powcmp 185, rcal 210, taucal 199, balance 409, about an hour
in all.

Front end
---------

The op bench first stopped at slow, -40 C and at fast with R and C at +15 %. Its start-up
run ramps every supply over 200 ns. With the 1 ns step limit it had then, ngspice stopped with
"timestep too small" on padp at 119 ns (93 ns at fast), near 0.4 V of supply. The waveforms
up to that point are smooth and vbn rises without a step. The same deck ran through with a
0.5 ns or 0.2 ns limit, and also with Gear integration, and ended at the same vbn and output
common mode (0.367503 V and 0.443658 V at slow, -40 C). Without the term, or without ctle1,
the 1 ns run also passed, while without ctle2 it still stopped, so no single block's start-up
is at fault. The bench now limits start-up steps to 0.2 ns (``start_step`` in benches/op.py).
The locked corners read the same figures before and after, to the last digit printed.

The output common mode falls 3.4 mV below its window at fast, 125 C and 0.665 V, because the
bias current rises 8 % from -40 to 125 C (doc/failures/crossed-ctle-output-cm.rst). The gain
ratio of the balancing filters leaves its 1 % window at three crossings, because the
transconductor's own output conductance weighs 1.84 times more on lpf1's load than on lpf2's
and changes fivefold with temperature (doc/failures/crossed-lpf-gain-ratio.rst).

The return loss is thin at slow, -40 C (10.32 dB) and at fast with R and C at +15 %
(10.09 dB). Both have the pad capacitor at +15 %, 228 fF, and rcal picks the code that
brings the termination to 100 ohm there (14 and 13), so 8 GHz is where the pin's capacitance
shows. The locked slow corner reads 10.28 dB for the same reason.

Other blocks
------------

The deser bench times the slicer inputs from an ip to ck0 delay it keeps per corner name (87 ps
at slow and 55 ps at fast in the file of the second run), and it stops when an input edge comes
within 40 ps of its sampling edge. At the two fast crossings the clocks arrive at 72.1 and 71.2 ps,
so an edge fell 35.6 ps (fast, 125 C, 0.665 V) and 36.2 ps (fast, R C +15 %) from its sample,
and no bit was counted. In the first run, with the earlier clkbuf and a 109/65 ps table, it
stopped at all four crossings.

To see the deserialiser itself at the fast crossings, we ran the same bench from a scratch copy
of the tree (deser.py and clkbuf.sp as of 12:06 UTC) whose only change times the inputs from a
delay given in the environment, 82.2 and 78.8 ps (folders /tmp/cross/dscr/fast_hot_low and
fast_rc_high). Both counted every bit right. Setup was 44.75 and 41.63 ps, hold 36.65 and
36.51 ps, quadrature error 1.49 and 0.73 ps and duty error 1.77 and 1.09 %. The same copy at
the two slow crossings agreed with the second run within 0.1 ps. The hold misses, like the one
at slow with R and C at -15 % (39.57 ps), have the cause given in
doc/failures/deser-fast-hold.rst, which reads 35.5 ps at the locked fast corner.

The powcmp bench stopped at slow, -40 C and at fast, 125 C, 0.665 V in its code-68 deck with
"timestep too small" on the bias's vref node at 74.13 ns, right after the auto-zero phase
ends. The deck stopped at the same point without KLU, with a 50 ps step limit and with 50 fF
on vref. With a 10 ps limit it ran through, at 147 s of CPU for that one deck against 8 s.

The first run of taucal, with the target then at the replica's time constant at code 8 at tt,
missed its residual at slow, -40 C (-4.06 % at code 3) and at fast with R and C at +15 %
(-4.42 % at code 3). The target was then moved to where both filters sit on their corners
(doc/failures/taucal-threshold.rst), and taucal and lpf ran again at the four crossings at
12:45 UTC with that taucal.sp (``signoff sim signoff/lepsa.toml taucal lpf`` with the same
``--at`` settings). The residual is now met everywhere, and the table gives those runs for
taucal and lpf. At fast, 125 C, 0.665 V taucal settles at code 14 with the replica 0.27 % off,
but the filters read 5.44 % off their corners there (1.59 % at code 15): at that crossing the
replica does not follow the transconductor's share of the filters' time constant, which
changes with temperature.

The balance bench votes correctly at every crossing. At fast, 125 C, 0.665 V the latch's
input at the highest boost code reads only -0.001 mV (latch_highest_mv), so that vote rests on
the latch alone. At slow with R and C at -15 % it reads -3.2 mV.


Rerun at wire = 2
-----------------

The whole set ran again once the route estimates were in and every wire load was doubled
(``wire = 2``, the configuration's default), on the circuits of commit 6ae35f3, from the tree of
89c88d7 between 17:54 and 18:03 UTC: the ten blocks' benches with ``-j 2`` at each crossing, the
four crossings at once, then the balance bench at each crossing (folders ``build/crossed/*``, the
same commands as ``make crossed-corners``). Since the first runs, lpf2 runs at half its
impedance, the slicer's precharge, the deserialiser and clkbuf's drivers have changed, and the
deser bench times its inputs for 102 ps at slow and 69 ps at fast.

======================  ================  ================  ======================  ================  ================
row                     limit             slow, -40 C       fast, 125 C, 0.665 V    fast, R C +15 %   slow, R C -15 %
======================  ================  ================  ======================  ================  ================
return_loss             >= 10             10.3 met          11.99 met               10.07 met         12.17 met
peaking_low             <= 4              -1.148 met        -0.448 met              -1.342 met        -0.4987 met
peaking_high            >= 12             27.27 met         20.56 met               29.05 met         19.46 met
ctle_headroom           >= 50             72.35 met         56.71 met               130.9 met         54.49 met
ctle_output_cm          0.42-0.48         0.4437 met        0.4166 missed           0.4624 met        0.442 met
lpf_gain_ratio          1.752-1.788       1.793 missed      1.79 missed             1.77 met          1.749 missed
lpf_corners             <= 3              2.769 met         4.955 missed            2.837 met         4.47 missed
slicer_offset           <= 35             13.21 met         14.75 met               13.03 met         14.7 met
slicer_samples          >= 40             40 met            40 met                  40 met            40 met
pi_step                 <= 4              2.773 met         3.224 met               2.859 met         3.268 met
pi_monotonic            <= 0              0 met             0 met                   0 met             0 met
deser_errors_large      <= 0              0 met             stopped                 0 met             0 met
deser_errors_1mv        <= 0              0 met             stopped                 0 met             0 met
deser_setup             >= 40             43.29 met         stopped                 40.15 met         44.29 met
deser_hold              >= 40             46.57 met         stopped                 40.01 met         44.22 met
clkbuf_quadrature       <= 3              0.8395 met        stopped                 0.8032 met        1.002 met
clkbuf_duty             <= 3              1.538 met         stopped                 1.56 met          1.291 met
powcmp_ratio            <= 5              stopped           stopped                 2.166 met         6.859 missed
rcal_residual           >= -2, <= 2       0.04781 met       0.06294 met             0.8692 met        0.4556 met
taucal_residual         >= -3, <= 3       0.7054 met        0.5022 met              0.3216 met        1.738 met
balance_votes_lowest    >= 0.6            1 met             1 met                   1 met             1 met
balance_votes_highest   <= 0.4            0 met             1 missed                0 met             1 missed
======================  ================  ================  ======================  ================  ================

Most rows read as before. The deserialiser now meets its margins at three crossings, the hold at
slow with R and C at -15 % included (44.2 ps), and at fast, 125 C, 0.665 V its bench stops
because ck90's skew still moved 0.29 ps over the last 0.5 ns of the clock deck. The powcmp bench
stops at the same two crossings as before. Three misses are new, all at the top of the boost
range at the two crossings where the filters' corners move most against taucal's code:

- bench ``balance`` votes for more boost at code 15 at fast, 125 C, 0.665 V and at slow with R
  and C at -15 %. P2/P1 at code 15 reads 7.08 and 6.92 there, only 4 % and 2 % above the target
  of 6.8, and the latch's input reads +1.65 mV and +0.06 mV;
- bench ``lpf`` reads 4.47 % at slow with R and C at -15 % (lpf2 at 3668 MHz, 4.5 % low, at code
  14), where it read 2.85 % before lpf2 was rescaled;
- bench ``powcmp`` reads 6.86 % at slow with R and C at -15 %, where it read 1.89 % with lpf2's
  earlier source impedance.

doc/failures/crossed-balance-top-code.rst keeps these, and signoff/pending lists every miss.
