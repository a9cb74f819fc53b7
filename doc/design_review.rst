Design review
=============

The current bench figures in these tables are those of the clean-clone CI run of commit 42577a0.

The plan was reviewed before any circuit was drawn, by working concrete cases through it by hand.
A second reading of the plan and the specification added the cases S1 to S3, and the review
of the first transistor lane added L1 to L12. The logic, the route estimates, the trained lane and
the specification as built got their own reviews, with their own lists below (G1 to G5, W1 to W13,
T1 to T14, V1 to V14), and so did the plan's changes for the work after it (P1 to P7). Each row
gives the failing case, how bad it is, the fix now in the design, and the bench or run that covers
it. A row whose part is not built yet says what it waits for, and the part stands in
signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - The balancing filters' corners follow R x C (x1.32 at slow, x0.72 at fast). On one PRBS7
       waveform the power ratio reads +19 % at slow and -18 % at fast, which moves the adapted
       boost by about 4 codes and pins it at 15 on the 16 dB channel at fast.
     - blocker
     - One 4-bit capacitor trim shared by both filters, set by the time-constant calibration
       before adaptation.
     - Bench ``lpf`` at every corner, at the code taucal settles at, with the comparator's inputs
       as load: worst corner error 1.78 % at typical, 1.82 % at slow and 0.54 % at fast
       (clean-clone run of 05979be), now 1.11, 0.83 and 2.49 % in the clean-clone run of 42577a0.
       Bench ``taucal`` runs the logic's search at every corner with 6 mismatch seeds: residual
       -1.12, +1.85 and -0.28 % (codes 7, 3 and 14) in the clean-clone run of 42577a0.
   * - R2
     - The target 6.8 lies above the ratio of a flat spectrum (about 5.2 for PRBS7), so the
       balance point depends on the CTLE's zero and pole, not only on its 8 GHz peaking. Some
       placements pin the 8 dB channel at 0 or the 16 dB channel at 15.
     - major
     - The CTLE is placed so that the adapted code lies within codes 2 to 13 and within one code
       of the best-eye code on both channels.
     - ``make balance-study`` (doc/runs/balance_study.rst, doc/plots/balance.png) puts the
       balance point with ideal filters at codes 9.42, 8.02 and 11.81 on the 16 dB channel and
       5.92, 4.78 and 7.91 on the 8 dB channel at typical, slow and fast (``wire = 2``). Bench
       ``model`` (clean-clone run of 6ae35f3): the logic adapts to codes 9, 8 and 11 (16 dB) and
       6, 5 and 8 (8 dB), inside 2 to 13; the best-eye codes are 8, 7 and 10 and 5, 3 and 5, so
       on the 8 dB channel the adapted code lies 1, 2 and 3 codes off, against one. In the
       clean-clone run of 42577a0 the logic adapts to codes 10, 7 and 12 (16 dB) and 5, 4 and 7
       (8 dB) with the same best-eye codes, 2, 0 and 2 and 0, 1 and 2 codes off. This part is
       not met and stands in signoff/pending (balance-best-eye).
   * - R3
     - Filters of identical structure that differ only in capacitor have equal DC gains, so the
       comparator reads about 16 instead of 5 and every vote asks for less boost.
     - major
     - Load resistors in the ratio 2.3 : 1.3, capacitors about 11.3 : 1.
     - Bench ``lpf``: gain ratio 1.777, 1.768 and 1.773 at typical, slow and fast (clean-clone
       runs of 05979be and 42577a0, row L5).
   * - R4
     - At slow, 57.5 ohm per side with 230 fF of pad and 12 fF of ctle1 gives 9.995 dB of return
       loss at 8 GHz, and Miller capacitance and doubled wires only add.
     - major
     - Termination trimmed to 100 ohm +-2 % against the external resistor on rext; ctle1 with
       Miller, route and trim parasitics at most 20 fF per pin.
     - Bench ``rl`` at every corner with ctle1 at its highest code takes the worst trim code
       whose resistance lies within rcal's 2 % row: 11.10, 10.28 and 12.03 dB at typical, slow
       and fast (clean-clone run of 05979be), now 11.06, 10.25 and 11.99 dB, and mid code 8 gives
       9.42 dB at slow (clean-clone run of 42577a0). Bench ``rcal``: residual -0.02, -1.06 and
       -0.14 % with 6 mismatch seeds (clean-clone runs of 05979be and 42577a0).
   * - R5
     - Edge bits retimed on the data clock leave -13.75 ps of setup, so the edge word is stale
       and the CDR can't lock.
     - blocker
     - Each slicer output is retimed on the phase 270 degrees after its own clock, then the four
       streams are aligned. deser takes its first-stage clocks as ports.
     - Bench ``deser`` drives the transistor slicers from both transistor PIs on the slice's
       bias through clkbuf, every third sample at 100 mV and the rest at 1 mV, and checks every
       bit of word_d and word_e: no error at slow and fast, 43.7 ps of setup and 41.8 ps of hold
       at slow (run a5_deser_slow in clkbuf-input-coupling.rst), now 41.4 ps and 44.1 ps in the
       clean-clone run of 42577a0.
   * - R6
     - A PI step across a quadrant boundary switched 17 control wires at once, so an 8 GHz edge
       could jump 0.5 UI and a clk2g cycle shrink from 500 to 469 ps.
     - major
     - 16 unit cells with a 2-bit Gray select each, so each code step changes one wire.
     - Bench ``pi_steps`` steps both PIs, clkbuf and the divider one code at a time across I
       codes 16 and 48 (Q across 32 and the wrap; code map in lepsa/codes.py): no divider fault,
       and ck0 moves at most 2.15 ps at slow and 1.83 ps at fast (clean-clone run of 05979be),
       now 3.21 ps and 1.49 ps in the clean-clone run of 42577a0 (row L6).
   * - R7
     - Multi-bit codes and counters crossed to cfg_clk bit by bit return any value across a
       carry.
     - major
     - Snapshot reads on a toggle request with acknowledge; writes by a load-strobe handshake.
     - Bench ``logic``, case ``test_register_reads_equal_held_values``: 20 reads of the PI code
       and the error counter across carries, with cfg_clk asynchronous to clk2g, each equal to a
       value held during the read.
   * - R8
     - Tails mirrored from a fixed reference move the CTLE output CM from 0.35 V at slow to
       0.54 V at fast.
     - major
     - Constant I x R bias (bias block), output CM 0.45 +- 0.03 V.
     - Bench ``op`` at every corner with tails at -10 % and +10 % (clean-clone run of 42577a0):
       at least 72.8 mV of Vds - Vdsat, xp/xn at 0.427 to 0.471 V with nominal tails. With the
       tails moved by 10 % the common mode reaches 0.422 V (slow) and 0.477 V (fast).
   * - R9
     - CDR dither of +-3 codes exceeds the model-to-transistor agreement, so a last-sample PI
       code can sit 6 ps off.
     - major
     - Kp = 5/8 code per cycle, at most 4 ns of loop delay, and the lane takes the rounded mean
       PI code of the model's last 2 us.
     - Bench ``logic``, case ``test_pi_code_is_mean_of_last_2us``: the harness returns the
       rounded circular mean of the last 2 us, and the lane bench takes that code.
   * - R10
     - 6.8 is not on a 0.25 ratio grid, and a 64 ns window is not a whole number of PRBS7
       periods.
     - minor
     - pcmp_ratio of 7 bits in steps of 0.1 (default 68), window of 127 clk2g cycles.
     - powcmp takes the 7-bit code. Bench ``reset`` and case
       ``test_ratio_reads_6p8_after_reset`` of bench ``logic`` read the ratio register as 68.
   * - R11
     - The energy table did not add up.
     - minor
     - Corrected to 14.4 mW; each block has its own supply source in the lane.
     - Bench ``lane`` prints each block's share, and the parts add to the total (0.49 pJ/bit at
       typical in the clean-clone run of 42577a0).
   * - S1
     - A 1 mV threshold mismatch in the squarers moves the comparator's bias by 2 %, against a
       signal of about 9 %, so three sigma swamps the 5 % ratio budget and the boost settles
       off or pins.
     - major
     - The comparator auto-zeroes before each window: its filter inputs are shorted at its pins and
       each squarer's load stores its own current, which the window then subtracts.
     - Bench ``powcmp`` flips within 0.75, 1.14 and 0.77 % over codes 34, 68 and 100 at
       typical, slow and fast (runs final2 in powcmp-latch-offset.rst), now 2.71, 4.19 and 2.21 %
       in the clean-clone run of 42577a0. With three fixed seeds on every comparator device
       (delvtrand, 7.5 mV/sqrt(nfin)) and each seed's latch threshold read from its decisions, the
       whole error is 1.06, 4.32 and 0.92 % (clean-clone run of 05979be), now 2.71, 4.64 and
       2.21 % in the clean-clone run of 42577a0 (row L2).
   * - S2
     - The sequencer waited for CDR lock before adapting the boost, so at code 0 on the 16 dB
       channel (12 dB uncorrected) the eye is closed, lock times out and the boost never moves.
     - major
     - Adapt the boost first with the PI code held (spectral balancing needs no recovered
       phase), keep the boost loop running during lock.
     - The sequencer adapts the boost with the PI code held, then locks with the boost loop
       running. Bench ``logic``: both channels adapt and lock with no PRBS error, and case
       ``test_beyond_reach_pins_boost_and_times_out`` pins the code at 15 with its time-out flag.
   * - S3
     - Both calibrations reused the slicer, whose 35 mV offset is a 10 % resistance error in
       rcal and a 14 % time-constant error in taucal, against 2 % and 3 %.
     - major
     - rcal and taucal get an auto-zeroed comparator of about 2 mV offset, with mismatch seeds
       on both residuals and the return loss taken at the worst resulting trim code.
     - Benches ``rcal`` and ``taucal`` run the logic's successive approximation on the
       transistor calibrations (circuits/calcmp.sp, two auto-zeroed preamplifier stages and a
       StrongARM) at every corner with 6 mismatch seeds; the comparator's offset after auto-zero
       stays within 0.6 mV, and every seed picks the nominal code (clean-clone run of 42577a0).
   * - L1
     - On the 16 dB channel the balance point lay between codes 14 and 15 at typical, 12 and 13
       at slow and beyond code 15 at fast, and the transistor balance run still asked for more
       boost at code 15.
     - blocker
     - CTLE capacitor legs scaled by 1.8 (doc/failures/ctle-balance-range.rst). The comparator
       got common-mode replicas, because the filters' common-mode drop under a large swing
       outweighed the squared signal, and an 8 ns auto-zero (powcmp-filter-common-mode.rst).
       The filters take the comparator's load into their banks (lpf-trim-range.rst).
     - Bench ``balance`` votes up at code 0 and down at code 15 at typical, slow and fast (one
       vote a code after the first auto-zero). ``make balance-study``
       (doc/runs/balance_study.rst) with the trimmed transistor filters puts the balance point at
       9.58, 8.08 and 11.93 (16 dB) and 6.08, 4.84 and 8.04 (8 dB) at ``wire = 2``. The filters
       read P2/P1 4.4 % low at code 9 and 19 % low at code 15 against ideal filters on the lane's
       signal at typical (lpf2 clips at the 0.78 Vpp swing of code 15, where it still reads 11.9
       against 6.8). Bench ``model`` (6ae35f3): with the filters' 3 % and the comparator's 5 %
       errors at their worst signs the balance point stays at least 1.7 codes from either end of
       the range on both channels at every corner, but it lies up to 1.8, 1.8 and 3.2 codes from
       the best-eye code at typical, slow and fast, against one (now at least 1.5 codes from
       either end and up to 2.1, 2.0 and 3.4 codes from the best-eye code in the clean-clone run
       of 42577a0); this stands open in signoff/pending (balance-best-eye).
   * - L2
     - The comparator read 12 % off at ratio code 34, at typical only. The bench's 63 MHz tone
       started each window at another phase, and the StrongARM's own offset (sigma 5 % of ratio
       at typical, 14 % at slow) lay outside the auto-zero and outside the bench's seeds.
     - major
     - The bench sets the tone's phase per window and reads each seed's latch threshold. A second
       auto-zeroed preamplifier sits ahead of a StrongARM four times larger; h-path shunt 18.1 fF
       (powcmp-bench-phase.rst, powcmp-latch-offset.rst).
     - Bench ``powcmp`` at every corner: whole error 1.06, 4.32 and 0.92 % with three seeds
       (clean-clone run of 05979be), now 2.71, 4.64 and 2.21 % in the clean-clone run of 42577a0.
   * - L3
     - ngspice stopped with "timestep too small" at fast in the lane (padp, 1.90 ns) and in
       pi_steps (xbias.vref, 0.53 ns).
     - major
     - pi_steps: the deserialiser port loads in its deck had undriven, capacitance-free outputs
       where the solution diverged; every such output now carries its wire load, and the slicers
       get a steady input (pi-steps-unloaded-outputs.rst). The bias was not the cause.
     - Bench ``pi_steps`` runs at slow and fast with no divider fault.
   * - L4
     - The lane cost about 6 CPU seconds a bit, and the clean-clone CI took 40 minutes and 165
       CPU-minutes before the model and logic existed.
     - major
     - KLU, breakpoint-free clock and transmitter sources and a 128-bit window in the lane; one
       transient that steps through the codes in pi; one vote a code in balance; a phase-set
       tone and fewer windows in powcmp; the PIs' and slicers' runs with only the needed
       vectors saved; benches arranged so the three corners share the cores. No figure moved by
       more than its stated tolerance in the side-by-side runs (doc/runs/lane_cost.rst and the
       benches' failure notes).
     - In the clean-clone CI run of commit 05979be the lane cost 3.7, 3.7 and 5.2 CPU seconds a
       counted bit at typical, slow and fast, and the whole CI took 15.2 minutes of wall time and
       94.7 CPU-minutes on 8 cores, against 30 and 100. In the clean-clone run of 42577a0 the lane
       cost 4.7, 4.7 and 6.4 CPU seconds a counted bit, and the whole CI took 24.3 minutes and
       155.4 CPU-minutes with a jitter-curve run beside it for 7 minutes. In the clean-clone runs of
       7af91d9 the lane cost 2.3, 2.1 and 3.2 CPU seconds a counted bit, and the whole CI took 15.7
       minutes and 102.2 CPU-minutes on 8 cores and 52.1 minutes and 101.9 CPU-minutes held to two,
       and the same work 131.4 CPU-minutes in the run of 5c38b2b on a slower machine and 72.4 in
       the run of 83a83d3 (ci-time in signoff/pending, doc/runs/ci_time.rst). The lane and deser stay above the per-bench budgets they were given
       (5 and 3 CPU-minutes a corner).
   * - L5
     - The filters' gain ratio was 1.668 at fast: lpf2's pmos load sat at the edge of triode, so
       the ratio followed a device that changed region across the corners.
     - major
     - Cascoded wide pmos sources with a 0.13 V drop at every corner, degeneration 8 kohm, bank
       switches sized with the load; load resistors 5.81 and 3.165 kohm, so the gains fall to
       1.43 and 0.80 (still 2.3 : 1.3) for linear range (lpf-gain-ratio.rst).
     - Bench ``lpf`` at taucal's code: ratio 1.777, 1.768, 1.773 and corner error 1.78, 1.82,
       0.54 % at typical, slow and fast (clean-clone run of 05979be). The clean-clone run of
       42577a0 reads the same ratios and corner errors of 1.11, 0.83 and 2.49 %.
   * - L6
     - A PI code step moved ck0 by 5.0 ps at slow while its static step was 2.75 ps, and the
       deser bench drove clkbuf with ideal 0.3 V quadrature instead of the PIs' 143 mV.
     - major
     - clkbuf's AC-coupled inputs held the short differential pulse of a high-bit select change
       for about 300 ps and followed vbn's slow common-mode settling; they are now DC-coupled
       differential preamplifiers (clkbuf-input-coupling.rst, pi-code-step-clkbuf.rst). The deser
       bench runs from both transistor PIs, with mismatch seeds on both PIs and clkbuf.
     - Bench ``pi_steps``: 2.15 ps at slow, 1.83 ps at fast (clean-clone run of 05979be), now
       3.21 and 1.49 ps in the clean-clone run of 42577a0, and 2.21 and 1.66 ps in the clean-clone
       run of 7af91d9, where the bias starts at its operating point (the 3.21 ps at slow was the
       bias's power-up, doc/failures/pi-steps-power-up-read.rst). All four boundaries at slow read 2.15,
       2.18, 1.78 and 2.12 ps on the development decks of clkbuf-input-coupling.rst. Bench
       ``deser``: quadrature error 1.43 and 0.56 ps, duty error 1.91 and 0.91 % at slow and fast
       (clean-clone run of 05979be), now 1.62 and 0.60 ps and 2.32 and 1.26 % in the clean-clone
       run of 42577a0, read once the skew has settled.
   * - L7
     - The lane tied strobe and az low, so the comparator was frozen and word_e never checked.
     - major
     - az runs from power-up to 8 ns and strobe until 9.75 ns; the comparator's energy is weighted
       to the product's cycle, and every edge bit between two equal data bits must equal them.
     - Bench ``lane`` in the clean-clone run of 42577a0: no edge-word error at any corner; the
       comparator's share is 0.003 pJ/bit (about 0.04 mW, against 0.3 mW in the plan's table).
   * - L8
     - Four 1 Gohm resistors in powcmp held nodes that cannot be drawn and hid any droop at 125 C.
     - minor
     - Removed; az is high at time zero and ties every held node to its source, so the benches
       need only gmin 1e-15 and the latch's initial condition (powcmp-hold-leaks.rst).
     - Bench ``powcmp`` at slow: the held nodes move 0.056 mV over a window, 0.52 % of ratio
       with no signal (run in powcmp-hold-leaks.rst), now 0.066 mV and 0.17 % in the clean-clone
       run of 42577a0.
   * - L9
     - The words change about two inverter delays after clk2g rises, and no bench read them where
       a flip-flop behind a clock tree would.
     - major
     - The logic captures word_d and word_e on the falling edge of clk2g.
     - Bench ``deser`` with 3 fF on every word bit: the words change 45 to 56 ps after clk2g
       rises at typical, 62 to 77 ps at slow and 34 to 43 ps at fast, which leaves at least
       174 ps of setup and 284 ps of hold at the falling edge (doc/runs/word_timing.rst). The
       clean-clone run of 42577a0 reads 73 to 84 ps at slow and 36 to 43 ps at fast, with at least
       162 ps of setup and 286 ps of hold.
   * - L10
     - The benches carried 27 copies of the same plumbing.
     - minor
     - lepsa/bench.py holds the environment, the deck's head, one ngspice run with its log and
       end-time checks and the printed figures; the comparator's drive lives once in
       benches/powcmp.py.
     - tests/test_bench_plumbing.py; ``duplicates`` lists what is left.
   * - L11
     - ctle1's neutralising capacitor was 106 % of the input pair's Cgd at slow.
     - minor
     - 5.2 fF: 72, 87 and 58 % of Cgd at typical, slow and fast
       (frontend-ctle1-neutralisation.rst).
     - Benches ``rl`` and ``ctle`` at every corner: return loss 11.10, 10.28 and 12.03 dB at the
       worst code rcal may pick, peaking 25.4, 24.4 and 23.5 dB at the highest code (clean-clone
       run of 05979be), now 11.06, 10.25 and 11.99 dB and 25.0, 23.9 and 23.2 dB in the
       clean-clone run of 42577a0.
   * - L12
     - In a fresh clone ``make test`` stopped with "No module named pytest", and ``make lane``
       needed matplotlib that the machine's Python lacks.
     - minor
     - The Makefile builds build/venv from requirements.txt for both commands and puts it first
       on PATH; .ci/run calls ``make test``.
     - Every clean-clone CI run starts from an empty build/ folder.

Review of the logic
-------------------

The logic got the same kind of review once it was written: concrete cases were worked through the
RTL in Icarus (sequencer states and time-outs, calibration that cannot succeed, the CDR at
+-200 ppm with 0.3 UIpp of jitter at 10 MHz, PI steps across every quadrant and the wrap, register
crossings and the comparator protocol against circuits/powcmp.sp). PI steps, register crossings,
the channel beyond reach and the CDR case held. These five failed and are mended.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - G1
     - boost_adapt dropped pcmp_strobe and raised pcmp_az on the same clk2g edge, but powcmp's
       StrongARM evaluates only while both are low, so it never decided. With a comparator that
       always asks for more boost, the code walked to 0 and pinned low instead of 15.
     - blocker
     - A decide phase of two clk2g cycles (1 ns) with both low after each window; pcmp_up is read
       3 cycles after the strobe falls. A vote takes 145 clk2g cycles and 15 steps 8.7 us.
     - tb/test_boost_adapt.py ``test_comparator_gets_1ns_with_strobe_and_az_low``; the
       harness's comparator decides only in that gap, and the short-channel case of bench
       ``logic`` checks that every window got a decision.
   * - G2
     - A termination calibration that timed out left calib busy, so the filter calibration's
       start was dropped, lpf_trim stayed at 8 and no flag said so.
     - minor
     - The sequencer aborts calib on a time-out; each calibration has its own flag.
     - Bench ``logic``, case ``test_calibration_timeouts_still_run_and_flag_the_filter_calibration``.
   * - G3
     - The error counter stopped while the PRBS checker was out of lock, so 1000 inverted words
       after lock counted 16 errors.
     - minor
     - Every word is compared with a free-running generator, seeded again on relock; the counters
       also run after a failed check.
     - tb/test_prbs7_check.py ``test_outage_after_lock_counts_every_wrong_bit``.
   * - G4
     - The error counter stopped at 0xFFFFFFF0 instead of saturating.
     - minor
     - A 33-bit sum clamped to all ones.
     - tb/test_prbs7_check.py ``test_error_count_saturates_at_all_ones``.
   * - G5
     - A boost loop that held on 4-of-8 ties at its balance code never counted as settled, so
       adaptation timed out with the flag of a channel beyond reach.
     - minor
     - A tie after at least one step counts as settled; a pinned loop never does.
     - tb/test_boost_adapt.py ``test_tie_after_a_step_counts_as_settled`` and
       ``test_pins_at_15_with_flag``.

Review of the route estimates
-----------------------------

The floorplan estimate and the doubled wire loads (doc/datasheet.rst, lepsa/floorplan.py) were
reviewed before the rerun at both loads: concrete cases were worked through the first placement at
slow with ``wire = 2`` (return loss with the pad route, lpf2's node, the clock fan-out, route
resistance at the layer table's values, the CTLE's output pole, the benches' loads against the
lane's). W1 to W7 come from that review. The rerun of every bench at both loads
(``make wire-loads``) then found W8 to W12, and each of them is mended in the circuit or the
bench. W13 came from the crossed corners run again at ``wire = 2`` and is not mended yet. doc/runs/wire_loads.rst gives every row at both loads.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - W1
     - The first placement ran xp and xn 42.6 um from ctle2 past the slicer column to filters
       beside the deserialisers, 8.07 fF per side at ``wire = 1``. Bench ``ctle`` at slow with
       ``wire = 2`` read ctle2's output pole at 12.7 GHz (18.6 GHz before the routes).
     - major
     - Filters under the slicer column with their inputs on their top edges, ctle2's outputs facing
       the column: 19.0 um, 3.61 fF. doc/failures/floorplan-xp-route.rst.
     - Bench ``ctle``'s pole figures in doc/runs/wire_loads.rst, and the lane's eye at both loads.
       ctle1's own pole (9 um to ctle2) stays under the plan's 16 GHz at slow, as it was before the
       routes, and no row holds it.
   * - W2
     - The estimate left out route resistance. At minimum width xp's 42.6 um are 865 ohm and the
       pads' 7.5 um 94 ohm per side, which in series with the termination would read 6.3 dB of
       return loss at slow.
     - major
     - The fast routes are drawn five minimum widths wide, and the floorplan script fails when a
       route's Elmore delay into 10 fF exceeds its budget (1 ps for the data path and the 8 GHz
       clocks). The termination legs sit at the pads, so the pads' route reaches only ctle1's
       gates. The lane carries the capacitance only, and the wider lines' extra area capacitance
       is covered only by ``wire = 2``, which the datasheet says.
     - tests/test_floorplan.py ``test_route_over_its_delay_budget_raises``; the delays in
       doc/runs/floorplan.rst (xp 0.91 ps, the largest of the fast routes).
   * - W3
     - The four sampling clocks had routes of 11.8 to 17.8 um. Two copies of clkbuf's output chain
       at slow with ``wire = 2`` put 3.70 ps between ck0 and ck90 and 4.58 ps between ck270 and
       ck90, over the 3 ps quadrature budget and the 3.75 ps duty limit.
     - major
     - The four are routed to one length, the longest (15.8 um). doc/failures/floorplan-clock-routes.rst.
     - Bench ``deser``'s quadrature and duty rows at both loads.
   * - W4
     - padn took padp's route length, about 2 fF short at slow with ``wire = 2``.
     - minor
     - Each net of the pads' pair has its own route, and the pair is matched to the longer.
     - doc/runs/floorplan.rst; bench ``rl`` at both loads.
   * - W5
     - The logic's and the bench clocks' pins lay inside the slice's outline, not on it.
     - minor
     - The logic is placed right of the deserialisers, with its pins on its own edge, and the
       clock pins sit on the slice's top edge.
     - doc/plots/floorplan.png.
   * - W6
     - Some benches did not load their block as the lane does: ip, in, qp, qn and vbn carried
       their routes only in the lane, and the PI bench loaded clk2g with 1 fF where the lane has
       the logic's 0.6 fF pin.
     - minor
     - The PI and deser decks load those nets with their routes, every bench takes the logic's pin
       from one constant, and the floorplan reads the filters' instance values from the lane.
     - tests/test_floorplan.py ``test_lpf_blocks_take_the_lane_instance_values`` and
       ``test_every_lane_route_has_a_load_and_nothing_else_does``.
   * - W7
     - The plan's budget of 20 fF per pin for ctle1, route and trim parasitics at slow is exceeded:
       bench ``rl`` reads 26 fF per pin above the pad, ctle1's input alone 23.5 fF.
     - minor
     - None in the circuit: the return-loss row is met at both loads, and its margin is recorded.
     - Bench ``rl`` in doc/runs/wire_loads.rst.
   * - W8
     - With the filters' fixed capacitors sized for the route at ``wire = 1``, bench ``lpf`` read
       3.10 % at slow with ``wire = 2`` (lpf2 at 3720.8 MHz), over the 3 % row. lpf2's 12 fF node
       moved its corner by 5.6 % between the two loads, mostly through the wire loads of its bank
       switches.
     - major
     - lpf2 is scaled to half the impedance (scale 2: 1.5825 kohm on 24.55 fF, pair, tails and
       sources doubled, degeneration halved), which keeps its gain and halves its sensitivity, and
       cext counts 1.5 times the route and local wire. doc/failures/lpf2-route-load.rst.
     - Bench ``lpf`` at both loads.
   * - W9
     - Bench ``deser`` timed its inputs for a fixed clock delay, and the routes moved it from
       93.9 to 109.4 ps at slow: an input changed 30.3 ps from its sampling edge at slow and
       35.3 ps at fast with ``wire = 2``, under the bench's own 40 ps.
     - minor
     - The inputs are timed halfway between the delays at the two loads, and the slow run is one
       word longer, since its clocks settle 0.14 ns later at ``wire = 2``.
     - Bench ``deser`` at both loads.
   * - W10
     - At slow with ``wire = 2`` the slicer without mismatch read +0.56 mV, a trace of its last
       decision, and the offset search lost seed 13 between its stages.
     - minor
     - The precharge devices of the input pair's drains have 2 fins instead of 1.
     - Bench ``slicer`` at both loads.
   * - W11
     - At slow with ``wire = 2`` bench ``deser`` read 31.3 ps of setup (stream b onto ckc in the edge
       instance) and 36.5 ps of hold (the 4 GHz stage behind ck4g), then 39.8 ps of setup on
       stream a's half-period step once those two were mended, against 40 ps each.
     - major
     - The edge instance runs stream b's delay cell at 4 fins, a3 and b3 reach the 4 GHz stage
       through delay cells, and the flip-flops' output inverters have 3 fins.
       doc/failures/deser-retiming-wire.rst.
     - Bench ``deser``'s setup and hold rows at both loads.
   * - W12
     - The slicer clocks' duty-cycle error read 4.26 % at slow with ``wire = 2`` against 3 %: with
       equal pmos and nmos fins in clkbuf's drivers the rise was the slower edge, and the routes
       stretched it.
     - major
     - 9 pmos fins against 8 nmos fins in the drivers. doc/failures/clkbuf-duty-wire.rst.
     - Bench ``deser``'s duty row at both loads.
   * - W13
     - At fast devices, 125 C and 0.665 V and at slow devices with R and C at -15 %, bench
       ``balance`` votes for more boost at code 15 at ``wire = 2`` (P2/P1 7.08 and 6.92 at code 15
       against 6.8); at the second crossing the filters read 4.47 % and the comparator 6.86 %.
     - major
     - None yet. The locked corners meet every row; these crossings stand in signoff/pending
       (crossed-balance-top-code, crossed-powcmp-ratio, crossed-lpf-taucal-tracking).
       doc/failures/crossed-balance-top-code.rst.
     - ``make crossed-corners``, run outside CI (doc/runs/crossed_corners.rst); no CI run covers
       the crossings.

Review of the trained lane
--------------------------

The lane trained on the model and signed off at ``wire = 2`` was read as netlists and as waveforms
(the clean-clone run after the doubled wire loads, at typical, slow and fast), the logic and the model
were read for faults, and the logic was timed before placement (Yosys with read_slang, the flow's ABC
script at 500 ps, OpenSTA on the kit's slow, typical and fast Liberty with a 5 % derate, ideal clocks,
no wires). T13 was found when the model was run on data that is not PRBS7, and T14 is a gap in
the datasheet. T6 to T10 are circuit findings. T8 and T9 are fixed, and T10 is measured and open in
signoff/pending; T6 and T7 wait for the circuits' repairs, and each still names the run that will
cover it.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - T1
     - Every path was timed at the clk2g period, and the CDR filter's path from the accumulator's
       three-operand add through the target, the difference, the next code and the wire decode
       crossed 27 cells and arrived at 1332 ps at slow. Worst slack before placement: cdr_filter
       -843 ps, prbs7_check -488 ps, sequencer -195 ps, boost_adapt -15 ps.
     - blocker
     - The filter's vote is registered on the tick and its code, accumulator and wires half a tick
       later, picked among outcomes worked out for each vote from registers (cdr_sums); the error
       count is registered before its add and the counters step in 16-bit halves; the sequencer
       registers its limits and comparison. Registers that load only on the tick, and those that
       load only between ticks, are two-cycle paths among themselves (flow/constraints.sdc).
       doc/failures/logic-timing-500ps.rst.
     - ``make timing-estimate``: +98.2 ps setup at slow and +151.5 ps at fast, hold +23.9 and
       +9.6 ps (doc/logic.rst); ``make multicycle-check`` simulates the mapped netlist and checks
       that the two-cycle registers move only on their own edges. The flow's rows wait for the flow.
   * - T2
     - ``settle_us`` was the time at which ready rose, and ready followed the ADAPT and LOCK
       time-outs, so a run whose boost pinned or whose CDR never locked still read 9.6 to 13 us,
       inside the 20 us row.
     - major
     - The harness counts a settling time only for a run that ends with the boost settled, the
       CDR locked and no time-out or pin flag, and gives the raw time of ready apart. Otherwise
       bench ``model`` prints the run's length, which fails the row, and the channel's flags.
       doc/failures/model-bench-figures.rst.
     - Bench ``logic``, case ``test_ratio_error_pins_the_boost_and_gives_no_settling_time``; tests/test_model_bench.py
       ``test_unsettled_channel_fails_the_settling_row``; bench ``model`` at every corner.
   * - T3
     - The balance figures came from the nominal filters (gains 2.3 and 1.3, corners 192 MHz and
       3.84 GHz) and a flip ratio of exactly 6.8 with the spreads around them, not from the
       corner's measured filters and comparator error.
     - major
     - ``balance_codes`` takes the filters that bench ``lpf`` measures at taucal's trim and the
       comparator's measured ratio error, with the 3 % and 5 % spreads on top at their worst signs.
     - tests/test_model_balance.py (a closed form that a swapped sign moves by a quarter code);
       bench ``model`` at every corner (clean-clone run of 47ff041: margin to codes 1 and 14 of 3.92, 2.96 and 1.52 codes, up to 2.08, 2.00 and 3.45 codes from the best-eye code at typical, slow and fast, open in signoff/pending as balance-best-eye).
   * - T4
     - ``jtol_uipp = 0.5`` was the top of the search, not a measured limit, and each amplitude was
       judged on one seed of about 32,000 bits.
     - minor
     - The search runs to the first failure (up to 2.0 UIpp): a Python copy of the CDR filter
       bisects on three seeds and the logic itself runs at the candidate and one step above.
       ``make jtol-long`` reruns it five times longer and ``make jtol-curve`` draws the tolerance
       from 1 to 80 MHz (doc/runs/jtol_long.rst, doc/runs/jtol.rst, doc/plots/jtol.png).
       doc/failures/model-jitter-search.rst.
     - Bench ``model`` at every corner (clean-clone run of 47ff041: 0.7, 0.8 and 0.8 UIpp at typical, slow and fast, first failures 0.8, 0.9 and 0.9 UIpp, about 151,000 bits of the logic on one seed and 1.15 million of the reference on three at each limit); tests/test_model_reference_cdr.py and
       tests/test_model_bench.py.
   * - T5
     - The lane's eye covered 104 bits of the PRBS7 period and the model's all 127, so
       ``model_agreement`` compared different bits.
     - minor
     - The lane's eye is taken over exactly one PRBS7 period (127 bits from 2.625 ns), the bits
       of the model's eye.
     - tests/test_bench_lane.py ``test_eye_takes_every_bit_of_the_period`` (one weak bit at five
       places of the period, which the old window
       missed); ``model_agreement`` at every corner.
   * - T6
     - The comparator is never biased in the lane: vq settles in 54 to 72 ns against a 10.8 ns
       run, so the comparator draws 59 to 87 uA against 345 to 509 uA, its vote never moves and
       about 0.015 pJ/bit is missing from the energy.
     - major
     - None yet; waits for the circuits' repairs.
     - Lane: comparator current within 10 % of bench ``powcmp``'s and its vote against bench
       ``balance``'s at that code (not built yet).
   * - T7
     - The balance rows hold the termination and filter trims at code 8 at every corner, while
       the calibrations settle the filters at 7, 3 and 14 and the termination at 8, 15 and 2, so
       at slow the votes win by only +9.3 and -21.6 mV.
     - major
     - None yet; waits for the circuits' repairs.
     - Bench ``balance`` on the calibrations' trims with a vote on each side of the balance point
       (not built yet).
   * - T8
     - ``powcmp_ratio`` at slow reads 4.64 % against 5 % from three seeds whose latch offsets
       drew 0, 0 and 1.1 sigma, with a ladder that resolves +-1.0 %.
     - major
     - Bench ``powcmp`` finds the StrongARM's threshold on 20 seeds by a successive
       approximation on the cut-out latch, reads seeds 1 to 3 at 0 and 180 degrees, and the row
       is \|mean\| + 3 sigma. That read 10.8 % at slow, so the comparator got a third auto-zeroed
       preamplifier, a 4:1 squarer bias mirror on a four-fin reference and 150 fF on the first
       stage's outputs (powcmp-mismatch-spread.rst, powcmp-latch-deck-stall.rst).
     - Bench ``powcmp`` at every corner: ``ratio_error_whole_pct`` 3.25, 3.78 and 3.10 % at
       typical, slow and fast, where \|mean\| + 3 sigma is the larger (nominal codes 2.71, 3.46
       and 2.36 %), with latch brackets of +-0.66 mV, 0.04, 0.21 and 0.02 % of ratio (signoff
       sim powcmp on branch powcmp, typical and slow on the tree of 9c4e119, fast on that of
       3c308ae); the clean-clone CI run of 835281a reads the same.
   * - T9
     - The retiming stages have 39.2 ps setup and 38.2 ps hold at fast, while the rows hold only
       at slow, and clkbuf's seeded mismatch is left out of both.
     - minor
     - Bench ``deser`` runs a words deck for each mismatch seed (1 and 2) on both interpolators and
       clkbuf, and ``deser_setup`` and ``deser_hold`` are judged at slow and fast. The data
       instance takes 2.5 and 1 fF of trim on its streams into ckc, the edge instance none, and
       the delay cells into the 4 GHz stage have 2 fins (doc/failures/deser-fast-hold.rst).
     - ``deser_setup`` and ``deser_hold`` at slow and fast: 43.16 and 44.08 ps at slow, 43.45 and
       40.74 ps at fast, every bit right (``signoff sim signoff/lepsa.toml deser pi_steps -j 2``
       on branch deser, commit bdf2932, and the clean-clone CI run of 835281a). The fast hold is the edge instance's retiming flip-flop,
       set by the slicer's decision time and the clocks, not by the delay cells.
   * - T10
     - CTLE headroom is measured with no signal, while the lane drives 0.49 to 0.61 Vppd at the
       pads and ctle1's low-side tail leaves saturation above about 0.2 Vppd.
     - major
     - Bench ``op`` replays the lane's largest pad swing (0.334 V peak, 0.655 Vppd at slow,
       ``benches/pad_wave.csv`` from ``benches/pad_swing.py``, doc/runs/pad_swing.rst) at the pads
       at boost 9 and takes the smallest Vds - Vdsat of every CTLE pair and tail over the run, as
       the new row ``ctle_signal_headroom`` (50 mV at slow and fast). It reads -105.0 mV at slow and
       -71.0 mV at fast, and no degeneration from 350 ohm to 100 kohm lifts it above -101 mV at
       slow, so the CTLE was not resized and the row is open in signoff/pending. The balance study
       now carries the front end's compression at every corner's balance point (the balance code
       rises by 0.19, 0.19 and 0.12 codes at typical, slow and fast). The model's tanh at the pad
       holds the static compression at that swing within 1 % but not the boosted peaks or the
       crossing delay, and it raises P2/P1 by 3 to 5 % near the balance point where the
       transistors lose 1 to 6 %. The model was not changed, so the finding stays open in that
       part. doc/failures/frontend-ctle-signal-headroom.rst.
     - ``signoff sim signoff/lepsa.toml op`` at slow and fast on branch headroom, commit 7f139cb,
       and the clean-clone CI run of 835281a (-105.04 and -71.00 mV);
       ``make balance-study`` of 2026-12-21 (doc/runs/balance_study.rst);
       ``benches/signal_compression.py``; tests/test_op_signal.py and tests/test_balance_study.py.
   * - T11
     - At the PI code found on the model, the lane's edge samples fell after the crossing in 89 %
       (typical) and 98 % (fast) of the transitions, and ck0 crossed 16 to 17 ps after the eye's
       centre.
     - major
     - The model's phase table is read from the bench clock's source through both interpolators,
       clkbuf and the lane's loads, with vbn held at the bias's operating point, and the model decides at
       the slicer's sampling instant after its clock's midpoint. doc/runs/sampling_phase.rst,
       doc/failures/model-sampling-reference.rst.
     - Row ``lane_edge_balance`` (early share 30 to 70 %) at every corner; missed at fast and open in
       signoff/pending (doc/runs/sampling_phase.rst has the three recorded attempts).
   * - T12
     - rst_n reached the clk2g flip-flops with no synchroniser.
     - minor
     - Asserted asynchronously and released through two clk2g flip-flops.
     - Bench ``reset`` releases the reset at seven phases of clk2g; the planted fault
       tests/faults/reset_ratio_unreset.patch is still caught.
   * - T13
     - The sequencer raised ready only after the PRBS7 checker locked, so a slice carrying
       scrambled traffic never left CHECK and ended in FAIL although its loops ran.
     - major
     - Mission mode, the default, raises ready once the boost has settled and the CDR has locked;
       CONTROL bit 4 selects the PRBS7 test mode, which adds the check and its own pass flag.
     - Bench ``logic``, cases ``test_mission_mode_on_prbs9_data_reaches_ready_with_no_flag`` and
       ``test_prbs7_test_mode_passes_with_its_flag``; tb/test_sequencer.py.
   * - T14
     - The interpolator's step row was met at the benches' 0.4 Vpp clock swing, which no document
       stated; at fast a rail-to-rail clock misses it.
     - major
     - The datasheet's port table states the swing.
     - Bench ``pi``, at that swing only.

