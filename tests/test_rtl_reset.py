"""Reset test of lepsa_logic: its parser, the design, a planted unreset register and a missing simulator."""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from benchlib import load

ROOT = Path(__file__).resolve().parents[1]
FAULT = ROOT / "tests" / "faults" / "reset_ratio_unreset.patch"

reset = load("reset")


def test_parse_reads_figures():
    text = "unknown pi_i_cell at 10 ps\nratio_code = 68\nunknown_outputs = 2\nreset test done\n"
    assert reset.parse(text) == {"unknown_outputs": 2, "ratio_code": 68}


@pytest.mark.parametrize("text", ["unknown_outputs = 0\nratio_code = 68\n",
                                  "ratio_code = 68\nreset test done\n",
                                  "unknown_outputs = x\nratio_code = 68\nreset test done\n",
                                  "unknown_outputs = 0\nunknown_outputs = 1\nratio_code = 68\nreset test done\n"])
def test_parse_refuses_unfinished_or_garbled_logs(text):
    with pytest.raises(reset.BenchError):
        reset.parse(text)


def test_design_has_no_unknown_output(tmp_path):
    figures = reset.simulate(ROOT / "rtl", tmp_path)
    assert figures == {"unknown_outputs": 0, "ratio_code": 68}


def test_planted_unreset_register_is_counted(tmp_path):
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "rtl", copy / "rtl")
    applied = subprocess.run(["patch", "-p1", "-d", str(copy), "-i", str(FAULT)], capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    figures = reset.simulate(copy / "rtl", tmp_path)
    assert figures["unknown_outputs"] >= 1


def test_bench_fails_without_icarus(tmp_path):
    environment = dict(os.environ, PATH=str(tmp_path), SIGNOFF_DIR=str(tmp_path))
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "reset.py")], env=environment, capture_output=True,
                          text=True, cwd=ROOT)
    assert done.returncode != 0
    assert "unknown_outputs" not in done.stdout
