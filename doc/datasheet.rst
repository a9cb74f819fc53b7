LEPSA datasheet
===============

LEPSA is a 16 Gb/s NRZ receiver slice in the ASAP7 FinFET kit at 0.7 V. A two-stage CTLE, whose
boost is adapted by spectral balancing, feeds four StrongARM slicers at half rate. A phase
interpolator on the bench's 8 GHz quadrature clocks places the samples, two 1:8 deserialisers bring
data and edge samples to 2 GHz, and the logic closes the CDR and the boost loop. The design is
pre-layout, on the kit's predictive models, so every transistor figure comes from schematics with
estimated wire loads.

The equaliser is adapted without a recovered clock. The signal at the data-slicer input (xp/xn)
also drives two first-order low-pass filters, at 192 MHz and 3.84 GHz, and a clocked squaring
comparator decides once per window of 127 clk2g cycles whether the 3.84 GHz filter's power is
below 6.8 times the 192 MHz filter's. The logic takes a majority of eight such votes and moves the
boost code by one, so the code settles where the equalised spectrum has the shape of a random NRZ
signal. doc/porting.rst gives every change from the published design that the technique comes from.

.. list-table::
   :header-rows: 1
   :widths: 14 20 66

   * - block
     - netlist
     - function
   * - term
     - circuits/term.sp
     - 100 ohm differential termination with a 4-bit trim, 200 fF of pad and ESD per pin
   * - ctle1, ctle2
     - circuits/ctle_stage.sp
     - resistor-loaded CTLE stages with switched RC degeneration (15 thermometer legs) and partial
       positive feedback
   * - lpf1, lpf2
     - circuits/lpf.sp
     - balancing filters, 192 MHz with gain 1.43 and 3.84 GHz with gain 0.80, one shared 4-bit
       capacitor trim
   * - powcmp
     - circuits/powcmp.sp
     - auto-zeroed squaring power comparator, flip ratio set by a 7-bit code in steps of 0.1
   * - slicer (x4)
     - circuits/slicer.sp
     - StrongARM slicers with set-reset latches, data on ck0 and ck180, edges on ck90 and ck270
   * - pi (x2)
     - circuits/pi.sp
     - current-mode interpolators of 16 unit cells, 64 codes per 8 GHz period, I and Q 16 codes
       apart
   * - clkbuf
     - circuits/clkbuf.sp
     - DC-coupled preamplifiers and CMOS drivers for the four slicer clocks, divider to 4 GHz and
       2 GHz
   * - deser (x2)
     - circuits/deser.sp
     - retiming and 1:8 deserialisation of the data and the edge samples, one shared divider
   * - bias
     - circuits/bias.sp
     - constant I x R bias, so the loads' drops track the resistor spread
   * - rcal, taucal, calcmp
     - circuits/rcal.sp, taucal.sp, calcmp.sp
     - calibrations of the termination and the filters' time constant, each with an auto-zeroed
       comparator, off after bring-up
   * - logic
     - rtl/
     - gearbox 8:16, PRBS7 checker, CDR filter, boost loop, calibrations, sequencer, registers
       (doc/logic.rst)

Pins and ports
--------------

The analog slice has the pins below. The logic sits beside the deserialisers and drives every
control wire, so the slice's only pins toward the rest of the chip are the logic's own ports.

