CTLE out of saturation under the lane's signal
==============================================

Bench ``op`` measured Vds - Vdsat of the CTLE's pair and tail devices with no input, and every
device kept more than 50 mV. The lane drives up to 0.655 Vppd onto the pads at slow
(doc/runs/pad_swing.rst), so we added a run to bench ``op`` in which the pads replay the lane's
largest pad swing (0.334 V peak, ``benches/pad_wave.csv``) at boost code 9 and the smallest
Vds - Vdsat of every device is taken over the whole 1.5 ns. Most devices leave saturation
(``signoff sim signoff/lepsa.toml op --corner slow`` and ``--corner fast`` on branch headroom, commit 7f139cb):

.. list-table::
   :header-rows: 1

   * - device
     - slow (mV)
     - fast (mV)
   * - ctle1 input pair (nip, nin)
     - -100, -96
     - -71, -65
   * - ctle1 cross-coupled pair (nxp, nxn)
     - -72, -75
     - -34, -39
   * - ctle1 tails (ntp, ntn)
     - -39, -43
     - -5, -10
   * - ctle2 input pair (nip, nin)
     - -64, -71
     - -20, -14
   * - ctle2 cross-coupled pair (nxp, nxn)
     - -103, -105
     - -23, -15
   * - ctle2 tails (ntp, ntn)
     - 17, 18
     - 54, 53
   * - cross-coupled tails (ntx of ctle1, ctle2)
     - 95, 107
     - 141, 147

The cause is the supply and not a size. Each half of ctle1's pair has its own tail, so at the low
frequencies of a long run each source follows its gate part of the way. At the slow peak the high
side's source rose from about 0.23 to 0.31 V while its drain (midn) fell from about 0.43 to 0.35 V,
so the pair's Vds of 0.20 V at rest fell to 0.04 V. The low side's source fell to 0.10 V, below its
tail's Vdsat, as the comment beside Rdeg says. ctle2 sees ctle1's boosted output, and its
cross-coupled pair is worst at slow.

Degeneration does not help. With Rdeg at 350, 1400 and 100,000 ohm in place of 700, the worst device
at slow read -119, -107 and -101 mV (``python3 benches/signal_compression.py --corners slow
--degeneration 350,700,1400,100000``), ctle1's input device at 350 ohm and ctle2's cross-coupled
device above. Less degeneration steers more current and drops the drain further, and more lets the
source follow its gate further. Even with no steering at all (100 kohm) ctle1's input pair read
-69 mV, because its source then rises by nearly the whole single-ended peak of 0.167 V. A pair that
keeps 50 mV here needs about 0.15 V more between its output and its source at rest, which 0.7 V
does not leave, so it needs a lower input common mode or an attenuating input, a new front end.
Row ``ctle_signal_headroom`` stays open in signoff/pending.

Compression
-----------

The model's front end compresses as a tanh at the pad, fitted to the static secant gain at the
transmitter's full swing (about 0.4 V at the pad). ``python3 benches/signal_compression.py`` replays
the same pad table at boost 9 through the transistor front end at full scale and at a tenth, and
through the small-signal front end after the model's tanh. The study fits the tanh at boost 9 and
0.4 V at the pad, where the model bench fits it at codes 0 and 15 at the transmitter's full swing.

.. list-table::
   :header-rows: 1

   * - figure
     - slow
     - fast
   * - static gain at 0.334 V over small-signal gain, transistors
     - 0.816
     - 0.846
   * - the same from the model's tanh
     - 0.809
     - 0.841
   * - xp/xn peak to peak over linear, transistors
     - 0.813
     - 0.879
   * - xp/xn peak to peak over linear, model's tanh
     - 0.934
     - 0.979
   * - largest zero-crossing delay against linear, transistors (ps)
     - 12.6
     - 8.0
   * - largest zero-crossing delay against linear, model's tanh (ps)
     - 5.9
     - 4.9

So the model's figure holds the long runs' levels at the lane's swing within 1 %, but it keeps only
a third (slow) to a sixth (fast) of the drop of the boosted peaks at xp/xn, and half of the delay of the crossing
that follows a long run. The extra compression comes from ctle2 and the cross-coupled pairs, which
see the boosted waveform, not from the input pair alone.

The balance study now runs the lane's signal through the transistor front end at the two codes
around each corner's balance point (doc/runs/balance_study.rst). Against the AC run of the same
code, P2/P1 falls by 2.1 and 4.1 % at tt (codes 9 and 10), 3.1 and 5.7 % at slow (8 and 9) and
0.9 and 2.1 % at fast (11 and 12), so the balance code rises from 9.42 to 9.61, from 8.02 to 8.21
and from 11.81 to 11.93.

The model's limit moves P2/P1 the other way. ``python3 benches/signal_compression.py --corners
tt,slow --model-codes 8,9,10`` (and ``--corners fast --model-codes 11,12``) builds the model's
front end from the model bench's own AC and static deck and compares the model's P2/P1 with and
without its limit, through the nominal filters on the long channel:

.. list-table::
   :header-rows: 1

   * - corner
     - boost code
     - transistors, transient against AC (%)
     - model, with its limit against without (%)
   * - tt
     - 9, 10
     - -2.1, -4.1
     - +3.6, +3.9
   * - slow
     - 8, 9
     - -3.1, -5.7
     - +4.7, +4.9
   * - fast
     - 11, 12
     - -0.9, -2.1
     - +3.2, +3.5

Without its limit the model reads 6.259 at tt and code 9, against 6.254 from the balance study's AC
run, so the difference is the limit alone. A tanh at the pad flattens the long runs, which carry
most of P1, while the transistors flatten the boosted edges, which carry P2. Near the balance point
the model's P2/P1 is therefore 4 to 11 % above the transistors'. We did not change the model: a limit
that follows the boosted waveform needs a transistor transient at every corner in the model bench
and a new comparison with the lane, and neither fitted in this change. The figures above are what
the fix must meet.
