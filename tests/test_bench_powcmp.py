"""Measurement functions of the power-comparator bench."""

import math
import re
import subprocess

import numpy as np
import pytest

from benchlib import assert_import_is_quiet, load

powcmp = load("powcmp")

RATIOS = powcmp.RATIOS
VDD = 0.7


def test_import_runs_nothing(monkeypatch, capsys):
    assert_import_is_quiet("powcmp", monkeypatch, capsys)


# flip

def test_flip_known_answer():
    # the latch difference falls from +2 mV to -6 mV between 0.96 and 1.04: zero a quarter of the way
    ratio, bracketed = powcmp.flip(RATIOS, [True, True, False, False], [5e-3, 2e-3, -6e-3, -9e-3])
    assert bracketed
    assert ratio == pytest.approx(0.98, abs=1e-12)
    ratio, _ = powcmp.flip(RATIOS, [True, True, False, False], [5e-3, 6e-3, -2e-3, -9e-3])
    assert ratio == pytest.approx(1.02, abs=1e-12)


@pytest.mark.parametrize("decisions, low", [([True, False, False, False], 0.88),
                                            ([True, True, False, False], 0.96),
                                            ([True, True, True, False], 1.04)])
def test_flip_is_placed_between_the_right_ratios(decisions, low):
    differences = [1e-3 if decision else -1e-3 for decision in decisions]
    ratio, bracketed = powcmp.flip(RATIOS, decisions, differences)
    assert bracketed
    assert ratio == pytest.approx(low + 0.04, abs=1e-12)


def test_flip_midpoint_when_the_difference_does_not_change_sign():
    ratio, bracketed = powcmp.flip(RATIOS, [True, True, False, False], [5e-3, -2e-3, 6e-3, 9e-3])
    assert bracketed
    assert ratio == pytest.approx(1.0, abs=1e-12)


def test_flip_outside_the_ratios_is_not_bracketed():
    assert powcmp.flip(RATIOS, [False] * 4, [-1e-3] * 4) == (RATIOS[0], False)
    assert powcmp.flip(RATIOS, [True] * 4, [1e-3] * 4) == (RATIOS[-1], False)


@pytest.mark.parametrize("decisions", [[True, False, True, False], [True, False, False, True],
                                       [False, True, False, False], [False, True, True, True],
                                       [False, False, False, True]])
def test_flip_fails_on_a_non_monotonic_vote(decisions):
    with pytest.raises(powcmp.BenchError, match="not monotonic"):
        powcmp.flip(RATIOS, decisions, [1e-3, -1e-3, 1e-3, -1e-3])


@pytest.mark.parametrize("position", [0, 1, 2, 3])
@pytest.mark.parametrize("bad", [math.nan, math.inf])
def test_flip_fails_on_a_bad_latch_difference(position, bad):
    differences = [5e-3, 2e-3, -6e-3, -9e-3]
    differences[position] = bad
    with pytest.raises(powcmp.BenchError, match="NaN or infinite"):
        powcmp.flip(RATIOS, [True, True, False, False], differences)


def test_flip_fails_on_unequal_lengths():
    with pytest.raises(powcmp.BenchError, match="decisions"):
        powcmp.flip(RATIOS, [True, True, False], [1e-3, 1e-3, -1e-3])
    with pytest.raises(powcmp.BenchError, match="decisions"):
        powcmp.flip(RATIOS, [True, True, False, False], [1e-3, 1e-3, -1e-3])
    with pytest.raises(powcmp.BenchError, match="decisions"):
        powcmp.flip([], [], [])


# pole

def test_pole_known_answer():
    resistance, capacitance = 1e3, 1e-12
    corner = 1 / (2 * math.pi * resistance * capacitance)
    assert powcmp.pole((resistance, capacitance), corner, 1.0) == pytest.approx(1 / math.sqrt(2), rel=1e-12, abs=0)
    assert powcmp.pole((resistance, capacitance), math.sqrt(3) * corner, 1.0) == pytest.approx(0.5, rel=1e-12, abs=0)
    assert powcmp.pole((resistance, capacitance), corner / 2, 2.0) == pytest.approx(1 / math.sqrt(2), rel=1e-12, abs=0)
    assert powcmp.pole((resistance, capacitance), 0.0, 1.0) == 1.0


def test_pole_of_the_bench_sources():
    # lpf1 at 63 MHz loses 12 %, lpf2 at 504 MHz 1.7 %
    assert powcmp.pole(powcmp.LOW_SOURCE, powcmp.LOW_FREQUENCY, 1.0) == pytest.approx(0.8785, abs=1e-4)
    assert powcmp.pole(powcmp.HIGH_SOURCE, powcmp.HIGH_FREQUENCY, 1.0) == pytest.approx(0.98347, abs=1e-5)


# windows_for

@pytest.mark.parametrize("code", [34, 68, 102])
def test_windows_hold_the_code_and_scale_the_power(code):
    windows = powcmp.windows_for(code)
    assert len(windows) == powcmp.WARMUP + len(RATIOS)
    assert all(window_code == code for window_code, _ in windows)
    powers = np.array([(amplitude / powcmp.LOW_AMPLITUDE) ** 2 for _, amplitude in windows])
    assert powers[:powcmp.WARMUP] == pytest.approx(code / 10, rel=1e-12, abs=0)
    assert powers[powcmp.WARMUP:] == pytest.approx(code / 10 * np.array(RATIOS), rel=1e-12, abs=0)


