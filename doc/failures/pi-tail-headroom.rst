Phase interpolator tails starved by the select switches
=======================================================

The first unit cell put a two-level NMOS switch tree between its tail and the
four steering pairs. The operating point at tt (code 0, input CM 0.5 V) showed
the tail drain at 0.09 V and each switch level dropping 40 mV with 16 fins, so
the tails carried 110 uA against 150 uA and the whole interpolator drew
1.23 mW instead of the 1.5 mW planned. At the slow corner the tails carried
72 % of their current and the output swing fell to 137 mV.

The fix moves the selection to the tail gates. Each cell now has one tail per
phase, and a pass-transistor tree driven by the select wires connects the
chosen tail gate to vbn while pull-downs hold the other three at ground. No
switch carries signal current, which gave the tails about 60 mV back and
raised the slow-corner swing on one quadrant from 175 mV to 235 mV with the
same filter.
