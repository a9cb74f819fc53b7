# LEPSA

LEPSA is a 16 Gb/s NRZ receiver slice for the host-facing electrical input of a pluggable module's
retimer, in the ASAP7 FinFET kit at 0.7 V. It takes the signal from the pads to two 8-bit words at
2 GHz. The equaliser is a two-stage CTLE whose boost is adapted by spectral balancing: the equalised
signal passes through two first-order low-pass filters (192 MHz and 3.84 GHz), and a clocked squaring
power comparator asks for more or less boost until the ratio of the filtered powers meets a target
of 6.8. Four StrongARM slicers sample data and edges at half rate on clocks from a phase
interpolator. The design is pre-layout, on the kit's predictive models.

```
 TX model + board channel (8 or 16 dB at 8 GHz)
        |
 padp/padn -- term (100 ohm, 4-bit trim from rcal, 200 fF pad and ESD per pin)
        |
     ctle1 -> ctle2 -> xp/xn --+--> lpf1 (192 MHz, x1.43) --+
        ^        ^             +--> lpf2 (3.84 GHz, x0.80) -+--> powcmp --> pcmp_up
        boost_therm[14:0]      |    lpf_trim[3:0] from taucal
                               +--> slicers d0 (ck0), e0 (ck90), d1 (ck180), e1 (ck270)
                                        |
   bench I/Q 8 GHz --> pi (I, Q) --> clkbuf (DC-coupled preamplifiers, ck0..ck270, ck4g, clk2g)
                                        |
                          deser data 1:8, deser edge 1:8 --> word_d[7:0], word_e[7:0] at 2 GHz
                                        |
       logic (rtl/): gearbox 8:16, PRBS7 checker, CDR filter, boost loop, calibrations,
                     sequencer, registers
```

Each block is one hand-written ngspice subcircuit in `circuits/`, and `circuits/lane.sp` wires them
into the slice. `bias` holds every tail current at a constant I x R, so the loads' drops track the
+-15 % resistor spread. The two calibrations (`rcal`, `taucal`) share one auto-zeroed comparator
(`calcmp`) of well under 1 mV after auto-zero and switch themselves off once the logic stops
clocking them. The logic is synthesisable SystemVerilog in `rtl/`, described with its ports and
registers in `doc/logic.rst`. It raises ready once the boost has settled and the CDR has locked,
since the module's traffic is scrambled data, and the PRBS7 check is a test mode chosen by a
register. The link model in `lepsa/model/` runs the slice bit by bit from the
figures that each block's bench measures at the corner, and the logic's loops close around it in
Verilator (`doc/model.rst`).

## Results

Every transistor figure comes from the schematics with estimated wire loads doubled (`wire = 2`),
since no layout exists. Figures marked model come from the link model, fed by block simulations at
the same corner. The figures are those of one `signoff run signoff/lepsa.toml` of commit 7af91d9
in a clean clone through `.ci/run` on 2026-12-21; its table is `build/signoff/lepsa/spec/table.md`
after a run. doc/runs/wire_loads.rst gives every row at `wire = 1` too, on the logic before its
timing repair. The datasheet (doc/datasheet.rst) gives every row with its limit and margin at each
corner, in tables that `make datasheet` generates from the same run, together with the ports,
registers, training sequence and energy of each block.

