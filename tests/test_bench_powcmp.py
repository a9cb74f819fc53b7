"""Measurement functions of the power-comparator bench."""

import math
import re
from pathlib import Path

import numpy as np
import pytest

from benchlib import FakeResult, assert_import_is_quiet, load

powcmp = load("powcmp")

VDD = 0.7


def test_import_runs_nothing(monkeypatch, capsys):
    assert_import_is_quiet("powcmp", monkeypatch, capsys)


# protocol

def test_protocol_timing_and_latch_state():
    lines = powcmp.protocol_lines("xcmp", VDD, 2)
    az = next(line for line in lines if line.startswith("Vaz"))
    strobe = next(line for line in lines if line.startswith("Vst"))
    # az starts high for 8 ns, strobe low; a period is 8 + 63.5 + 1 ns
    assert az.split("(")[1].split()[:3] == ["0.7", "0", "8.000000e-09"]
    assert strobe.split("(")[1].split()[:3] == ["0", "0.7", "8.000000e-09"]
    assert float(az.rstrip(")").split()[-1]) == pytest.approx(72.5e-9, rel=1e-9, abs=0)
    assert ".ic v(xcmp.q)=0 v(xcmp.qb)=0.7" in lines
    assert powcmp.strobe_falls(2) == pytest.approx([71.5e-9, 144e-9], rel=1e-12, abs=0)
    assert powcmp.strobe_falls(1, window=10e-9, autozero=9e-9) == pytest.approx([19e-9], rel=1e-12, abs=0)


def test_protocol_breakpoints_surround_each_decision():
    lines = powcmp.protocol_lines("xcmp", VDD, 2)
    train = next(line for line in lines if line.startswith("Vbp"))
    values = np.array(re.fullmatch(r".*pwl\((.*)\)", train).group(1).split(), dtype=float)
    times, levels = values[0::2], values[1::2]
    first, last, spacing = (value * 1e-12 for value in powcmp.DECISION_TRAIN)
    for fall in powcmp.strobe_falls(2):
        near = (times > fall + first - 1e-12) & (times < fall + last)
        assert times[near][0] == pytest.approx(fall + first, abs=1e-15)
        assert times[near][-1] == pytest.approx(fall + last - spacing, abs=1e-15)
        assert np.diff(times[near]) == pytest.approx(spacing, abs=1e-15)
        # every point is a corner
        assert np.all(np.diff(levels[near]) != 0)


# filter sources

@pytest.mark.parametrize("text, value", [("5.81k", 5810.0), ("153.5f", 153.5e-15), ("1meg", 1e6), ("470K", 470e3),
                                         ("2.5e-3", 2.5e-3), ("40", 40.0)])
def test_spice_number(text, value):
    assert powcmp.spice_number(text) == pytest.approx(value, rel=1e-12, abs=0)


@pytest.mark.parametrize("text", ["", "5.81 k", "k5", "1x"])
def test_spice_number_fails_on_garbage(text):
    with pytest.raises(powcmp.BenchError):
        powcmp.spice_number(text)


def test_source_splits_the_filter_and_the_comparator_shares():
    (resistance, capacitance), own = powcmp.source({"rload": "5k", "cload": "150f", "cext": "30f"})
    assert (resistance, capacitance, own) == pytest.approx((5e3, 150e-15, 120e-15), rel=1e-12, abs=0)


# votes

def up_wave(decisions, window=powcmp.WINDOW, autozero=powcmp.AUTOZERO):
    falls = powcmp.strobe_falls(len(decisions), window, autozero)
    time = np.linspace(0, falls[-1] + 2e-9, 20001)
    level = np.zeros_like(time)
    for fall, decision in zip(falls, decisions):
        level[time > fall + 0.3e-9] = VDD if decision else 0.0
    return FakeResult(time, {"v(up)": level})


@pytest.mark.parametrize("decisions", [[True, False, True], [False, True, True], [False, False, True]])
def test_votes_read_each_decision_after_its_strobe(decisions):
    assert powcmp.votes(up_wave(decisions), VDD, 3) == decisions


def test_votes_fail_on_a_short_run_or_a_bad_value():
    result = up_wave([True, False])
    with pytest.raises(powcmp.BenchError, match="before the last decision"):
        powcmp.votes(result, VDD, 3)
    result.vectors["v(up)"][:] = math.nan
    with pytest.raises(powcmp.BenchError, match="NaN"):
        powcmp.votes(result, VDD, 2)


# windows

def test_windows_start_after_a_zero_crossing():
    assert powcmp.windows_for(34) == [(34, 1.0, 0), (34, 1.0, 0)]
    assert powcmp.windows_for(68, sloped=True) == [(68, 1.0, 0), (68, 1.0, 0), (68, powcmp.SLOPE_RATIO, 0),
                                                   (68, 1.0, 90)]
    assert powcmp.windows_for(68, sloped=True, check=True)[4:] == [(68, None, 0)]
    assert powcmp.windows_for(68, opposite=True) == [(68, 1.0, 0), (68, 1.0, 0), (68, 1.0, 180)]


def test_code_run_checks_votes_against_its_floor(monkeypatch, tmp_path):
    env = powcmp.bench.Environment(folder=tmp_path, header="h", netlist="n", vdd=VDD, corner="tt")
    windows = fake_windows(68, 1.0, opposite=1.0)
    # up against 2.2 mV below a threshold of 0: wrong beyond a 2 mV floor, unclear within 2.5 mV
    windows.decisions[:] = [True] * 3
    windows.differences[1:] = [-2.2e-3, -2.2e-3]
    monkeypatch.setattr(powcmp, "simulate", lambda env, name, windows_: windows)
    with pytest.raises(powcmp.BenchError, match="up = 1"):
        powcmp.code_run(env, 68, 0.0, PER_UNIT, opposite=True)
    powcmp.code_run(env, 68, 0.0, PER_UNIT, opposite=True, floor=2.5e-3)


