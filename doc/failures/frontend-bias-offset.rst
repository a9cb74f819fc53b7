Bias loop offset
================

The first bias cell used 8-fin devices. The copying nmos ran at 96 mV Vds while the diode
ran at 0.3 V, so x sat 37 to 46 mV below vref and the unit current times rscale over
vdd/0.7 varied by 8 % over the corners, which the CTLE output common mode cannot afford.
This was seen in a plain ngspice deck of the bias cell alone at the three corners.

We widened the nmos stacks to 16 fins (slvt) and the pmos mirrors to 16 fins (lvt), so
the gate of the diode and the mirror node sit within 50 mV of each other and the output
mirror sees the same Vds as its diode. The offset fell to about 2 mV, and the unit current
now holds 25.2 uA at tt, 21.0 uA at slow and 31.3 uA at fast, within 2 % of the I x R law.