| figure | specification | typical | slow | fast | source | bench |
|---|---|---|---|---|---|---|
| PRBS7 errors through the 16 dB channel, adapted codes | 0, at least 127 bits | 0 of 128 | 0 of 128 | 0 of 128 | transistors | lane |
| codes found by the logic on the model (boost, PI) | adapted = 1 | 10, 16 | 7, 6 | 12, 53 | model | lane |
| eye height at xp/xn | at least 90 mV at slow | 184 mV | 158 mV | 200 mV | transistors | lane |
| eye width at xp/xn | at least 0.4 UI at slow | 0.75 UI | 0.78 UI | 0.78 UI | transistors | lane |
| edge samples early at the model's PI code (own row) | 30 to 70 % | 53.1 % | 68.8 % | 12.5 %, open | transistors | lane |
| ck0's rising edge after the eye's centre | | +17.2 ps | +12.7 ps | +15.0 ps | transistors | lane |
| model against transistors, eye height over one PRBS7 period | within 20 % | 1.5 % | 5.9 % | 0.4 % | both | lane |
| energy of the analog lane | at most 1.1 pJ/bit at typical | 0.49 pJ/bit | 0.38 pJ/bit | 0.64 pJ/bit | transistors | lane |
| boost settled and CDR locked with no flag, worst of both channels | at most 20 us | 3.98 us | 4.56 us | 4.56 us | model | model |
| jitter tolerated at 10 MHz with +-200 ppm, first failure | at least 0.3 UIpp (stretch 0.5) | 0.7 UIpp, 0.8 | 0.8 UIpp, 0.9 | 0.8 UIpp, 0.9 | model | model |
| differential return loss, 100 MHz to 8 GHz, worst code rcal may pick | at least 10 dB | 11.1 dB | 10.3 dB | 12.0 dB | transistors | rl |
| CTLE peaking at 8 GHz, lowest code | at most 4 dB | -0.9 dB | -1.0 dB | -0.7 dB | transistors | ctle |
| CTLE peaking at 8 GHz, highest code | at least 12 dB | 25.0 dB | 23.9 dB | 23.2 dB | transistors | ctle |
| CTLE headroom (Vds - Vdsat) under the lane's largest pad swing (own row) | at least 50 mV at slow and fast | -81 mV, not judged | -105 mV, open | -71 mV, open | transistors | op |
| slicer offset, \|mean\| + 3 sigma, 40 seeds | at most 35 mV | 13.6 mV | 14.4 mV | 13.1 mV | transistors | slicer |
| PI step, 64 codes with the wrap | at most 4 ps, no reversal | 3.12 ps, 0 | 2.69 ps, 0 | 3.58 ps, 0 | transistors | pi |
| PI code step through clkbuf, ck0 edge | at most 4 ps | | 2.21 ps, no divider fault | 1.66 ps, no divider fault | transistors | pi_steps |
| channel loss at 8 GHz, long and short | 16.0 to 16.4 dB, 8.0 to 8.4 dB | 16.16 dB, 8.18 dB | | | channel model | channel |
| termination after rcal, 6 seeds | within 2 % | -0.02 % | -1.06 % | -0.14 % | transistors | rcal |
| replica time constant after taucal, 6 seeds | within 3 % | -1.12 % | +1.85 % | -0.28 % | transistors | taucal |
| balancing filters, worst corner error at taucal's code | at most 3 % | 1.11 % | 0.83 % | 2.49 % | transistors | lpf |
| balancing filters, gain ratio (2.3 : 1.3) | 1.752 to 1.788 | 1.777 | 1.768 | 1.773 | transistors | lpf |
| power comparator, flip ratio error: worst nominal error over codes 34 to 100, or \|mean\| + 3 sigma under mismatch (20 latch seeds, 3 seeds before the latch) | at most 5 % | 3.25 % | 3.78 % | 3.10 % | transistors | powcmp |
| comparator votes for more boost at code 0 / at code 15, 16 dB channel | at least 0.6 / at most 0.4 | 1 / 0 | 1 / 0 | 1 / 0 | transistors | balance |
| deserialiser retiming, smallest setup and hold, 1 mV input, PI and clkbuf seeds | at least 40 ps each | | 43.2 ps, 44.1 ps | 43.4 ps, 40.7 ps | transistors | deser |
| quadrature error and duty error of the slicer clocks, seeded | at most 3 ps, 3 % | | 1.95 ps, 2.54 % | 0.62 ps, 1.33 % | transistors | deser |
| logic: cases failed of cases run, unknown outputs after reset | 0 of at least 5, 0 | 0 of 14, 0 | | | RTL | logic, reset |
| logic before placement: worst setup and hold slack at 500 ps, 5 % derate | | | +98.2 ps, +23.9 ps | +151.5 ps, +9.6 ps | synthesised logic | `make timing-estimate` on b939455 |
| logic after the stock flow: violations, worst setup and hold slack, 5 % derate | 0, at least 0, at least 0 | 0 | +40.6 ps, +51.1 ps | +180.4 ps, +20.6 ps | routed logic | flow |