Review of the specification as built
------------------------------------

The tree of commit 374668c was read as netlists, RTL, constraints and waveforms of its clean-clone
CI run at typical, slow and fast, and the real RTL was run on the model in mission mode on PRBS15
and PRBS31. The figures in the failing cases are those of that reading unless a row names another
run. V14 is fixed. The others are open in signoff/pending, V5 as review-t6-comparator-bias, V6 as
the row ``ctle_signal_headroom``, whose text carries the model's part too, and each of the rest
under its own review-v key.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - V1
     - The boost loop settles above the best eye. On PRBS7 the 16 dB channel adapts to code 10 at
       typical and 12 at fast against best-eye codes 8 and 10. On PRBS15 and PRBS31 in mission
       mode it settles 1 to 3 codes higher still, up to 5 codes from that pattern's best eye (fast,
       8 dB channel, code 10 against 5), and the eye at the logic's codes is 9 to 27 % below the
       best. The module carries scrambled traffic, so this is the product's operating point.
     - blocker
     - None yet.
     - Bench ``model`` on PRBS15 in mission mode at every corner on both channels, with the mean
       code within one code of the best eye and its eye within 5 % of the best, PRBS7's distance
       printed, and PRBS31 in a make target (not built yet). PRBS7's distance stands as
       balance-best-eye.
   * - V2
     - rcal settles at code 15, the end of its range, at slow and raises ``term_range`` in every
       slow run on the model, and the settle row does not read the flag.
     - major
     - None yet.
     - Every corner settling inside codes 1 to 14 with no flag, and settle counted only on runs
       without a calibration flag (not built yet).
   * - V3
     - The comparator front end's sigma rests on 3 seeds, whose 95 % upper bound is 4.4 times the
       estimate, at ratio code 68 only, while a fixed offset costs twice the ratio at code 34.
     - major
     - None yet. Only the latch runs 20 seeds.
     - At least 20 seeds on the whole comparator at codes 34 and 68 (not built yet).
   * - V4
     - powcmp's first preamplifier output (about 40 kohm and 205 fF, 8.2 ns at typical and
       10.8 ns at slow) is slower than the product's 8 ns auto-zero, so about half of the previous
       window stays behind as offset. The bench's 9.6 ns auto-zero hides it.
     - major
     - None yet.
     - Consecutive windows with the product's auto-zero, where the vote at ratio 1.0 after windows
       at 0.8 and 1.2 equals the vote after a neutral window (not built yet).
   * - V5
     - T6 seen again: in the lane the comparator draws 98 uA at typical against about 447 uA in
       its bench and its vote never moves, because the bias nodes need 40 to 72 ns from zero.
     - major
     - None yet (T6).
     - As T6 (not built yet).
   * - V6
     - xp/xn limit at about +-0.27 V at typical in the lane, with flat tops on runs of equal bits,
       because the CTLE switches its whole tail current at the peaks. The model's tanh at the pad
       raises P2/P1 by 3 to 5 % where the transistors lower it by 1 to 6 %.
     - major
     - None yet. The headroom part is T10.
     - The model's P2/P1 on the lane's signal within 2 % of the transistor front end near the
       balance point, and bench ``op`` at each corner's own pad swing (not built yet).
   * - V7
     - Bench ``deser`` drives the slicers through 300 ohm at 100 mV and 1 mV, timed from the
       corner's name, while the lane's xp/xn reach about 270 mV peak, which makes the slicers
       decide sooner and shortens hold. ``deser_hold`` at fast comes from 2 seeds that differ by
       3.7 ps (40.74 ps in the clean-clone run of 83a83d3).
     - major
     - None yet.
     - Bench ``deser`` at the lane's largest slicer input as well, timed from the run's own clock
       path, with at least 5 seeds (not built yet).
   * - V8
     - Each module's tick copy toggles on its own, so one late reset release or runt pulse leaves
       a module out of phase for good and its two-cycle paths become one-cycle paths. The
       estimate false-paths the synchronised resets on the claim that the flow builds their tree,
       which it does not. Recovery had +22.2 ps at slow after routing, and the flow's own repair
       ended at -15.8 ps (RSZ-0062).
     - major
     - None yet.
     - Tick copies realigned from one source every cycle, recovery and removal timed in the
       estimate and the flow, and bench ``reset`` releasing at every clk2g phase (not built yet).
   * - V9
     - The parallel port is not timed against clk1g. rx_word and ready are timed to clk2g with
       zero delay, and ready changes on the clk2g edge that raises clk1g.
     - major
     - None yet.
     - Output delays against clk1g, with ready launched away from clk1g's edge (not built yet).
   * - V10
     - The SDC has no clock uncertainty, no duty-cycle term on half-cycle paths and no drivers
       or loads. Setup slack at slow was +14.3 ps with no jitter, while one PI step is 3.3 ps and
       clkbuf's 3 % duty row is 15 ps of a half cycle.
     - major
     - None yet.
     - The flow rows met with uncertainty, duty term, drivers and loads in the SDC (not built
       yet).
   * - V11
     - The two-cycle sets rest on a zero-delay simulation of the estimate's netlist outside CI
       (``make multicycle-check``), where 89 of 383 tick registers never move and are exempted by
       name. A set that is too wide only loosens timing, so every flow row would still pass.
     - major
     - None yet.
     - A formal check on the routed netlist that each listed register holds while its tick is
       inactive, as a command bench with a row, with planted faults that widen a set and invert a
       tick copy (P6) (not built yet).
   * - V12
     - The crossings have no bound. The shadow to applied settings (160 bits) and the snapshots to
       cfg_rdata are left untimed by the asynchronous clock groups.
     - minor
     - None yet.
     - Max delay on the crossings, hold false-pathed (not built yet).
   * - V13
     - The words' input delays were measured before the deserialiser was resized, and the
       earliest change is taken at the doubled wire load, not the lightest. In the clean-clone run
       of 83a83d3 bench ``deser`` reads 84.62 ps at slow and 35.88 ps at fast, outside the SDC's
       84.4 and 35.9 ps.
     - minor
     - None yet (doc/failures/logic-word-input-delays.rst).
     - Word timing remeasured on the present deserialiser at both loads (not built yet).
   * - V14
     - All 1,109 flip-flops were set/reset flip-flops (39 % of the area), the flow inserted 1,257
       tie cells and the PI wires were decoded six times, while the router's cost follows nets and
       pins.
     - minor
     - The data-path registers have no reset and cdr_sums decodes the wires once: 786 set/reset
       flip-flops, 788 tie cells and 8164 routed cells against 9047.
     - Flow bench runs of 374668c and 868fa84, every flow row met (doc/logic.rst, Router cost);
       the flow bench in every CI run.

