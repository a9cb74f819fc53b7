powcmp: the filters' common mode reversed the votes at the highest boost
========================================================================

After the CTLE legs were scaled, bench ``balance`` at tt still voted for more boost at code 15,
where ideal filters read P2/P1 = 19.5. A two-window run of the same deck with the squarer,
replica and memory currents brought out to zero-volt sources showed that the filters
delivered 10.8 to 12.5 at the xp/xn swing of 0.79 V peak to peak, so they compressed but still
pointed the right way. The comparator did not. The squarers' excess current over the window
was 0.05 to 0.3 uA on the P2 side, against the 0.9 uA that the gate signal gives at its
squaring law.

lpf2's output common mode drops by about 20 mV under that swing (the pmos current sources
leave saturation on the high side), and lpf1's by 0.3 to 1.5 mV. A separate sine run of each
filter alone gave shifts of 9 to 36 mV between 0.4 and 1.6 V peak to peak. The auto-zero shorts the filter
outputs, so each window starts from the quiet common mode and then sees the shifted one. Through
the coupling capacitors the gates moved 1.4 to 2.0 mV (h) and 0.3 to 0.6 mV (l), and a
squarer cell moves about 0.3 uA per mV of gate common mode, so the common mode outweighed the
squared signal. A 4 ns auto-zero also left the current memories still moving at its end,
carrying up to 0.25 uA from one window into the next.

Each node now carries, in place of the plain current replicas, full squarer cells of the other
path whose two gates sit on a pickoff of that path's common mode: two coupling capacitors from
the filter outputs, with twice the shunt and gate load of one input node. The difference a - b
then keeps only the squared signal. An 8 ns auto-zero alone still voted up in the second window
at code 15 (a - b = +3.8 mV). With the replicas and the 8 ns auto-zero, the same two-window runs
vote down at code 15 (a - b = -5.7 and -6.6 mV) and up at code 0 (+8.0 and +7.3 mV). The replicas
are whole squarer cells, so the squarers' bias current rises about 1.7 times. The logic must hold
az for at least 8 ns before each window. The pickoffs
add about 3.3 fF to each lpf2 output and 16 fF to each lpf1 output, which the filters' banks
now take into account (see lpf-trim-range.rst).
