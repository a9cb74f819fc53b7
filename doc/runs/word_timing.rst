Word timing at the logic's inputs
=================================

The two deserialisers launch word_d[7:0] and word_e[7:0] from flip-flops whose clock is clk2g
behind a two-inverter local buffer. The words therefore change a short time after each rising
edge of clk2g, and the logic captures them on the falling edge, half a 2 GHz period later. This page
gives the earliest and latest change of any word bit after the rising edge, and the setup and hold
that a capture on the falling edge leaves. They are the input delays of the logic's SDC.

The figures come from the ``deser`` testbench, which drives four transistor slicers, both
interpolators on the slice's bias and clkbuf, and both deserialisers from a power-up. Every word
bit and clk2g carry 3 fF, a flip-flop pin and its route in the logic. Times are taken where the
signals cross vdd/2 at the pins, from the point where ck0 has settled (0.71 ns at fast, 1.12 ns at
slow) to the end of the run at 4.05 ns, so each figure covers about six words.

======  ===============  =============  ======================  ====================
corner  earliest change  latest change  setup to falling edge   hold from falling
                                                                edge before
======  ===============  =============  ======================  ====================
slow    61.8 ps          76.5 ps        174.2 ps                313.4 ps
tt      45.1 ps          56.2 ps        193.8 ps                295.3 ps
fast    34.1 ps          42.6 ps        207.4 ps                284.0 ps
======  ===============  =============  ======================  ====================

Runs: ``signoff sim signoff/lepsa.toml deser --corner slow --out /tmp/deser/f4_slow``, the same
with ``--corner fast --out /tmp/deser/f4_fast`` and ``--corner tt --out /tmp/deser/f5_tt``, on
2026-12-20, with the working tree on top of commit 4d09637.

In the SDC the delays are given against the rising edge of clk2g at the logic's port, the
latest for setup and the earliest for hold:

.. code-block:: tcl

   set_input_delay -clock clk2g -max 76.5 [get_ports {word_d[*] word_e[*]}]
   set_input_delay -clock clk2g -min 34.1 [get_ports {word_d[*] word_e[*]}]

The capturing flip-flops sit behind the logic's clock tree, so the tree's insertion delay adds to
the setup and takes from the hold in the table. Note that the falling edge is the one that counts,
so a duty cycle of clk2g away from 50 % moves both columns by the same amount. With these delays a
clock tree longer than about 280 ps at fast would be needed before hold is lost.