Review of the changed plan
--------------------------

The plan's changes for the boost loop on long patterns, the logic's constraints and the low-power
mode were read against the specification before that work began. The fixes are in the plan and
none is built yet. The low-power mode lies beyond the specification, so P4, P5 and P7 have no row
in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 40 30 25

   * - id
     - failing case
     - fix in the plan
     - covered by
   * - P1
     - With one target, PRBS7 and the long patterns cannot both settle within one code of their
       best eyes. Near the balance point P2/P1 rises 17 to 21 % a code, and PRBS15 reads 1.2 to 1.7
       times lower than PRBS7 at the same code. A mission-mode target would drop the default of
       6.8, and mission mode is the default.
     - The design is placed for mission mode with the target at 6.8 in every mode. The mean code
       on long patterns is judged, and PRBS7's distance is printed.
     - V1's run (not built yet).
   * - P2
     - On PRBS15, P1 varies about 16 % at one sigma from one 1016 UI window to the next, close to
       a code's step, so the dither is wider than two codes.
     - The mean code over the last 2 us is judged, with the dither's spread printed.
     - V1's run (not built yet).
   * - P3
     - A second transistor lane per corner adds about 60 CPU-minutes, which takes CI to about 38
       minutes on 8 cores.
     - CI stays under 40 minutes while it aims at 30. The time comes from the lane's own cost and
       from block figures, never from bits or corners.
     - No second lane runs yet. CI's time is the ci-time row.
   * - P4
     - A comparator woken from off votes up for about 5 time constants of its bias (330 ns at
       slow), five votes of eight, so every wake raises the code.
     - Votes are discarded until the bias has settled, or only the tails are gated.
     - Bench ``powcmp`` from off and a logic case of repeated wakes (low-power mode, not built
       yet).
   * - P5
     - A mode change alters the interpolators' and clkbuf's currents, which sit in the 79.7 ps path
       that makes clk2g. An 18 % change moves an edge by 14 ps, the whole setup slack then.
     - A mode change moves no clk2g edge by more than 4 ps and drops or adds none.
     - Transistors both ways at slow and fast (low-power mode, not built yet).
   * - P6
     - A proof that each tick register holds while its tick copy is inactive, and that the copies
       share a source, passes with one copy realigned inverted. The paths between modules then
       get 500 ps where 1000 are timed.
     - The proof shows every copy equal to one reference in every cycle after reset, and a second
       planted fault inverts a copy.
     - V11's check (not built yet).
   * - P7
     - The low-power mode cuts the interpolators' current, but its rows dropped the interpolator's
       step and monotonicity.
     - Those rows hold in the mode too.
     - The mode's rows (low-power mode, not built yet).