@pytest.mark.parametrize("low, high", [(1.03, 0.99), (0.99, 1.03)])
def test_code_run_averages_the_opposite_phases(monkeypatch, tmp_path, low, high):
    env = powcmp.bench.Environment(folder=tmp_path, header="h", netlist="n", vdd=VDD, corner="tt")
    monkeypatch.setattr(powcmp, "simulate", lambda env, name, windows: fake_windows(68, low, opposite=high))
    run = powcmp.code_run(env, 68, 0.02, PER_UNIT, opposite=True)
    # the mean of 1.03 and 0.99, and half the shift
    assert run["flip"] == pytest.approx(1.02, abs=1e-9)
    with pytest.raises(powcmp.BenchError, match="180 degrees"):
        powcmp.code_run(env, 68, opposite=True)


def test_bench_period_holds_whole_cycles():
    cycle = powcmp.period(autozero=powcmp.BENCH_AUTOZERO)
    assert cycle * powcmp.LOW_FREQUENCY == pytest.approx(round(cycle * powcmp.LOW_FREQUENCY), abs=1e-9)
    assert cycle * powcmp.HIGH_FREQUENCY == pytest.approx(round(cycle * powcmp.HIGH_FREQUENCY), abs=1e-9)
    assert powcmp.BENCH_AUTOZERO >= powcmp.AUTOZERO


# pin_ratio

def pins(high, low, fall=200e-9, steps=100e-12):
    """Both tones sampled on an uneven grid about as coarse as the bench's step."""
    generator = np.random.default_rng(3)
    time = np.cumsum(generator.uniform(0.2, 1.0, int(fall / steps * 2)) * steps)
    time = np.concatenate([[0.0], time[time < fall], [fall]])
    return (time, high * np.sin(2 * np.pi * powcmp.HIGH_FREQUENCY * time + 0.3) + 0.55,
            low * np.sin(2 * np.pi * powcmp.LOW_FREQUENCY * time + 1.1) + 0.48, fall)


@pytest.mark.parametrize("high, low, expected", [(0.2, 0.1, 4.0), (0.1, 0.2, 0.25)])
def test_pin_ratio_known_answer(high, low, expected):
    assert powcmp.pin_ratio(*pins(high, low)) == pytest.approx(expected, rel=1e-6, abs=0)


def test_tone_power_ignores_the_other_tone_and_the_offset():
    time = np.linspace(0, 4 / powcmp.LOW_FREQUENCY, 3001)
    wave = 0.3 * np.cos(2 * np.pi * powcmp.LOW_FREQUENCY * time) + 0.2 * np.sin(2 * np.pi * powcmp.HIGH_FREQUENCY * time)
    assert powcmp.tone_power(time, wave + 0.4, powcmp.LOW_FREQUENCY) == pytest.approx(0.045, rel=1e-6, abs=0)
    assert powcmp.tone_power(time, wave + 0.4, powcmp.HIGH_FREQUENCY) == pytest.approx(0.02, rel=1e-6, abs=0)


def test_pin_ratio_fails_without_signal_or_samples():
    with pytest.raises(powcmp.BenchError, match="no signal"):
        powcmp.pin_ratio(*pins(0.2, 0.0))
    time, high, low, fall = pins(0.2, 0.1)
    with pytest.raises(powcmp.BenchError, match="too few"):
        powcmp.pin_ratio(time, high, low, fall + 1e-9)


# measure

def bench_run(windows, lip_lin=2e-3, high=0.2, low=0.1):
    """A fake transient of the bench's windows: tones at the pins, lip - lin steady, up high."""
    falls = powcmp.strobe_falls(len(windows), autozero=powcmp.BENCH_AUTOZERO)
    time = np.linspace(0, falls[-1] + 1.5e-9, 60001)
    vectors = {f"v(xdut.{node})": np.full_like(time, 0.4) for node in powcmp.TRACED}
    vectors["v(xdut.lip)"] = vectors["v(xdut.lin)"] + lip_lin
    vectors["v(hp)"] = high / 2 * np.sin(2 * np.pi * powcmp.HIGH_FREQUENCY * time)
    vectors["v(hn)"] = -vectors["v(hp)"]
    vectors["v(lp)"] = low / 2 * np.sin(2 * np.pi * powcmp.LOW_FREQUENCY * time)
    vectors["v(ln)"] = -vectors["v(lp)"]
    vectors["v(up)"] = np.full_like(time, VDD)
    vectors["i(vdd)"] = np.full_like(time, -300e-6)
    return FakeResult(time, vectors)


def test_measure_reads_ratios_differences_and_power():
    windows = powcmp.windows_for(68, sloped=True, check=True)
    measured = powcmp.measure(bench_run(windows), VDD, windows)
    assert measured.ratios[:4] == pytest.approx([4.0] * 4, rel=1e-4, abs=0)
    assert measured.ratios[4] is None
    assert measured.differences == pytest.approx([2e-3] * 5, abs=1e-9)
    assert measured.decisions == [True] * 5
    assert measured.power == pytest.approx(300e-6 * VDD, rel=1e-9, abs=0)


def test_measure_fails_on_a_missing_tone():
    windows = powcmp.windows_for(34)
    with pytest.raises(powcmp.BenchError, match="no signal"):
        powcmp.measure(bench_run(windows, low=0.0), VDD, windows)


