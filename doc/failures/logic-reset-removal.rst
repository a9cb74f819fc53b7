Logic: two checks that broke when registers lost their reset
============================================================

``make multicycle-check`` stopped in its Icarus build, unable to bind ``dut.u_gearbox.data[0]_reg.QN``
and every other gearbox register of the tick set. lepsa/multicycle.py watched the QN pin of every
listed flip-flop, which holds while all of them are DFFASRHQNx1. The estimate's synthesis maps a
flip-flop without a reset to DFFHQx4, which has only Q. The register listing already names each
register's cell, so the check now watches QN on the kit's DFF*QN* cells and Q on the others, and
it passed on the same RTL (383 tick and 252 between registers).

The logic bench then stopped in its Verilator build with MULTIDRIVEN on ``snap_errors`` and
``snap_words`` in regs. Their low halves had moved to a block without a reset and their high halves
stayed in the block with one, so each vector had two driving blocks. ``verilator --lint-only
-Wall`` had passed on the same files, so the lint alone does not catch it. The halves are now
registers of their own (``snap_errors_low`` and ``snap_errors_high``, and the same for the words),
and the logic bench passed its 14 cases.
