#!/usr/bin/env python3
"""Logic bench: lepsa_logic in Verilator with its loops closed around the link model."""

import os
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from lepsa.bench import BenchError, main_guard, report  # noqa: E402
from tb.simulate import SimulationError, run  # noqa: E402

# Block figures of the link when $LEPSA_LINK_PARAMS names none: the model's synthetic set, an analytic
# CTLE with round numbers elsewhere.
SYNTHETIC = ROOT / "tests" / "cases" / "model" / "synthetic.py"


def block_figures(folder):
    """Path of the link's block figures as JSON, written into folder when taken from the synthetic set."""
    named = os.environ.get("LEPSA_LINK_PARAMS")
    if named:
        if not Path(named).is_file():
            raise BenchError(f"LEPSA_LINK_PARAMS names {named}, which is missing")
        return Path(named)
    if not SYNTHETIC.is_file():
        raise BenchError(f"no block figures: LEPSA_LINK_PARAMS is unset and {SYNTHETIC} is missing")
    sys.path.insert(0, str(SYNTHETIC.parent))
    from synthetic import figures
    from lepsa.model.parameters import BlockParameters, ParameterError
    try:
        params = BlockParameters.from_dict(figures())
    except ParameterError as problem:
        raise BenchError(f"synthetic block figures: {problem}")
    path = Path(folder) / "block_figures.json"
    params.to_json(path)
    return path


def bench(folder):
    folder = Path(folder)
    environment = {"LEPSA_LINK": "model", "LEPSA_LINK_PARAMS": str(block_figures(folder))}
    try:
        cases, failures = run(folder / "build", "test_logic", environment=environment)
    except SimulationError as problem:
        raise BenchError(str(problem))
    if cases == 0:
        raise BenchError("no case of the logic bench ran")
    return {"failures": failures, "cases": cases}


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if folder:
        report(bench(folder))
    else:
        with tempfile.TemporaryDirectory() as scratch:
            report(bench(scratch))


if __name__ == "__main__":
    main_guard(main, "logic")
