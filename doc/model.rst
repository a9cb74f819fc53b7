Link model
==========

The link model (``lepsa/model/``) runs the slice bit by bit in numpy, with every analog block reduced to
the figures that its own bench measured at the corner being judged. The logic's cocotb harness drives it
one clk2g cycle at a time, so the boost, CDR and calibration loops that close around it are the real
RTL. The model also gives the eye, a bathtub and an error-rate estimate on its own.

Signal path
-----------

The transmitter sends PRBS7 at 0.8 Vppd into a matched load, with linear 25 ps edges (15 ps from 20 to
80 %). We build the response of one bit in the frequency domain on a 62.5 MHz grid up to 40 GHz and take
it to the time domain by an inverse FFT over 256 UI at 64 samples a UI
(``pulse_response_from_s21``).

The channel is the project's RLGC ladder, computed from ``channel/*.sp`` as a differential 2-port by
``lepsa/channel.py``. The "beyond" channel is the long one cascaded with itself. The front end loads the
channel with its own input impedance, so the pad voltage is

.. math::

   \frac{V_{pad}}{V_{s}} = \frac{S_{21}(1 + \Gamma_L)}{2(1 - S_{22}\Gamma_L)}, \qquad
   \Gamma_L = \frac{Z_{in} - 100}{Z_{in} + 100}

for a source matched to 100 ohm (``loaded_pad_transfer``). Because PRBS7 repeats every 127 UI, the pad
waveform is one period long and is built once per boost code by circular convolution of the bits with
the pad's pulse response (``periodic_waveform``). The front end compresses at its input pair, where the
pad's low-frequency swing is largest, so the pad waveform is limited as :math:`A\tanh(x/A)` before the
front end's measured gain from pad to xp/xn shapes it (``filter_periodic``). A is set so that the secant
gain at the transmitter's full DC swing matches the deck's operating points (``compression_limit``).
A limit at the front end's output was tried first. It flattened the overshoot to 170 mV where the
transistor lane shows 240 mV, and it moved the short channel's balance code up by two codes.
On the lane's largest pad swing (0.334 V peak at slow) this limit gives the static gain of the
transistors within 1 %, but the transistors' boosted peaks at xp/xn drop three to six times as much
as the model's and their crossing after a long run comes twice as late, because ctle2 and the
cross-coupled pairs compress as well. On transistors that compression takes 1 to 6 % off P2/P1 near
the balance point (doc/runs/balance_study.rst), while the model's limit adds 3 to 5 %, because it
flattens the long runs instead of the boosted edges (doc/failures/frontend-ctle-signal-headroom.rst).

Each slicer sees the waveform averaged over its aperture (``aperture_average``), plus its own offset,
drawn once per run from the measured mean and sigma, and Gaussian noise on every decision. The window is
centred ``slicer_sampling_ps`` after the midpoint of the slicer's clock edge (0.75 ps at tt, 1.75 ps at
slow and 0 at fast), as the slicer bench measures it on a clock edge like clkbuf's. Data bits are taken
on ck0 and ck180, edge bits on ck90 and ck270. The slicer's clock-to-output delay is kept with the
figures but does not move the sampling instant, and the words reach the logic at the harness's own
fixed point in the clk2g cycle.

Clocks
------

Every delay is referred to the rising crossing of the bench's I clock at its source, which the lane
bench places 20 ps after the start of the first bit. The clock reaches the PI input through 50 ohm and
its route about 1.2 ps later, and that delay is part of the phase table. The data slicer of bit k of a
cycle is clocked at 20 ps + the measured ck0 phase for the I code + k UI (``sampling_phase``) and
decides ``slicer_sampling_ps`` later. The edge sample falls later by the Q code's phase less the I
code's, taken within one UI (``edge_offset``). ``Link.margins`` and ``Link.eye`` take clock delays
in the same way, so their best and centre delays are where ck0 should cross.

