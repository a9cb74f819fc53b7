"""Verilator build of lepsa_logic and cocotb runs on it, for the logic bench and the model bench."""

import json
import os
import shutil
import tempfile
from pathlib import Path

import cocotb_tools.runner as cocotb_runner

from tb.sources import ROOT, rtl_files

TB = ROOT / "tb"
TOP = "lepsa_logic"
# Two make jobs at most; the default -Os of Verilator's makefile costs about 20 CPU-s here and
# runs the loops twice as fast as -O0.
BUILD_JOBS = 2
DEFINES = {"LEPSA_SYNC_MODEL": 1}
# One C++ file for the whole model: split files each parse the runtime's headers through two
# precompiled headers, which cost 31 CPU-s a build against 24 with the same -Os code.
BUILD_ARGUMENTS = ["--output-split", "0"]
# cocotb rewrites the asserts of every module that a test imports, numpy and scipy included, which
# cost about 4 CPU-s a simulator start. Only the test modules need it.
REWRITE = {"COCOTB_REWRITE_ASSERTION_FILES": "test_*.py"}

_built = {}


class SimulationError(Exception):
    """A build or run that could not finish, or a results file that is missing or unreadable."""


def build(folder):
    """Builds lepsa_logic once per folder and returns the runner."""
    folder = Path(folder).resolve()
    if folder in _built:
        return _built[folder]
    if shutil.which("verilator") is None:
        raise SimulationError("verilator is not on PATH")
    cocotb_runner.MAX_PARALLEL_BUILD_JOBS = BUILD_JOBS
    runner = cocotb_runner.get_runner("verilator")
    try:
        runner.build(sources=rtl_files(), hdl_toplevel=TOP, build_args=BUILD_ARGUMENTS, build_dir=folder,
                     timescale=("1ps", "1ps"), defines=DEFINES, log_file=folder / "build.log")
    except (OSError, ValueError) as problem:
        raise SimulationError(f"no build of {TOP}: {problem}")
    except SystemExit:
        raise SimulationError(f"the Verilator build of {TOP} failed, see {folder / 'build.log'}")
    if not (folder / TOP).is_file():
        raise SimulationError(f"the Verilator build left no {TOP} in {folder}")
    _built[folder] = runner
    return runner


def run(folder, test_module, testcase=None, environment=None, name="results"):
    """Runs cocotb tests of tb/ on the build in folder and returns (tests, failures)."""
    runner = build(folder)
    results = Path(folder) / f"{name}.xml"
    if results.exists():
        results.unlink()
    try:
        runner.test(test_module=test_module, hdl_toplevel=TOP, hdl_toplevel_lang="verilog", build_dir=folder,
                    test_dir=TB, testcase=testcase, results_xml=str(results), seed=1,
                    extra_env={**REWRITE, **(environment or {})}, log_file=Path(folder) / f"{name}.log")
    except SystemExit:
        raise SimulationError(f"the simulation of {test_module} stopped, see {Path(folder) / f'{name}.log'}")
    if not results.is_file():
        raise SimulationError(f"the simulation of {test_module} wrote no results, see {Path(folder) / f'{name}.log'}")
    try:
        return cocotb_runner.get_results(results)
    except Exception as problem:
        raise SimulationError(f"unreadable results {results}: {problem}")


def run_logic_on_model(params, channel, ppm=0.0, sj_uipp=0.0, duration_us=14.0, seed=1, folder=None):
    """The logic's loops closed around lepsa.model.link.Link with params (BlockParameters).

    Returns ready_us (reset release to ready, None without ready), settle_us (the same, but None
    unless the flags at the end show the boost settled, the CDR locked and no time-out or pin
    flag), boost_code, pi_code (rounded mean of the last 2 us), prbs_errors and prbs_bits after
    ready, flags, and the trace of both codes against time. The build is made once per folder: $LEPSA_LOGIC_BUILD, else logic_build in
    $SIGNOFF_DIR, else a temporary folder for this process.
    """
    case = {"channel": channel, "ppm": ppm, "sj_uipp": sj_uipp, "duration_us": duration_us, "seed": seed}
    return run_cases_on_model(params, [case], folder)[0]


def model_build_folder(folder=None):
    """Where the runs on the model build the logic: folder, else $LEPSA_LOGIC_BUILD, else logic_build in
    $SIGNOFF_DIR, else a temporary folder for this process."""
    if folder is None:
        signoff_dir = os.environ.get("SIGNOFF_DIR")
        folder = (os.environ.get("LEPSA_LOGIC_BUILD") or (signoff_dir and str(Path(signoff_dir) / "logic_build"))
                  or _scratch())
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def run_cases_on_model(params, cases, folder=None):
    """Several runs of the logic on the model, one after another in one simulator process.

    Every case is a dict of run_logic_on_model's arguments (channel, ppm, sj_uipp, duration_us,
    seed), with optional keys: hold_us ends the run that long after ready, stop_if_failing ends
    the list after that case when it has no settle time or counts a PRBS error, pattern names the
    data ("prbs7", the default, or "prbs9"), and test_mode selects the PRBS7 check before ready. Returns the
    results of the cases that ran, in order.
    """
    folder = model_build_folder(folder)
    if not cases:
        raise SimulationError("no case to run on the model")
    first = cases[0]
    tag = f"{first['channel']}_{first['ppm']:+g}ppm_{first['sj_uipp']:g}ui_{first['seed']}"
    if len(cases) > 1:
        tag += f"_and_{len(cases) - 1}"
    params_path = folder / f"params_{tag}.json"
    config_path = folder / f"config_{tag}.json"
    result_path = folder / f"result_{tag}.json"
    params.to_json(params_path)
    config_path.write_text(json.dumps({"cases": list(cases), "result": str(result_path)}))
    if result_path.exists():
        result_path.unlink()
    tests, failures = run(folder, "run_on_model", environment={"LEPSA_LINK": "model",
                                                               "LEPSA_LINK_PARAMS": str(params_path),
                                                               "LEPSA_LOOP_CONFIG": str(config_path)},
                          name=f"run_{tag}")
    if tests != 1 or failures or not result_path.is_file():
        raise SimulationError(f"the runs on the model ({tag}) failed, see {folder / f'run_{tag}.log'}")
    try:
        results = json.loads(result_path.read_text())
    except ValueError as problem:
        raise SimulationError(f"unreadable results {result_path}: {problem}")
    if not isinstance(results, list) or not 1 <= len(results) <= len(cases):
        raise SimulationError(f"{result_path} holds no list of 1 to {len(cases)} results")
    return results


_scratch_folder = []


def _scratch():
    if not _scratch_folder:
        _scratch_folder.append(tempfile.mkdtemp(prefix="lepsa_logic_"))
    return _scratch_folder[0]
