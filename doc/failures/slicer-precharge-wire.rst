Slicer: decision trace with doubled wire loads
==============================================

In the rerun at both wire loads (``make wire-loads``) bench ``slicer`` stopped at slow with
``wire = 2``: seed 13 read low at 10.0 mV after a run of low decisions in the first search stage,
and high at 9.7 mV from a settled start in the second, so its threshold fell outside the second
stage's bracket. A copy of the bench with a wider bracket then found the slicer without mismatch
at +0.56 mV, over the bench's 0.5 mV for a symmetric slicer. Both show a trace of the last decision.

The input pair's drains were precharged by one fin each, and with their wire loads doubled at slow
they no longer reached vdd within the half period. Two fins each bring the unmismatched slicer back
under 0.5 mV, and the 40 seeds read 14.4 mV at 3 sigma at slow with ``wire = 2`` (15.1 mV with
``wire = 1``). The delay at a 1 mV input reads 24.8 ps with ``wire = 1`` and 29.3 ps with
``wire = 2`` at slow, still well inside the 45 ps that the deserialiser's retiming allows.
