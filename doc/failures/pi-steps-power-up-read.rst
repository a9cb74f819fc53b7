pi_steps read the bias's power-up as a code step
================================================

Bench ``pi_steps`` printed 3.185 ps of ck0 movement at slow in the clean-clone CI run of 374668c,
against 4 ps, as if a code step moved ck0 that far. On the code steps themselves the same deck read
2.23 ps. The fast corner read 1.49 ps, where a copy of the deck with a 1 ps step limit read 1.65 ps.

Cause
-----

The bias powered up from zero for 1.5 ns before the first code step, and at slow it had not
settled. The first counted edges still moved by 3.18 and 1.93 ps before any code changed, and the
bench counts every edge from two periods before the first step. At fast the breakpoints of the
pulse clocks set the time grid, and a crossing placed on that grid came out 0.16 ps short.

Fix
---

The bias starts at its operating point (``.ic`` on vbn and the bias's nodes, from an operating
point of the bias with both interpolators) and runs free, so each step still sees its own dip of
vbn, and its supply is steady from the start. The clocks are B sources, crossings are placed on a
cubic, and the step limit is 2.5 ps, checked against a 1 ps run (1.658 against 1.683 ps at fast).
The bench now reads 2.21 ps at slow and 1.66 ps at fast (doc/runs/pi_cost.rst).