# slope and flip

def test_slope_known_answer_and_sign():
    assert powcmp.slope([1.0, 1.05], [10e-3, 2e-3]) == pytest.approx(-0.16, rel=1e-9, abs=0)
    assert powcmp.slope([1.05, 1.0], [2e-3, 10e-3]) == pytest.approx(-0.16, rel=1e-9, abs=0)
    with pytest.raises(powcmp.BenchError, match="does not fall"):
        powcmp.slope([1.0, 1.05], [2e-3, 10e-3])
    with pytest.raises(powcmp.BenchError, match="both slope windows"):
        powcmp.slope([1.0, 1.0], [2e-3, 10e-3])
    with pytest.raises(powcmp.BenchError, match="two finite"):
        powcmp.slope([1.0, 1.05], [2e-3, math.nan])


def test_flip_is_the_mean_of_the_phases():
    # +3 mV at 1.00 and -1 mV at 1.01 with 0.2 V per unit: zeros at 1.015 and 1.005
    assert powcmp.flip([1.0, 1.01], [3e-3, -1e-3], -0.2) == pytest.approx(1.01, abs=1e-12)
    assert powcmp.flip([1.01, 1.0], [-1e-3, 3e-3], -0.2) == pytest.approx(1.01, abs=1e-12)
    assert powcmp.flip([1.0], [-2e-3], -0.2) == pytest.approx(0.99, abs=1e-12)


@pytest.mark.parametrize("ratios, differences, per_unit", [([1.0, 1.0], [1e-3], -0.2), ([], [], -0.2),
                                                           ([1.0], [1e-3], 0.2), ([1.0], [math.inf], -0.2)])
def test_flip_fails_on_bad_input(ratios, differences, per_unit):
    with pytest.raises(powcmp.BenchError):
        powcmp.flip(ratios, differences, per_unit)


def test_check_votes():
    powcmp.check_votes([True, False, False], [3e-3, -3e-3, 1e-3])
    with pytest.raises(powcmp.BenchError, match="up = 1"):
        powcmp.check_votes([True, True], [3e-3, -3e-3])
    with pytest.raises(powcmp.BenchError, match="up = 0"):
        powcmp.check_votes([False], [3e-3])


def test_check_votes_around_the_latch_threshold():
    # a 4 mV threshold: +3 mV is a clear down, +7 mV a clear up, +5 mV inside the floor
    powcmp.check_votes([False, True, False, True], [3e-3, 7e-3, 5e-3, 5e-3], latch=4e-3)
    with pytest.raises(powcmp.BenchError, match="threshold of 4 mV"):
        powcmp.check_votes([True], [1e-3], latch=4e-3)
    with pytest.raises(powcmp.BenchError, match="up = 0"):
        powcmp.check_votes([False], [-1e-3], latch=-4e-3)


# latch threshold

def test_staircase_holds_each_value_for_a_period():
    assert powcmp.staircase([1.0, -2.0, 0.5], 10e-9) == (
        "pwl(0 1 1.100000e-08 1 1.200000e-08 -2 2.100000e-08 -2 2.200000e-08 0.5)")
    assert powcmp.staircase([3e-3], 10e-9) == "pwl(0 0.003)"


def test_offset_netlist_puts_a_source_at_the_gate_of_the_lin_device():
    text = powcmp.offset_netlist(NETLIST, [1e-3, -2e-3], 10e-9)
    lines = text.splitlines()
    assert "Nli2 dn b_offset mid vss nmos_slvt l=20n nfin=16" in lines
    index = lines.index("Nli2 dn b_offset mid vss nmos_slvt l=20n nfin=16")
    assert lines[index + 1] == "Vlatch_offset b_offset b " + powcmp.staircase([1e-3, -2e-3], 10e-9)
    assert "Nli1 dp a mid vss nmos_slvt l=20n nfin=9" in lines
    assert text.count("b_offset") == 2


def test_offset_netlist_keeps_the_mismatch():
    text = powcmp.offset_netlist(powcmp.mismatched_netlist(NETLIST, 2), [0.0], 10e-9)
    line = next(line for line in text.splitlines() if line.startswith("Nli2 "))
    assert line.startswith("Nli2 dn b_offset mid vss nmos_slvt l=20n nfin=16 delvtrand=")