.. list-table::
   :header-rows: 1
   :widths: 30 8 62

   * - pin
     - dir
     - function
   * - padp, padn
     - in
     - line input from the board channel, terminated in 100 ohm to a common mode of 0.45/0.7 of
       vdd
   * - ip, in, qp, qn
     - in
     - 8 GHz quadrature clocks (I and Q, each differential) of 0.4 Vpp a side about a common mode
       of 0.5 V, driven through 50 ohm per side with 15 ps edges (20 to 80 %). The interpolator's
       step row holds at this swing, and a rail-to-rail clock fails it at fast.
   * - rext
     - in
     - 50 ohm board resistor (1 %), the reference of rcal
   * - vdd_term, vdd_ctle, vdd_lpf, vdd_pcmp, vdd_slicer, vdd_pi, vdd_clkbuf, vdd_deser, vdd_bias
     - supply
     - 0.7 V +-5 %, one supply per block, so that the lane bench reads each block's energy
   * - vss
     - supply
     - ground
   * - word_d[7:0], word_e[7:0], clk2g
     - out
     - data and edge words at 2 GHz, oldest bit in bit 0, and their clock; edge bit k lies
       between data bits k and k+1
   * - boost_therm[14:0], term_trim[3:0], lpf_trim[3:0], pi_i_cell[31:0], pi_q_cell[31:0]
     - in
     - CTLE boost (code n sets wires 0 to n-1), trims, interpolator phase selects, all static
       between code steps
   * - pcmp_az, pcmp_strobe, pcmp_ratio[6:0], cal_az, cal_strobe, tau_charge
     - in
     - comparator phases and ratio code, calibration phases
   * - pcmp_up, rcal_up, taucal_up
     - out
     - comparator decisions, 1 asks for more boost or a higher trim code

The words change a short time after clk2g rises: 72.8 to 84.6 ps at slow and 35.9 to 43.2 ps at
fast in bench ``deser`` of the clean-clone CI run of 835281a. The logic takes them on the falling edge
of clk2g.

The logic's ports (rtl/lepsa_logic.sv) are:

.. list-table::
   :header-rows: 1
   :widths: 34 8 58

   * - port
     - dir
     - function
   * - clk2g
     - in
     - 2 GHz clock from the deserialisers
   * - rst_n
     - in
     - reset, asserted asynchronously and released synchronously to clk2g
   * - word_d[7:0], word_e[7:0]
     - in
     - data and edge words, oldest bit in bit 0
   * - pcmp_up, rcal_up, taucal_up
     - in
     - comparator decisions
   * - boost_therm[14:0], term_trim[3:0], lpf_trim[3:0]
     - out
     - CTLE boost and the two trims
   * - pi_i_cell[31:0], pi_q_cell[31:0]
     - out
     - interpolator selects, bits 2k and 2k+1 are the low and high Gray bits of cell k
   * - pcmp_az, pcmp_strobe, pcmp_ratio[6:0], cal_az, cal_strobe, tau_charge
     - out
     - comparator and calibration control
   * - clk1g, rx_word[15:0], ready
     - out
     - 1 GHz word clock, the received word (oldest bit in bit 0, changes while clk1g falls) and
       the end of bring-up
   * - cfg_clk
     - in
     - register clock, asynchronous to clk2g
   * - cfg_addr[4:0], cfg_wdata[15:0], cfg_write, cfg_read
     - in
     - register access, one cfg_clk cycle each
   * - cfg_rdata[15:0], cfg_busy
     - out
     - read data, valid when cfg_busy falls after a read

Registers
---------

Writes go to a shadow on the cfg side, which the lane copies whole between code steps. A read
takes a snapshot of every code, counter and status bit on one clk2g edge. Read the low half of a
32-bit counter first, because the high half returns the same snapshot. An access while
``cfg_busy`` is high is ignored.

