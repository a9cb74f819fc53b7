CTLE: the balance point sat at the top of the boost range
=========================================================

A linear study of the front end (``make balance-study``: term and both CTLE stages on
transistors, AC at the PRBS7 line frequencies through each board channel, ideal balancing
filters) put the code where P2/P1 crosses 6.8 on the 16 dB channel at 14.6 at tt and 13.0 at
slow, and at fast P2/P1 reached only 4.78 at code 15. With the capacitor legs sized for even
dB steps of peaking at 8 GHz, the degeneration zero stayed too high for the 0.2 to 4 GHz band
that the two filters compare, and the RC spread moved it by about five codes between slow and
fast, because at the top of the range each leg adds only 7 % to the total capacitance.

All fifteen legs were scaled by 1.8, with their switches kept at about 2 fins per fF. The
study now gives 9.35 (tt), 7.92 (slow) and 11.74 (fast) on the 16 dB channel and 5.85, 4.69
and 7.84 on the 8 dB channel (doc/runs/balance_study.rst). Peaking at 8 GHz runs from
-0.71 dB at code 0 to 25.3 dB at code 15 at tt, and the return loss with ctle1 at code 15
fell from 11.31 to 11.18 dB at tt and from 9.58 to 9.52 dB at slow (bench ``rl``).
