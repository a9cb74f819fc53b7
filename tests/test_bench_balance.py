"""Measurement functions of the spectral-balancing bench."""

import math
import re

import numpy as np
import pytest

from benchlib import FakeResult, assert_import_is_quiet, load
from lepsa import bench

balance = load("balance")

UI = balance.UI
VDD = 0.7
CM = 0.45


def test_import_runs_nothing(monkeypatch, capsys):
    assert_import_is_quiet("balance", monkeypatch, capsys)


def pwl_points(text):
    values = np.array(re.fullmatch(r"v = pwl\(time, (.*)\)", text).group(1).split(", "), dtype=float)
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


# measure: votes and levels read back from the run

def fake_run(ups, latch, swing=0.31, cm=0.43, low=0.1, high=0.3):
    """A transient of WARMUP + VOTES windows: up settles 0.3 ns after each strobe falls, xp carries a
    sine of the given swing about cm, whole cycles in each window, and lip - lin holds each window's value before its decision."""
    count = balance.WARMUP + balance.VOTES
    falls = balance.powcmp.strobe_falls(count, balance.WINDOW)
    time = np.linspace(0, falls[-1] + 1.2e-9, 200001)
    up = np.zeros_like(time)
    difference = np.zeros_like(time)
    start = 0.0
    for fall, level, value in zip(falls, ups, latch):
        up[time > fall + 0.3e-9] = level
        difference[(time > start) & (time <= fall)] = value
        start = fall
    wave = swing / 2 * np.sin(np.pi * time / UI)
    # filter outputs: square waves of the given differential peak, so their mean squares are low^2 and high^2
    square = np.sign(np.sin(np.pi * time / UI))
    return FakeResult(time, {"v(up)": up, "v(xp)": cm + wave / 2, "v(xn)": cm - wave / 2,
                             "v(xpcmp.lip)": difference / 2, "v(xpcmp.lin)": -difference / 2,
                             "v(l1p)": low / 2 * square, "v(l1n)": -low / 2 * square,
                             "v(l2p)": high / 2 * square, "v(l2n)": -high / 2 * square})


COUNT = balance.WARMUP + balance.VOTES


@pytest.mark.parametrize("level, share", [(0.7, 1.0), (0.0, 0.0)])
def test_measure_shares_the_votes_after_the_warm_up(level, share):
    # the warm-up windows vote the other way and must not count
    ups = [0.7 - level] * balance.WARMUP + [level] * balance.VOTES
    latch = [5e-3 if level else -5e-3] * COUNT
    result = balance.measure(fake_run(ups, latch), VDD)
    assert result["share"] == pytest.approx(share, abs=1e-12)
    assert result["latch"] == pytest.approx(latch[balance.WARMUP:], abs=1e-6)
    assert result["swing"] == pytest.approx(0.31, rel=1e-3, abs=0)
    assert result["cm"] == pytest.approx(0.43, abs=1e-4)
    assert result["p1"] == pytest.approx(0.01, rel=1e-3, abs=0)
    assert result["ratio"] == pytest.approx(9.0, rel=1e-3, abs=0)


def test_measure_fails_on_a_bad_or_short_run():
    result = fake_run([0.7] * COUNT, [5e-3] * COUNT)
    result.vectors["v(xp)"][-10000] = math.nan
    with pytest.raises(balance.BenchError, match="NaN"):
        balance.measure(result, VDD)
    result = fake_run([0.7] * COUNT, [5e-3] * COUNT)
    result.vectors["v(up)"][:] = math.nan
    with pytest.raises(balance.BenchError, match="NaN"):
        balance.measure(result, VDD)
    with pytest.raises(balance.BenchError, match="filter outputs"):
        balance.measure(fake_run([0.7] * COUNT, [5e-3] * COUNT, low=0.0), VDD)
    short = fake_run([0.7] * COUNT, [5e-3] * COUNT)
    keep = short.scale < short.scale[-1] - 2e-9
    short.scale = short.scale[keep]
    short.vectors = {name: wave[keep] for name, wave in short.vectors.items()}
    with pytest.raises(balance.BenchError, match="before the last decision"):
        balance.measure(short, VDD)


