Crossed corners: the top of the boost range at wire = 2
=======================================================

The crossed corners ran again after the route estimates, at ``wire = 2`` (doc/runs/crossed_corners.rst,
section "Rerun at wire = 2"). At fast devices, 125 C and 0.665 V, and at slow devices with R and C
at -15 %, bench ``balance`` now votes for more boost at code 15 as well as at code 0, so at those
two crossings the boost loop would pin at 15 on the 16 dB channel. In the first crossed runs, at
``wire = 1`` and with the earlier lpf2, both voted correctly, the first on a latch input of only
-0.001 mV.

The balance at code 15 was already thin: P2/P1 there reads only 4 % and 2 % above the target of
6.8 at these crossings (7.08 and 6.92). At slow with R and C at -15 % the filters now read 4.47 %
off their corners at the code that taucal picks (lpf2 4.5 % low, 2.85 % before lpf2 was
rescaled), and the comparator's whole ratio error grew from 1.89 % to 6.86 % with lpf2's halved
source impedance. Either is enough to move a 2 % margin. The cause of the comparator's change has
not been traced further, and no repair has been made yet: the locked corners meet every row at
both wire loads, and these crossings stand in signoff/pending.
