"""Measurement functions of the spectral-balancing bench."""

import re
import subprocess

import numpy as np
import pytest

from benchlib import assert_import_is_quiet, load

balance = load("balance")

UI = balance.UI
VDD = 0.7
CM = 0.45


def test_import_runs_nothing(monkeypatch, capsys):
    assert_import_is_quiet("balance", monkeypatch, capsys)


def pwl_points(text):
    values = np.array(re.fullmatch(r"pwl\((.*)\)", text).group(1).split(), dtype=float)
    return values[0::2], values[1::2]


# transmitter

def test_transmitter_levels_at_bit_centres():
    bits = np.array([1, 1, 0, 1, 0, 0, 0, 1], dtype=np.uint8)
    times_p, values_p = pwl_points(balance.transmitter(bits, CM)[0])
    times_n, values_n = pwl_points(balance.transmitter(bits, CM)[1])
    centres = (np.arange(len(bits)) + 0.5) * UI
    # 0.8 V open circuit per side, peak to peak, about the common mode
    expected = np.where(bits > 0, 0.4, -0.4)
    assert np.interp(centres, times_p, values_p) == pytest.approx(CM + expected, abs=1e-5)
    assert np.interp(centres, times_n, values_n) == pytest.approx(CM - expected, abs=1e-5)
    assert np.array_equal(times_p, times_n)
    assert times_p[-1] == pytest.approx(len(bits) * UI)
    assert np.all(np.diff(times_p) >= 0)


def test_transmitter_edges_centre_on_the_boundaries():
    bits = np.array([0, 1, 1, 0, 1], dtype=np.uint8)
    times, values = pwl_points(balance.transmitter(bits, CM)[0])
    boundaries = np.array([1, 3, 4]) * UI
    assert np.interp(boundaries, times, values) == pytest.approx([CM] * 3, abs=1e-5)
    assert np.interp(boundaries + balance.EDGE / 2, times, values) == pytest.approx(CM + np.array([0.4, -0.4, 0.4]),
                                                                                    abs=1e-5)
    assert np.interp(boundaries - balance.EDGE / 2, times, values) == pytest.approx(CM + np.array([-0.4, 0.4, -0.4]),
                                                                                    abs=1e-5)
    # 20 to 80 % in 15 ps
    fraction = np.interp(UI + 0.3 * balance.EDGE, times, values) - np.interp(UI - 0.3 * balance.EDGE, times, values)
    assert fraction == pytest.approx(0.6 * 0.8, abs=1e-5)


def test_transmitter_without_transitions_holds_its_level():
    times, values = pwl_points(balance.transmitter(np.zeros(5, dtype=np.uint8), CM)[0])
    assert list(times) == pytest.approx([0.0, 5 * UI])
    assert list(values) == pytest.approx([CM - 0.4, CM - 0.4])


# run: votes and levels read back from the log

def fake_ngspice(logs, calls=None, returncode=0):
    def run(args, stdout=None, **kwargs):
        name = re.search(r"(\w+)\.sp$", args[-1]).group(1)
        if calls is not None:
            calls.append(name)
        stdout.write(logs[name])
        return subprocess.CompletedProcess(args, returncode)
    return run


def vote_log(ups, swing=0.31, cm=0.43):
    lines = ["Circuit: spectral balancing through the 16 dB channel", "Doing analysis at TEMP = 27.000000"]
    lines += [f"up{index}               =  {up}" for index, up in enumerate(ups)]
    lines += [f"swing               =  {swing}", f"cm                  =  {cm}"]
    return "\n".join(lines) + "\n"


@pytest.fixture
def env(tmp_path):
    return {"dir": str(tmp_path), "header": "header.spice", "netlist": "cells.spice", "vdd": VDD}


@pytest.mark.parametrize("ups, share", [([0.7, 0.7, 0.0, 0.0, 0.0], 0.0),
                                        ([0.0, 0.0, 0.7, 0.0, 0.7], 2 / 3),
                                        ([0.0, 0.7, 0.36, 0.34, 0.0], 1 / 3),
                                        ([0.7, 0.0, 0.69, 0.7, 0.68], 1.0)])