.. list-table::
   :header-rows: 1
   :widths: 10 18 6 12 54

   * - addr
     - name
     - access
     - reset
     - fields
   * - 0x00
     - CONTROL
     - rw
     - 0
     - bit 0 force boost, 1 force PI code, 2 force term_trim, 3 force lpf_trim, 4 PRBS7 test mode
       (0 is mission mode)
   * - 0x01
     - RATIO
     - rw
     - 68
     - [6:0] comparator ratio target in steps of 0.1
   * - 0x02
     - WINDOW
     - rw
     - 127
     - [7:0] strobe window, clk2g cycles
   * - 0x03
     - AUTOZERO
     - rw
     - 16
     - [7:0] comparator auto-zero, clk2g cycles, at least 16
   * - 0x04
     - CAL_SETTLE
     - rw
     - 32
     - [7:0] calibration auto-zero, clk1g cycles
   * - 0x05
     - FORCE_BOOST
     - rw
     - 8
     - [3:0] forced boost code
   * - 0x06
     - FORCE_PI
     - rw
     - 0
     - [5:0] forced I code
   * - 0x07
     - FORCE_TRIM
     - rw
     - 0x88
     - [3:0] forced term_trim, [7:4] forced lpf_trim
   * - 0x08
     - GAINS
     - rw
     - 0x4A
     - [3:0] Kp in 1/16 code, [7:4] Ki in 1/1024 code a tick
   * - 0x09
     - BIAS_WAIT
     - rw
     - 16
     - bias wait, 16-tick units
   * - 0x0A to 0x0D
     - TIMEOUT_CAL, _ADAPT, _LOCK, _CHECK
     - rw
     - 32, 500, 250, 250
     - time-outs, 16-tick units
   * - 0x10
     - STATUS
     - r
     -
     - [3:0] state, 4 ready, 5 CDR lock, 6 PRBS lock, 7 boost pinned low, 8 pinned high,
       9 term_range, 10 lpf_range, 11 boost settled, 12 PRBS7 check passed
   * - 0x11
     - TIMEOUTS
     - r
     -
     - time-out flags: bit 0 CAL_TERM, 1 CAL_LPF, 2 ADAPT, 3 LOCK, 4 CHECK
   * - 0x12
     - LOOP_CODES
     - r
     -
     - [3:0] boost code, [13:8] I code
   * - 0x13
     - TRIM_CODES
     - r
     -
     - [3:0] term_trim, [7:4] lpf_trim
   * - 0x14, 0x15
     - ERRORS
     - r
     -
     - PRBS7 bit errors since READY or FAIL, low and high half, saturating
   * - 0x16, 0x17
     - WORDS
     - r
     -
     - words checked since READY or FAIL, low and high half, saturating
   * - 0x18
     - FREQUENCY
     - r
     -
     - CDR integrator, signed, 1/1024 code a tick

A tick is one clk1g cycle (1 ns). doc/logic.rst describes each module and the register port's
handshakes.

Bring-up and training
---------------------

After reset the sequencer runs the steps below in order, and every step has its own time-out and
flag. The termination and the filters are calibrated first, because the comparator's decisions
depend on the filters' corners. The boost is then adapted with the interpolator code held, since
spectral balancing needs no recovered phase, and the CDR locks with the boost loop still running.
In mission mode, the default, ``ready`` rises once the boost has settled and the CDR has locked.
The PRBS7 test mode (CONTROL bit 4) adds a check of 512 error-free words before ready.

.. list-table::
   :header-rows: 1
   :widths: 14 46 40

   * - state
     - what happens
     - length with the reset settings
   * - RESET, BIAS
     - reset released through two clk2g flip-flops, then the bias settles
     - 1 tick, then 256 ns
   * - CAL_TERM
     - successive approximation of term_trim against rext, MSB first from code 8
     - 4 trials of 37 ticks (148 ns), time-out 512 ns
   * - CAL_LPF
     - the same for lpf_trim from taucal's replica RC, charged for one clk1g period
     - 148 ns, time-out 512 ns
   * - ADAPT
     - comparator votes of 145 clk2g cycles (auto-zero 16, window 127, decision gap 2), and the
       majority of every 8 votes steps the boost by one code, which counts as settled after two
       reversals, or after a tie once the code has moved
     - 580 ns a step, so the 7 steps from code 8 to either end take 4.1 us, time-out 8 us
   * - LOCK
     - bang-bang CDR on the interpolator code, locked after two windows of 256 ticks with balanced
       votes
     - at least 512 ns, time-out 4 us
   * - READY
     - ``ready`` is high and the error counters run
     -

