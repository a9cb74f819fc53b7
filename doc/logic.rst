Logic
=====

The logic (rtl/, top module ``lepsa_logic``) turns the deserialisers' words into a 16-bit word at
1 GHz, closes the CDR on the phase interpolators, adapts the CTLE boost, calibrates the termination
and the balancing filters, and brings the slice up in order. It is synthesisable SystemVerilog, one
module a file, listed in rtl/files.f.

Clocks and data path
--------------------

Every flip-flop runs on clk2g. The 1 GHz part of the logic is enabled on every second cycle by
``tick``, which is high on the cycles where the divided clock ``clk1g`` rises, so the flow sees one
clock. Each module takes its own copy of ``tick`` from a flip-flop of its own, which keeps the
fanout of each copy small. ``clk1g`` is also an output, and ``rx_word`` changes while it falls.
``rst_n`` clears the control flip-flops at once and is released through two flip-flops on clk2g,
and through two more on cfg_clk for the register port. The data-path registers have no reset,
see Reset below.

The deserialisers change ``word_d`` and ``word_e`` a short time after clk2g rises, so the gearbox
takes them on the falling edge and again on the next rising edge, which leaves nothing but a
flip-flop on the half-cycle path. It pairs two words on the tick, the older one in bits 0 to 7,
and with each pair it marks the bit pairs that the CDR's phase detector counts. The PRBS7 checker
and the CDR filter work on these 16-bit words.

Reset
~~~~~

The kit has one flip-flop with an asynchronous reset, DFFASRHQNx1, and its unused set pin needs a
tie cell, so a reset costs area and pins for the router. A register keeps its reset where its value
after reset matters, as in the state machines, counters and flags, the settings, and every register
that reaches an output before it is first loaded. The others have none. They rely on clk2g running
for at least four cycles while rst_n is low, as it does in the reset test and the testbenches.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - module
     - registers without a reset, and why they are loaded before they are read
   * - gearbox
     - all of them. The words flush the gearbox within four clk2g cycles while the reset holds
       ``rx_word``, and the tick is held high in reset, so the pairs and marks load too. The first
       half of a pair loads on every edge, since only the tick edge after it reads it.
   * - sequencer
     - the copies of its inputs and limits, the timer's successor and its comparison, loaded on
       every tick. Nothing reads them in S_RESET, and the hold-off hides the comparison on the
       first tick of S_BIAS.
   * - boost_adapt
     - the auto-zero and window lengths, the registered vote comparisons and the comparison with
       the forced code. They follow their sources from the first clock, and ``run`` stays low
       until the sequencer reaches S_ADAPT.
   * - prbs7_check
     - the received tail, which only costs a clean word while unlocked
   * - regs
     - the snapshots, read only after the acknowledge of their request, except the counters' high
       halves, which a read of a high half returns at once

calib's settle time keeps its reset although no start reads it before the bias wait ends. It loads
only between ticks, so without a reset it would still be unknown on the first edges after the
reset, and the gate-level run of ``make multicycle-check`` stops on any unknown flip-flop of the
two-cycle sets. We left it in reset on reading the check and did not run that case.

Timing
~~~~~~

Paths are timed at the clk2g period (500 ps), with two exceptions. A register that loads only on the
tick changes only on a tick edge, and another such register reads it only on the next tick edge, 1
ns later. The checker, the sequencer, the calibration, the gearbox's pairs and marks, and the CDR's
vote and lock count are such registers. The CDR filter's code, accumulator, wires and settings,
calib's settle time and the applied register settings load only on the clk2g edges between ticks,
and are two-cycle paths among themselves in the same way. flow/constraints.sdc names both sets. A
blanket multicycle constraint on every tick-enabled register would be wrong, because paths from one
set to the other, from ``tick`` itself, and into the logic that runs on every cycle (the comparator
protocol, the thermometer decoder, the register port) have only one cycle. For example, the
calibrated trim codes are registered again on every cycle, and the sequencer's state starts and
stops the comparator protocol, which counts clk2g cycles.

A wrong name in either set would hide a real one-cycle path, so ``make multicycle-check``
(lepsa/multicycle.py) tests the sets by simulation. OpenSTA sources flow/constraints.sdc on the
netlist of ``make timing-estimate`` and lists the registers of ``$tick_cells`` and
``$between_cells`` (flow/multicycle_sets.tcl). Icarus then runs that netlist with the kit's RVT
cell models through three bring-ups (tb/multicycle/multicycle_tb.sv). The first is in mission mode,
with both calibrations, the boost loop hunting around its code, a CDR lock, a full turn of the
interpolator code each way, bit errors, an inverted stream and every setting flipped over the
register port. The second is in PRBS7 test mode and ends both calibrations at the ends of their
ranges, and in the third every state times out. The register port runs at about 390 MHz here to
keep the run short. The testbench logs the clk2g rising edges at which each listed flip-flop
changes, and the check fails if a tick register changes on an edge without the tick, if a register
of the other set changes on a tick edge, if a register changes after a falling edge, or if a
register never changes. The registers that this
run cannot move are listed with their reasons in lepsa/multicycle.py. Three never leave their
reset value (``u_cdr/activity[8]``, ``u_prbs.clean_words[2]``, ``u_sequencer.holdoff[1]``), and
the others are the high halves of the 32-bit counters and the upper bits of the word and error
counters and of the state timer, which need 4096 ticks or more. A copy of the constraints with
``data_first`` added to the gearbox's tick registers failed on those 8 flip-flops, and one with
``data_fall`` added failed on those 8 for their changes after the falling edges.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - set
     - registers
     - changed
     - on wrong edges
     - cannot change
   * - tick
     - 383
     - 294
     - 0
     - 89
   * - between
     - 252
     - 252
     - 0
     - 0