def test_run_shares_the_votes_after_the_warm_up(monkeypatch, env, ups, share):
    monkeypatch.setattr(balance.subprocess, "run", fake_ngspice({"balance_boost15": vote_log(ups)}))
    result = balance.run(env, 15)
    assert result[0] == pytest.approx(share, abs=1e-12)
    assert result[1:] == (0.31, 0.43)


@pytest.mark.parametrize("garble", ["up2", "up4", "swing", "cm"])
@pytest.mark.parametrize("value", ["nan", "inf"])
def test_run_fails_on_a_nan_measure(monkeypatch, env, garble, value):
    log = vote_log([0.0, 0.0, 0.7, 0.0, 0.7])
    log = re.sub(rf"^({garble}\s+=\s+)\S+$", rf"\g<1>{value}", log, flags=re.MULTILINE)
    monkeypatch.setattr(balance.subprocess, "run", fake_ngspice({"balance_boost0": log}))
    with pytest.raises(balance.BenchError):
        balance.run(env, 0)


def test_run_fails_on_a_missing_measure(monkeypatch, env):
    monkeypatch.setattr(balance.subprocess, "run", fake_ngspice({"balance_boost0": vote_log([0.7] * 4)}))
    with pytest.raises(balance.BenchError, match="vote 4 was not measured"):
        balance.run(env, 0)
    log = vote_log([0.7] * 5).replace("cm ", "xcm ")
    monkeypatch.setattr(balance.subprocess, "run", fake_ngspice({"balance_boost0": log}))
    with pytest.raises(balance.BenchError, match="cm was not measured"):
        balance.run(env, 0)


def test_run_fails_when_ngspice_fails(monkeypatch, env):
    monkeypatch.setattr(balance.subprocess, "run", fake_ngspice({"balance_boost0": vote_log([0.7] * 5)},
                                                                returncode=1))
    with pytest.raises(balance.BenchError, match="exited with 1"):
        balance.run(env, 0)
    log = vote_log([0.7] * 5) + "Error: measure up3 failed!\n"
    monkeypatch.setattr(balance.subprocess, "run", fake_ngspice({"balance_boost0": log}))
    with pytest.raises(balance.BenchError, match="failed"):
        balance.run(env, 0)


# main

@pytest.mark.parametrize("cms", [(0.43, 0.41), (0.41, 0.43)])
def test_main_keeps_each_boost_apart_and_the_lower_common_mode(monkeypatch, capsys, tmp_path, cms):
    for name, value in (("SIGNOFF_DIR", str(tmp_path)), ("SIGNOFF_HEADER", "header.spice"),
                        ("SIGNOFF_NETLIST", "cells.spice"), ("SIGNOFF_VDD", str(VDD))):
        monkeypatch.setenv(name, value)
    logs = {"balance_boost0": vote_log([0.0, 0.0, 0.7, 0.7, 0.7], swing=0.12, cm=cms[0]),
            "balance_boost15": vote_log([0.7, 0.7, 0.0, 0.7, 0.0], swing=0.35, cm=cms[1])}
    calls = []
    monkeypatch.setattr(balance.subprocess, "run", fake_ngspice(logs, calls))
    balance.main()
    out = capsys.readouterr().out
    figures = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", out, re.MULTILINE)}
    assert sorted(calls) == ["balance_boost0", "balance_boost15"]
    assert figures["up_share_lowest"] == pytest.approx(1.0, abs=1e-4)
    assert figures["up_share_highest"] == pytest.approx(1 / 3, abs=1e-4)
    assert figures["xp_swing_lowest_mv"] == pytest.approx(120.0)
    assert figures["xp_swing_highest_mv"] == pytest.approx(350.0)
    assert figures["xp_cm_mv"] == pytest.approx(410.0)
    assert figures["votes"] == balance.VOTES
    assert figures["window_ns"] == pytest.approx(2 * 127 * 62.5e-3)
