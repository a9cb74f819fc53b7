Jitter search with five times longer runs
=========================================

The model bench's jitter search was rerun at typical with every run five times longer, to check that
its limit does not rest on runs too short to see a rare error. ``make jtol-long``
was run on 2026-12-20 with ``MODEL_RUN`` set to the signoff folder (``build/signoff/lepsa``) of the
clean-clone CI run of commit 47ff041, on the same code. It runs

``build/venv/bin/python benches/model.py --params MODEL_RUN/spec/model/tt/block_parameters.json --jtol-length 5``

on the block figures that the CI run's model bench measured at tt, so only the lengths differ from that
run.

.. list-table::
   :header-rows: 1

   * - figure
     - model bench, CI run of 47ff041
     - five times longer
   * - jtol_uipp
     - 0.7
     - 0.7
   * - first failure
     - 0.8 UIpp, 16 dB channel, -200 ppm, in the reference CDR
     - 0.8 UIpp, 16 dB channel, +200 ppm, in the reference CDR
   * - logic: time counted after ready per run (us), bits at jtol_uipp, seeds
     - 2, 151264, 1
     - 10, 663216, 1
   * - reference CDR: time counted per run (us), bits at its limit, seeds
     - 6, 1151916, 3
     - 30, 5759916, 3
   * - settle_us, logic runs
     - 3.98, 10
     - 3.98, 10
   * - cpu_logic_s, cpu_reference_cdr_s
     - 66.7, 25.8
     - 78.5, 79.4

Each amplitude is judged at +200 and -200 ppm on the 8 dB and 16 dB channels, so the logic's bits are
those of four runs and the reference CDR's those of twelve. The limit was the same at both lengths, and
0.8 UIpp failed at both, on the 16 dB channel at one offset or the other. The longer run cost 158.9 CPU
seconds without the transistor blocks.
