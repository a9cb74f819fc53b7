CTLE output common mode below its window at fast, 125 C and 0.665 V
===================================================================

The ``op`` testbench reads 0.4166 V on xp/xn at nominal tails with fast devices at 125 C and
0.665 V, against 0.42 to 0.48 V (``signoff sim signoff/lepsa.toml op --corner fast --at
temp=125 --at vdd=0.665``, 20 December, run folder /tmp/cross/fe/fast_hot_low). The locked
corners read 0.4509, 0.4271 and 0.4712 V at tt, slow and fast, and the other crossings sit
between 0.442 and 0.463 V.

The output common mode is vdd less the tail current times the 207 ohm load. The bias makes
its unit current from a fraction of vdd over Rset, so the drop follows vdd and cancels
rscale, and only about 7.5 mV is left on either side of the window for everything else.
At fast, 125 C and 0.665 V the drop is 0.250 V where tt's share of vdd would give 0.237 V, because the
tail current is 6 % above the tt value scaled by vdd/rscale (1409 uA against 1331 uA).

The extra current comes from temperature, not from the process. With the bias alone at
ff, 0.665 V and rscale = 0.85 (an ngspice operating point at -40, 25 and 125 C, run by hand),
the unit current rises from 108.5 to 117.6 uA, 8 % over the range:

=====  ========  ========  ===============  =============
temp   vref (V)  x (V)     vref - x (mV)    unit (uA)
=====  ========  ========  ===============  =============
-40    0.16176   0.15851   3.26             108.5
25     0.16348   0.16104   2.44             111.4
125    0.16687   0.16672   0.15             117.6
=====  ========  ========  ===============  =============

Two parts add up. The V/R loop leaves an offset between x and vref that falls from 3.3 mV
to 0.15 mV with temperature, and because the reference branch's current flows into the
divider, a change in that offset moves the current 1.6 times as much as it would with a
stiff vref (Rset against Rset less the divider's 2.1 kohm). That gives +5.2 % on Rset's
current. The output mirror's ratio (iref over Rset's current) rises from 3.96 to 4.08,
another +3 %. In the CTLE the tail to unit ratio reads 11.46 at slow -40 C and 11.98 at
fast 125 C, because the tail's Vds follows the input pair's Vgs.

The cure belongs in the bias. A current that stays within about 2 % from -40 to 125 C
needs the loop's offset held (equal Vds on both halves of the pmos mirror, or a stiffer
vref) and the output mirror's Vds matched to the reference's. Moving the load resistors
instead only slides the window. Scaled from the runs above, 2.5 % less load would centre the
four crossings with about 3 mV to spare at either end, and slow at -40 C with 0.735 V (not
among the crossings) would read about 0.49 V with or without it. Nothing was changed in
circuits/ctle_stage.sp.