The table is what ``make multicycle-check`` printed on 2026-12-21 for the RTL of commit 868fa84,
after 11,051 clk2g cycles and 70 s of CPU with the synthesis before it. The RTL of commit 5f50d2a
had 268 registers in the between set. The 16 that are gone are Q wires' registers that synthesis
merged with I wires' registers holding the same bit.

The pre-layout estimate (``make timing-estimate``, flow/synth.tcl and flow/sta.tcl) synthesises
the logic with Yosys (read_slang, the flow's Kogge-Stone carries, ABC with the flow's speed script
on the kit's RVT slow Liberty) and times it in OpenSTA at slow and fast with a 5 % derate, ideal
clocks and no wires. The word inputs change 73.0 to 84.4 ps after clk2g rises at slow and 35.9 to
43.1 ps at fast with the doubled wire loads (``signoff sim signoff/lepsa.toml deser --corner slow
--at wire=2`` and the same at fast, run on 2026-12-20), and the constraints take the latest and
the earliest. The comparators' decisions are two-cycle paths, because the protocols read them at
least a cycle after their decision gaps. The estimate leaves the synchronised resets' recovery and
removal out. The flow builds no tree for those nets as it does for the clocks, so the reset's
timing is open (doc/design_review.rst, V8).

ABC maps a flat design in one run and recovers area on every path shorter than the longest, and in
the estimate it made one-cycle paths as long as the two-cycle ones. Where a register loads on the
tick it folded the tick into the carry of the register's adder, and it merged the CDR's vote into
an adder behind the detector. So the adders of tick registers (adder, counter_sums, cdr_sums), the
detector's count (cdr_detector), the CDR filter and boost_adapt stay modules of their own in
synthesis (``keep_hierarchy`` in flow/keep_modules.tcl, which the estimate and the flow both
source). read_slang names each module after its instance (``cdr_sums$lepsa_logic.u_cdr.u_sums``),
so the file selects them by pattern rather than through the flow's ``SYNTH_KEEP_MODULES``.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - logic
     - setup, slow
     - hold, slow
     - setup, fast
     - hold, fast
     - cells (area)
   * - first logic, every path one cycle
     - -861.9 ps
     - +24.3 ps
     - -154.4 ps
     - +9.7 ps
     - 5471 (775 um2)
   * - this logic
     - +98.2 ps
     - +23.9 ps
     - +151.5 ps
     - +9.6 ps
     - 7810 (1067 um2)

Both rows come from ``make timing-estimate`` on 2026-12-20, the first on the RTL of commit 636768e
with the two-cycle constraints left out, the second on commit b939455. The review's run of the first
logic read -843 ps at slow with the plain carries of ``synth``. The worst path at slow is now
boost_adapt's, 2 ps short of the 100 ps to spare that the estimate aims for. The other lane modules
have 101 to 163 ps. These figures moved by up to 50 ps between syntheses of RTL that differed only
in how a function read its inputs, so the flow's own runs, with placement and repair, are what
count.

Layout
~~~~~~

The logic is laid out by the kit's stock OpenROAD flow (``$FLOW_HOME``) with flow/config.mk and the
constraints of flow/constraints.sdc. Synthesis maps to the RVT cells for the slow corner, and every
repair after it works on the slow and the fast corner at once. The core is sized for 50 %
utilisation and placement spreads the cells to a density of 0.6, with one empty site on each side of
every cell. Global routing derates M2 and M3 more than the platform does (flow/grt_layers.tcl). Both
settings are there to make the detailed router cheaper, see Router cost below. The flow's own timing
repair after the clock tree is replaced by flow/post_cts.tcl, which reads the constraints again once
the tree is built, so that every clock is propagated, and then repairs and legalises. clk1g is declared
as a generated clock on its output port, behind the divider flip-flop and its output buffer, because
one on a divider's own output is known to crash the tree builder. The flow's synthesis differs from the estimate's in one step that
flow/config.mk turns off: it would map the adders to the kit's full-adder cells
(doc/failures/flow-adder-cells.rst).

``make flow`` (benches/flow.py, the command bench ``flow``) runs the flow up to its final report and
then times the routed layout itself. An OpenROAD session for each corner (flow/corner_timing.tcl)
loads only that corner's Liberty, the layout and the parasitics that the flow extracted from it,
and reads flow/constraints.sdc with propagated clocks. The bench takes the worse corner for each
figure, and reads the derate back from the constraints as that session writes them out. The
violations add the detailed router's DRC report, the antenna check in its log, and the slew and
capacitance violations at both corners.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - figure
     - slow
     - fast
     - row
   * - router, antenna and electrical violations
     - 0
     - 0
     - 0 (at most 0)
   * - worst setup slack, 5 % derate
     - +40.6 ps
     - +180.4 ps
     - +40.6 ps (at least 0)
   * - worst hold slack, 5 % derate
     - +51.1 ps
     - +20.6 ps
     - +20.6 ps (at least 0)
   * - derate, early and late
     - 5 %
     - 5 %
     - 5 % (at least 5)

The routed core is 1997 um2 with 8140 standard cells (fillers, taps and decaps left out) at 53.6 %
utilisation. Both two-cycle sets match the same registers on the routed layout as on the estimate's
netlist, 383 and 252. These figures come from one run of the flow bench from an empty build/flow on
2026-12-21 with the RTL and flow inputs of commit 6d96dc9 (``LEPSA_FLOW_CORES=3 signoff sim
signoff/lepsa.toml flow``), run in a copy of the project just before that commit, see Size of the
logic below. The stages below come from an earlier run
of ``make flow`` from an empty build/flow on 2026-12-21 with the flow inputs of commit 99f1971,
which took 22 min 2 s and 52 CPU-minutes on 3 cores (``/usr/bin/time -v make flow``):

.. list-table::
   :header-rows: 1
   :widths: 40 20 20

   * - stage
     - wall
     - CPU
   * - synthesis
     - 39 s
     - 0.7 min
   * - floorplan
     - 52 s
     - 0.9 min
   * - placement
     - 91 s
     - 2.1 min
   * - clock tree and its repair
     - 37 s
     - 0.8 min
   * - global routing and its repair
     - 75 s
     - 2.5 min
   * - detailed routing, 7 passes
     - 926 s
     - 43.0 min
   * - fill cells and final report
     - 40 s
     - 0.8 min
   * - timing of the routed layout at both corners
     - 62 s
     - 1.2 min

The run leaves out what no row reads:
the GDS (the bench stops at the final report, so KLayout never merges it), the IR drop analysis,
the flow's metrics reports at every stage, KLayout's DRC and the flow's LVS, which fails as
installed.

The bench keeps the flow's results in build/flow with a stamp of its inputs
(build/flow/inputs.json). One hash covers the RTL, flow/config.mk, the constraints,
flow/keep_modules.tcl, flow/post_cts.tcl and the tools' versions, and a second one adds
flow/route.mk, which holds only the detailed router's settings. When the first changes the whole
flow runs again, when only the second changes detailed routing and the final stage run again from
the global route, and when neither changes the bench only times the finished layout (about 15 s in
``signoff run signoff/lepsa.toml --only =spec --items=flow_routed/tt``). After a change of a
comment in flow/route.mk, ``make flow`` ran only those stages in 21 min 11 s and 58 CPU-minutes
and read the same figures. The stamp is removed before the flow starts and written once it has
finished, so a run that stops is never read as a finished one.

The layout fault (tests/faults/flow_route_passes.patch) leaves the detailed router's limit at pass
0, as it would be left after a look at the first pass's violations. The fault's run of the bench
reran detailed routing and the final stage from the copied global route and read 1903 violations
(setup +18.8 ps, hold +22.0 ps), in 8 min 37 s. ``signoff run signoff/lepsa.toml --only =faults``
took 8 min 54 s and 23.5 CPU-minutes for both faults on 2026-12-21, before its clean run of the
whole specification, which was stopped.

Router cost
~~~~~~~~~~~

The flow is still too costly for CI, where it should take under 25 CPU-minutes beside the spice
benches. Detailed routing is most of the cost, although global routing uses only 12 % of the
resources and has no overflow. Pin access runs twice, at global and at detailed routing. With
abutting cells it builds access patterns for about 6200 groups of neighbouring cells, which took
5 CPU-minutes each time. The router's first two passes then route every net in the block again,
whatever the number of violations, and cost 14 to 21 CPU-minutes each. The first pass leaves most
of its violations on M2, where every M1 pin lands (doc/failures/flow-route-cost.rst).

We tried one setting at a time on 3 cores, rerunning the flow from the stage that reads it with the
earlier stages' results of the 851fda3 run, and for the last row with those of the run above. These
attempts ran the router's first pass only, and their layouts were not timed. The wall and CPU
figures are those of OpenROAD's own log lines for the detailed router's pin access and its first
pass, and the violations are those left after it. The row of flow/config.mk is the whole run above.

.. list-table::
   :header-rows: 1
   :widths: 34 14 14 12 12 14

   * - setting
     - pin access, CPU
     - first pass, wall and CPU
     - violations after it
     - passes
     - setup and hold slack
   * - as in commit 851fda3 (40 %, density 0.5)
     - 5.1 min
     - 426 s, 20.8 min
     - 1903
     - 6
     - +22.1 ps, +21.5 ps
   * - M2 derated to 0.75 and M3 to 0.5 at global routing
     - 5.7 min
     - 363 s, 17.5 min
     - 1524
     - first only
     - not timed
   * - 60 % core, density 0.6 (44.2 um die instead of 53.7 um)
     - 5.1 min
     - 340 s, 16.3 min
     - 2059
     - first only
     - not timed
   * - one site of padding each side of every cell
     - 0.8 min
     - 358 s, 17.3 min
     - 1652
     - first only
     - not timed
   * - padding and the M2 and M3 derate (flow/config.mk)
     - 0.8 min
     - 294 s, 14.2 min
     - 1183
     - 7
     - +14.3 ps, +20.2 ps
   * - as the row above, signals on M2 to M5 only (the platform's M2 to M7)
     - 0.8 min
     - 276 s, 13.4 min
     - 1242
     - first only
     - not timed

The padding makes every cell its own pin access group (9046 groups), which is where most of the
saving comes from. It also cut global routing from 5.5 to 2.5 CPU-minutes, because that stage runs
the same pin access. With both settings the second pass left 87 violations instead of 147 and the
third 34 instead of 72, but the second pass still cost 20.8 CPU-minutes, as much as before. The
two full passes are fixed in the router, so we do not expect the flow to get much below 45
CPU-minutes on this die with settings alone. Leaving M6 and M7 out of the router's graph saved only
6 % of the first pass, so flow/config.mk keeps the platform's layers.

Size of the logic
~~~~~~~~~~~~~~~~~

Since the router's cost follows the nets and pins, we made the logic smaller. The data-path
registers lost their reset (see Reset above), so they map to flip-flops without the set and reset
pins and their tie cells. The constants that reached kept modules through ports (the adders'
increments and the word counter's step) are now parameters, and cdr_sums decodes the interpolator
wires once instead of six times.

We ran the flow bench from an empty build/flow on commit 374668c and then on commit 868fa84, one
after the other on the same machine, both with ``LEPSA_FLOW_CORES=3 /usr/bin/time -v signoff sim
signoff/lepsa.toml flow``. Other jobs shared the machine, with a load average of 8 to 11 during
the first run and 6 to 10 during the second. Both runs met every row of the bench. The cell
figures are those of the flow's synthesis statistics, its tie repair in the floorplan and its
final cell report.

.. list-table::
   :header-rows: 1
   :widths: 46 27 27

   * - figure
     - 374668c
     - 868fa84
   * - cells after synthesis
     - 7851
     - 7395
   * - cell area after synthesis
     - 1068 um2
     - 1007 um2
   * - DFFASRHQNx1_ASAP7_75t_R
     - 1109
     - 786
   * - DFFHQx4_ASAP7_75t_R
     - 0
     - 291
   * - DFFLQx4_ASAP7_75t_R (the gearbox's falling edge)
     - 0
     - 16
   * - TIEHIx1_ASAP7_75t_R and TIELOx1_ASAP7_75t_R inserted
     - 1151 and 106
     - 788 and 0
   * - standard cells of the routed layout
     - 9047
     - 8164
   * - core area
     - 2662 um2
     - 2503 um2
   * - worst setup and hold slack
     - +14.3 ps, +20.2 ps
     - +27.8 ps, +28.0 ps

The flip-flops number 16 fewer because synthesis merged half of the Q wires' registers with the I
wires' registers that hold the same bit. The flow maps a register without a reset to DFFHQx4
(0.365 um2) rather than to the smaller DFFHQNx1, so the area of the flip-flops fell by only 3 %.
The tie cells left are nearly all on the set pins of the remaining DFFASRHQNx1.

The router's CPU for each pass is read from its own log lines (DRT-0267), with the violations left
after each pass:

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - detailed routing
     - 374668c
     - 868fa84
   * - before pass 0, mostly pin access
     - 33 s
     - 37 s
   * - pass 0
     - 510 s, 715 left
     - 499 s, 825 left
   * - pass 1
     - 696 s, 59 left
     - 591 s, 77 left
   * - pass 2
     - 161 s, 34 left
     - 133 s, 56 left
   * - pass 3
     - 21 s, 5 left
     - 30 s, 0 left
   * - passes 4 to 6
     - 90 s, 0 left
     - not run
   * - detailed routing stage
     - 1542 s (14 min 25 s wall)
     - 1315 s (10 min 45 s wall)
   * - whole bench, user and system
     - 1879 s (19 min 15 s wall)
     - 1619 s (16 min 40 s wall)

The bench took 14 % less CPU and detailed routing 15 % less. The first pass, which routes every
net, got only 2 % cheaper, and it left more violations than before. The later passes were cheaper
and the router finished after pass 3 instead of pass 6. The second pass's CPU depends on the
machine's load: the clean-clone CI run of 374668c, on the same inputs, spent 492 CPU-s on it
against 696 s here. So we take the saving of the later passes as roughly 100 to 200 CPU-s, not as
an exact figure.

The layout fault costs the same as before. We applied tests/faults/flow_route_passes.patch to a
copy of the project of commit 868fa84 with the finished build/flow of its run above and ran the
flow bench there in the same way, right after that run. It reran detailed routing and the final
stage from the copied global route in 4 min 55 s and 660 CPU-s, of which pass 0 took 540 s (499 s
in the full run), and it read 1343 violations, so the routed row fails as it should (setup
+27.0 ps, hold +27.9 ps). The clean-clone CI run of 374668c spent 658 CPU-s on the same fault.

Then, with the smaller logic, we ran the flow bench once more in the same way with the core sized
for 50 % utilisation and a placement density of 0.6, in a copy of the project of commit 868fa84
with only flow/config.mk changed (now commit 6d96dc9). It ran right after the fault's run above,
while the machine's load average fell from 6 to 4, which is lighter than for the two runs above.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - RTL of 868fa84
     - 40 %, density 0.5
     - 50 %, density 0.6
   * - core area
     - 2503 um2
     - 1997 um2
   * - pass 0
     - 499 s, 825 left
     - 426 s, 778 left
   * - pass 1
     - 591 s, 77 left
     - 493 s, 61 left
   * - pass 2
     - 133 s, 56 left
     - 129 s, 38 left
   * - pass 3
     - 30 s, 0 left
     - 41 s, 0 left
   * - detailed routing stage
     - 1315 s (10 min 45 s wall)
     - 1156 s (7 min 3 s wall)
   * - whole bench, user and system
     - 1619 s (16 min 40 s wall)
     - 1458 s (10 min 57 s wall)
   * - worst setup and hold slack
     - +27.8 ps, +28.0 ps
     - +40.6 ps, +20.6 ps

The first two passes took 15 % and 17 % less CPU and left fewer violations, and every row of the
bench was met, so flow/config.mk takes the denser core. Part of the saving may come from the
lighter load, and these two runs were not made side by side. The earlier attempt at a 60 % core
(Router cost above) had abutting cells and left more violations after the first pass.

The layout fault on the denser core, run in the same way from a copy of that run's build/flow,
took 3 min 55 s and 572 CPU-s, of which pass 0 took 460 s, and read 1306 violations (setup
+35.7 ps, hold +21.4 ps), so the routed row still fails under the fault.

CDR latency
~~~~~~~~~~~

The CDR's loop delay runs from a slicer's clock edge to the change of the interpolator wires. The
deserialiser launches a word 480 ps after the sampling edge of its newest bit and 919 ps after its
oldest, and the word changes 84 ps later. The two launch figures were read once from the data
words of the deser run at slow above, aligned to the bench's sampling edges with the bench's own
``compare_words`` and ``sample_time``; that reading is not a bench of its own. From the clk2g edge
that launches the newer word of a pair:

.. list-table::
   :header-rows: 1
   :widths: 60 20

   * - step
     - time
   * - capture on the falling edge, again on the rising edge
     - 0.5 ns
   * - pair and marks on the next tick
     - 0.5 ns
   * - vote on the next tick (detector)
     - 1.0 ns
   * - code, accumulator, integrator and wires between ticks (filter and decode)
     - 0.5 ns

So the wires change 2.5 ns after the launch of the pair's newer word: 3.0 ns after the sampling
edge of the pair's newest bit, 3.45 ns after its middle and 3.9 ns after its oldest bit, which is
sampled 15 UI before the newest. Every bit of a pair is inside the 4 ns budget of the LEPSA
architecture. The first logic took the same 2.5 ns from the launch, without the gearbox's
rising-edge stage but with a whole tick between the vote and the code.

CDR
---

An Alexander detector compares each edge bit with the data bits on either side of it (edge bit k
lies between data bits k and k+1, and the last edge bit of a word pairs with the first data bit of
the next). An edge bit equal to the bit before it means the clock is early. The gearbox marks each
transition early or late with the pair, cdr_detector counts the marks, and the word's early and
late counts give one vote a tick, registered on the tick. A tie gives none.

The vote moves a phase accumulator by Kp (default 10/16 = 5/8 code a tick) and an integrator by Ki
(default 4/1024 code a tick). The integrator saturates at 511/1024 code a tick, about 980 ppm, and
is added to the accumulator every tick, so a 200 ppm offset settles at about 105/1024. The I code
follows the accumulator's integer part by at most one step a tick, so exactly one select wire of
each interpolator changes per step, and the Q code is the I code plus 16, modulo 64. Code 16q + m
puts cells 0 to m-1 on phase q+1 and the others on phase q, with I, Q, Ib and Qb in Gray code 00,
01, 11 and 10 (lepsa/codes.py, ``pi_bits``).

The accumulator is kept relative to the code, with 4 integer and 10 fraction bits (1/1024 code),
where the Logic section of the LEPSA architecture gives it 4 fraction bits. With 4 bits the
smallest frequency step would be 1/16 code a tick, about 120 ppm, which is too coarse for the
integral path and for a Ki of a few 1/1024. Kp still moves the accumulator in steps of 1/16 code.
A sum within 2 codes of the code steps the code by one towards it and keeps the rest, which is
then within one code of the new code, and a sum further off steps the code and restarts the
accumulator at it, as the absolute accumulator of the first logic did. The integrator is added to
the accumulator as the first logic added it, but the step and the 2-code window read the
accumulator before that addition, so they see each tick's integrator term, under half a code, a
tick late.

cdr_sums works out the step, the accumulator, the integrator and the wires for each of the three
votes from registers, and the vote picks one outcome on the clk2g edge after the tick that
registered it. The codes either side of the code are registers of their own. cdr_sums decodes the
I wires of the code once, and the wires of each neighbour differ from them in one cell, which a
step up moves to the next phase and a step down moves back. So a step only picks a register and
a set of wires that are already worked out, and the wires change with the code. The Q wires are
the I wires one quadrant on, so cdr_filter takes them from the I wires, whose Gray pair of each
cell {high, low} becomes {low, not high}. A forced code is reached one step a tick, by a step
towards it that is worked out on the edge before for each code the step can leave. The filter
takes Kp, Ki and the enable on the same edges as the code, so a new setting acts on the step after
next.

The CDR reports lock after two windows of 256 ticks in a row in which the votes sum to within
+-64 and at least 128 ticks carry a vote.

Boost adaptation
----------------

The comparator runs back to back. ``pcmp_az`` is high for the auto-zero length (16 clk2g cycles by
default and never less), then ``pcmp_strobe`` is high for the window (127 clk2g cycles, 1016 UI),
and then both stay low for 2 clk2g cycles (1 ns). The comparator's StrongARM evaluates only while
strobe and az are both low, so this gap is where the decision is taken. Its set-reset latch holds
``pcmp_up`` through the next auto-zero, and we read it 3 clk2g cycles (1.5 ns) after the strobe
falls, one cycle after az rises. A new ratio target reaches ``pcmp_ratio`` at the same moment, so a
window never sees it change. With the defaults a vote takes 16 + 127 + 2 = 145 clk2g cycles.

Every 8 decisions the majority steps the code by one, starting from code 8: 5 or more asking for
more boost step up, 3 or fewer step down, and 4 hold. A step lands on the next tick, and the
thermometer ``boost_therm`` changes one wire a clk2g cycle later. A majority that pushes past code
15 or 0 leaves the code there and raises ``boost_pinned_high`` or ``boost_pinned_low``. The loop
counts as settled after two reversals of its step direction, or after a tie once it has taken at
least one step, since a loop can hold at its balance code on 4-of-8 ties and never reverse. A tie
before the first step does not count. With the defaults a step takes 8 x 145 clk2g cycles (580 ns),
so the 15 steps from one end of the range to the other take 8.7 us.

Calibration
-----------

``term_trim`` and ``lpf_trim`` are found by successive approximation, MSB first, starting at 8. For
each trial the shared comparator is held in auto-zero (``cal_az``) for the settle time (32 clk1g
cycles by default), ``tau_charge`` is high for exactly one clk1g period after ``cal_az`` falls
(taucal only), and ``cal_strobe`` is high for 4 clk1g cycles. The decision is read on the last
strobe cycle, and a bit is kept when the comparator asks for a higher code. A calibration takes
4 x 37 ticks. A result of 15 with a last decision asking for more, or 0 with one asking for less,
raises ``term_range`` or ``lpf_range``. Both trims are held at code 8 until their calibration runs.

A calibration that is still running when its time-out ends the state is aborted by the sequencer,
on the same tick as the next start, because calib ignores a start while it is busy. The trim keeps
its last trial code, which has the bits decided so far and the bit under trial set. For example,
with ``CAL_SETTLE`` at 200 a calibration needs 4 x 205 ticks against the 512 of ``TIMEOUT_CAL``,
so both calibrations are cut short after two trials and both flags are raised.

PRBS7 checker
-------------

The checker predicts every bit from the received bits 6 and 7 before it and seeds its own generator
after 4 clean words in a row. The generator then runs on its own, so one wrong bit counts as one
error. A word with more than 4 errors drops the lock, and the next 4 clean words seed the generator
again. The counters compare every word with the generator whether the checker is locked or not, so
an outage or a dead link reads as errors (about half the bits for a stuck input, every bit for an
inverted one) and a slipped stream counts until it is seeded again. A word's error count is
registered before it is added, so the error counter runs a tick behind the word counter. Both
counters step in two 16-bit halves, the high half to a copy of itself plus one that is kept ready,
so a read never sees the halves apart. They are held at zero by the sequencer until READY or FAIL
and saturate at all ones. The checker runs in both modes, but its counts mean bit errors only on
PRBS7 data. On scrambled traffic it never seeds, and about half the bits read as errors.

Sequencer
---------

The sequencer brings the slice up in mission mode, the default after reset, in which ready means
that the boost has settled and the CDR has locked. The module's traffic is scrambled data, not
PRBS7, so a check of PRBS7 cannot be part of it. Bit 4 of ``CONTROL`` selects the PRBS7 test mode
instead, in which the lane must also pass 512 error-free PRBS7 words in a row before ready, and the
pass raises its own flag in ``STATUS``. The sequencer reads the mode as it leaves LOCK.

.. list-table::
   :header-rows: 1
   :widths: 8 14 40 38

   * - state
     - name
     - leaves when
     - on time-out (register, default)
   * - 0
     - RESET
     - after one tick
     -
   * - 1
     - BIAS
     - the bias wait has passed
     - the wait is the state's length (``BIAS_WAIT``, 16 = 256 ns)
   * - 2
     - CAL_TERM
     - the termination calibration is done
     - flag 0, aborts the calibration, moves on (``TIMEOUT_CAL``, 32 = 512 ns)
   * - 3
     - CAL_LPF
     - the filter calibration is done
     - flag 1, aborts the calibration, moves on (``TIMEOUT_CAL``)
   * - 4
     - ADAPT
     - the boost loop has settled (interpolator code held)
     - flag 2, moves on (``TIMEOUT_ADAPT``, 500 = 8 us)
   * - 5
     - LOCK
     - mission mode: the CDR reports lock and the boost has settled, to READY; test mode: the
       CDR reports lock, to CHECK (boost loop running)
     - flag 3; mission mode goes to FAIL, test mode moves on to CHECK (``TIMEOUT_LOCK``,
       250 = 4 us)
   * - 6
     - CHECK
     - test mode only: 512 error-free PRBS7 words in a row, with the pass flag
     - flag 4, goes to FAIL (``TIMEOUT_CHECK``, 250 = 4 us)
   * - 7
     - READY
     - never (``ready`` is high, the error counters run from here)
     -
   * - 8
     - FAIL
     - never, the loops and the error counters keep running
     -

Time-outs count in units of 16 ticks (16 ns). The sequencer copies its limits on the tick and
registers the comparison with them, so a state lasts a tick longer than its time-out. A channel
beyond the equaliser's reach pins the boost at 15, so the boost loop never settles, ADAPT times out
with flag 2, and in mission mode LOCK then times out with flag 3 and the sequencer ends in FAIL.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 22 8 70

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
     - comparator decisions, 1 asks for more boost or a higher trim code
   * - boost_therm[14:0]
     - out
     - CTLE boost, code n sets wires 0 to n-1
   * - term_trim[3:0], lpf_trim[3:0]
     - out
     - termination and filter trims, binary
   * - pi_i_cell[31:0], pi_q_cell[31:0]
     - out
     - interpolator phase selects, bits 2k and 2k+1 are the low and high Gray bits of cell k
   * - pcmp_az, pcmp_strobe, pcmp_ratio[6:0]
     - out
     - power comparator control, ratio in steps of 0.1
   * - cal_az, cal_strobe, tau_charge
     - out
     - control of the rcal and taucal comparators
   * - clk1g, rx_word[15:0], ready
     - out
     - parallel data, oldest bit in bit 0, and the end of bring-up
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

A write goes to a shadow on the cfg side, and the lane copies the whole shadow on a clk2g cycle
between ticks, so a setting never changes in the middle of a code step and never arrives in part.
A read of a code, counter or status word sends one toggle to the lane, which takes a snapshot of
all of them on one clk2g edge. The low half of a 32-bit counter takes the snapshot and its high half
reads the same one, so read the low half first. ``cfg_busy`` is high while the cfg side is in
reset and while a write or read is in flight, and an access while it is high is ignored.

.. list-table::
   :header-rows: 1
   :widths: 8 18 8 14 52

   * - addr
     - name
     - access
     - default
     - fields
   * - 0x00
     - CONTROL
     - rw
     - 0
     - bit 0 force boost, 1 force PI code, 2 force term_trim, 3 force lpf_trim, 4 PRBS7 test
       mode (0 is mission mode)
   * - 0x01
     - RATIO
     - rw
     - 68
     - [6:0] comparator ratio target in steps of 0.1 (6.8)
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
     - [3:0] forced boost code, reached one step a tick
   * - 0x06
     - FORCE_PI
     - rw
     - 0
     - [5:0] forced I code, reached one step a tick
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
       9 term_range, 10 lpf_range, 11 boost settled, 12 PRBS7 check passed (test mode)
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
     - [3:0] term_trim code, [7:4] lpf_trim code (calibrated)
   * - 0x14, 0x15
     - ERRORS
     - r
     -
     - PRBS7 bit errors since READY or FAIL, low and high half, saturating (bit errors on
       PRBS7 data only)
   * - 0x16, 0x17
     - WORDS
     - r
     -
     - 16-bit words checked since READY or FAIL, low and high half, saturating
   * - 0x18
     - FREQUENCY
     - r
     -
     - CDR integrator, signed, 1/1024 code a tick

Verification
------------

``verilator --lint-only -Wall`` on rtl/files.f is clean, with and without ``LEPSA_SYNC_MODEL``
(tests/test_rtl.py). Each module has a cocotb testbench in tb/, one test a behaviour, run on Icarus
from tests/test_rtl.py. Among them, every one of the 64 interpolator codes and 16 boost codes is
compared with ``pi_bits`` and ``boost_bits`` while the codes step through the wrap in both
directions, with one wire changing per step. The comparator in the boost_adapt testbench decides
only when strobe and az stay low for 0.9 ns after a window, and its output is wrong until then, so
a missing gap or an early read fails the tests.

The reset test (bench ``reset``, tb/reset/) runs lepsa_logic in Icarus with known inputs, checks
every output on both edges of both clocks from the first assertion of reset, and prints the number
of outputs ever unknown, and the ratio code read back over the register port. It asserts rst_n
seven times away from any clock edge and releases it 20, 90, 180, 249, 251, 330 and 480 ps after a
rising edge of clk2g, each release followed by 1714 clk2g cycles of the run. A copy of the RTL
with the comparator's ratio register left out of reset (tests/faults/) must read at least one.

The logic bench (bench ``logic``) builds lepsa_logic once in Verilator and runs the cases of
tb/test_logic.py, in which tb/loop.py closes every loop around ``lepsa.model.link.Link``. Each
clk2g cycle the harness decodes the I code and the boost code from the wires and drives the link's
next data and edge words. After each strobe window it answers with the link's vote, but only if
strobe and az then both stay low for 0.9 ns, as the StrongARM needs, and otherwise ``pcmp_up``
keeps its last decision. Each calibration strobe is answered with the link's decisions. cfg_clk
runs with random half periods, and the synchronisers resolve a cycle late at random
(``LEPSA_SYNC_MODEL``). The link's block figures come from ``$LEPSA_LINK_PARAMS`` and otherwise
from the model's synthetic set (tests/cases/model/synthetic.py). The link sends PRBS7 unless a case
asks for PRBS9, which stands for the module's scrambled traffic. A run reports ``ready_us``, the
time from reset release to ready, and ``settle_us``, the same time only if the flags at the end
show the boost settled, the CDR locked and no time-out or pin flag. The same harness serves the
model bench through ``tb.simulate.run_logic_on_model``.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - case
     - passes when
   * - short and long channel (mission mode, PRBS7 data)
     - READY within 20 us with a settle time, no time-out or pin flag, no PRBS7 error after
       ready, and a decision for every comparator window
   * - beyond reach
     - boost code 15 with its pin flag, not settled, ADAPT time-out flag, FAIL with no settle time
   * - PRBS9 data in mission mode (long channel)
     - READY within 20 us with a settle time, boost settled, CDR locked, no time-out, pin or
       pass flag, and the eye open at the code
   * - PRBS7 test mode (short channel)
     - READY with the pass flag, no time-out flag, no PRBS7 error after ready
   * - comparator ratio error of -0.55 (short channel, 8 dB)
     - boost code 0 with its pin flag, not settled, ADAPT time-out flag, and no settle time
   * - termination out of reach (the rcal comparator always asks for more)
     - term_trim 15 with ``term_range``, and the sequencer goes on to adaptation
   * - calibration time-outs (``CAL_SETTLE`` 200)
     - both calibration flags, at least one ``tau_charge`` pulse, calib idle in ADAPT
   * - +200 ppm and -200 ppm (long channel)
     - as above, and the integrator within a factor 1.5 of 105/1024 with the right sign
   * - 0.3 UIpp at 10 MHz (long channel)
     - as for the long channel
   * - register reads (R7, test mode)
     - every read of the I code and of the error counter, driven across carries by flipped
       bits, equals a value held while the read was in flight
   * - PI code (R9)
     - the harness's code equals the rounded circular mean of the last 2 us, the 2 us before
       agree within a code, and the eye is open there
   * - ratio after reset (R10)
     - RATIO reads 68 (6.8) and pcmp_ratio is 68

Run on 2026-12-20 with ``signoff sim`` (benches ``logic`` and ``reset``, corner tt, synthetic
block figures) on commit b939455: 14 cases, 0 failures, 98 CPU-s for the logic bench (79 s wall,
the Verilator build on two jobs). Ready came 2.82 us after reset release on the short channel,
5.14 us on the long one (also at +-200 ppm and with the jitter), 5.72 us on PRBS9 and 3.24 us in
the test mode on the short channel. The reset bench read 0 unknown outputs and ratio code 68 in
9.1 CPU-s, and 1 unknown output on a copy of the project with tests/faults/reset_ratio_unreset.patch
applied. On commit 868fa84, with the data-path registers out of reset, ``signoff sim`` of the
logic bench again read 14 cases and 0 failures (50 CPU-s), and the reset bench 0 unknown outputs
and ratio code 68. tests/test_rtl_reset.py read at least one unknown output with the fault's patch
applied to that RTL.