# mismatched_netlist

NETLIST = """* cells
.subckt bias vbn vdd vss
Nref vbn vbn vss vss nmos_lvt l=20n nfin=4
.ends bias
.subckt powcmp_half inp inn out vdd vss k=1
Nin inp out vss vss nmos_lvt l=20n nfin={4*k}
Nload out out vdd vdd pmos_lvt l=20n nfin=2
.ends powcmp_half
.subckt powcmp a b out vdd vss
Xa a b mid vdd vss powcmp_half k=2
Xb b a out vdd vss powcmp_half
Ntail mid vss vss vss nmos_lvt l=20n nfin=16
Cw_mid mid vss {cwire}
.ends powcmp
"""


def shifts_of(text):
    return {line.split()[0]: float(re.search(r"delvtrand=(\S+)", line).group(1))
            for line in text.splitlines() if "delvtrand=" in line}


def test_mismatched_netlist_flattens_and_shifts_every_device():
    text = powcmp.mismatched_netlist(NETLIST, seed=4)
    lines = text.splitlines()
    assert "Nref vbn vbn vss vss nmos_lvt l=20n nfin=4" in lines
    assert "Cw_mid mid vss {cwire}" in lines
    assert "Xa a b mid vdd vss powcmp_half_Xa" in lines
    assert "Xb b a out vdd vss powcmp_half_Xb" in lines
    assert ".subckt powcmp_half_Xa inp inn out vdd vss" in lines
    assert ".subckt powcmp_half_Xb inp inn out vdd vss" in lines
    assert not any(line.startswith(".subckt powcmp_half ") for line in lines)
    assert sum(line.startswith(".subckt powcmp ") for line in lines) == 1
    assert "Nin inp out vss vss nmos_lvt l=20n nfin=8 delvtrand=" in text
    assert "Nin inp out vss vss nmos_lvt l=20n nfin=4 delvtrand=" in text
    # the bias is not part of the comparator and keeps its nominal device
    assert "Nref" not in shifts_of(text)
    assert sum("delvtrand=" in line for line in lines) == 5


def test_mismatched_netlist_sigma_follows_the_resolved_fins():
    # draws in netlist order: Xa's two devices, Xb's two, then Ntail
    generator = np.random.default_rng(4)
    fins = [8, 2, 4, 2, 16]
    expected = [generator.normal(0, powcmp.SIGMA_UNIT / math.sqrt(count)) for count in fins]
    text = powcmp.mismatched_netlist(NETLIST, seed=4)
    # the text holds the top level first, so Ntail comes before the copies
    ordered = [float(re.search(r"delvtrand=(\S+)", line).group(1)) for line in text.splitlines()
               if "delvtrand=" in line]
    assert ordered == pytest.approx([expected[4]] + expected[:4], rel=1e-5, abs=0)


def test_mismatched_netlist_is_fixed_by_its_seed():
    assert powcmp.mismatched_netlist(NETLIST, 1) == powcmp.mismatched_netlist(NETLIST, 1)
    assert powcmp.mismatched_netlist(NETLIST, 1) != powcmp.mismatched_netlist(NETLIST, 2)


def test_mismatched_netlist_fails_on_unreadable_netlists():
    with pytest.raises(powcmp.BenchError, match="not in the netlist"):
        powcmp.mismatched_netlist(NETLIST.replace("powcmp a b", "powcmp2 a b"), 1)
    with pytest.raises(powcmp.BenchError, match="no fin count"):
        powcmp.mismatched_netlist(NETLIST.replace("mid vss vss vss nmos_lvt l=20n nfin=16",
                                                  "mid vss vss vss nmos_lvt l=20n"), 1)


# run: measures read back from the log

def fake_ngspice(logs, calls=None):
    """Writes the log for the deck's name, as ngspice would on stdout."""
    def run(args, stdout=None, **kwargs):
        name = re.search(r"(\w+)\.sp$", args[-1]).group(1)
        if calls is not None:
            calls.append(name)
        stdout.write(logs[name])
        return subprocess.CompletedProcess(args, 0)
    return run


def measures(ups, differences, supply=-40e-6):
    lines = ["Circuit: power comparator, flip ratio", "Doing analysis at TEMP = 27.000000"]
    for index, (up, difference) in enumerate(zip(ups, differences)):
        lines += [f"up{index}               =  {up}", f"dl{index}               =  {difference}"]
    lines.append(f"supply              =  {supply}")
    return "\n".join(lines) + "\n"


@pytest.fixture
def env(tmp_path):
    return {"dir": str(tmp_path), "header": "header.spice", "netlist": "cells.spice", "vdd": VDD, "rc": 1.0}


