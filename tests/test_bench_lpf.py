"""Measurement functions of the balancing-filter bench."""

import math
import os
import re

import numpy as np
import pytest

from benchlib import assert_import_is_quiet, load

lpf = load("lpf")

VDD = 0.7
SWEEP = np.logspace(6, 11, 201)      # ac dec 40 1e6 1e11
INPUT = 0.9                          # pad-to-filter divider of the bench source


def test_import_runs_nothing(monkeypatch, capsys):
    assert_import_is_quiet("lpf", monkeypatch, capsys)


def one_pole(gain, corner, frequency=SWEEP):
    return gain / np.sqrt(1 + (frequency / corner) ** 2)


# corner

@pytest.mark.parametrize("target", [lpf.TARGET_LOW, lpf.TARGET_HIGH])
@pytest.mark.parametrize("gain", [0.4, 2.5])
def test_corner_of_a_single_pole(target, gain):
    assert lpf.corner(SWEEP, one_pole(gain, target)) == pytest.approx(target, rel=2e-3, abs=0)


def test_corner_interpolates_in_log_frequency():
    # 0.7071 lies 0.535 of the way from 0.8 to 0.6, so the corner is 10 * 10**0.4645 Hz
    limit = 1 / math.sqrt(2)
    expected = 10 * 10 ** ((0.8 - limit) / 0.2)
    assert lpf.corner([1.0, 10.0, 100.0, 1000.0], [1.0, 0.8, 0.6, 0.1]) == pytest.approx(expected, rel=1e-12, abs=0)
    assert expected == pytest.approx(29.14, abs=0.01)


def test_corner_takes_the_first_fall():
    # a response that recovers above the limit later still has its corner at the first fall
    gain = one_pole(1.0, 1e8)
    gain[SWEEP > 1e10] = 1.0
    assert lpf.corner(SWEEP, gain) == pytest.approx(1e8, rel=2e-3, abs=0)


def test_corner_fails_without_a_fall():
    with pytest.raises(lpf.BenchError, match="never falls"):
        lpf.corner(SWEEP, np.ones_like(SWEEP))
    with pytest.raises(lpf.BenchError, match="never falls"):
        lpf.corner(SWEEP, one_pole(1.0, 1e12))


@pytest.mark.parametrize("position", ["start", "before", "at", "after"])
@pytest.mark.parametrize("bad", [np.nan, np.inf])
def test_corner_fails_on_a_bad_gain_point(position, bad):
    gain = one_pole(1.0, lpf.TARGET_LOW)
    first_below = int(np.nonzero(gain < gain[0] / math.sqrt(2))[0][0])
    index = {"start": 0, "before": first_below - 3, "at": first_below, "after": first_below + 20}[position]
    gain[index] = bad
    with pytest.raises(lpf.BenchError, match="NaN or infinite"):
        lpf.corner(SWEEP, gain)


def test_corner_fails_on_a_garbled_sweep():
    gain = one_pole(1.0, lpf.TARGET_LOW)
    with pytest.raises(lpf.BenchError, match="gain points"):
        lpf.corner(SWEEP, gain[:-1])
    with pytest.raises(lpf.BenchError, match="gain points"):
        lpf.corner([], [])
    with pytest.raises(lpf.BenchError, match="not ascending"):
        lpf.corner(SWEEP[::-1], gain)
    with pytest.raises(lpf.BenchError, match="not ascending"):
        lpf.corner(SWEEP, -gain)
    frequency = SWEEP.copy()
    frequency[50] = np.nan
    with pytest.raises(lpf.BenchError, match="NaN or infinite"):
        lpf.corner(frequency, gain)


# gain figures, trim search and the rest of main, on a written sweep

def filter_bank(centre, low_slope, high_slope):
    """Gain and corner of every (tag, code): code centre meets both targets, the others miss
    them by a slope per code. The dc gains differ per code, so a wrong code shows."""
    bank = {}
    for code in range(16):
        bank[(0, code)] = (0.80 + 0.01 * code, lpf.TARGET_LOW * (1 + low_slope * (code - centre)))
        bank[(1, code)] = (0.40 + 0.005 * code, lpf.TARGET_HIGH * (1 + high_slope * (code - centre)))
    return bank


def write_sweep(folder, bank, currents=(-20e-6, -30e-6), garble=None):
    columns = [SWEEP, np.full_like(SWEEP, INPUT)]
    for code in range(16):
        for tag in (0, 1):
            gain, corner = bank[(tag, code)]
            columns += [SWEEP, INPUT * one_pole(gain, corner)]
    data = np.column_stack(columns)
    cin = np.column_stack([SWEEP, 2.5e-15 + 1e-24 * SWEEP])
    if garble == "output":
        data[40, 3 + 2 * 11] = np.nan
    if garble == "input":
        data[40, 1] = np.inf
    if garble == "cin":
        cin[160, 1] = np.nan
    np.savetxt(os.path.join(folder, "lpf_ac.dat"), data)
    np.savetxt(os.path.join(folder, "lpf_cin.dat"), cin)
    return "\n".join(f"i({name}) = {value!s}" for name, value in zip(("vddl", "vddh"), currents))


