Logic constraints: word input delays outside the deserialiser's own figures
===========================================================================

flow/constraints.sdc times the deserialiser words from 35.9 ps (earliest, fast) to 84.4 ps
(latest, slow) after clk2g rises. Those figures were read from bench ``deser`` at ``wire = 2`` on
2026-12-20, before the deserialiser was resized. In the clean-clone CI run of 83a83d3, also at
``wire = 2``, bench ``deser`` reads 72.76 to 84.62 ps at slow and 35.88 to 43.18 ps at fast. So
the latest change is 0.22 ps later and the earliest 0.02 ps earlier than the constraints allow.
The gearbox takes the words on the falling edge, and the same run reports 161 ps of word setup at
slow, so the flow's rows still hold. Even so, the constraints do not bound what the bench
measures, and the earliest change at ``wire = 1``, the lighter load, was never read.

The cause is that the delays were measured once, at one load, and copied by hand. The fix is to
measure the words on the present deserialiser at both loads and take the latest and the earliest
of the two. It is not applied yet, because it belongs with the logic's sign-off (review row V13),
and it stands in signoff/pending as review-v13-word-delays.
