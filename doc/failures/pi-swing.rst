Phase interpolator output swing below 0.3 V
===========================================

The interpolator meets its step and monotonicity targets at every corner but
not its swing. ``signoff sim signoff/lepsa.toml pi`` on schematics, with two
mismatch seeds, gave these figures (swing is half the peak-to-peak
differential output at the worst code, which equals the peak-to-peak swing of
one side):

======  =============  ==============  =========
corner  step_max_ps    swing_mv        power_mw
======  =============  ==============  =========
tt      3.07           229             1.41
slow    2.75           143             1.02
fast    3.66           323             1.84
======  =============  ==============  =========

The swing and the linearity pull against each other across corners. Good
interpolation needs currents that change slowly compared with the 31.25 ps
between phases, so the clock filter and the pair degeneration must keep the
fast corner (hard pairs at -40 C, R and C 15 % low) under 4 ps. At the slow
corner the same filter attenuates more, and the pairs at 125 C on ss devices
steer only part of their tail current, so the output swing falls to 0.44 of
I x R. Across every variant we ran, the fast-corner swing stayed between 1.5 and
2.1 times the slow one, even with the filter's spread taken out.

An output CML stage inside the interpolator was tried and dropped. At the
slow corner its input common mode (0.44 V) left its tail with about 90 mV,
and it raised the swing only from 132 mV to 156 mV for 0.35 mW more.

The swing is not fixed. We see two ways to fix it: a restoring stage with its
own headroom budget, or a clock buffer that accepts 140 mV at the slow corner.
