Behavioural back end: 33 errors from swapped word pairs
=======================================================

The boost sweep with the back end behavioural (``--behavioural lpf,powcmp,slicer,pi,clkbuf,deser``)
reported 33 errors in 144 bits at every boost code from 2 to 15, with PI code 10 and with 16. A
single run at boost 9 and PI code 8 gave the same 33 errors, while the eye at xp/xn was 186 mV high
and 0.78 UI wide. The transistor lane counts no error at boost 9 with PI codes 6 to 14. When the
recorded words of that run were reordered with every bit pair swapped (w0 with w1, w2 with w3 and
so on), all 144 bits matched the sequence sent.

The behavioural deserialiser was written while the lane clocked the step onto ckc of the data
instance with ck180. It took both streams from their retiming flip-flops straight onto ckc. The
lane now gives that step ck0, and the transistor deserialiser first moves stream a to the falling
edge of cka. The stand-in kept the old path, so at each ck0 edge stream a carried the bit sampled
one period earlier and stream b the bit sampled one and a half periods earlier. Every pair in the
word therefore arrived in reverse order.

The behavioural clock buffer also differed from the transistor one. It divided ck180 by two for
ck4g and by four for ck2g, so every edge of ck2g fell on a rising edge of ck4g. The behavioural
deserialiser does not use ck4g, but the transistor one loads its words from 4 GHz stages that
change on that edge. With the transistor deserialiser and the behavioural clock buffer the lane
counted 7 errors in 144 bits at boost 9 and PI code 8, all in w0 to w3.

The behavioural deserialiser now passes stream a through a flip-flop on the falling edge of cka, as
the transistor block does. The behavioural clock buffer divides ck90 by two for ck4g and the falling
edge of ck4g by two for ck2g, with 20 ps in each divider. A standalone run of the transistor clock
buffer at tt put ck4g about 21 ps after ck90 and ck2g about 24 ps after the fall of ck4g. At boost 9
and PI code 8 both the behavioural back end and the transistor deserialiser behind the behavioural
clock buffer now count 0 errors in 144 bits. ``tests/test_behavioural.py`` checks that every stand-in
keeps its transistor block's ports, and it runs the behavioural back end with the instance lines of
``circuits/lane.sp`` so that a change of the lane's clock wiring shows up there.