A channel beyond the equaliser's reach pins the boost at code 15. ADAPT then times out with its
flag, and in mission mode LOCK times out too and the sequencer ends in FAIL.

The model bench runs the logic in Verilator on the link model at each corner, on both channels,
with every block's figures measured at that corner. In every run below the first boost step comes
at 1.14 us, so ADAPT begins at about 0.56 us, and ready follows 0.49 to 0.51 us after the
interpolator code starts to move, which is the lock detector's two windows. The traces are
sampled every 8 ns.

.. include:: runs/datasheet_training.rst

.. figure:: plots/training.png

   Boost and interpolator codes against time on the link model at typical, both channels. Drawn
   by ``make model-plots`` (the model bench with ``MODEL_PLOTS`` set) on the retimed logic,
   committed with f245d82. Its codes (boost 5 and 10, PI 12 and 16) and times are those of the
   clean-clone run of 42577a0 in the table above.

Results
-------

The tables below are generated by ``make datasheet`` (lepsa/datasheet.py) from the folder of one
``signoff run signoff/lepsa.toml``, here the clean-clone CI run of commit 7af91d9 on 2026-12-21,
whose verdict was SIGNOFF OPEN. Against the run of 835281a the benches run cheaper decks (B-source
clocks, the phase table on one edge a code, a looser Newton test in the lane, doc/runs/ci_time.rst)
and the logic is smaller. The lane's eyes moved by 0.3 mV at most and its bits not at all, the
interpolator's largest step by 0.07 ps, and the code-step figure of bench pi_steps from 3.19 to
2.21 ps at slow, where the old deck had read the bias's power-up (doc/runs/pi_cost.rst).
Each row gives its limit from the signoff configuration, the
figure at every corner and the smallest margin, which is negative where the row is missed. A figure
marked "not held" was printed by the bench at a corner where the row does not apply, and "not run"
marks a corner at which the bench does not run. The corners are tt (tt devices, 0.7 V, 25 C), slow
(ss devices, 0.665 V, 125 C, resistors and capacitors +15 %) and fast (ff devices, 0.735 V, -40 C,
-15 %).

Transistor figures come from the schematics with every estimated wire load doubled (``wire = 2``,
see the floorplan estimate below). The kit's device card has no junction or fringe capacitance, so
these wire loads are the only diffusion estimate. Figures marked model come from the link model
(doc/model.rst), which takes every block's figures from that block's bench at the same corner.

.. include:: runs/datasheet_results.rst

Two rows are missed. At fast the lane's edge samples come before the crossing in 12.5 % of the
transitions at the PI code that the logic found on the model, against 30 to 70 %, because the model
places the fast corner's edge decision about one code (3.3 ps) early. It stands in signoff/pending
after three recorded attempts (doc/runs/sampling_phase.rst). The deserialiser's retiming rows are
held at slow and at fast, with mismatch seeds on both interpolators and clkbuf
(doc/failures/deser-fast-hold.rst). The CTLE's headroom under the lane's largest pad swing, a row
of the project's own, reads -105 mV at slow and -71 mV at fast against 50 mV and stands in
signoff/pending (doc/failures/frontend-ctle-signal-headroom.rst). The logic's layout rows are met
with 40.6 ps of setup slack to spare at slow, see Logic layout below.

The transistor lane counts 128 bits of words read after 2.75 ns of a 10.8 ns run at each corner,
and checks every edge bit that lies between two equal data bits. A run this short says nothing about
a low error rate, and ngspice's devices make no noise in a transient. The model's estimate counts
bits with the slicer noise and clock jitter that the benches measure, and finds no error in 1e6
bits at any corner, so it bounds the rate only to below about 1e-6. Its statistical rate integrates
the same Gaussian noise and jitter and rests on their tails alone.

