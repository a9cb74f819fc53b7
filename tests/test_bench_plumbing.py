"""Shared bench plumbing: environment, log checks, one ngspice run."""

import re
from pathlib import Path

import pytest

from benchlib import LOG
from lepsa import bench

VARIABLES = {"SIGNOFF_DIR": "/tmp/x", "SIGNOFF_HEADER": "h.spice", "SIGNOFF_NETLIST": "n.spice",
             "SIGNOFF_VDD": "0.665", "SIGNOFF_CORNER": "slow"}


def test_environment_reads_every_variable():
    env = bench.environment(VARIABLES)
    assert env.vdd == 0.665 and env.corner == "slow" and str(env.folder) == "/tmp/x"


@pytest.mark.parametrize("missing", ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"])
def test_environment_missing_variable_raises(missing):
    variables = {key: value for key, value in VARIABLES.items() if key != missing}
    with pytest.raises(bench.BenchError, match=missing):
        bench.environment(variables)


def test_environment_garbled_supply_raises():
    with pytest.raises(bench.BenchError):
        bench.environment(dict(VARIABLES, SIGNOFF_VDD="0.7V"))


def test_deck_head_order():
    lines = bench.deck_head("lpf bench", bench.environment(VARIABLES), ["extra.sp"])
    assert lines[0] == "* lpf bench"
    assert lines[1:] == [f".include {bench.PARAMS}", f".include {bench.ROUTES}", ".include h.spice",
                         ".include n.spice", ".include extra.sp"]


@pytest.mark.parametrize("header, expected", [("", 0.30e-15), (".param wire=1", 0.15e-15), (".param wire=3", 0.45e-15)])
def test_header_wire_replaces_default(tmp_path, header, expected):
    (tmp_path / "h.spice").write_text(f"* corner\n.param cscale=1 rscale=1\n{header}\n")
    (tmp_path / "n.spice").write_text("* no cells\n")
    env = bench.environment(dict(VARIABLES, SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER=str(tmp_path / "h.spice"),
                                 SIGNOFF_NETLIST=str(tmp_path / "n.spice")))
    lines = bench.deck_head("wire default", env) + [
        "v1 a 0 1", "cw a 0 {cwire}", ".control", "op", "echo cap $&@cw[capacitance]", ".endc"]
    log, _ = bench.run(tmp_path, "wire", lines, raw_file=False)
    assert float(re.search(r"^cap (\S+)", log, re.MULTILINE).group(1)) == pytest.approx(expected, rel=1e-6)


def test_route_load_adds_route_to_local_estimate():
    assert bench.route_load("xp") == "cw_xp xp 0 {cwire+route_xp}"
    assert bench.route_load("ck0", "_3") == "cw_ck0_3 ck0_3 0 {cwire+route_ck0}"


def test_stepping_warning_before_analysis_is_harmless():
    bench.check_log("Warning: singular matrix\nNote: gmin stepping failed\nInitial Transient Solution\n")


@pytest.mark.parametrize("line", ["Error: no such vector", "doAnalyses: TRAN:  Timestep too small",
                                  "simulation(s) aborted", "Warning: singular matrix"])
def test_fatal_lines_after_start_raise(line):
    with pytest.raises(bench.BenchError):
        bench.check_log(f"Initial Transient Solution\n{line}\n")


def test_log_without_analysis_raises():
    with pytest.raises(bench.BenchError, match="no analysis"):
        bench.check_log("Circuit: x\n")


RC_DECK = ["* rc", "v1 in 0 pulse(0 1 10p 1p 1p 1 2)", "r1 in out 1k", "c1 out 0 10f", ".tran 1p 40p"]


def test_run_reads_transient(tmp_path):
    text, result = bench.run(tmp_path, "rc", RC_DECK, stop=40e-12)
    out = result["v(out)"]
    # 10 ps time constant: 1 - exp(-29/10) at the end, within the step's error
    assert out[-1] == pytest.approx(1 - 2.718281828 ** -2.9, rel=0.03, abs=0)
    assert (tmp_path / "rc.log").exists()


def test_run_takes_a_folder_relative_to_the_caller(tmp_path, monkeypatch):
    (tmp_path / "runs").mkdir()
    monkeypatch.chdir(tmp_path)
    _, result = bench.run(Path("runs"), "rc", RC_DECK, stop=40e-12)
    assert result["v(out)"][-1] > 0.9
    assert (tmp_path / "runs" / "rc.raw").exists()


def test_run_short_of_stop_raises(tmp_path):
    with pytest.raises(bench.BenchError, match="stopped"):
        bench.run(tmp_path, "rc", RC_DECK, stop=80e-12)


def test_run_bad_deck_raises(tmp_path):
    with pytest.raises(bench.BenchError):
        bench.run(tmp_path, "bad", ["* bad", "r1 in out", ".tran 1p 40p"])


def test_report_prints_and_refuses_missing(capsys):
    bench.report({"eye_mv": 184.38, "errors": 0})
    assert capsys.readouterr().out == "eye_mv = 184.38\nerrors = 0\n"
    with pytest.raises(bench.BenchError):
        bench.report({"eye_mv": float("nan")})


# initial solution of a deck, carried to the next


def test_initial_solution_reads_node_voltages_only():
    assert bench.initial_solution(LOG) == {"vdd": 0.7, "xbias.vref": 0.172843, "up": 8.0118e-08}


@pytest.mark.parametrize("text", ["No. of Data Rows : 1\n", "Initial Transient Solution\n\nNode Voltage\n",
                                  "Initial Transient Solution\n\nvdd 0.7x\n"])
def test_initial_solution_fails_without_a_solution(text):
    with pytest.raises(bench.BenchError):
        bench.initial_solution(text)


def test_nodeset_lines_cover_the_instances_nodes():
    voltages = {f"x.n{index}": index / 100 for index in range(10)}
    voltages.update({"t0_s1": 0.7, "vbn": 0.3})
    lines = bench.nodeset_lines(voltages, per_line=4)
    assert len(lines) == 3 and all(line.startswith(".nodeset ") for line in lines)
    assert " ".join(lines).count("v(") == 10
    assert "v(x.n9)=0.09" in lines[-1]
    assert "t0_s1" not in " ".join(lines) and "vbn" not in " ".join(lines)
    assert bench.nodeset_lines({}) == []