def test_offset_netlist_fails_without_the_device():
    with pytest.raises(powcmp.BenchError, match="Nli2"):
        powcmp.offset_netlist(NETLIST.replace("Nli2 dn", "Nlx2 dn"), [0.0], 10e-9)
    # the same name outside powcmp does not count
    outside = NETLIST.replace("Nli2 dn b mid vss nmos_slvt l=20n nfin=16\n", "") + (
        ".subckt other b\nNli2 dn b mid vss nmos_slvt l=20n nfin=16\n.ends other\n")
    with pytest.raises(powcmp.BenchError, match="Nli2"):
        powcmp.offset_netlist(outside, [0.0], 10e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_threshold_brackets_the_flip_of_the_decisions(order):
    # the latch sees lip - lin less the offset: inputs -3, -1, +1, +3 mV, up from +1 mV
    differences = [0.5e-3, 0.5e-3, 0.0, 1e-3][::order]
    offsets = [3.5e-3, 1.5e-3, -1e-3, -2e-3][::order]
    decisions = [False, False, True, True][::order]
    value, lower, upper = powcmp.threshold(differences, offsets, decisions)
    assert (value, lower, upper) == pytest.approx((0.0, -1e-3, 1e-3), abs=1e-12)


@pytest.mark.parametrize("differences, offsets, decisions, message", [
    ([0.0, 0.0], [1e-3, -1e-3], [True, True], "every decision"),
    ([0.0, 0.0], [1e-3, -1e-3], [False, False], "every decision"),
    ([0.0, 0.0], [1e-3, -1e-3], [True, False], "decided down at 1 mV and up at -1 mV"),
    ([0.0], [1e-3, -1e-3], [True, False], "1 differences"),
    ([], [], [], "0 differences"),
    ([math.nan, 0.0], [1e-3, -1e-3], [False, True], "NaN"),
])
def test_threshold_fails_on_garbled_ladders(differences, offsets, decisions, message):
    with pytest.raises(powcmp.BenchError, match=message):
        powcmp.threshold(differences, offsets, decisions)


def fake_deck(latch, residual=0.3e-3, calls=None):
    """A latch copy with the given threshold at lip - lin and a fixed residual there."""

    def latch_deck(env, netlist, seed, offsets, name):
        if calls is not None:
            calls.append((name, list(offsets)))
        return [residual] * len(offsets), [residual - offset > latch for offset in offsets]

    return latch_deck


@pytest.mark.parametrize("latch", [2.2e-3, -0.7e-3, 0.0, 3.7e-3])
def test_latch_search_halves_the_bracket_each_deck(monkeypatch, tmp_path, latch):
    env = powcmp.bench.Environment(folder=tmp_path, header="h", netlist="n", vdd=VDD, corner="tt")
    calls = []
    monkeypatch.setattr(powcmp, "latch_netlist", lambda text, seed: f"latch of seed {seed}")
    monkeypatch.setattr(powcmp, "latch_deck", fake_deck(latch, residual=0.0, calls=calls))
    value, resolution = powcmp.latch_search(env, "text", 7, 4e-3, decks=5)
    assert [name for name, _ in calls] == [f"latch7_{index}" for index in range(5)]
    # the first decision is at zero, the second half the span to the side of the latch
    assert calls[0][1] == pytest.approx([0.0], abs=1e-12)
    assert calls[1][1] == pytest.approx([-2e-3 if latch >= 0 else 2e-3], abs=1e-12)
    # 8 mV in 32 parts
    assert resolution == pytest.approx(0.125e-3, rel=1e-9, abs=0)
    assert abs(value - latch) <= resolution


@pytest.mark.parametrize("latch", [1.3e-3, -2.6e-3])
def test_latch_search_aims_with_the_residual(monkeypatch, tmp_path, latch):
    env = powcmp.bench.Environment(folder=tmp_path, header="h", netlist="n", vdd=VDD, corner="tt")
    calls = []
    monkeypatch.setattr(powcmp, "latch_netlist", lambda text, seed: "n")
    monkeypatch.setattr(powcmp, "latch_deck", fake_deck(latch, residual=0.5e-3, calls=calls))
    value, resolution = powcmp.latch_search(env, "text", 1, 4e-3, decks=6)
    # the first input is the residual of 0.5 mV, which bounds the bracket; after it each offset
    # carries the residual, so the input falls in the middle of what is left
    assert calls[1][1][0] == pytest.approx(0.5e-3 - (2.25e-3 if latch > 0 else -1.75e-3), abs=1e-12)
    assert resolution <= 4e-3 / 16
    assert abs(value - latch) <= resolution


# past the last mark (3.75 mV after five decks) the bracket is never closed
@pytest.mark.parametrize("latch", [4.5e-3, -4.5e-3, 3.9e-3])
def test_latch_search_fails_beyond_the_span(monkeypatch, tmp_path, latch):
    env = powcmp.bench.Environment(folder=tmp_path, header="h", netlist="n", vdd=VDD, corner="tt")
    monkeypatch.setattr(powcmp, "latch_netlist", lambda text, seed: "n")
    monkeypatch.setattr(powcmp, "latch_deck", fake_deck(latch, residual=0.0))
    with pytest.raises(powcmp.BenchError, match="every decision"):
        powcmp.latch_search(env, "text", 1, 4e-3, decks=5)


def test_latch_thresholds_cover_every_seed_and_keep_the_widest_bracket(monkeypatch, tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(NETLIST)
    env = powcmp.bench.Environment(folder=tmp_path, header="h", netlist=str(netlist), vdd=VDD, corner="tt")
    spans = []

    def search(env, text, seed, span):
        spans.append(span)
        return seed * 1e-4, (0.2e-3 if seed == 3 else 0.1e-3)

    monkeypatch.setattr(powcmp, "latch_search", search)
    values, resolution = powcmp.latch_thresholds(env, (1, 2, 3, 4))
    assert values == pytest.approx({1: 1e-4, 2: 2e-4, 3: 3e-4, 4: 4e-4}, abs=1e-12)
    assert resolution == pytest.approx(0.2e-3, abs=1e-12)
    assert spans == pytest.approx([powcmp.LATCH_SIGMAS * 3.125e-3] * 4, rel=1e-9, abs=0)


LATCH_NETLIST = """* cells
.subckt powcmp_tg x y on onb vdd vss nn=1 np=1
Nn x on y vss nmos_lvt l=20n nfin={nn}
Np x onb y vdd pmos_lvt l=20n nfin={np}
.ends powcmp_tg
.subckt powcmp lp ln strobe az up vdd vss
Nazbp azb az vdd vdd pmos_lvt l=20n nfin=2
Npa yn a sy vss nmos_slvt l=20n nfin=8
Rr1 vdd vr {100k*rscale}
Czp zp lip {50f*cscale}
xrzp lip vr az azb vdd vss powcmp_tg nn=1 np=1
Cwp wp jp {50f*cscale}
* StrongARM
Nli1 dp lip lt vss nmos_slvt l=20n nfin=64
Nli2 dn lin lt vss nmos_slvt l=20n nfin=64
Nup1 up qb vdd vdd pmos_lvt l=20n nfin=4
Cw_lip lip vss {cwire}
Cw_sy sy vss {cwire}
Cw_up up vss {cwire}
.ends powcmp
"""


def test_latch_netlist_keeps_the_latch_and_its_own_gates():
    text = powcmp.latch_netlist(LATCH_NETLIST, 5)
    lines = text.splitlines()
    assert lines[0] == ".subckt powcmp_latch_5 strobe az up vdd vss"
    names = [line.split()[0] for line in lines if line and not line.startswith(".")]
    assert names[:6] == ["Nazbp", "Rr1", "Czp", "xrzp", "Nli1", "Nli2"]
    # the first preamplifier, the second stage's store and their wire stay out, and so does the port's wire
    assert "Npa" not in names and "Cwp" not in names and "Cw_sy" not in names and "Cw_up" not in names
    assert "Cw_lip lip vss {cwire}" in lines
    assert "xrzp lip vr az azb vdd vss powcmp_tg_xrzp_5" in lines
    assert ".subckt powcmp_tg_xrzp_5 x y on onb vdd vss" in lines and ".ends powcmp_tg_xrzp_5" in lines
    # the same draws as the seed's whole comparator
    whole = shifts_of(powcmp.mismatched_netlist(LATCH_NETLIST, 5))
    assert shifts_of(text)["Nli2"] == whole["Nli2"]
    assert shifts_of(text)["Nazbp"] == whole["Nazbp"]
    assert powcmp.latch_netlist(LATCH_NETLIST, 6) != text


def test_latch_netlist_fails_without_the_latch():
    with pytest.raises(powcmp.BenchError, match="latch of powcmp"):
        powcmp.latch_netlist(LATCH_NETLIST.replace("Nli2 dn", "Nlx2 dn"), 1)
    with pytest.raises(powcmp.BenchError, match="latch of powcmp"):
        powcmp.latch_netlist(LATCH_NETLIST.replace("xrzp lip", "xqzp lip"), 1)


# spread of the seeds

FRONTS = {1: 1.01, 2: 1.03, 3: 1.02}
LATCHES = {1: 2e-3, 2: -2e-3, 3: 0.0, 4: 4e-3}


@pytest.mark.parametrize("order", [1, -1])
def test_spread_known_answer(order):
    fronts = dict(list(FRONTS.items())[::order])
    latches = dict(list(LATCHES.items())[::order])
    result = powcmp.spread(fronts, latches, -0.1, (1, 2, 3), (1, 2, 3, 4))
    # fronts: errors 1, 3 and 2 %, mean 2 %, sigma 1 %; latches at -0.1 V a unit: -2, 2, 0 and
    # -4 %, mean -1 %, sigma sqrt(20/3) %; together mean 1 %, sigma sqrt(23/3) = 2.769 %
    assert result["front_sigma"] == pytest.approx(0.01, rel=1e-9, abs=0)
    assert result["latch_sigma"] == pytest.approx(math.sqrt(20 / 3) / 100, rel=1e-9, abs=0)
    assert result["mean"] == pytest.approx(0.01, rel=1e-9, abs=0)
    assert result["sigma"] == pytest.approx(math.sqrt(23 / 3) / 100, rel=1e-9, abs=0)
    assert result["bound"] == pytest.approx(0.01 + 3 * math.sqrt(23 / 3) / 100, rel=1e-9, abs=0)


def test_spread_follows_the_sign_of_the_thresholds():
    # a positive threshold needs more lip - lin, so it lowers the flip: opposite signs move the mean by 2 %
    flipped = {seed: -value for seed, value in LATCHES.items()}
    result = powcmp.spread(FRONTS, flipped, -0.1, (1, 2, 3), (1, 2, 3, 4))
    assert result["mean"] == pytest.approx(0.03, rel=1e-9, abs=0)
    assert result["bound"] == pytest.approx(0.03 + 3 * math.sqrt(23 / 3) / 100, rel=1e-9, abs=0)


@pytest.mark.parametrize("fronts, latches, per_unit, message", [
    (FRONTS, {1: 2e-3, 2: -2e-3, 3: 0.0}, -0.1, "latch seeds"),
    (FRONTS, {**LATCHES, 5: 0.0}, -0.1, "latch seeds"),
    ({1: 1.01, 2: 1.03}, LATCHES, -0.1, "front seeds"),
    (FRONTS, {**LATCHES, 2: math.nan}, -0.1, "not a finite number"),
    (FRONTS, {**LATCHES, 2: "-2e-3"}, -0.1, "not a finite number"),
    ({**FRONTS, 3: math.inf}, LATCHES, -0.1, "not a finite number"),
    (FRONTS, LATCHES, 0.1, "slope"),
    (FRONTS, LATCHES, math.nan, "slope"),
])
def test_spread_fails_on_a_missing_seed_or_a_garbled_value(fronts, latches, per_unit, message):
    with pytest.raises(powcmp.BenchError, match=message):
        powcmp.spread(fronts, latches, per_unit, (1, 2, 3), (1, 2, 3, 4))


def test_spread_needs_two_seeds_of_each():
    with pytest.raises(powcmp.BenchError, match="front seeds"):
        powcmp.spread({1: 1.0}, LATCHES, -0.1, (1,), (1, 2, 3, 4))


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
Nli1 dp a mid vss nmos_slvt l=20n nfin=9
Nli2 dn b mid vss nmos_slvt l=20n nfin=16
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
    assert sum("delvtrand=" in line for line in lines) == 7


def test_mismatched_netlist_sigma_follows_the_resolved_fins():
    # draws in netlist order: Xa's two devices, Xb's two, then Ntail
    generator = np.random.default_rng(4)
    fins = [8, 2, 4, 2, 16, 9, 16]
    expected = [generator.normal(0, powcmp.SIGMA_UNIT / math.sqrt(count)) for count in fins]
    text = powcmp.mismatched_netlist(NETLIST, seed=4)
    # the text holds the top level first, so Ntail and the pair come before the copies
    ordered = [float(re.search(r"delvtrand=(\S+)", line).group(1)) for line in text.splitlines()
               if "delvtrand=" in line]
    assert ordered == pytest.approx(expected[4:] + expected[:4], rel=1e-5, abs=0)


def test_mismatched_netlist_is_fixed_by_its_seed():
    assert powcmp.mismatched_netlist(NETLIST, 1) == powcmp.mismatched_netlist(NETLIST, 1)
    assert powcmp.mismatched_netlist(NETLIST, 1) != powcmp.mismatched_netlist(NETLIST, 2)


def test_mismatched_netlist_fails_on_unreadable_netlists():
    with pytest.raises(powcmp.BenchError, match="not in the netlist"):
        powcmp.mismatched_netlist(NETLIST.replace("powcmp a b", "powcmp2 a b"), 1)
    with pytest.raises(powcmp.BenchError, match="no fin count"):
        powcmp.mismatched_netlist(NETLIST.replace("mid vss vss vss nmos_lvt l=20n nfin=16",
                                                  "mid vss vss vss nmos_lvt l=20n"), 1)


def test_latch_sigma_adds_both_devices():
    # 7.5 mV over sqrt(9) and sqrt(16): 2.5 and 1.875 mV, 3.125 mV together
    assert powcmp.latch_sigma(NETLIST) == pytest.approx(3.125e-3, rel=1e-9, abs=0)
    with pytest.raises(powcmp.BenchError, match="Nli1"):
        powcmp.latch_sigma(NETLIST.replace("Nli2 dn", "Nlx2 dn"))


# main: worst error over codes and seeds

PER_UNIT = -0.25  # lip - lin per unit of ratio at the check code


def fake_windows(code, flip, shift=None, pin=0.99, opposite=None):
    """Windows whose lip - lin crosses zero at flip (at 0 degrees) with the pins at pin times the
    nominal ratio; with opposite, a window at 180 degrees that flips there follows; with a shift,
    the check code's slope, 90-degree and quiet windows follow."""
    nominal = code / 10
    per_unit = PER_UNIT * code / powcmp.CHECK_CODE
    ratios = [pin * nominal] * 2
    differences = [0.0, (pin - flip) * per_unit]
    if opposite is not None:
        ratios.append(pin * nominal)
        differences.append((pin - opposite) * per_unit)
    if shift is not None:
        ratios += [pin * powcmp.SLOPE_RATIO * nominal, pin * nominal, None]
        differences += [(pin * powcmp.SLOPE_RATIO - flip) * per_unit, (pin - flip - shift) * per_unit, 1e-3]
    count = len(differences)
    moves = {node: [0.0] * count for node in powcmp.TRACED}
    # the first stores lose 0.5 and -0.25 mV, the second -0.2 and -0.1 mV, the third 0.3 and -0.1 mV,
    # the memory gates 0.2 and 1.2 mV
    moves["kp"][-1], moves["yp"][-1], moves["kn"][-1], moves["yn"][-1] = 2.5e-3, 2e-3, 0.75e-3, 1e-3
    moves["lip"][-1], moves["wp"][-1], moves["lin"][-1], moves["wn"][-1] = 0.3e-3, 0.2e-3, -0.1e-3, 0.1e-3
    moves["ga"][-1], moves["gb"][-1] = 0.2e-3, 1.2e-3
    return powcmp.Windows([difference > 0 for difference in differences], differences, ratios, moves, 200e-6)


SHIFT = 0.04  # the flip at 90 degrees lies this far above the one at 0


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("corner", ["tt", "slow"])
def test_main_reports_the_worst_code_and_seed(monkeypatch, capsys, tmp_path, order, corner):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(NETLIST)
    for name, value in (("SIGNOFF_DIR", str(tmp_path)), ("SIGNOFF_HEADER", "header.spice"),
                        ("SIGNOFF_NETLIST", str(netlist)), ("SIGNOFF_VDD", str(VDD)), ("SIGNOFF_CORNER", corner)):
        monkeypatch.setenv(name, value)
    # flips at 0 degrees; the reported flip adds half the shift
    code_flips = dict(zip(powcmp.CODES, [1.02, 0.93, 1.01][::order]))
    seed_flips = dict(zip(powcmp.SEEDS, [0.96, 1.0, 1.03][::order]))
    # each seed's flip at 0 degrees lies 1 % below and at 180 degrees 1 % above its mean
    opposite = 0.01
    # latch thresholds of +1 mV at odd seeds and -1 mV at even ones: -0.4 and +0.4 %
    latches = {seed: (1e-3 if seed % 2 else -1e-3) * (order if seed <= 3 else 1) for seed in powcmp.LATCH_SEEDS}
    calls, searched = [], []

    def latch_thresholds(env):
        searched.append(env.netlist)
        return latches, 0.3e-3

    def simulate(env, name, windows):
        calls.append(name)
        code = windows[0][0]
        assert all(window[0] == code for window in windows)
        if name.startswith("mismatch"):
            assert env.netlist == str(tmp_path / f"{name}.spice")
            assert windows == powcmp.windows_for(code, opposite=True)
            assert windows[2] == (code, 1.0, 180)
            flip = seed_flips[int(name[8:])]
            return fake_windows(code, flip - opposite, opposite=flip + opposite)
        check = code == powcmp.CHECK_CODE
        assert windows == powcmp.windows_for(code, sloped=check, check=check)
        return fake_windows(code, code_flips[code], SHIFT if check else None)

    monkeypatch.setattr(powcmp, "simulate", simulate)
    monkeypatch.setattr(powcmp, "latch_thresholds", latch_thresholds)
    powcmp.main()
    out = capsys.readouterr().out
    figures = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", out, re.MULTILINE)}
    assert calls[0] == f"code{powcmp.CHECK_CODE}"
    for code, flip in code_flips.items():
        assert figures[f"flip_code{code}"] == pytest.approx(flip + SHIFT / 2, abs=1e-6)
    worst = max(abs(flip + SHIFT / 2 - 1) for flip in code_flips.values()) * 100
    assert worst == pytest.approx(5.0, abs=1e-6)
    assert figures["ratio_error_pct"] == pytest.approx(worst, abs=1e-4)
    # the widest of the seeds' brackets, 0.3 mV against 0.25 V a unit of ratio
    assert figures["latch_resolution_mv"] == pytest.approx(0.3, rel=1e-6, abs=0)
    assert figures["latch_resolution_pct"] == pytest.approx(0.12, rel=1e-6, abs=0)
    assert figures["slope_mv_per_pct"] == pytest.approx(PER_UNIT * 10, rel=1e-6, abs=0)
    assert figures["phase_shift_pct"] == pytest.approx(SHIFT * 100, rel=1e-6, abs=0)
    assert figures["hold_droop_mv"] == pytest.approx(1.2, rel=1e-6, abs=0)
    assert figures["hold_droop_differential_mv"] == pytest.approx(1.0, rel=1e-6, abs=0)
    assert figures["hold_offset_pct"] == pytest.approx(0.4, rel=1e-6, abs=0)
    assert figures["power_uw"] == pytest.approx(200.0, rel=1e-6, abs=0)
    assert figures["latch_sigma_pct"] == pytest.approx(3.125e-3 / 0.25 * 100, rel=1e-6, abs=0)
    # the seeds run at every corner
    assert calls[3:] == [f"mismatch{seed}" for seed in powcmp.SEEDS]
    assert searched == [str(netlist)]
    for seed, flip in seed_flips.items():
        assert figures[f"flip_front_seed{seed}"] == pytest.approx(flip + SHIFT / 2, abs=1e-6)
        assert figures[f"flip_seed{seed}"] == pytest.approx(flip + SHIFT / 2 + latches[seed] / PER_UNIT, abs=1e-6)
    for seed in powcmp.LATCH_SEEDS:
        assert figures[f"latch_threshold_seed{seed}_mv"] == pytest.approx(latches[seed] * 1e3, abs=1e-9)
    # fronts at -2, +2 and +5 %: mean 1.667 %, variance 12.333 %^2; latches at +-0.4 %, ten of
    # each sign, or nine and eleven with the order reversed
    fronts = np.array([-0.02, 0.02, 0.05])
    latch = np.array([latches[seed] / PER_UNIT for seed in powcmp.LATCH_SEEDS])
    mean = fronts.mean() + latch.mean()
    sigma = math.sqrt(12.333333e-4 + latch.var(ddof=1))
    assert figures["ratio_error_mean_pct"] == pytest.approx(mean * 100, abs=1e-4)
    assert figures["ratio_error_sigma_pct"] == pytest.approx(sigma * 100, abs=1e-4)
    assert figures["front_sigma_pct"] == pytest.approx(math.sqrt(12.333333), abs=1e-4)
    assert figures["ratio_error_mismatch_pct"] == pytest.approx((abs(mean) + 3 * sigma) * 100, abs=1e-4)
    assert figures["ratio_error_whole_pct"] == pytest.approx((abs(mean) + 3 * sigma) * 100, abs=1e-4)
    assert figures["ratio_error_whole_pct"] > 12
    assert figures["mismatch_seeds"] == 3
    assert figures["latch_seeds"] == len(powcmp.LATCH_SEEDS) >= 20
    assert (tmp_path / "mismatch1.spice").read_text() == powcmp.mismatched_netlist(NETLIST, 1)


@pytest.mark.parametrize("latch, whole", [(2e-3, 0.57666), (0.0, 5.0)])
def test_main_whole_error_takes_the_worse_of_codes_and_seeds(monkeypatch, capsys, tmp_path, latch, whole):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(NETLIST)
    for name, value in (("SIGNOFF_DIR", str(tmp_path)), ("SIGNOFF_HEADER", "header.spice"),
                        ("SIGNOFF_NETLIST", str(netlist)), ("SIGNOFF_VDD", str(VDD)), ("SIGNOFF_CORNER", "fast")):
        monkeypatch.setenv(name, value)
    nominal = 1.0 if latch else 1.05

    def simulate(env, name, windows):
        code = windows[0][0]
        if name.startswith("mismatch"):
            return fake_windows(code, 1.0 - SHIFT / 2, opposite=1.0 - SHIFT / 2)
        check = code == powcmp.CHECK_CODE
        return fake_windows(code, nominal - SHIFT / 2, SHIFT if check else None)

    # seed 2's threshold of 2 mV puts it at 0.992 and the others at 1.0: mean -0.04 %, sigma
    # 0.1789 %, so |mean| + 3 sigma is 0.577 %; without it the codes' 5 % is the worse
    thresholds = {seed: latch if seed == 2 else 0.0 for seed in powcmp.LATCH_SEEDS}
    monkeypatch.setattr(powcmp, "simulate", simulate)
    monkeypatch.setattr(powcmp, "latch_thresholds", lambda env: (thresholds, 0.1e-3))
    powcmp.main()
    figures = {name: float(value) for name, value in
               re.findall(r"^(\w+) = (\S+)$", capsys.readouterr().out, re.MULTILINE)}
    assert figures["ratio_error_pct"] == pytest.approx(abs(nominal - 1) * 100, abs=1e-6)
    assert figures["flip_seed2"] == pytest.approx(1.0 + latch / PER_UNIT, abs=1e-6)
    assert figures["ratio_error_whole_pct"] == pytest.approx(whole, abs=1e-4)


def test_main_fails_when_a_front_seed_has_no_threshold(monkeypatch, tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(NETLIST)
    for name, value in (("SIGNOFF_DIR", str(tmp_path)), ("SIGNOFF_HEADER", "header.spice"),
                        ("SIGNOFF_NETLIST", str(netlist)), ("SIGNOFF_VDD", str(VDD)), ("SIGNOFF_CORNER", "fast")):
        monkeypatch.setenv(name, value)

    def simulate(env, name, windows):
        code = windows[0][0]
        if name.startswith("mismatch"):
            return fake_windows(code, 1.0, opposite=1.0)
        return fake_windows(code, 1.0, SHIFT if code == powcmp.CHECK_CODE else None)

    thresholds = {seed: 0.0 for seed in powcmp.LATCH_SEEDS if seed != powcmp.SEEDS[1]}
    monkeypatch.setattr(powcmp, "simulate", simulate)
    monkeypatch.setattr(powcmp, "latch_thresholds", lambda env: (thresholds, 0.1e-3))
    with pytest.raises(powcmp.BenchError, match="no latch threshold"):
        powcmp.main()


def test_ratio_errors_runs_no_extra_window(monkeypatch, tmp_path):
    env = powcmp.bench.Environment(folder=tmp_path, header="h", netlist="n", vdd=VDD, corner="fast")
    seen = {}

    def simulate(env, name, windows):
        seen[name] = windows
        code = windows[0][0]
        return fake_windows(code, 1.0, SHIFT if code == powcmp.CHECK_CODE else None)

    monkeypatch.setattr(powcmp, "simulate", simulate)
    errors = powcmp.ratio_errors(env)
    assert sorted(errors) == list(range(34, 101))
    assert errors == {code: pytest.approx(SHIFT / 2, abs=1e-9) for code in range(34, 101)}
    assert sum(len(windows) for windows in seen.values()) == 8


def test_ratio_errors_interpolate_between_the_codes(monkeypatch, tmp_path):
    env = powcmp.bench.Environment(folder=tmp_path, header="h", netlist="n", vdd=VDD, corner="slow")
    flips = {34: 1.03, 68: 0.99, 100: 1.01}

    def simulate(env, name, windows):
        code = windows[0][0]
        return fake_windows(code, flips[code] - SHIFT / 2, SHIFT if code == powcmp.CHECK_CODE else None)

    monkeypatch.setattr(powcmp, "simulate", simulate)
    errors = powcmp.ratio_errors(env)
    assert [errors[code] for code in (34, 68, 100)] == pytest.approx([0.03, -0.01, 0.01], abs=1e-9)
    assert errors[51] == pytest.approx(0.01, abs=1e-9)
    assert errors[84] == pytest.approx(0.0, abs=1e-9)


def test_main_fails_on_a_failed_run(monkeypatch, tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(NETLIST)
    for name, value in (("SIGNOFF_DIR", str(tmp_path)), ("SIGNOFF_HEADER", "header.spice"),
                        ("SIGNOFF_NETLIST", str(netlist)), ("SIGNOFF_VDD", str(VDD)), ("SIGNOFF_CORNER", "fast")):
        monkeypatch.setenv(name, value)

    def simulate(env, name, windows, **timing):
        raise powcmp.BenchError(f"{name}: ngspice exited with 1")

    monkeypatch.setattr(powcmp, "simulate", simulate)
    with pytest.raises(powcmp.BenchError, match="exited"):
        powcmp.main()


@pytest.mark.parametrize("sign", [1, -1])
def test_hold_figures_cover_both_stores(sign):
    windows = fake_windows(68, 1.0, SHIFT)
    # the third stage's stores lose 1.5 and -0.5 mV across their plates, the worst of all
    windows.moves["lip"][-1], windows.moves["zp"][-1] = sign * 1.7e-3, sign * 0.2e-3
    windows.moves["lin"][-1], windows.moves["zn"][-1] = -sign * 0.4e-3, sign * 0.1e-3
    # the second stage's lose 0.3 and 0.2 mV; the plates of the other stores do not move
    windows.moves["jp"][-1], windows.moves["jn"][-1] = sign * 0.3e-3, sign * 0.2e-3
    figures = powcmp.hold_figures(windows, PER_UNIT)
    assert figures["hold_droop_mv"] == pytest.approx(1.5, rel=1e-6, abs=0)
    assert figures["hold_droop_differential_mv"] == pytest.approx(2.0, rel=1e-6, abs=0)
