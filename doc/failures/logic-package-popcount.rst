Logic: a shared popcount hung the Icarus reset test
===================================================

After the timing repair, cdr_detector and prbs7_check each carried the same 16-bit popcount
function. We moved it into a package (``bit_count``, next to ``pi_wires``) and called it from both
``always_comb`` blocks. Verilator linted it clean and Yosys mapped the same 7810 cells with the same
slack (``make timing-estimate``), but the Icarus reset test (``benches/reset.py``) no longer finished:
vvp ran for more than 5 minutes where it takes 8 s, and again for 2 minutes under ``timeout``. We did
not trace which construct Icarus loops on. Each module keeps its own copy of the function, and the
reset test finished in 7.5 s again on 2026-12-20. A comment in cdr_detector says why.
