#!/usr/bin/env python3
"""Reset test of lepsa_logic in Icarus: outputs that are ever unknown after reset."""

import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from lepsa.bench import BenchError, main_guard, report  # noqa: E402
from tb.sources import rtl_files  # noqa: E402

TESTBENCH = ROOT / "tb" / "reset" / "reset_tb.sv"
DONE = "reset test done"
FIGURES = ("unknown_outputs", "ratio_code")
# Guard against a hung simulator only; the run itself is 12000 clk2g cycles (about 2 s here).
WALL_LIMIT = 600
ICARUS_FLAGS = ["-g2012", "-Wno-sensitivity-entire-vector", "-Wno-sensitivity-entire-array"]


def parse(text):
    """Figures of the testbench's log; a run that did not finish or lacks a figure raises."""
    if DONE not in text:
        raise BenchError("the reset testbench did not finish")
    figures = {}
    for name in FIGURES:
        found = re.findall(rf"^{name} = (-?\d+)\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise BenchError(f"the reset testbench printed {name} {len(found)} times")
        figures[name] = int(found[0])
    return figures


def simulate(rtl, folder):
    """Builds the testbench around the RTL in folder rtl and returns its figures."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not on PATH")
    try:
        sources = [str(path) for path in rtl_files(rtl)]
    except (OSError, ValueError) as problem:
        raise BenchError(str(problem))
    folder = Path(folder)
    image = folder / "reset_tb.vvp"
    log = folder / "reset_tb.log"

    build = subprocess.run(["iverilog", *ICARUS_FLAGS, "-o", str(image), *sources, str(TESTBENCH)],
                           capture_output=True, text=True)
    if build.returncode != 0:
        raise BenchError(f"iverilog failed: {build.stderr.strip()}")
    try:
        run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=WALL_LIMIT)
    except subprocess.TimeoutExpired:
        raise BenchError(f"vvp did not finish within {WALL_LIMIT} s")
    log.write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise BenchError(f"vvp exited with {run.returncode}, see {log}")
    return parse(run.stdout)


def main():
    rtl = Path(os.environ.get("LEPSA_RTL", ROOT / "rtl"))
    folder = os.environ.get("SIGNOFF_DIR")
    if folder:
        report(simulate(rtl, folder))
    else:
        with tempfile.TemporaryDirectory() as scratch:
            report(simulate(rtl, scratch))


if __name__ == "__main__":
    main_guard(main, "reset")
