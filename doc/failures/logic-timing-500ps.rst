Logic: the filter, the checker and the sequencer missed the 500 ps clock
========================================================================

Every flip-flop of the first logic ran on clk2g and every path was timed at 500 ps. Before
placement, Yosys with the flow's ABC script and OpenSTA on the kit's RVT Liberty with a 5 %
derate read a worst setup slack of -862 ps at slow and -154 ps at fast (``make timing-estimate``
on the RTL of commit 636768e with the two-cycle constraints left out). The CDR filter's path from
the phase accumulator's three-operand add through the step and the wire decode was the worst, and
the error count's popcount into its 32-bit add, the sequencer's time-out compare, calib and
boost_adapt failed as well. Most of those registers load only on the tick, so they had 1 ns, but
the filter's path was longer than that too.

Timing them as two-cycle paths was not enough on its own. ABC maps the whole design in one run
and slows every path down to the longest one, and where a register loads on the tick it merges
the tick into the carry of the register's adder, which makes a one-cycle path from the tick as
long as the adder. The fix has four parts:

- The gearbox marks the detector's early and late bit pairs with each pair, the vote is
  registered on the next tick, and the filter's code, accumulator, integrator and wires load half
  a tick later. cdr_sums works out the filter's outcome for each of the three votes from
  registers, wires included, so the vote only picks one, and the step reads only the
  accumulator's upper bits. The codes either side of the code are registers, and the wires of all
  three are decoded from them.
- The PRBS7 error count is registered before it is added, and both 32-bit counters step in two
  halves, the high half to a copy of itself plus one that is kept ready.
- The sequencer copies its limits on the tick and registers the comparison with them,
  boost_adapt registers its vote counts, its auto-zero length and its comparison with a forced
  code, calib takes its settle time from a register that loads between ticks, like the settings,
  and the register block decides a load on the tick before it.
- The arithmetic of the tick registers (adder, counter_sums, cdr_sums), the detector's popcount
  (cdr_detector), the CDR filter and boost_adapt stay modules of their own in synthesis, and each
  module gets its own copy of the tick. The registers that load only on the tick, and the ones
  that load only between ticks, are two-cycle paths among themselves (flow/constraints.sdc).

The same estimate now reads +98.2 ps at slow and +151.5 ps at fast, hold +23.9 and +9.6 ps
(commit b939455). The slow figure is 2 ps under the 100 ps aimed for, in boost_adapt, and moved by
up to 50 ps between syntheses of RTL that differed only in how a function read its inputs. The
CDR's loop delay is the first logic's, 2.5 ns from the launch of a pair's newer word to the wires.

A first version of the new filter called functions that read the code registers and two settings
from the module rather than from their arguments. Icarus does not follow such reads in a
continuous assignment or an ``always_comb``, so the module tests saw a stale code (unknown wires
after reset, 24 code steps in 63 ticks where 37 were due) while Verilator ran it correctly. Every
input now reaches those functions through their arguments or the block's own reads.
