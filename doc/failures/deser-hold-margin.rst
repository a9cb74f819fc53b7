Deserialiser: retiming margins under 40 ps
==========================================

In the first version every flip-flop took its clock through a two-inverter local buffer, both
streams went straight from their retiming flip-flops onto ckc, and the divider ran on ck180. The
deserialiser testbench at tt checked every bit without error, but three stages had less than 40 ps:

- the retiming flip-flops had 33.5 ps of hold with the large slicer input, because the local buffer
  (about 12 ps) moved the capture later while a decided slicer answers in 15 to 20 ps;
- the step onto ckc had 36.8 ps of hold in the data instance, where it spans 93.75 ps;
- the first 4 GHz stage had 40.1 ps of hold, because the divider and the two buffers behind it put
  ck4g about 20 ps after ck180.

We now clock the retiming flip-flops straight from cka and ckb (only their complement comes from a
local inverter), run the divider on ck90, and delay the launch of both streams into the ckc stage.
That step is 93.75 ps long in the data instance and 62.5 ps in the edge instance, so one launch delay
has to split a single window between data hold and edge setup (each about 45 ps at best). A first
setting with two-inverter delays left the edge setup at 28.7 ps at slow, since those delays grow by
half again at slow. The delays are now a single inverter pair on stream b and a 0.5 fF trim on
stream a, centred at the slow corner.
