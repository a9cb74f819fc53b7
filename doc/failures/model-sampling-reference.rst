Model: edge samples late on the transistors at the model's PI code
==================================================================

The trained lane at wire = 2 ran at the PI code that the logic had found on the model, and its edge
samples came after the crossing in 89 % of the transitions at tt and 98 % at fast (48 % at slow). A
bang-bang CDR on the transistors would have moved away from that code. The model's own edge votes at
the same codes were balanced (54 %, 51 % and 52 % early), and ck0 sat 15 to 17 ps after the eye's
highest point in both, so the two agreed on the eye and disagreed by a few picoseconds on where the
slicers decide. Around the crossing that is enough: the crossings at xp/xn spread by only 3 to 5 ps
rms, and the model's early share falls from 65 % to 25 % over 5.7 ps at tt.

We reran the lane at the model's codes with the clocks, the slicer outputs and the clock inputs saved,
and compared them with the model edge by edge (doc/runs/sampling_phase.rst). Four things put the
lane's edge decision later than the model's, each by 0.4 to 1.6 ps:

- The model placed the I clock's crossing at the PI input 20 ps into the run, where the lane bench
  puts the crossing of the clock's source. The PI input lags through 50 ohm and its route by 1.2 ps
  at tt (1.0 at slow, 1.4 at fast).
- The phase table took ck0 at code 0 after 1.4 ns of power-up, while ck0 still moves by 0.6 ps at tt
  and 1 ps at slow for another 1.5 to 3 ns.
- The table added the interpolator's own moves to that phase. clkbuf's delay depends on the
  interpolator's swing and edge, which change with the code, so at code 54 at fast ck0 came 1.5 ps
  later than the moves said.
- The slicer decides 0.75 ps after its clock's midpoint at tt and 1.75 ps at slow, and the model
  decided on the midpoint.

A fifth, the model's front-end compression, puts the model's crossings 0.5 to 1.3 ps later than the
lane's (the linear model matches them within 0.15 ps) and is still in the model. It moves the votes
the same way as the others.

Fix: the phase table is now read from the clock's source, through the whole clock path, for the even
codes of a quadrant after a longer power-up (benches/pi.py ``phase_table``), and the slicer bench gives
the window's centre after the clock's midpoint on an edge like clkbuf's (``slicer_sampling_ps``), which
the model adds to every decision. Reading the clock path by stepping the code needed a second fix: each
step recharges a tail gate from vbn, vbn dips by 5 mV at fast and recovers in about two periods, and ck0
was still 1 ps short two periods after the step from 4 to 6. At slow ck0 was still creeping by 0.1 ps a
period three periods after each step, and code 16 read 0.32 ps off code 0 plus a quarter. The table's
deck now holds vbn on a bench capacitor from the end of the power-up, as the lane's vbn is held by a
code that does not move, and extrapolates what is left of each step from three edges.

With these fixes the lane bench read 62.5 % early at tt (PI 47) and 59.4 % at slow (PI 6), inside the
30 to 70 % of ``lane_edge_balance``, and 12.5 % at fast (PI 53), still outside it. Sorting the fast
lane's transitions by their crossing shows that its edge slicers decide 0.96 ps after ck90's midpoint,
where the slicer bench gives 0 ps on a linear clock ramp at 0.45 V of input common mode (the lane's
xp/xn sit at 0.472 V at fast). With the model's balance point between codes 52 and 53, 3.3 ps apart,
that and the compression's 0.5 ps are enough to miss. Not fixed yet (doc/runs/sampling_phase.rst).
