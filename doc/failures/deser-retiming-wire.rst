Deserialiser: retiming margins with doubled wire loads
======================================================

At slow with ``wire = 2`` bench ``deser`` read 31.3 ps of setup and 36.5 ps of hold, against 40 ps
for each (``signoff sim signoff/lepsa.toml deser --corner slow --at wire=1,2``). Three stages had
lost their margin:

- stream b onto ckc in the edge instance (31.3 ps setup). That step is 62.5 ps long there and
  93.75 ps in the data instance, and one delay cell on stream b split the window between data hold
  and edge setup. The cell slowed with its wire loads and took the edge setup with it;
- the 4 GHz stage (36.5 ps hold), because ck4g leaves clkbuf's divider later as its load grows,
  while a3 and b3 launch on ckc;
- the first half-period step of stream a onto the falling edge of cka (39.8 ps setup), where the
  retiming flip-flop's output slowed down.

The edge instance now runs stream b's delay cell at 4 fins (``bfins = 4``) and the data instance
at 1, a3 and b3 reach the 4 GHz stage through a delay cell each, and the output inverters of both
flip-flop types have 3 fins instead of 2. The same bench then read 41.2 ps of setup and 43.2 ps of
hold at slow with ``wire = 2``, and 43.6 ps and 40.5 ps with ``wire = 1`` (15:47 UTC run); the
data instance's stream-b hold at ``wire = 1`` is the tightest stage left.