The phase table is read at ck0 through both interpolators, clkbuf and the lane's loads
(``benches/pi.py`` ``phase_table``), for the even codes 0 to 16 after a power-up of five periods.
vbn is held at the bias's operating point from the start by a bench source through 1 ohm. From zero
the bias took nanoseconds to settle vbn, and each code step recharges two tail gates from it, so ck0
crept by up to 0.8 ps while vbn followed the bias. Held, ck0 moves by less than 0.005 ps a period
from its fourth edge on, and the first edge after a code change lies within 0.09 ps of the third,
so each code is read on the one ck0 edge that follows its change by three quarters of a period.
The bench clocks and the select wires are B sources, which set no breakpoints, and each crossing is
placed on a cubic through four points. These tables agree within 0.15 ps with the earlier ones,
read on three edges a code after a 1 ns power-up (doc/runs/pi_cost.rst). The odd codes add the
interpolator's own static move to the correction interpolated from their even neighbours, and the
other three quadrants repeat the first a quarter period later. clkbuf's delay follows the
interpolator's swing and edge, which change with the code, so the interpolator's moves alone put ck0
1.5 ps early at code 54 at fast. The lane's ck0 lay within 0.05 ps of the earlier table at codes 49 (tt),
7 (slow) and 54 (fast). The present table has not been compared with the lane's ck0 edge by edge. When the code changes, the clocks move the short way round the 125 ps period (``phase_step``), as the real clocks do,
so a wrap from code 63 to 0 is one step and not a jump of two UI.

The transmitter carries the frequency offset and the sinusoidal jitter. A receiver instant t maps to the
transmitter's time as :math:`(t - J(t))(1 + ppm \cdot 10^{-6})` with
:math:`J(t) = \frac{A_{pp}}{2} UI \sin(2\pi f_{sj} t)` (``transmitter_position``). Random jitter of the
clock's measured rms is added to every sampling instant.

Spectral balancing
------------------

The comparator's vote is computed from the line spectrum of the periodic waveform at xp/xn. Each line
k/(127 UI) passes through the two first-order filters with their measured gains and corners
(``first_order_filter_power``), and P2/P1 is the power behind the 3.84 GHz filter over the power behind
the 192 MHz filter (``squared_power_ratio``). The vote asks for more boost while
P2/P1 < (ratio code / 10) (1 + e), where e is the comparator's measured ratio error at that code
(``comparator_vote``). A window of 1016 UI holds exactly eight PRBS7 periods, so every strobe of the
same code gives the same vote and the model adds no comparator noise.

The filters are measured at the lpf_trim code that a 4-bit successive approximation on the model's own
taucal decisions settles at. When the logic asks for a vote at another trim, both corners are scaled by
the replica's time constant at the two codes.

Calibrations
------------

