"""Layout bench of lepsa_logic: its report parsers, the worst corner, and the stamps of its inputs."""

import shutil
from pathlib import Path

import pytest

from benchlib import load

ROOT = Path(__file__).resolve().parents[1]

flow = load("flow")

DRC = """violation type: Short
\tsrcs: net12 net40
\tbbox = ( 10.1, 2.3 ) - ( 10.2, 2.4 ) on Layer M2
violation type: EOL
\tsrcs: net7
\tbbox = ( 1.0, 2.0 ) - ( 1.1, 2.1 ) on Layer M3
violation type: Short
\tsrcs: net3 VSS
\tbbox = ( 5.0, 6.0 ) - ( 5.1, 6.1 ) on Layer M1
"""

ROUTE_LOG = """[INFO DRT-0199]   Number of violations = 0.
[INFO ANT-0002] Found 4 net violations.
[INFO ANT-0001] Found 6 pin violations.
[INFO ANT-0002] Found 1 net violations.
[INFO ANT-0001] Found 2 pin violations.
"""


def timing_log(setup=5.2e-11, hold=1.3e-11, slew=0, early="0.9500", late="1.0500", cells=9000):
    return (f"applied set_timing_derate -early {early}\napplied set_timing_derate -late {late}\n"
            f"tick_registers 383\nbetween_registers 268\nsetup_slack {setup}\nhold_slack {hold}\n"
            f"max_slew_violations {slew}\nmax_capacitance_violations 0\ncore_area 2500.0\n"
            f"cells {cells}\ncell_area 1000.0\nStartpoint: x\ncorner timing done\n")


def test_drc_report_counts_violations():
    assert flow.parse_drc(DRC) == 3
    assert flow.parse_drc("") == 0


def test_garbled_drc_report_fails():
    with pytest.raises(flow.BenchError):
        flow.parse_drc("violations: 3\nbbox = ( 1, 2 ) - ( 3, 4 )\n")


def test_antennas_read_from_the_last_check():
    assert flow.parse_antennas(ROUTE_LOG) == 3


@pytest.mark.parametrize("text", ["", "[INFO ANT-0002] Found 1 net violations.\n",
                                  "[INFO ANT-0001] Found x pin violations.\n[INFO ANT-0002] Found 1 net violations.\n"])
def test_route_log_without_antenna_counts_fails(text):
    with pytest.raises(flow.BenchError):
        flow.parse_antennas(text)


def test_derate_is_the_smaller_side():
    assert flow.parse_derate(["set_timing_derate -early 0.9500", "set_timing_derate -late 1.0500"]) == \
        pytest.approx(5.0)
    assert flow.parse_derate(["set_timing_derate -early 0.9700", "set_timing_derate -late 1.1000"]) == \
        pytest.approx(3.0)
    assert flow.parse_derate(["set_timing_derate -late 1.0200", "set_timing_derate -early 0.9000"]) == \
        pytest.approx(2.0)
    assert flow.parse_derate(["set_timing_derate -early -cell_delay 0.95",
                              "set_timing_derate -early -net_delay 0.90",
                              "set_timing_derate -late 1.10"]) == pytest.approx(5.0)


@pytest.mark.parametrize("lines", [[], ["set_timing_derate -early 0.95"], ["set_timing_derate -late 1.05"],
                                   ["set_timing_derate -early 0.95", "set_timing_derate -late"],
                                   ["set_timing_derate -early 0.95", "set_timing_derate 1.05"],
                                   ["set_timing_derate -early 0.95", "set_load 1.05"]])
def test_missing_or_garbled_derate_fails(lines):
    with pytest.raises(flow.BenchError):
        flow.parse_derate(lines)


def test_timing_log_gives_slack_in_ns():
    figures = flow.parse_timing(timing_log())
    assert figures["setup_slack"] == pytest.approx(0.052)
    assert figures["hold_slack"] == pytest.approx(0.013)
    assert figures["derate_pct"] == pytest.approx(5.0)
    assert figures["cells"] == 9000
    assert flow.parse_timing(timing_log(setup=-2.5e-11))["setup_slack"] == pytest.approx(-0.025)


@pytest.mark.parametrize("text", [timing_log().replace("corner timing done\n", ""),
                                  timing_log().replace("hold_slack 1.3e-11\n", ""),
                                  timing_log() + "setup_slack 1e-11\n",
                                  timing_log(setup="nan?"),
                                  timing_log(setup="1e+30"),
                                  timing_log(setup="nan"),
                                  timing_log().replace("core_area 2500.0", "core_area inf"),
                                  timing_log().replace("cell_area 1000.0", "cell_area -inf"),
                                  timing_log().replace("applied set_timing_derate -late 1.0500\n", "")])
def test_unfinished_or_garbled_timing_log_fails(text):
    with pytest.raises(flow.BenchError):
        flow.parse_timing(text)


def corners(slow_setup, fast_setup, slow_hold, fast_hold, slow_late="1.0500", fast_late="1.0500"):
    return {"slow": flow.parse_timing(timing_log(slow_setup, slow_hold, late=slow_late)),
            "fast": flow.parse_timing(timing_log(fast_setup, fast_hold, slew=2, late=fast_late))}


