Design review
=============

The plan was reviewed before any circuit was drawn, by working concrete cases through it by hand.
A second reading of the plan and the specification added the cases S1 to S3, and the review
of the first transistor lane added L1. Each row gives the
failing case, how bad it is, the fix now in the design, and the bench or run that covers it. A row
whose part is not built yet says what it waits for, and the part stands in signoff/pending.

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
     - Bench ``lpf`` at every corner, at the trim code nearest nominal, with the comparator's
       inputs as load: worst corner error 1.15 % at typical, 1.69 % at slow and 2.45 % at fast, fast at
       the last trim code. The
       calibration itself (taucal) and the model's adapted code wait for the logic and the model.
   * - R2
     - The target 6.8 lies above the ratio of a flat spectrum (about 5.2 for PRBS7), so the
       balance point depends on the CTLE's zero and pole, not only on its 8 GHz peaking. Some
       placements pin the 8 dB channel at 0 or the 16 dB channel at 15.
     - major
     - The CTLE is placed so that the adapted code lies within codes 2 to 13 and within one code
       of the best-eye code on both channels.
     - ``make balance-study`` (doc/runs/balance_study.rst, doc/plots/balance.png) puts the
       balance point with ideal filters at codes 9.35, 7.92 and 11.74 on the 16 dB channel and
       5.85, 4.69 and 7.84 on the 8 dB channel at typical, slow and fast. The adapted and
       best-eye codes per channel and corner wait for the model bench.
   * - R3
     - Filters of identical structure that differ only in capacitor have equal DC gains, so the
       comparator reads about 16 instead of 5 and every vote asks for less boost.
     - major
     - Load resistors in the ratio 2.3 : 1.3, capacitors about 11.3 : 1.
     - Bench ``lpf``: gain ratio 1.769 at typical and slow, 1.668 at fast (pending).
   * - R4
     - At slow, 57.5 ohm per side with 230 fF of pad and 12 fF of ctle1 gives 9.995 dB of return
       loss at 8 GHz, and Miller capacitance and doubled wires only add.
     - major
     - Termination trimmed to 100 ohm +-2 % against the external resistor on rext; ctle1 with
       Miller, route and trim parasitics at most 20 fF per pin.
     - Bench ``rl`` at every corner with ctle1 at its highest code: 11.2, 9.5 and 12.5 dB at
       typical, slow and fast with the trim held at mid code. The code a calibration would pick
       at slow gives 10.3 dB. rcal waits for the logic, so the row stands in signoff/pending.
   * - R5
     - Edge bits retimed on the data clock leave -13.75 ps of setup, so the edge word is stale
       and the CDR can't lock.
     - blocker
     - Each slicer output is retimed on the phase 270 degrees after its own clock, then the four
       streams are aligned. deser takes its first-stage clocks as ports.
     - Bench ``deser`` drives the transistor slicers with 100 mV and 1 mV inputs and checks every
       bit of word_d and word_e: no error at slow and fast, 43.4 ps of setup and 41.9 ps of hold
       at slow.
   * - R6
     - A PI step across a quadrant boundary switched 17 control wires at once, so an 8 GHz edge
       could jump 0.5 UI and a clk2g cycle shrink from 500 to 469 ps.
     - major
     - 16 unit cells with a 2-bit Gray select each, so each code step changes one wire.
     - Bench ``pi_steps`` steps the two PIs, clkbuf and the divider across every boundary and
       the wrap (code map in lepsa/codes.py). At slow the divider loses no edge, but one step
       moves ck0 by 5.0 ps, and at fast the run stops in ngspice; both stand in
       signoff/pending.
   * - R7
     - Multi-bit codes and counters crossed to cfg_clk bit by bit return any value across a
       carry.
     - major
     - Snapshot reads on a toggle request with acknowledge; writes by a load-strobe handshake.
     - Waits for the logic and its cocotb case.
   * - R8
     - Tails mirrored from a fixed reference move the CTLE output CM from 0.35 V at slow to
       0.54 V at fast.
     - major
     - Constant I x R bias (bias block), output CM 0.45 +- 0.03 V.
     - Bench ``op`` at every corner with tails at -10 % and +10 %: at least 72.8 mV of
       Vds - Vdsat, xp/xn at 0.427 to 0.471 V with nominal tails. With the tails moved by 10 %
       the common mode reaches 0.407 V (slow) and 0.495 V (fast).
   * - R9
     - CDR dither of +-3 codes exceeds the model-to-transistor agreement, so a last-sample PI
       code can sit 6 ps off.
     - major
     - Kp = 5/8 code per cycle, at most 4 ns of loop delay, and the lane takes the rounded mean
       PI code of the model's last 2 us.
     - Waits for the logic and the model.
   * - R10
     - 6.8 is not on a 0.25 ratio grid, and a 64 ns window is not a whole number of PRBS7
       periods.
     - minor
     - pcmp_ratio of 7 bits in steps of 0.1 (default 68), window of 127 clk2g cycles.
     - powcmp takes the 7-bit code; the register default waits for the logic.
   * - R11
     - The energy table did not add up.
     - minor
     - Corrected to 14.4 mW; each block has its own supply source in the lane.
     - Bench ``lane`` prints each block's share, and the parts add to the total (0.45 pJ/bit at
       typical).
   * - S1
     - A 1 mV threshold mismatch in the squarers moves the comparator's bias by 2 %, against a
       signal of about 9 %, so three sigma swamps the 5 % ratio budget and the boost settles
       off or pins.
     - major
     - The comparator auto-zeroes before each window: its filter inputs are shorted at its pins and
       each squarer's load stores its own current, which the window then subtracts.
     - Bench ``powcmp`` at typical flips at 1.021, 1.012 and 1.005 of the nominal ratio at codes
       34, 68 and 102, and within 0.9 % at code 68 over three fixed mismatch seeds (delvtrand,
       7.5 mV/sqrt(nfin)). The model's use of the worst case waits for the model.
   * - S2
     - The sequencer waited for CDR lock before adapting the boost, so at code 0 on the 16 dB
       channel (12 dB uncorrected) the eye is closed, lock times out and the boost never moves.
     - major
     - Adapt the boost first with the PI code held (spectral balancing needs no recovered
       phase), keep the boost loop running during lock.
     - Waits for the logic. The rule stands in the sequencer's row of signoff/pending, with the
       out-of-reach channel case that must pin the code and flag a time-out.
   * - S3
     - Both calibrations reused the slicer, whose 35 mV offset is a 10 % resistance error in
       rcal and a 14 % time-constant error in taucal, against 2 % and 3 %.
     - major
     - rcal and taucal get an auto-zeroed comparator of about 2 mV offset, with mismatch seeds
       on both residuals and the return loss taken at the worst resulting trim code.
     - Waits for rcal and taucal, whose rows in signoff/pending carry the rule.
   * - L1
     - On the 16 dB channel the balance point lay between codes 14 and 15 at typical, 12 and 13
       at slow and beyond code 15 at fast, and the transistor balance run still asked for more
       boost at code 15.
     - blocker
     - CTLE capacitor legs scaled by 1.8 (doc/failures/ctle-balance-range.rst). The comparator
       got common-mode replicas, because the filters' common-mode drop under a large swing
       outweighed the squared signal, and an 8 ns auto-zero (powcmp-filter-common-mode.rst).
       The filters take the comparator's load into their banks (lpf-trim-range.rst).
     - Bench ``balance`` at typical votes up in 3 of 3 windows at code 0 and in 0 of 3 at code
       15. Not done yet: the balance runs at slow and fast, the filters' linear range (they read
       P2/P1 5 to 6 % low at code 9 against ideal filters on the same waveform), and the model's
       adapted code with the filter and comparator errors at their worst signs.