The lane bench first measures every block at its corner, runs the RTL on the link model on both
channels, and then runs the whole slice on transistors with the boost and PI codes that the logic
found there and the trims that the calibrations settle at. It counts the bits of the words read after
2.75 ns of a 10.8 ns run (128 at every corner), with the comparator running one auto-zero and one window, and
checks every edge bit that lies between two equal data bits. A run this short shows no low error
rate, and ngspice's devices make no noise in a transient. The model's error-rate estimate counts
no error in 1e6 bits at every corner with the slicer's noise (1.2 to 1.8 mV rms) and the clock
jitter (0.035 to 0.085 ps rms) that the benches measure, so it says no more than a rate below
about 1e-6. Energy is the slice's supply current over the counted words, block by block, times
vdd, over 16 Gb/s.

The lane's eye and the model's are taken over the same 127 bits, one PRBS7 period. The model times
its decisions from the bench clock's source, through a phase table that bench `lane` and bench
`model` read from ck0 through both interpolators, clkbuf and the lane's loads, and adds the slicer's
sampling instant after its clock's midpoint (doc/runs/sampling_phase.rst). At the PI code that the
logic finds there, the lane's edge samples fall before the crossing in 53 % and 69 % of the
transitions at typical and slow, where a bang-bang CDR on the transistors would rest too. At fast
the model still lands one code (3.3 ps) late, and the lane reads 14 %; this row of the project's
own stays open in `signoff/pending` after three recorded attempts. With the votes balanced, ck0
rises 13 to 17 ps after the centre of the eye's open region, because an Alexander detector centres
the edge clock on the crossings' median, which this channel puts late in the eye.

The jitter tolerance is searched to the first failure: a Python copy of the CDR loop bisects on
three seeds, and the logic itself runs at the limit found and one step above, at +200 and -200 ppm
on both channels (about 151,000 bits of the logic and 1.15 million of the reference at each limit).
`make jtol-long` repeats the search with every run five times longer (doc/runs/jtol_long.rst), and
`make jtol-curve` draws the tolerance from 1 to 80 MHz at typical (doc/plots/jtol.png). The
settling time counts only a run that ends with the boost settled, the CDR locked and no time-out or
pin flag; any other run prints its length, which fails the row.

With the logic out of the loop the model runs 1.9e5 bits a CPU second through the words and a
reference CDR, and 9.1e6 in bulk, so a bathtub to 1e-6 takes about 2 CPU seconds (`make
model-speed`, synthetic block figures, 2026-12-20). In the clean-clone CI run of 7af91d9 on 8 cores
the transistor lane cost 2.3, 2.1 and 3.2 CPU seconds a counted bit at typical, slow and fast (300,
266 and 416 CPU seconds), and bench `lane` 388 to 536 CPU seconds a corner with its block figures,
the logic's runs and the model. Bench `model` took 121 to 126 CPU seconds a corner. Both read the
phase table through the whole clock path with vbn held at the bias's operating point, in 914 time
points a corner, and both run the interpolator's decks and the logic's build beside their other
block figures (doc/model.rst, doc/runs/pi_cost.rst).

