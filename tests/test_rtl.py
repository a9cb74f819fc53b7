"""cocotb testbenches of each logic module, on Icarus."""

import shutil
import subprocess
from pathlib import Path

import pytest

from tb.sources import ROOT, rtl_files

from cocotb_tools.runner import get_results, get_runner

TB = ROOT / "tb"
MODULES = ["gearbox", "prbs7_check", "cdr_filter", "boost_adapt", "calib", "sequencer", "regs"]


@pytest.mark.parametrize("module", MODULES)
def test_module(module, tmp_path):
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not on PATH")
    runner = get_runner("icarus")
    runner.build(sources=rtl_files(), hdl_toplevel=module, build_dir=tmp_path, timescale=("1ps", "1ps"),
                 build_args=["-Wno-sensitivity-entire-vector", "-Wno-sensitivity-entire-array"])
    results = runner.test(test_module=f"test_{module}", hdl_toplevel=module, build_dir=tmp_path,
                          test_dir=TB, results_xml=str(tmp_path / "results.xml"), seed=1)
    tests, failures = get_results(Path(results))
    assert tests > 0, f"no cocotb test of {module} ran"
    assert failures == 0, f"{failures} of {tests} cocotb tests of {module} failed"


def test_lint_clean():
    if shutil.which("verilator") is None:
        pytest.fail("verilator is not on PATH")
    sources = [str(path) for path in rtl_files()]
    for defines in ([], ["-DLEPSA_SYNC_MODEL"]):
        lint = subprocess.run(["verilator", "--lint-only", "-Wall", *defines, "--top-module", "lepsa_logic", *sources],
                              capture_output=True, text=True)
        assert lint.returncode == 0 and "%Warning" not in lint.stderr, lint.stderr
