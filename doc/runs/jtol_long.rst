Jitter search with five times longer runs
=========================================

The model bench's jitter search was rerun at typical with every run five times longer, to check that
its limit does not rest on runs too short to see a rare error. ``make jtol-long`` was run on 2026-12-20.
It runs

``build/venv/bin/python benches/model.py --params build/model_corners/spec/model/tt/block_parameters.json --jtol-length 5``

on the block figures of the tt run of ``make model-table`` that ``doc/runs/model_results.rst`` names,
so only the lengths differ from that run.

.. list-table::
   :header-rows: 1

   * - figure
     - model bench (``doc/runs/model_results.rst``)
     - five times longer
   * - jtol_uipp
     - 0.8
     - 0.8
   * - first failure
     - 0.9 UIpp, 16 dB channel, +200 ppm, in the logic
     - 0.9 UIpp, 16 dB channel, +200 ppm, in the logic
   * - logic: time counted after ready per run (us), bits at jtol_uipp, seeds
     - 2, 151264, 1
     - 10, 663376, 1
   * - reference CDR: time counted per run (us), bits at its limit, seeds
     - 6, 1151916, 3
     - 30, 5759916, 3
   * - settle_us, logic runs
     - 4.488, 8
     - 4.488, 8
   * - cpu_logic_s, cpu_reference_cdr_s
     - 50.6, 20.3
     - 61.4, 74.2

Each amplitude is judged at +200 and -200 ppm on the 8 dB and 16 dB channels, so the logic's bits are
those of four runs and the reference CDR's those of twelve. The limit and the first failure were the
same at both lengths. The longer run cost 136.5 CPU seconds without the transistor blocks, against
about 72 for the search and the settling runs at the normal length.