.. include:: runs/datasheet_figures.rst

With the votes balanced, ck0 rises 13 to 17 ps after the centre of the eye's open region, because
the Alexander detector centres the edge clock on the median of the crossings, which this channel
puts late in the eye. The plan also asks for the adapted boost to lie within one code of the
model's best-eye code. It lies up to 2 codes above it, and with the filter and comparator errors at
their worst signs the balance point lies up to 3.45 codes from it (balance-best-eye in
signoff/pending, doc/model.rst). The crossed corners, which CI does not run, are in
doc/runs/crossed_corners.rst, and the rows that they miss stand in signoff/pending too.

Equaliser code table
~~~~~~~~~~~~~~~~~~~~

Both CTLE stages take the same thermometer code, so each code adds one degeneration leg to each
stage. The DC gain stays at -6.97 dB over the codes, and ctle1 alone spans -0.39 to 12.6 dB of
peaking at tt.

.. include:: runs/datasheet_ctle.rst

Energy
------

The lane bench gives every block its own supply source and reads the current over the counted
words, so the figure below is each block's supply current times vdd over 16 Gb/s. The lane runs the
comparator through only one auto-zero, one window and one decision, so its share weights the power
of each phase by that phase's length in the product's cycle of 145 clk2g cycles. The calibrations
are off after bring-up, and the logic, the transmitter, the channel and the bench's clock sources
are not counted.

.. include:: runs/datasheet_energy.rst

At typical the lane takes 7.9 mW, against the 14.4 mW of the plan's budget. The CTLE and the two
interpolators take four fifths of it. The clock buffer and the deserialisers came in far below their
budgets (0.52 and 0.18 mW against 2.5 and 2.0 mW). The comparator's share is low, because its bias
does not settle within the lane's run. It draws 59 to 87 uA there against 345 to 509 uA in its own
bench, which leaves out about 0.015 pJ/bit (T6 in doc/design_review.rst).

Plots
-----

.. figure:: plots/channel_loss.png

   Insertion loss of the two board channels, connector pads included, from ``make channel-plot``
   (lepsa/plot_channel.py, committed with b87aa37). Bench ``channel`` of the clean-clone run of
   42577a0 reads the same 16.16 and 8.18 dB at 8 GHz.

.. figure:: plots/eye_tt.png

.. figure:: plots/eye_slow.png

.. figure:: plots/eye_fast.png

   Eyes at xp/xn on transistors through the 16 dB channel at tt, slow and fast, at the codes that
   the logic found on the model (boost 10, 7 and 12, PI code 16, 6 and 53), centred on the phase
   of the eye's greatest height. Redrawn by ``make eye-plots`` from the lane raw files of the
   clean-clone CI run of 7af91d9. The titles give that run's eye height and width.

.. figure:: plots/bathtub.png

   Bathtub on the model, 16 dB channel, boost 10, tt: dots counted over 2e6 bits, line the
   statistical rate of the same Gaussian noise and jitter. Drawn by ``make model-plots`` on the
   retimed logic, committed with dad262f. Its codes, noise and jitter are those of the clean-clone
   run of 42577a0.

.. figure:: plots/balance.png

   P2/P1 with ideal balancing filters against boost code on both channels at every corner, from
   the transistor front end's AC response at the PRBS7 lines (``make balance-study`` at
   ``wire = 2``, doc/runs/balance_study.rst, committed with 20eabc5, on the same front-end
   circuits as 42577a0). The target is 6.8. With the trimmed transistor filters the crossings move
   to 9.58, 8.08 and 11.93 on the 16 dB channel and 6.08, 4.84 and 8.04 on the 8 dB channel at
   tt, slow and fast.

