Slicer testbench: mismatch missed on commented device lines
===========================================================

The offset testbench used to write a seeded copy of the slicer and append ``delvtrand=...`` to
each device line. On the four lines that carry an inline comment (``Ntail``, ``Ninp``, ``Nbufnp``
and ``Ndrvnn``) the shift landed behind the ``$``, so ngspice read it as part of the comment and
those devices had no mismatch at all, one half of the input pair among them. The last run of that
version at tt (40 seeds, run in /tmp/deser/sl_before_tt on 2026-12-20) gave a mean of 0.73 mV,
a sigma of 3.06 mV and 9.9 mV for \|mean\| + 3 sigma.

The testbench now instantiates the unchanged slicer and sets each device's ``delvtrand`` with
``alter`` commands built from the hierarchy of the netlist, with the same draws per seed. The same
40 seeds at tt then gave a mean of 1.04 mV, a sigma of 4.31 mV and 14.0 mV for \|mean\| + 3 sigma,
still within the 35 mV row. The deserialiser testbench sets its clock mismatch the same way.