CI is at its CPU limit. The clean-clone run of 7af91d9 took 15.7 minutes of wall time and 102.2 CPU-
minutes (user and system) on 8 cores, against 30 minutes and 120 CPU-minutes, and 52.1 minutes and
101.9 CPU-minutes held to two cores (`taskset -c 0,1`), with the same figure for every item. The
same work took 112.6 CPU-minutes in the run of 615a2f9, 131.4 in the run of 5c38b2b, where the
lane's identical deck took a third more CPU, and 72.4 in the run of 83a83d3, so a run's CPU moves by
nearly a factor of two with the machine's speed and CI stands as ci-time in `signoff/pending`. The stock flow is the largest single
cost (25 CPU-minutes, 21 of them in the detailed router), then the transistor lane at three corners
(16 CPU-minutes) and the block figures, which bench `lane` and bench `model` read at every corner
and the lpf slip reads again (about 16 CPU-minutes in all). Each bench's CPU at each corner, what
was cut and what was tried are in doc/runs/ci_time.rst.

## Release

`signoff run signoff/lepsa.toml --release -j 7` was run once on a clean clone of 70918a7 (with the
project's Python environment built by make) on 2026-12-21, in 50.2 minutes. Its last line was:

    SIGNOFF FAIL lepsa (not signed off): 1 passed; failed: spec; not applicable: lock, logic, liberty, arcs, reference, rebuilt, goals

The spec check passed 44 of 45 items and failed lane_edge_balance at fast (14.06 % against 30 to
70 %), which is open in `signoff/pending` after three recorded attempts (doc/runs/sampling_phase.rst)
and carries no `out_of_reach` mark. Every planted fault was caught (5 of 5). The release is not
signed off. It was not run again on 835281a or later, whose CI runs fail ctle_signal_headroom as well,
the project's row of the CTLE's headroom under the lane's largest pad swing (doc/failures/frontend-ctle-signal-headroom.rst).

## Wire loads

No analog block is drawn, so the loads of the routes between blocks come from a floorplan estimate
(`make floorplan`, doc/datasheet.rst and doc/runs/floorplan.rst): block areas from their devices,
hand placement, route lengths from the pins, and the kit's capacitance per micron of each layer.
Every route carries that load on top of the 0.15 fF local-net estimate, and the parameter `wire`
scales both. The slice is signed off with every wire load doubled (`wire = 2`, the default in
`benches/params.inc`); a run can set another value (`signoff sim ... --at wire=1`).
`make wire-loads` runs every bench at every corner at `wire = 1` and `wire = 2` and writes
doc/runs/wire_loads.rst, with each row's figure, move and margin at both loads (about 3
CPU-hours, 40 minutes on 8 cores). The lane's eye moves by less than 1 mV between the two loads.
Before it was met at both, the rerun needed five repairs, listed as W8 to W12 in
doc/design_review.rst: lpf2 at half its impedance, the slicer's precharge, the deserialiser's
retiming delays and output inverters, clkbuf's driver ratio, and the deserialiser bench's input
timing. The review of the floorplan before the rerun added W1 to W7.

## Spectral balancing

The comparator integrates the squared outputs of both filters over a window of 127 clk2g cycles
after an auto-zero of at least 8 ns, then decides in a 1 ns gap with both controls low, and asks
for more boost while P2 stays below 6.8 P1. The filters' gains were halved from the published
2.3 and 1.3 to 1.43 and 0.80, in the same ratio, for linear range. A linear study of the front end
per boost code (`make balance-study` on 2026-12-20, doc/runs/balance_study.rst and doc/plots/balance.png) puts
the balance point, with the trimmed transistor filters, at these codes:

| channel | typical | slow | fast |
|---|---|---|---|
| 16 dB | 9.58 | 8.08 | 11.93 |
| 8 dB | 6.08 | 4.84 | 8.04 |

