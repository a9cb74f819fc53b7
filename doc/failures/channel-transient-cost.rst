Board channel: transient too slow for the lane
==============================================

The first long channel had four R-L pairs and four R-C branches per side in each of 260 sections.
A 200 UI (12.5 ns) ngspice transient of that channel alone, with a 1 ps step and every node saved,
took 80 s on one core, which is a large share of the lane's budget of about one CPU second per bit.
The time goes into loading, factoring and solving the ladder's 7,800 equations twice per time point
and into storing its node voltages, so it scales with the element count and not with the signal.

We cut the skin and dielectric networks to three branches each, with minimax-placed corners that
still hold sqrt(f) and f within 3.6 % and 4.9 % from 100 MHz to 20 GHz. We also took the copper
loss of fully rough foil, so that 228 sections reach 16 dB. The same run of the final ladder takes
45 to 55 s with every node saved and 32 to 34 s with only the two outputs saved, as a lane deck would.
