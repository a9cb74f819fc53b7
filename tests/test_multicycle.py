"""Check of the two-cycle sets: the set listing, the change log, the verdict and missing inputs."""

import pytest

from lepsa import multicycle
from lepsa.multicycle import CheckError

LISTING = """Startpoint messages of sta
set tick 2
register tick u_prbs.locked_reg DFFASRHQNx1_ASAP7_75t_R
register tick u_cdr/vote_up_reg DFFASRHQNx1_ASAP7_75t_R
set between 1
register between u_regs.applied[3]_reg DFFASRHQNx1_ASAP7_75t_R
registers done
"""


def test_sets_are_read():
    assert multicycle.parse_sets(LISTING) == {"tick": ["u_prbs.locked_reg", "u_cdr/vote_up_reg"],
                                              "between": ["u_regs.applied[3]_reg"]}


@pytest.mark.parametrize("text", [
    LISTING.replace("registers done\n", ""),
    LISTING.replace("set tick 2", "set tick 3"),
    LISTING.replace("set between 1\n", ""),
    LISTING.replace("set between 1", "set between 0").replace("register between u_regs.applied[3]_reg "
                                                              "DFFASRHQNx1_ASAP7_75t_R\n", ""),
    LISTING.replace("u_cdr/vote_up_reg", "u_prbs.locked_reg"),
    LISTING.replace("u_regs.applied[3]_reg", "u_prbs.locked_reg"),
    "",
])
def test_garbled_or_empty_sets_fail(text):
    with pytest.raises(CheckError):
        multicycle.parse_sets(text)


def test_references_escape_flat_names():
    assert multicycle.verilog_reference("u_cdr/code[0]_reg") == "dut.u_cdr.\\code[0]_reg .QN"
    assert multicycle.verilog_reference("u_calib.busy_reg") == "dut.\\u_calib.busy_reg .QN"
    assert multicycle.verilog_reference("cdr_enable_reg") == "dut.cdr_enable_reg.QN"
    assert multicycle.verilog_reference("cdr_enable_reg", "Q") == "dut.cdr_enable_reg.Q"


def test_pins_follow_the_cells():
    listing = ("register tick u_prbs.locked_reg DFFASRHQNx1_ASAP7_75t_R\n"
               "register tick u_gearbox.data[3]_reg DFFHQx4_ASAP7_75t_R\n")
    assert multicycle.output_pins(listing) == {"u_prbs.locked_reg": "QN", "u_gearbox.data[3]_reg": "Q"}


def test_changes_are_split_by_tick():
    changes = multicycle.parse_changes("edge 5 tick 1 3\nedge 6 tick 0 4\nfall 6 2\nedge 9 tick 1 1\n", 3)
    assert changes == {0: {"tick": [5, 9], "between": [], "falling": []},
                       1: {"tick": [5], "between": [], "falling": [6]},
                       2: {"tick": [], "between": [6], "falling": []}}


@pytest.mark.parametrize("text", ["edge 5 tick 1 3\nedge 5 tick 0 1\n", "edge 5 tick 2 1\n", "edge 5 tick 1 10\n",
                                  "edge 5 tick 1 0\n", "edge 5 tick 1 x\n", "edge 5 tick 1 1\nrun stopped\n",
                                  "fall 5 1\nedge 5 tick 1 1\n", "fall 5 1\nfall 5 2\n"])
def test_garbled_change_log_fails(text):
    with pytest.raises(CheckError):
        multicycle.parse_changes(text, 3)


def test_verdict_names_wrong_and_still_registers():
    sets = {"tick": ["u_prbs.locked_reg", "u_sequencer.holdoff[1]_reg"],
            "between": ["u_regs.applied[3]_reg", "u_regs.applied[4]_reg"]}
    changes = {0: {"tick": [5], "between": [], "falling": []}, 1: {"tick": [], "between": [], "falling": []},
               2: {"tick": [7, 9], "between": [8], "falling": []}, 3: {"tick": [], "between": [], "falling": []}}
    findings = multicycle.judge(sets, changes)
    assert findings["tick"] == {"checked": 1, "wrong": [], "falling": [], "never": [],
                                "still": [("u_sequencer.holdoff[1]_reg", "the hold-off is only ever loaded with 1")]}
    assert findings["between"] == {"checked": 1, "wrong": [("u_regs.applied[3]_reg", [7, 9])], "falling": [],
                                   "never": ["u_regs.applied[4]_reg"], "still": []}
    lines, passed = multicycle.report(findings)
    assert not passed
    assert "  wrong edges u_regs.applied[3]_reg: 2 changes, at edges 7 9" in lines
    assert "  never moved u_regs.applied[4]_reg" in lines


def test_clean_verdict_passes():
    sets = {"tick": ["u_prbs.locked_reg"], "between": ["u_regs.applied[3]_reg"]}
    changes = {0: {"tick": [5], "between": [], "falling": []}, 1: {"tick": [], "between": [6], "falling": []}}
    lines, passed = multicycle.report(multicycle.judge(sets, changes))
    assert passed
    assert lines[-1] == "multicycle check passed"


def test_falling_edge_change_fails():
    sets = {"tick": ["u_prbs.locked_reg"], "between": ["u_regs.applied[3]_reg"]}
    changes = {0: {"tick": [5], "between": [], "falling": [5]}, 1: {"tick": [], "between": [6], "falling": []}}
    lines, passed = multicycle.report(multicycle.judge(sets, changes))
    assert not passed
    assert "  falling edges u_prbs.locked_reg: 1 changes, after edges 5" in lines


@pytest.mark.parametrize("text", ["edges = 10\nlogged_edges = 8\nunknown_samples = 0\n",
                                  "edges = 10\nunknown_samples = 0\nmulticycle run done\n"])
def test_unfinished_run_fails(text):
    with pytest.raises(CheckError):
        multicycle.parse_run(text)


def test_missing_netlist_fails(tmp_path, capsys):
    assert multicycle.main([str(tmp_path / "lepsa_logic.v"), str(tmp_path / "run")]) == 1
    assert "FAILED" in capsys.readouterr().out


def test_missing_tools_fail(tmp_path, monkeypatch):
    (tmp_path / "lepsa_logic.v").write_text("module lepsa_logic; endmodule\n")
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(CheckError, match="not on PATH"):
        multicycle.check(tmp_path / "lepsa_logic.v", tmp_path / "run")
