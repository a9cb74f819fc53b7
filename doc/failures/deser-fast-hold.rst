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
would remove the spread, but the deserialiser has no port for one.

Fix with clkbuf's mismatch included
-----------------------------------

Once the bench put mismatch seeds 1 and 2 on both interpolators and clkbuf into the words decks
(deser-words-clkbuf-mismatch.rst), the old sizes read 39.38 ps of setup at slow and 38.25 ps of
hold at fast. The slow figure is new. The edge instance's stream a moves from the falling to the
rising edge of ck0 in 62.5 ps, so ck0's duty cycle splits that half period between a1 on cab and a2
on cc. Seed 1 gave a2 only 39.38 ps and seed 2 gave it 43.10 ps, with a1 taking the rest.

The two instances can be sized apart, as the wire loads had already asked for on stream b
(``bfins``). The launch delays into
ckc are now instance parameters:

======================  ================  =============  =========================================
device                  data instance     edge instance  reason
======================  ================  =============  =========================================
Cda on a2 (``atrim``)   2.5 fF            none           data hold at fast, edge setup at slow
Xdb on b1 (``bfins``)   1 fin             4 fins         as before
Cdb on b1d (``btrim``)  1 fF              none           data hold at fast
Xda, Xdb3               2 fins            2 fins         setup at c4b at fast (39.9 ps with 1 fin)
======================  ================  =============  =========================================

The lane (circuits/lane.sp) and the bench pass ``bfins=4 atrim=0 btrim=0`` to the edge instance.

With these sizes bench ``deser`` reads 43.16 ps of setup and 44.08 ps of hold at slow and 43.45 and
40.74 ps at fast over seeds 1 and 2, with every bit right (``signoff sim signoff/lepsa.toml deser
pi_steps -j 2`` on branch deser, commit bdf2932). The tightest stage at fast is now the edge
instance's retiming flip-flop on ckb. Its hold is the quarter period between ck180 and the slicer's
clock ck270 plus the slicer's fastest decision, which no delay cell inside the deserialiser moves.
