Model bench tests built the logic they never ran
================================================

In the clean-clone CI run of 374668c pytest took 189 CPU-s, of which about 60 wall seconds went to
four cases of tests/test_model_bench.py (15 to 21 s each).

Cause
-----

Those cases call the model bench's ``main`` with a faked harness in place of the logic's runs, but
``main`` still started the logic's Verilator build beside the block figures, once for each case's
own folder.

Fix
---

The module's tests replace ``logic_build`` with a function that does nothing, since its harness is
faked there and the logic bench builds the logic for real. The file's 34 cases took 12 s, and
pytest took 61 CPU-s in the run of 7af91d9.
