Calibration comparator: ngspice stops at the decision and at power-up
=====================================================================

The first calcmp had only the 0.15 fF wire load on its latch nodes. A single rcal trial at tt
(hand deck, bias, rcal and a 50 ohm rext, ``.tran 5p 40n 0 20p``) stopped with "timestep too
small" at the latch decision, 0.44 ns after strobe, and ngspice named the bias's vref node. The
same deck ran through with a 1 ps step limit, but took 39 s of CPU for 35 ns. With 1 fF on every
latch node the trial ran in 2 s at tt. At fast 3 fF was still too little for one offset deck of
the taucal testbench (seed 1, stopped 0.42 ns after strobe), so the latch now carries 5 fF a node.

The set-reset latch behind the StrongARM had no defined state at the operating point, so the
transient started from its metastable point (up and upb both at 0.34 V) and stopped as it
resolved. The latch is now cleared while az is high.

The enable first covered only strobe and an RC-stretched az. In the offset testbench the
comparator then powered down between strobe and the stretched az, and each power-up or
power-down stopped ngspice on some seed (9.5 ns, 18.2 ns, 27.8 ns and 35.7 ns of the 56 ns deck
at tt). The stretch node also kept charge from the previous cycle, so a short az shortened the
stretch to 0.6 ns. az itself now enables the block and clears the stretch node, so consecutive
trials keep the comparator powered and the stretch is always about 3 ns.

At fast the operating point of the nominal rcal copy failed under ``.options klu`` (gmin and source
stepping both failed), while the default solver found it. Seven copies in one deck then spent
15 s of CPU in gmin stepping for a 20 s run, against 0.4 s for one copy. The rcal and taucal
testbenches therefore run one copy per deck and leave KLU off.

The benches start each trial from the settled auto-zero state, so they never power the comparator
up. A hand deck of the whole protocol from the off state (four trials with 32 clk1g cycles of az,
codes 8, 4, 2 and 3) then stopped 0.03 ns after the first az rose, taucal at slow, while the same
deck of rcal at fast ran through. en now moves over about 0.1 ns through an RC, and the taucal
deck runs through with the decisions of the search (code 3).

The same deck of taucal at fast then stopped 0.08 ns after the first az, as the header of the
threshold divider switched on into a bare node. The divider's nodes now carry 5 fF and 2 fF.