.. figure:: plots/jtol.png

   Jitter tolerance at typical from 1 to 80 MHz with +200 and -200 ppm on the model, from ``make
   jtol-curve`` (doc/runs/jtol.rst) on the retimed logic of 5d0b442 and the block figures of the
   clean-clone run of 47ff041. At 10 MHz it reads 0.7 UIpp, as bench ``model`` does in the
   clean-clone run of 42577a0. At 1 MHz the limit is the CDR's lock under the jitter, not its
   tracking (doc/model.rst).

Logic layout
------------

The logic is placed and routed by the kit's stock OpenROAD flow (``make flow``, the bench ``flow``,
doc/logic.rst, Layout) with the constraints of flow/constraints.sdc, and the routed layout is timed
at slow and at fast with only that corner's Liberty loaded and a 5 % derate early and late. In the
clean-clone CI run of 7af91d9 the routed core is 1997 um2 (about 44.7 um square) with 8140 standard
cells, fillers, taps and decaps not counted, at 53.6 % utilisation. The router leaves no violation.
The worst setup slack is +40.6 ps at slow and +180.4 ps at fast, the worst hold slack +51.1 ps at
slow and +20.6 ps at fast. The flow took 25 CPU-minutes of that run on 8 cores, 21 of them in the
detailed router (doc/runs/ci_time.rst, doc/logic.rst and doc/failures/flow-route-cost.rst).

.. figure:: plots/logic_layout.png

   The routed logic as the flow's final report draws it in the clean-clone CI run of 7af91d9
   (``make layout-plot``). The power stripes run across, and the pins sit on all four edges.

Floorplan estimate
------------------

No analog block is drawn, so the slice's routes are estimated from a floorplan sketch
(``make floorplan``, lepsa/floorplan.py). Each block's area comes from its devices: a fin takes
27 nm by two 54 nm gate pitches, and we allow ten times that for dummies, guard rings, well ties
and the block's own routing. The kit has no capacitor or resistor device, so capacitors are taken
as MOM combs at 4 fF/um2 and resistors as a 1 kohm/square layer at 0.02 um2 per kohm. The pads'
own 200 fF sit in the pad ring and are not counted.

Blocks are placed by hand with the signal flowing from the pads on the left to the logic on the
right, the clocks coming down from the top and the balancing loop below the data path. A route's
length is the half perimeter of its pins' box times the Steiner correction for its pin count
(Cheng, "RISA: accurate and efficient placement routability modeling", ICCAD 1994, with the values
of the crossing-count table in VPR's placer). A pin sits
halfway between its block's centre and the edge facing the net's other ends, except where a short
route matters and the pin is placed by hand. The termination legs sit at the pads, and ctle1's
input pair faces them, so the pads' route reaches only ctle1's gates. ctle2's outputs face the
slicer column with both filters' inputs just below it, and the filters' outputs face the
comparator's inputs. The pads' pair and the four sampling clocks are routed to equal lengths.

Each route's capacitance is its length times the capacitance per micron of its layer, taken from
the layer RC table of the ASAP7 platform of the OpenROAD flow scripts (0.15 to 0.19 fF/um for a
minimum-width line on M2 to M7). It comes on top of the 0.15 fF local-net estimate, and the
parameter ``wire`` scales both. The slice is signed off at ``wire = 2``, and
doc/runs/wire_loads.rst gives every row at both loads. The kit's device card carries no junction
or fringe capacitance, so the wire loads are the only diffusion estimate.

The lane carries the routes' capacitance but not their resistance. The fast routes are drawn five
minimum widths wide, which the kit's width table allows, and each one's Elmore delay into 10 fF
stays under its budget (1 ps for the data path and the 8 GHz clocks, 4 ps for the divided clocks,
8 ps for the words), so the floorplan script fails if a route goes over. Note that a line wider
than the minimum carries more area capacitance than the table's figure, which the estimate covers
only through ``wire = 2``.

.. include:: runs/floorplan.rst

.. figure:: plots/floorplan.png

   Floorplan estimate of the analog slice, from lepsa/floorplan.py.