rcal and taucal each give, for all 16 codes, the comparator's input and its offset (mV) and the trimmed
quantity against its target (the termination in ohm, the replica's time constant in ps). The comparator
asks for a higher code where its input exceeds its offset, as in the transistor benches. The model's
successive approximation on these decisions gives the trim codes at which the front end and the filters
are measured.

Figures and their benches
-------------------------

The model bench (``benches/model.py``) calls these functions at its own corner, through
``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST``, and writes the set it used to ``block_parameters.json`` in
its run folder.

.. list-table::
   :header-rows: 1

   * - figure (BlockParameters)
     - bench and function
   * - frontend_gain, frontend_impedance_ohm, frontend_full_swing_v, frontend_compression
     - benches/model.py ``frontend_figures``, on the ctle bench's ``front_end()``: AC 125 MHz to 40 GHz per
       boost code, operating points at codes 0 and 15
   * - filter_gain1, filter_gain2, filter_corner1_hz, filter_corner2_hz
     - benches/lpf.py ``filter_figures(env, trim)``
   * - ratio_errors (code 68)
     - benches/powcmp.py ``code_run(env, 68)``, the first of the three runs of ``ratio_errors(env)``
   * - slicer_offset_mean_mv, slicer_offset_sigma_mv, slicer_noise_mv, slicer_aperture_ps,
       slicer_sampling_ps, slicer_delay_ps
     - benches/slicer.py ``slicer_figures(env)``
   * - pi_phase_ps (64 codes, ck0 at the slicer pin from the I clock's source), clock_jitter_ps
     - benches/pi.py ``phase_table(env)``, ``clock_jitter_ps(env)``
   * - rcal, taucal (margin_mv, offset_mv, quantity, target)
     - benches/rcal.py ``rcal_figures(env)``, benches/taucal.py ``taucal_figures(env)``

The bench and the lane bench list every cell that these decks instantiate: term, ctle_stage, bias,
lpf, powcmp, slicer, pi, clkbuf and deser, and calcmp, rcal and taucal for the calibrations. A missing
or garbled figure raises ``ParameterError``, and the bench then fails.

The comparator is measured at ratio code 68 only. This is the code that the logic's RATIO register
resets to, and neither the model bench nor the lane changes it, so the runs of ``ratio_errors`` at
codes 34 and 100 would cost about 18 CPU seconds for figures that nothing reads. ``Link.vote`` raises
``ParameterError`` for a code without a measured error.

Model bench
-----------

After the block figures, the bench runs the logic on the model through ``tb/loop.py``
``run_cases_on_model`` and prints:

.. list-table::
   :header-rows: 1

   * - figure
     - meaning
   * - settle_us
     - time from reset release to ready, worst of the 8 dB and 16 dB channels, for a run that ends with the
       boost settled, the CDR locked and no time-out or pin flag; otherwise the run's length (21 us), which
       fails the 20 us row, and the channel's flags go to stderr
   * - jtol_uipp
     - largest 10 MHz sinusoidal jitter, in steps of 0.1 UIpp, that holds with no PRBS error at +200 and
       -200 ppm on both channels, both in the logic's runs and in the reference CDR's longer runs
   * - jtol_fail_uipp, jtol_fail_channel_db, jtol_fail_ppm, jtol_fail_logic
     - the first amplitude above jtol_uipp that failed, on which channel (8 or 16 dB) and offset, and 1 when
       the logic failed it, 0 when only the reference CDR did; not printed when nothing failed up to 2 UIpp
   * - jtol_bits, jtol_seeds, jtol_hold_us
     - PRBS bits that the logic counted at jtol_uipp over its four runs, the seeds and the time counted after
       ready in each run
   * - jtol_reference_uipp, jtol_reference_bits, jtol_reference_seeds, jtol_reference_us
     - the reference CDR's own limit, and the bits, seeds and counted time of each of its runs behind it
   * - logic_runs
     - runs of the logic that the figures above took
   * - adapted_boost_CHANNEL, pi_code_CHANNEL
     - the logic's boost code at the end of the settling run and the rounded mean PI code of the 2 us after ready
   * - best_eye_boost_CHANNEL
     - boost code with the highest eye at its best phase
   * - balance_nominal_CHANNEL
     - fractional boost code where P2/P1 of the measured filters crosses the comparator's flip ratio at code
       68, (6.8 (1 + e)) with e its measured error
   * - balance_low_CHANNEL, balance_high_CHANNEL
     - the lowest and highest of that code with each filter corner off by 3 % and the flip ratio off by a
       further 5 %, at every sign
   * - balance_margin_codes
     - distance of the worst of those codes from the range 1 to 14 (negative outside)
   * - balance_best_eye_distance
     - largest distance of those codes from the best-eye code
   * - eye_height_mv, eye_width_ui, eye_best_height_mv
     - the model's eye at xp/xn on the long channel at the adapted codes, at the PI code and at the best phase
   * - estimate_errors, estimate_bits, estimate_statistical_ber, estimate_rj_ps, estimate_noise_mv
     - error-rate estimate at the adapted codes on the long channel, with what it assumes
   * - cpu_PART_s, cpu_total_s
     - CPU seconds of each part of the bench, ngspice, Verilator and its compiler included

Every run starts from reset and stops a while after ready: the settling runs 2 us after it, the jitter
runs ``jtol_hold_us`` after it. A run that has not reached ready by 21 us (plus the hold for a jitter run)
stops there. ``settle_us`` is taken from the harness's result, which is None for a run that did not end
with ``boost_settled`` and ``cdr_locked`` and without a time-out or pin flag, so a run whose boost pinned
and whose sequencer timed out into ready is no longer counted as settled. The raw time of ready stays in
the result as ``ready_us``.

The balance figures use the filters exactly as the lpf bench measured them at the trim that taucal settles
at, and the comparator's own error at ratio code 68. When the logic's lpf_trim differs from the model's
successive approximation, both corners are scaled by the replica's time constant, as for the votes. The
3 % and 5 % are the lpf_corners and powcmp_ratio budgets, added to the measured figures, so the low and high
codes bracket a part whose filters and comparator drift within their rows.

Jitter tolerance
~~~~~~~~~~~~~~~~

The tolerance near its limit is decided by rare bit errors, so a short run can pass an amplitude that a
longer one fails. Judging every amplitude on several seeds of long runs of the logic would cost minutes of
CPU a corner, so the search is made in two steps:

#. ``LogicCdr`` in ``lepsa/model/analysis.py``, a Python copy of the CDR filter's loop at its reset gains
   (Kp = 10/16, Ki = 4/1024 code a tick, one code step a tick, and 2 clk2g cycles from a code step to the interpolator),
   runs on the link from each channel's adapted boost and PI code. A bisection over 0.1 to 2.0 UIpp on seed 1
   finds the candidate, and seeds 2 and 3 must hold there too, else the candidate steps down. Every one of
   its runs locks for 2 us and then counts 6 us (96,000 bits), and stops at the first microsecond that breaks
   the PRBS7 recurrence.
#. The logic runs at the candidate and 0.1 UIpp above it, at +200 and -200 ppm on both channels, and counts
   for ``jtol_hold_us`` after ready. A run holds when it reached ready and counted no wrong bit. The CDR's
   lock flag at the run's end is not asked for, because under large jitter below 5 MHz its window of 256
   ticks sees unbalanced votes and drops it while every bit is still right. Where the logic fails the
   candidate, it steps down.

``jtol_uipp`` is the largest amplitude that both held. When the logic holds the step above on its shorter
runs, the first failure is the reference CDR's, and ``jtol_fail_logic`` is 0. ``make jtol-long`` reruns the
search from a tt run's block figures with every run five times longer (``--jtol-length 5``), which checks
that the figure does not rest on short runs (``doc/runs/jtol_long.rst``). ``make jtol-curve`` draws the
tolerance from 1 to 80 MHz in the same way (``doc/runs/jtol.rst``, ``doc/plots/jtol.png``), except that
every run counts at least ten periods of the jitter (which lengthens the logic's runs below 5 MHz and the
reference's below 1.7 MHz), the reference locks for at least three, and the search goes up to 2 UIpp
times 10 MHz over the frequency. Each of the curve's cases carries its jitter frequency (``sj_hz``) to
``tb/run_on_model.py``.

All runs of a list share one Verilator process. Between runs the harness stops its clocks and coroutines
and holds ``rst_n`` low for 8 cycles. We also set ``COCOTB_REWRITE_ASSERTION_FILES`` to the test modules
only. By default cocotb rewrites the asserts of every module that a test imports, numpy and scipy
included, and that cost about 4 CPU seconds per start, more than a 6 us run of the loops itself.

With ``--lane`` it goes on to ``benches/lane.py`` ``run_lane`` with the long channel's adapted codes and
the calibration codes, and prints the lane's figures, ``adapted = 1`` and ``eye_error_pct``, the model's
best-phase eye height against the lane's, in percent of the lane's. Both eyes hold the same bits: the
lane's eye at xp/xn takes exactly one PRBS7 period (127 bits from 2.625 ns, ``eye_bits``), and the
model's takes the 127 positions of its periodic waveform. The lane prints its eye under the
same names as the model, so in this mode the model's own figures carry the prefix ``model_`` (for
example ``model_settle_us``). The lane bench of the signoff configuration is this script with
``--lane``, so its ``adapted`` flag is 1 only when the codes came from the logic's run at the same
corner. The lane runs only the settling cases.

Error rates
-----------

Every error rate from the model is an estimate. ``error_rate_estimate`` and ``bathtub`` count decisions
bit by bit at a fixed phase and also give the statistical rate of the same link: for every bit of the
pattern, the chance that the slicer's Gaussian noise flips it, integrated over the Gaussian clock jitter.
Both state the rms jitter, the rms noise and the bits counted. The model knows no jitter or noise beyond
these, so a rate far below 1/(bits counted) rests on the Gaussian tails alone.

Speed
-----

``make model-speed`` (``benches/model_speed.py``) drives ``Link.words`` and a reference bang-bang CDR in
Python one cycle at a time on the long channel with +200 ppm and 0.3 UIpp of jitter, then samples at a
fixed phase in bulk. Run on 2026-12-20 with the synthetic figures of the tests
(``build/venv/bin/python benches/model_speed.py``), it printed 2.3e5 data bits per CPU second for the
cycle loop and 1.3e7 in bulk, and a counted bathtub of 33 phases down to 1e-6 took 1.8 CPU seconds.
It now also runs the jitter search's copy of the CDR filter with its PRBS7 check
(``reference_cdr_bits_per_cpu_s``). Run again on 2026-12-20 beside other benches, it printed 1.2e5 bits per
CPU second for that and 1.1e5 for the plain cycle loop, half the figures above, which the machine's load
explains. One run of the search (2 us locking, 6 us counted) took 0.6 to 1.0 CPU seconds on the tt block
figures, and the whole search of the copy about 20 CPU seconds a corner (``cpu_reference_cdr_s``).

Checks
------

The model's equations have known-answer tests in ``tests/test_model_equations.py``, the link as a whole
in ``tests/test_model_link.py`` (a single-pole channel, an eye of known ISI, the spectral balance of ideal
filters, an ideal CDR on a slow phase ramp, a bathtub of pure Gaussian jitter, missing figures) and the
bench's own measurements in ``tests/test_model_bench.py``. The balance codes have known-answer cases in
``tests/test_model_balance.py`` (filters off their nominal values and a comparator error of either sign, with
the codes in closed form), the copy of the CDR filter and its PRBS7 check in
``tests/test_model_reference_cdr.py``, and the results table in ``tests/test_model_table.py``.

The front end's AC deck was run at tt on 2026-12-20 outside signoff (``frontend_figures`` with the
corner header of ``lepsa.corners``), with the other blocks' figures synthetic. Its P2/P1 per boost code
on both channels, with the front end linear and the filters ideal, matched the in-deck channel of
``doc/runs/balance_study.rst`` to 0.01 at every code (balance code 9.34 against 9.35 on the long
channel), which checks the channel's S-parameters and the front end's loading together. With the
compression at the pad, the model's eye on the long channel at boost 9 was 186 mV and 0.78 UI, against
186 mV and 0.78 UI of the transistor front end in ``doc/runs/lane_sweep.rst``. The two agree within 5 %
from boost 6 to 11. Below that the model reads up to 25 % low, and above code 12 the transistor eye grows
with its overshoot while the model's falls (121 against 202 mV at code 14).

The logic's cocotb cases (``tb/test_logic.py``) were run in Verilator on this model with the same
figures on 2026-12-20, and all 10 passed: the short channel adapted to boost 5 and the long one to
boost 9, within one code of their best-eye codes (6 and 9).

The harness's lists were checked against single runs on 2026-12-20, with the tt block figures of an
earlier run and 2 mV of slicer noise in place of the 35 mV that the slicer bench gave then: the
long channel at +200 ppm and 0.3 UIpp, run alone and as the fourth of ten runs in one process, settled
at the same 3.908 us, locked at the same PI code and counted no error. Only the bits counted differed
(37072 against 38720), because the registers are read over cfg_clk, whose phase to clk2g differs
between the two. With the changed harness the logic bench (``signoff sim ... logic``, 2026-12-20) passed
all 11 of its cases in 37 CPU seconds.

Results
-------

``make model-table`` runs the model bench at the three corners and writes the table below with
``lepsa/model_table.py`` from the figures that the bench printed in that run
(``spec/model/CORNER/command.log`` under the ``--out`` folder). Every block figure came from the
transistor benches at the corner. The rows settle, jtol and jtol_stretch were met at every corner.

.. include:: runs/model_results.rst

Both channels ended every settling run in READY with ``boost_settled`` and ``cdr_locked`` and with no
time-out or boost pin flag (read from the harness's results in the run folder). The tolerance at
10 MHz is 0.7 UIpp at tt, where the reference CDR failed 0.8 UIpp on the 16 dB channel at -200 ppm,
and 0.8 UIpp at slow and fast, where the logic failed 0.9 UIpp on the 16 dB channel at +200 ppm with
3 and 8 bit errors. ``make jtol-long`` found the same limit at tt with every run five times longer
(``doc/runs/jtol_long.rst``).

``make jtol-curve`` was run on the tt folder of that CI run (``/tmp/ci1`` in doc/runs/jtol.rst was its
clean clone). From 2 to 80 MHz the tolerance falls from 3.6 to 0.3 UIpp (``doc/runs/jtol.rst`` and
``doc/plots/jtol.png``). At 1 MHz the logic holds only 2.7 UIpp, where the reference holds 9.1, and no
bit is wrong at 2.8 UIpp either. The jitter runs from reset, and with 2.8 UIpp at 1 MHz the CDR's lock
detector never sees two balanced windows of 256 ticks within LOCK's time-out of 4 us, so in mission
mode the sequencer ends in FAIL and ready never rises. This is the limit of acquiring lock under the
jitter, not of tracking it; a measurement with the jitter switched on after ready would need a link
whose jitter starts late, which the harness does not have.
At slow the logic raised ``term_range`` (term_trim 15), and the model's own successive approximation
settled at the same codes as the logic at every corner. After ready the boost loop keeps stepping between
two neighbouring codes (9 and 10 on the long channel at tt), so the code handed to the lane is the one in
place 2 us after ready.

The balance codes come from the measured filters and comparator. With the 3 % and 5 % on top they stay
inside codes 1 to 14 at every corner (1.52 codes to spare at fast), but they lie up to 3.45 codes from the
best-eye code, on the 8 dB channel at fast, against the one code that the plan asks for. Every adapted
code lies within one code of the nominal balance code, as a loop that steps between the two codes around
the balance point must. On the 8 dB channel the eye peaks below the nominal balance code by 0.8, 1.5 and
2.8 codes at tt, slow and fast.

The model bench cost 196.8, 194.2 and 209.4 CPU seconds at tt, slow and fast in this run, with the three
corners side by side. Of that, the settling runs and the jitter search took 70.9, 73.1 and 79.0 seconds
(``cpu_logic_s`` with the Verilator build, and ``cpu_reference_cdr_s``). The tree before this search,
with its steps 0.3, 0.4 and 0.5 UIpp in the logic, took 56.7, 59.7 and 60.2 seconds for the same part
and 230.5, 231.2 and 239.4 in all, run side by side the same day on a busier machine, so only the
part of the logic and the search compares.

The lane results below come from an earlier tree, whose own model run had lpf_trim 8, PI code 53 and a
174.8 mV eye at tt. They have not been rerun with the table's tree.

The lane bench (``benches/model.py --lane`` with the same cells, ``signoff sim ... lane --corner tt``)
was run at tt on the same day and took the codes of its own model run: boost 9, PI code 53, term_trim 8
and lpf_trim 8. The transistor lane counted no error in 136 bits and printed ``adapted = 1``. Its eye at
xp/xn was 185.5 mV and 0.794 UI, against the model's 186.4 mV at the best phase, so
``eye_error_pct`` was 0.46. The lane's ck0 edges fell 16 ps after the centre of its eye. In the model
too, the CDR locks near the middle of the open region, about 15 ps after the highest point of this
asymmetric eye (174.8 against 186.4 mV). The lane part cost 428 CPU seconds and the whole bench
597 (``cpu_lane_s``, ``cpu_total_s``). ``doc/plots/training.png`` and ``doc/plots/bathtub.png`` come
from the model part of this run, with ``MODEL_PLOTS`` set to ``doc/plots``.

The lane was not run at slow and fast with the final tree. A run made an hour earlier, at 11:24 UTC, on
a copy of the tree, whose model bench still measured the comparator at three codes, counted no error
in 128 bits at both corners, with ``eye_error_pct`` 4.5 at slow and 1.3 at fast. The lane part cost 462
CPU seconds at slow and 689 at fast.