def test_figures_take_the_worst_corner_in_either_order():
    one = flow.figures(corners(2e-11, 5e-11, 3e-11, 1e-11), DRC, ROUTE_LOG)
    two = flow.figures(corners(5e-11, 2e-11, 1e-11, 3e-11), DRC, ROUTE_LOG)
    for result in (one, two):
        assert result["setup_slack_ns"] == pytest.approx(0.020)
        assert result["hold_slack_ns"] == pytest.approx(0.010)
    assert one["setup_slack_slow_ns"] == pytest.approx(0.020)
    assert two["setup_slack_slow_ns"] == pytest.approx(0.050)
    three = flow.figures(corners(2e-11, 5e-11, 3e-11, 1e-11, fast_late="1.0300"), DRC, ROUTE_LOG)
    four = flow.figures(corners(2e-11, 5e-11, 3e-11, 1e-11, slow_late="1.0300"), DRC, ROUTE_LOG)
    assert three["derate_pct"] == pytest.approx(3.0)
    assert four["derate_pct"] == pytest.approx(3.0)


def test_figures_add_every_violation():
    result = flow.figures(corners(2e-11, 5e-11, 3e-11, 1e-11), DRC, ROUTE_LOG)
    assert result["routing_violations"] == 3
    assert result["antenna_violations"] == 3
    assert result["electrical_violations"] == 2
    assert result["violations"] == 8
    assert result["utilisation_pct"] == pytest.approx(40.0)
    assert result["core_area_um2"] == pytest.approx(2500.0)


def test_figures_need_both_corners_on_one_layout():
    timing = corners(2e-11, 5e-11, 3e-11, 1e-11)
    with pytest.raises(flow.BenchError):
        flow.figures({"slow": timing["slow"]}, DRC, ROUTE_LOG)
    timing["fast"] = flow.parse_timing(timing_log(cells=9001))
    with pytest.raises(flow.BenchError):
        flow.figures(timing, DRC, ROUTE_LOG)


# Stamps and what runs

def project_copy(tmp_path):
    root = tmp_path / "project"
    shutil.copytree(ROOT / "rtl", root / "rtl")
    (root / "flow").mkdir()
    for name in flow.FRONT_FILES + flow.ROUTE_FILES:
        shutil.copy(ROOT / name, root / name)
    return root


def test_a_routing_input_changes_only_the_route_stamp(tmp_path):
    root = project_copy(tmp_path)
    before = flow.input_stamps(root)
    with open(root / "flow" / "route.mk", "a") as stream:
        stream.write("export DETAILED_ROUTE_END_ITERATION = 1\n")
    after = flow.input_stamps(root)
    assert after["front"] == before["front"]
    assert after["route"] != before["route"]


@pytest.mark.parametrize("name", ["rtl/gearbox.sv", "flow/constraints.sdc", "flow/config.mk",
                                  "flow/grt_layers.tcl"])
def test_an_earlier_input_changes_both_stamps(tmp_path, name):
    root = project_copy(tmp_path)
    before = flow.input_stamps(root)
    with open(root / name, "a") as stream:
        stream.write("\n")
    after = flow.input_stamps(root)
    assert after["front"] != before["front"]
    assert after["route"] != before["route"]
    assert flow.input_stamps(root, tools="openroad 2") != after


@pytest.mark.parametrize("name", ["flow/post_cts.tcl", "flow/grt_layers.tcl", "flow/route.mk",
                                  "rtl/files.f", "rtl/adder.sv"])
def test_a_missing_input_fails(tmp_path, name):
    root = project_copy(tmp_path)
    (root / name).unlink()
    with pytest.raises(flow.BenchError):
        flow.input_stamps(root)


def test_plan_reruns_what_is_stale(tmp_path):
    stamps = {"front": "a", "route": "b"}
    for name in flow.GRT_RESULTS + flow.FINAL_RESULTS:
        (tmp_path / name).write_text("x")
    assert flow.plan(stamps, {"front": "a", "route": "b"}, tmp_path) == "none"
    assert flow.plan(stamps, {"front": "a", "route": "c"}, tmp_path) == "route"
    assert flow.plan(stamps, {"front": "c", "route": "b"}, tmp_path) == "all"
    assert flow.plan(stamps, {}, tmp_path) == "all"
    (tmp_path / "6_final.spef").unlink()
    assert flow.plan(stamps, {"front": "a", "route": "b"}, tmp_path) == "route"
    (tmp_path / "5_1_grt.odb").unlink()
    assert flow.plan(stamps, {"front": "a", "route": "b"}, tmp_path) == "all"


def test_unreadable_stamp_counts_as_none(tmp_path):
    (tmp_path / "inputs.json").write_text("{garbled")
    assert flow.read_stamp(tmp_path / "inputs.json") == {}
    assert flow.read_stamp(tmp_path / "missing.json") == {}


def test_the_stock_flow_runs_without_the_settings_of_an_outer_make():
    outer = {"MAKEFLAGS": "-j2 --jobserver-auth=fifo:/tmp/x", "MFLAGS": "-j2", "MAKELEVEL": "1",
             "MAKEOVERRIDES": "", "FLOW_HOME": "/flow", "PATH": "/bin"}
    assert flow.make_environment(outer) == {"FLOW_HOME": "/flow", "PATH": "/bin", "OMP_WAIT_POLICY": "PASSIVE"}
    assert "MAKEFLAGS" in outer