def test_run_reads_decisions_differences_and_power(monkeypatch, env):
    log = measures([0.69, 0.68, 0.01, 0.36, 0.34], [4e-3, 3e-3, -1e-3, 2e-3, -5e-3], supply=-40e-6)
    monkeypatch.setattr(powcmp.subprocess, "run", fake_ngspice({"code68": log}))
    decisions, differences, power = powcmp.run(env, "code68", "cells.spice", powcmp.windows_for(68))
    assert decisions == [True, True, False, True, False]
    assert differences == [4e-3, 3e-3, -1e-3, 2e-3, -5e-3]
    assert power == pytest.approx(40e-6 * VDD, rel=1e-12, abs=0)


@pytest.mark.parametrize("garble", [("up2", "nan"), ("dl3", "nan"), ("dl0", "inf"), ("supply", "nan")])
def test_run_fails_on_a_nan_measure(monkeypatch, env, garble):
    log = measures([0.69, 0.68, 0.01, 0.36, 0.34], [4e-3, 3e-3, -1e-3, 2e-3, -5e-3])
    key, value = garble
    log = re.sub(rf"^({key}\s+=\s+)\S+$", rf"\g<1>{value}", log, flags=re.MULTILINE)
    monkeypatch.setattr(powcmp.subprocess, "run", fake_ngspice({"code68": log}))
    with pytest.raises(powcmp.BenchError):
        powcmp.run(env, "code68", "cells.spice", powcmp.windows_for(68))


def test_run_fails_on_a_missing_window_or_a_failed_measure(monkeypatch, env):
    log = measures([0.69, 0.68, 0.01, 0.36], [4e-3, 3e-3, -1e-3, 2e-3])
    monkeypatch.setattr(powcmp.subprocess, "run", fake_ngspice({"code68": log}))
    with pytest.raises(powcmp.BenchError, match="window 4 was not measured"):
        powcmp.run(env, "code68", "cells.spice", powcmp.windows_for(68))
    log = measures([0.69] * 5, [1e-3] * 5) + "meas up4 failed!\n"
    monkeypatch.setattr(powcmp.subprocess, "run", fake_ngspice({"code68": log}))
    with pytest.raises(powcmp.BenchError, match="failed"):
        powcmp.run(env, "code68", "cells.spice", powcmp.windows_for(68))


# main: worst error over codes and over seeds

def window_log(flip, power=-40e-6):
    """Warm-up window high, then the vote falls after ratio index flip[0], with the latch
    difference crossing zero at the fraction flip[1] of the way to the next ratio."""
    after, fraction = flip
    ups = [0.7] + [0.7 if index <= after else 0.0 for index in range(len(RATIOS))]
    differences = [1e-3] + [fraction * 1e-3 if index <= after else (fraction - 1) * 1e-3
                            for index in range(len(RATIOS))]
    return measures(ups, differences, power)


@pytest.mark.parametrize("order", [1, -1])
def test_main_reports_the_worst_code_and_seed(monkeypatch, capsys, tmp_path, order):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(NETLIST)
    for name, value in (("SIGNOFF_DIR", str(tmp_path)), ("SIGNOFF_HEADER", "header.spice"),
                        ("SIGNOFF_NETLIST", str(netlist)), ("SIGNOFF_VDD", str(VDD)),
                        ("SIGNOFF_RSCALE", "1"), ("SIGNOFF_CSCALE", "1")):
        monkeypatch.setenv(name, value)
    # flips at 0.98, 1.10 and 0.92 over the codes, 0.92, 0.98 and 1.06 over the seeds
    code_flips = [(1, 0.25), (2, 0.75), (0, 0.5)][::order]
    seed_flips = [(0, 0.5), (1, 0.25), (2, 0.25)][::order]
    logs = {f"code{code}": window_log(flip, power=-(code + 1) * 1e-6)
            for code, flip in zip(powcmp.CODES, code_flips)}
    logs.update({f"mismatch{seed}": window_log(flip) for seed, flip in zip(powcmp.SEEDS, seed_flips)})
    calls = []
    monkeypatch.setattr(powcmp.subprocess, "run", fake_ngspice(logs, calls))
    powcmp.main()
    out = capsys.readouterr().out
    figures = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", out, re.MULTILINE)}
    assert calls == [f"code{code}" for code in powcmp.CODES] + [f"mismatch{seed}" for seed in powcmp.SEEDS]
    for code, (after, fraction) in zip(powcmp.CODES, code_flips):
        assert figures[f"flip_code{code}"] == pytest.approx(RATIOS[after] + 0.08 * fraction, abs=1e-4)
    for seed, (after, fraction) in zip(powcmp.SEEDS, seed_flips):
        assert figures[f"flip_seed{seed}"] == pytest.approx(RATIOS[after] + 0.08 * fraction, abs=1e-4)
    assert figures["ratio_error_pct"] == pytest.approx(10.0, abs=1e-3)
    assert figures["ratio_error_mismatch_pct"] == pytest.approx(8.0, abs=1e-3)
    assert figures["power_uw"] == pytest.approx(69 * VDD, rel=1e-4, abs=0)
    assert figures["mismatch_seeds"] == len(powcmp.SEEDS)
    assert (tmp_path / "mismatch1.spice").read_text() == powcmp.mismatched_netlist(NETLIST, 1)