def run_main(monkeypatch, capsys, tmp_path, bank, **options):
    for name, value in (("SIGNOFF_DIR", str(tmp_path)), ("SIGNOFF_HEADER", "header.spice"),
                        ("SIGNOFF_NETLIST", "cells.spice"), ("SIGNOFF_VDD", str(VDD))):
        monkeypatch.setenv(name, value)
    monkeypatch.setattr(lpf, "run_deck", lambda env, name, lines: write_sweep(env["dir"], bank, **options))
    lpf.main()
    out = capsys.readouterr().out
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", out, re.MULTILINE)}


@pytest.mark.parametrize("centre", [5, 11])
@pytest.mark.parametrize("slopes", [(0.03, -0.02), (-0.02, 0.03)])
def test_main_figures_known_answer(monkeypatch, capsys, tmp_path, centre, slopes):
    figures = run_main(monkeypatch, capsys, tmp_path, filter_bank(centre, *slopes))
    gain1, gain2 = 0.80 + 0.01 * centre, 0.40 + 0.005 * centre
    assert figures["trim_code"] == centre
    assert figures["gain1"] == pytest.approx(gain1, rel=1e-4, abs=0)
    assert figures["gain2"] == pytest.approx(gain2, rel=1e-3, abs=0)
    assert figures["gain_ratio"] == pytest.approx(gain1 / gain2, rel=1e-3, abs=0)
    assert figures["corner1_mhz"] == pytest.approx(192.0, rel=2e-3, abs=0)
    assert figures["corner2_mhz"] == pytest.approx(3840.0, rel=2e-3, abs=0)
    assert figures["corner_error_pct"] < 0.2
    # code 8 is off by (8 - centre) steps of each slope; the worst of the two is reported
    steps = 8 - centre
    low, high = slopes[0] * steps, slopes[1] * steps
    assert figures["gain1_code8"] == pytest.approx(0.88, rel=1e-4, abs=0)
    assert figures["gain2_code8"] == pytest.approx(0.44, rel=1e-3, abs=0)
    assert figures["corner1_mhz_code8"] == pytest.approx(192.0 * (1 + low), rel=2e-3, abs=0)
    assert figures["corner2_mhz_code8"] == pytest.approx(3840.0 * (1 + high), rel=2e-3, abs=0)
    assert figures["corner_error_pct_code8"] == pytest.approx(100 * max(abs(low), abs(high)), abs=0.2)
    assert figures["cin_ff"] == pytest.approx(3.5, rel=1e-6, abs=0)
    assert figures["power_uw"] == pytest.approx(50e-6 * VDD * 1e6, rel=1e-6, abs=0)


def test_main_picks_the_code_with_the_smaller_worst_error(monkeypatch, capsys, tmp_path):
    # code 6 misses only the low target by 4 %, code 7 misses both by 3 %: code 7 is nearer
    bank = filter_bank(20, 0.0, 0.0)
    for code in range(16):
        bank[(0, code)] = (bank[(0, code)][0], lpf.TARGET_LOW * 1.5)
    bank[(0, 6)] = (bank[(0, 6)][0], lpf.TARGET_LOW * 1.04)
    bank[(1, 6)] = (bank[(1, 6)][0], lpf.TARGET_HIGH)
    bank[(0, 7)] = (bank[(0, 7)][0], lpf.TARGET_LOW * 0.97)
    bank[(1, 7)] = (bank[(1, 7)][0], lpf.TARGET_HIGH * 1.03)
    figures = run_main(monkeypatch, capsys, tmp_path, bank)
    assert figures["trim_code"] == 7
    assert figures["corner_error_pct"] == pytest.approx(3.0, abs=0.2)


@pytest.mark.parametrize("garble", ["output", "input", "cin"])
def test_main_fails_on_nan_data(monkeypatch, capsys, tmp_path, garble):
    with pytest.raises(lpf.BenchError, match="NaN or infinite"):
        run_main(monkeypatch, capsys, tmp_path, filter_bank(8, 0.03, -0.02), garble=garble)


@pytest.mark.parametrize("currents", [(-20e-6,), ("nan", -30e-6), (-20e-6, "inf")])
def test_main_fails_on_bad_supply_currents(monkeypatch, capsys, tmp_path, currents):
    with pytest.raises(lpf.BenchError, match="supply currents"):
        run_main(monkeypatch, capsys, tmp_path, filter_bank(8, 0.03, -0.02), currents=currents)