def test_deck_drives_the_comparator_protocol(tmp_path):
    env = bench.Environment(folder=tmp_path, header="header.spice", netlist="cells.spice", vdd=VDD, corner="tt")
    lines, stop = balance.deck(env, 15)
    assert lines[0] == "* spectral balancing through the 16 dB channel"
    assert ".ic v(xpcmp.q)=0 v(xpcmp.qb)=0.7" in lines
    assert stop == pytest.approx(COUNT * balance.powcmp.period(balance.WINDOW) + 0.1e-9, rel=1e-12, abs=0)
    drivers = [line.split()[0] for line in lines if line.split()[1:3] in (['txp', '0'], ['txn', '0'])]
    assert drivers == ['Btxp', 'Btxn']
    ctle = next(line for line in lines if line.startswith("xctle1"))
    assert ctle.split()[5:20] == ["hi"] * 15
    low = next(line for line in lines if line.startswith("xlpf1")).split()
    high = next(line for line in lines if line.startswith("xlpf2")).split()
    assert low[-4:] == [f"{key}={balance.lpf.LOW[key]}" for key in ("rload", "cload", "cext", "scale")]
    assert high[-4:] == [f"{key}={balance.lpf.HIGH[key]}" for key in ("rload", "cload", "cext", "scale")]
    ratio = next(line for line in lines if line.startswith("xpcmp")).split()[7:14]
    assert ratio == ["0", "0", "hi", "0", "0", "0", "hi"]  # 68, bit 0 first


def test_run_passes_a_failed_simulation_on(monkeypatch, tmp_path):
    def failing(*args, **kwargs):
        raise balance.BenchError("balance_boost0: ngspice exited with 1")

    monkeypatch.setattr(balance.bench, "run", failing)
    env = bench.Environment(folder=tmp_path, header="h", netlist="n", vdd=VDD, corner="tt")
    with pytest.raises(balance.BenchError, match="exited"):
        balance.run(env, 0)


# main

@pytest.mark.parametrize("cms", [(0.43, 0.41), (0.41, 0.43)])
def test_main_keeps_each_boost_apart_and_the_lower_common_mode(monkeypatch, capsys, tmp_path, cms):
    for name, value in (("SIGNOFF_DIR", str(tmp_path)), ("SIGNOFF_HEADER", "header.spice"),
                        ("SIGNOFF_NETLIST", "cells.spice"), ("SIGNOFF_VDD", str(VDD))):
        monkeypatch.setenv(name, value)
    results = {0: {"share": 1.0, "swing": 0.12, "cm": cms[0], "latch": [8e-3, 6e-3], "p1": 4e-4, "ratio": 2.5},
               15: {"share": 0.0, "swing": 0.35, "cm": cms[1], "latch": [-9e-3, -12e-3], "p1": 1e-4, "ratio": 12.0}}
    calls = []

    def run(env, boost):
        calls.append(boost)
        return results[boost]

    monkeypatch.setattr(balance, "run", run)
    balance.main()
    out = capsys.readouterr().out
    figures = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", out, re.MULTILINE)}
    assert sorted(calls) == [0, 15]
    assert figures["up_share_lowest"] == pytest.approx(1.0, abs=1e-4)
    assert figures["up_share_highest"] == pytest.approx(0.0, abs=1e-4)
    assert figures["latch_lowest_mv"] == pytest.approx(6.0, abs=1e-4)
    assert figures["latch_highest_mv"] == pytest.approx(-9.0, abs=1e-4)
    assert figures["p2_over_p1_lowest"] == pytest.approx(2.5)
    assert figures["p2_over_p1_highest"] == pytest.approx(12.0)
    assert figures["lpf1_rms_lowest_mv"] == pytest.approx(20.0)
    assert figures["lpf1_rms_highest_mv"] == pytest.approx(10.0)
    assert figures["xp_swing_lowest_mv"] == pytest.approx(120.0)
    assert figures["xp_swing_highest_mv"] == pytest.approx(350.0)
    assert figures["xp_cm_mv"] == pytest.approx(410.0)
    assert figures["votes"] == balance.VOTES
    assert figures["window_ns"] == pytest.approx(2 * 127 * 62.5e-3)
