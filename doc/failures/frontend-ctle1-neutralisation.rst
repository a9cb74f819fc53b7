ctle1: neutralisation above Cgd at slow
=======================================

Each input of ctle_stage couples to the output of its own sign through a neutralising
capacitor, so that ctle1 puts less Miller capacitance on the pads. The capacitor was
6.3 fF, about 3/4 of the input pair's Cgd at tt. It follows cscale while Cgd does not,
and at slow it became 7.25 fF against a Cgd of 6.85 fF (106 %). Past full cancellation
the stage feeds its own output back in phase, which is the case the capacitor was meant
to stay clear of.

Cgd of ctle1's input device (Nip, boost code 15, operating point of the ctle deck) reads:

======  ========  ==========================  ==========================
corner  Cgd (fF)  6.3 fF x cscale (old)       5.2 fF x cscale (now)
======  ========  ==========================  ==========================
tt      7.25      6.30 (87 %)                 5.20 (72 %)
slow    6.85      7.25 (106 %)                5.98 (87 %)
fast    7.68      5.36 (70 %)                 4.42 (58 %)
======  ========  ==========================  ==========================

The capacitor is now 5.2 fF. The price is return loss, because more of Cgd reaches the
pads. ``signoff sim signoff/lepsa.toml rl --corner <corner>`` with the trim at mid code 8
gives the figures below; the 6.3 fF column is the earlier record in signoff/pending.

======  ================  ================  ==========================
corner  worst RL, 6.3 fF  worst RL, 5.2 fF  at the code rcal would pick
======  ================  ================  ==========================
tt      11.18 dB          11.10 dB          11.10 dB (code 8)
slow    9.52 dB           9.46 dB           10.28 dB (code 14)
fast    12.52 dB          12.47 dB          12.03 dB (code 2)
======  ================  ================  ==========================

The ctle bench at every corner moved by less than 0.1 dB in peaking (highest code 25.38,
24.37 and 23.51 dB at tt, slow and fast). Return loss at slow still depends on rcal,
as before.
