Deserialiser: hold under 40 ps at the fast corner
=================================================

With the launch delays centred at the slow corner, the large-input run of the deserialiser testbench
at fast gave 35.5 ps of hold at the ckc stage of the data instance (stream b, 37.8 ps for stream a)
and 39.2 ps at the retiming flip-flops. Every bit was still right, and the flip-flops need only a few
picoseconds of hold, but these stages are below the 40 ps that the slow corner is held to.

The cause is the window split described in "Deserialiser: retiming margins under 40 ps". The launch
delay that centres the ckc step is made of gates, and it is about 1.45 times its tt value at slow and
0.7 times at fast, while the two step lengths (93.75 ps and 62.5 ps) are fixed. A delay of gates can
therefore keep both sides above 40 ps at one end of the corner range only. We kept the slow corner,
where the 40 ps budget applies. A delay taken from a clock phase instead of from gates
would remove the spread, but the deserialiser has no port for one, so this stays open.
