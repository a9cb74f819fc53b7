Model: a jitter tolerance that was the top of its search
========================================================

The model bench printed ``jtol_uipp = 0.5`` at every corner, but 0.5 UIpp was the highest amplitude
it ever tried, and each amplitude stood on four runs of about 32,000 bits on one seed. The figure said
nothing about the margin above the stretch row.

The search now goes up to 2.0 UIpp in 0.1 UIpp steps. Running the logic at every step on several
seeds would have cost minutes a corner, so a Python copy of ``rtl/cdr_filter.sv`` (``LogicCdr`` in
``lepsa/model/analysis.py``) finds the candidate by bisection and the logic is run only at the
candidate and one step above.

The first copy put 4 clk2g cycles between a word and the code it causes at the interpolator. At tt it
failed 0.8 UIpp on the 16 dB channel (3 PRBS7 violations in 96,000 bits on 2 of 6 runs), while the logic
held 0.8 UIpp on its 2 us runs and again on 10 us runs (``--jtol-length 5``). With 6 cycles it failed
0.8 UIpp on 5 of 6 runs, and with 2 on none, so the tolerance near its limit depends on the loop's
latency by about a step. Reading the harness again gave 2 cycles: the gearbox pairs a word one edge
after it arrives, the vote is registered on the next tick and moves the code on the tick after, and
in Verilator ``tb/loop.py`` reads ``pi_i_cell`` after the edge that sets it. With 2 cycles the copy
holds 0.8 and fails 0.9 UIpp on the 16 dB channel at tt, slow and fast, where the logic fails too.

The bench still prints the smaller of the two limits, and ``jtol_fail_logic`` says whether the logic
itself failed the step above, so a copy that drifts from the RTL shows up as a 0 there.
