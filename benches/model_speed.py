#!/usr/bin/env python3
"""Speed of the link model without the logic: bits a CPU second through the words and a reference CDR, and in bulk."""

import argparse
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from lepsa.model import analysis  # noqa: E402
from lepsa.model.cdr import BangBangCdr  # noqa: E402
from lepsa.model.link import WORD, Link  # noqa: E402
from lepsa.model.parameters import BlockParameters  # noqa: E402

CYCLES = 50_000
BULK_BITS = 4_000_000
BOOST = 10


def parameters(path):
    if path:
        return BlockParameters.from_json(path), path
    # the speed does not depend on the figures, so the tests' synthetic set serves when no corner's set is given
    sys.path.insert(0, str(ROOT / "tests" / "cases" / "model"))
    import synthetic
    return BlockParameters.from_dict(synthetic.figures()), "synthetic figures of tests/cases/model"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--params", help="block figures (JSON) written by the model bench")
    arguments = parser.parse_args()
    params, source = parameters(arguments.params)

    # words and a CDR, one clk2g cycle a call, as a harness would drive them
    link = Link(params, "long", seed=1, ppm=200.0, sj_uipp=0.3)
    cdr = BangBangCdr(code=0)
    code = 0
    link.words(code, BOOST)
    start = time.process_time()
    for _ in range(CYCLES):
        code = cdr.update(*link.words(code, BOOST))
    loop = time.process_time() - start

    # the copy of the logic's CDR filter that the jitter search runs, with its PRBS7 check
    start = time.process_time()
    _, reference_bits = analysis.reference_jitter_run(params, "long", BOOST, code, 200.0, 0.3, lock_us=1.0,
                                                      count_us=CYCLES / 2000 - 1.0)
    reference = time.process_time() - start

    # fixed phase, in bulk, as the bathtub runs
    centre = link.eye(link.best_pi_code(BOOST), BOOST)["centre_delay_ps"] * 1e-12
    start = time.process_time()
    analysis.counted_errors(link, BOOST, centre, BULK_BITS, stop_after=BULK_BITS)
    bulk = time.process_time() - start

    # a bathtub to 1e-6, counted
    start = time.process_time()
    table = analysis.bathtub(link, BOOST, bits=2_000_000, steps=32)
    bathtub = time.process_time() - start

    print(f"parameters = {source}")
    print(f"model_bits_per_cpu_s = {CYCLES * WORD / loop:.4g}")
    print(f"reference_cdr_bits_per_cpu_s = {(reference_bits + 16000) / reference:.4g}")
    print(f"bulk_bits_per_cpu_s = {BULK_BITS / bulk:.4g}")
    print(f"bathtub_cpu_s = {bathtub:.3g}")
    print(f"bathtub_bits = {int(table['bits'].sum())}")


if __name__ == "__main__":
    main()