On transistors, bench `balance` runs the 16 dB channel into term, both CTLE stages, both filters
and the comparator, and votes for more boost at code 0 and for less at code 15 at every corner. The
logic adapts to codes 10, 7 and 12 on the 16 dB channel and 5, 4 and 7 on the 8 dB channel at
typical, slow and fast on the model (bench model in the clean-clone run of 42577a0). The loop
dithers across the balance point and settles on either code beside it. The best eye lies at codes
8, 7 and 10 on the 16 dB channel and 5, 3 and 5 on the 8 dB channel, so the adapted code sits up to
2 codes above the best eye, and with the corner's measured filters and comparator error and their
spreads at the worst signs the balance point lies up to 2.08, 2.00 and 3.45 codes from it, where
the plan asks for one (open in `signoff/pending`); the link still runs without error there on the
model. The eye plots
`doc/plots/eye_tt.png`, `eye_slow.png` and `eye_fast.png` are drawn (`make eye-plots`) from the
lane's raw files of the clean-clone CI run of 7af91d9. The
training trace `doc/plots/training.png` and the bathtub `doc/plots/bathtub.png` come from the model
bench at typical (`make model-plots`), as committed in f245d82 and dad262f, and
`doc/plots/logic_layout.png` from the flow's final report in the same run (`make
layout-plot`).

The figures not met and the parts not built are listed, with their reasons, in `signoff/pending`,
which CI prints. The crossed corners (slow devices at -40 C, fast devices at 125 C and 0.665 V,
and the passives at +-15 % against the devices) were run outside CI, first at `wire = 1` and
again at `wire = 2` after the route estimates (`make crossed-corners`,
doc/runs/crossed_corners.rst), and the rows they miss stand in `signoff/pending` too. At `wire = 2`
two crossings vote for more boost at code 15, which the first runs did not. Design failures met on the way are kept in `doc/failures/`, and the reviews
of the plan, the first lane, the logic and the route estimates in `doc/design_review.rst`.

## Planted faults

Each planted fault is a slip that a designer could make, kept as a patch in `tests/faults/`.
`signoff run` applies it to a copy of the project, reruns the row that its `[[fault]]` entry in
`signoff/lepsa.toml` names at every corner of that row, and counts it as caught only when the row
fails while the bench still runs to its end. In the clean-clone CI run of 7af91d9 all five were
caught, with the figures below (the clean figures are that run's own). The faults group took 176 s
there on 8 cores and 500 s held to two, most of its CPU in the layout slip's detailed routing (551
CPU-s) and the lpf slip's three model runs (353 CPU-s, doc/runs/ci_time.rst).
Run alone (`signoff run signoff/lepsa.toml --only =faults`), the group also reruns the whole
specification on a clean copy on one core, which took more than its 60-minute time-out here.

| patch | slip | row | clean tt, slow, fast | with the fault |
|---|---|---|---|---|
| `reset_ratio_unreset` | boost_adapt's ratio register left out of the reset | logic_reset | 0 unknown outputs | 1 unknown output |
| `lpf_degeneration_scale` | lpf's degeneration multiplied by the impedance scale instead of divided, so lpf2 gets 16 kohm and a gain of 0.35 | settle | 3.98, 4.56, 4.56 us | 21 us, the run's length, at every corner |
| `ctle_degeneration_value` | ctle_stage's degeneration resistor 70 ohm instead of 700 ohm | peaking_high | 25.0, 23.9, 23.2 dB | 0.52 dB at fast, 0.52 to 1.46 dB over the corners |
| `cdr_edge_later_bit` | the gearbox compares each edge sample with the data bit after it, which swaps early and late | logic_bench | 0 of 14 cases | 9 of 14 cases |
| `flow_route_passes` | a limit on the detailed router's passes, set at pass 0 while looking at its first violations, left in flow/route.mk | flow_routed | 0 violations | 1306 violations |

The layout fault reruns only detailed routing and the final stage, from the global route that the
main run left in build/flow (the bench keeps a hash of the inputs of each part of the flow).

The figures of the next two paragraphs come from `signoff sim` runs of the benches on a copy of
fae1eba with each patch applied, whose product files are those of 70918a7. With the lpf slip both
channels end at boost code 15 at every corner, and the 16 dB channel's
settling run ends with the pin flag at each, so the row reads the run's length. The same slip
fails lpf_gain_ratio (4.07 at typical) and jtol (0 UIpp) as well, but its entry names settle so
that a row of the model is guarded. With the logic slip the CDR rests with its data samples on
the crossings, where the votes balance as they do on the edges. Its lock flag still rises there:
in the logic bench both channels reached ready with no flag (at 2.82 and 5.14 us) and then counted
about a quarter of their PRBS bits wrong. Bench model at typical reads the clean settling time of
3.98 us with this slip and a jitter tolerance of 0 UIpp, so settle cannot see it and jtol can.

Two slips that were tried are not caught and have no entry. With term's common-mode divider
swapped (0.25 V instead of 0.45 V), bench op still reads 0.451 V at xp/xn and 98 mV of headroom at
typical, as on the clean tree, because its transmitter holds the pads at 0.45 V through 50 ohm.
With taucal's replica bank wired in reverse, bench model stops with an error at typical, since
the replica's time constant no longer rises with the code, and a bench that stops is no catch.

## Running it

The main job measures the blocks at typical, trains the logic on the link model, then runs the
transistor lane at the codes it found through the 16 dB channel, prints its errors, eye, energy and
the model's agreement, and draws `doc/plots/eye_tt.png` (about 17 CPU-minutes on one core):

    make lane

signoff keeps the bench's own output in `build/lane/spec/lane/tt/command.log`, where a line marks
each stage as it starts (block figures, the logic on the model, the transistor lane), and the
target ends with the table of the lane's rows.

The tests run the measurement scripts' pytest cases beside `signoff run` on every configuration in
`signoff/`, then print `signoff/pending`:

    make test

Both build the Python environment in `build/venv` from `requirements.txt` when it is missing. CI
runs `.ci/run`, which installs the system packages that the project uses and then calls `make test`.
`make lint` lints the logic with Verilator, `make model-speed` measures the model, and `make plots`,
`make balance-study`, `make wire-loads`, `make crossed-corners`, `make model-table`, `make jtol-long`
and `make jtol-curve` are the longer runs whose results are committed. `make timing-estimate`
synthesises the logic with Yosys and times it in OpenSTA at slow and fast before placement, and
`make multicycle-check` simulates that netlist to show that the registers of its two-cycle paths
change only on their own clk2g edges (doc/logic.rst); both are design aids outside CI, since the
logic's flow is its sign-off. `make flow` runs that flow alone (the bench `flow`, doc/logic.rst,
Layout), and `make datasheet` regenerates the datasheet's tables from a signoff run folder
(`SIGNOFF_RUN`, `build/signoff/lepsa` by default) with the run's name in `RUN_LABEL`.

## Tools

The project needs ngspice with the OSDI BSIM-CMG model, the ASAP7 kit under `$PDK_ROOT`, Verilator
and Icarus Verilog for the logic, the OpenROAD flow scripts under `$FLOW_HOME` with OpenROAD and
Yosys for the logic's layout, Python 3 with the packages of `requirements.txt` (cocotb among
them), and `signoff`, the sign-off command installed on the machine. Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that
everything that failed is on the pending list, and it is not a sign-off.

## References

- Continuous-time adaptive equalizers for multi-gigabit communications (master's thesis, University
  of Zaragoza), section 4.1 on spectral balancing, section 4.2.1 on the split-path equaliser with
  partial positive feedback, and section 4.3 on the loop filters and the power comparator. Its
  corners at 1.25 Gb/s (15 MHz and 300 MHz) are scaled by the ratio of bit times to 192 MHz and
  3.84 GHz here.
- Design of an integrated simulation environment for high-speed electrical channels (thesis, Costa
  Rica Institute of Technology), section 2.4 on S-parameter channel models and their cascade, and
  section 3.2 on the impulse response of a channel from its S-parameters, which the channel's
  pulse test follows.
