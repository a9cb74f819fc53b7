"""Measurement functions of the balancing-filter bench."""

import math
import re

import numpy as np
import pytest

from benchlib import FakeResult, assert_import_is_quiet, load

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
    assert expected == pytest.approx(29.14, rel=0, abs=0.01)


def test_corner_takes_the_first_fall():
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


# trim search

def pair(low_error, high_error, gain1=2.0, gain2=1.0):
    return {"gain1": gain1, "gain2": gain2, "corner1_hz": lpf.TARGET_LOW * (1 + low_error),
            "corner2_hz": lpf.TARGET_HIGH * (1 + high_error)}


def test_corner_error_keeps_the_signs_and_picks_the_worst():
    assert lpf.corner_error(pair(0.02, -0.05)) == pytest.approx((0.05, 0.02, -0.05), rel=1e-9, abs=0)
    assert lpf.corner_error(pair(-0.05, 0.02)) == pytest.approx((0.05, -0.05, 0.02), rel=1e-9, abs=0)


@pytest.mark.parametrize("order", [(6, 7), (7, 6)])
def test_nearest_code_takes_the_smaller_worst_error(order):
    # code 6 misses only the low target by 4 %, code 7 misses both by 3 %: code 7 is nearer
    bank = {code: pair(0.5, 0.5) for code in range(16)}
    bank[6] = pair(0.04, 0.0)
    bank[7] = pair(-0.03, 0.03)
    assert lpf.nearest_code({code: bank[code] for code in list(order) + [0, 15]}) == 7


def test_nearest_code_fails_on_nothing():
    with pytest.raises(lpf.BenchError):
        lpf.nearest_code({})


def test_trim_wires_are_binary_bit_zero_first():
    assert lpf.trim_wires(1) == "hi 0 0 0"
    assert lpf.trim_wires(8) == "0 0 0 hi"
    assert lpf.trim_wires(11) == "hi hi 0 hi"
    with pytest.raises(lpf.BenchError):
        lpf.trim_wires(16)


# the AC plot and the log

class Plot(FakeResult):
    """Complex AC vectors looked up by name, as lepsa.raw returns them."""

    def __init__(self, frequency, vectors):
        super().__init__(frequency, {})
        self.vectors = {name.lower(): np.asarray(value, dtype=complex) for name, value in vectors.items()}


def filter_bank(centre, low_slope, high_slope):
    """Gain and corner of every (tag, code): code centre meets both targets, the others miss
    them by a slope per code. The dc gains differ per code, so a wrong code shows."""
    bank = {}
    for code in range(16):
        bank[("l", code)] = (0.80 + 0.01 * code, lpf.TARGET_LOW * (1 + low_slope * (code - centre)))
        bank[("h", code)] = (0.40 + 0.005 * code, lpf.TARGET_HIGH * (1 + high_slope * (code - centre)))
    return bank


def ac_plot(bank, codes=range(16), garble=None, capacitance=2.5e-15):
    drive = INPUT * np.ones_like(SWEEP)
    vectors = {"v(ip)": drive / 2, "v(in)": -drive / 2}
    for code in codes:
        for tag in ("l", "h"):
            gain, corner = bank[(tag, code)]
            response = INPUT * gain / (1 + 1j * SWEEP / corner)
            vectors[f"v({tag}{code}p)"] = response / 2
            vectors[f"v({tag}{code}n)"] = -response / 2
    vectors["i(vcin)"] = 1j * 2 * np.pi * SWEEP * capacitance
    if garble == "output":
        vectors["v(l11p)"][40] = np.nan
    if garble == "input":
        vectors["v(ip)"][40] = np.inf
    return Plot(SWEEP, vectors)


def supply_log(currents=(-20e-6, -30e-6)):
    return "\n".join(f"supply {name} {value!s}" for name, value in zip(("vddl", "vddh"), currents))


def test_responses_divide_out_the_drive():
    frequency, gains = lpf.responses(ac_plot(filter_bank(8, 0.0, 0.0)), [3])
    assert gains[("l", 3)][0] == pytest.approx(0.83, rel=1e-4, abs=0)
    assert gains[("h", 3)][0] == pytest.approx(0.415, rel=1e-4, abs=0)
    assert lpf.corner(frequency, gains[("h", 3)]) == pytest.approx(lpf.TARGET_HIGH, rel=2e-3, abs=0)


@pytest.mark.parametrize("garble", ["output", "input"])
def test_responses_fail_on_nan_data(garble):
    with pytest.raises(lpf.BenchError, match="NaN, infinite|NaN or infinite"):
        lpf.responses(ac_plot(filter_bank(8, 0.03, -0.02), garble=garble), range(16))


def test_responses_fail_on_a_missing_filter():
    with pytest.raises(Exception):
        lpf.responses(ac_plot(filter_bank(8, 0.0, 0.0), codes=[1, 2]), [1, 2, 3])


def test_supply_currents_read_both_rails():
    assert lpf.supply_currents(supply_log()) == {"vddl": -20e-6, "vddh": -30e-6}


@pytest.mark.parametrize("log", [supply_log((-20e-6,)), supply_log(("nan", -30e-6)), supply_log((-20e-6, "garble")),
                                 supply_log() + "\nsupply vddl -1e-6"])
def test_supply_currents_fail_on_a_missing_or_bad_value(log):
    with pytest.raises(lpf.BenchError, match="supply currents"):
        lpf.supply_currents(log)


def test_input_capacitance_at_one_gigahertz():
    assert lpf.input_capacitance(ac_plot(filter_bank(8, 0.0, 0.0), capacitance=1.7e-15)) == \
        pytest.approx(1.7e-15, rel=1e-9, abs=0)


# main and filter_figures, on a written plot

def fake_run(monkeypatch, tmp_path, plot, log):
    for name, value in (("SIGNOFF_DIR", str(tmp_path)), ("SIGNOFF_HEADER", "header.spice"),
                        ("SIGNOFF_NETLIST", "cells.spice"), ("SIGNOFF_VDD", str(VDD))):
        monkeypatch.setenv(name, value)
    decks = []
    monkeypatch.setattr(lpf, "run", lambda folder, name, lines, raw_file=True: decks.append(lines) or (log, None))
    monkeypatch.setattr(lpf.raw, "read", lambda path, plot_name=None: plot)
    return decks


def run_main(monkeypatch, capsys, tmp_path, bank, picked=None, log=None):
    fake_run(monkeypatch, tmp_path, ac_plot(bank), supply_log() if log is None else log)
    monkeypatch.setattr(lpf, "taucal_code", lambda env: picked)
    lpf.main()
    out = capsys.readouterr().out
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", out, re.MULTILINE)}


@pytest.mark.parametrize("centre", [5, 11])
@pytest.mark.parametrize("slopes", [(0.03, -0.02), (-0.02, 0.03)])
def test_main_figures_known_answer(monkeypatch, capsys, tmp_path, centre, slopes):
    figures = run_main(monkeypatch, capsys, tmp_path, filter_bank(centre, *slopes))
    gain1, gain2 = 0.80 + 0.01 * centre, 0.40 + 0.005 * centre
    assert figures["trim_code"] == centre
    assert figures["trim_from_taucal"] == 0
    assert figures["gain1"] == pytest.approx(gain1, rel=1e-4, abs=0)
    assert figures["gain2"] == pytest.approx(gain2, rel=1e-3, abs=0)
    assert figures["gain_ratio"] == pytest.approx(gain1 / gain2, rel=1e-3, abs=0)
    assert figures["corner1_mhz"] == pytest.approx(192.0, rel=2e-3, abs=0)
    assert figures["corner2_mhz"] == pytest.approx(3840.0, rel=2e-3, abs=0)
    assert figures["corner_error_pct"] < 0.2
    steps = 8 - centre
    low, high = slopes[0] * steps, slopes[1] * steps
    assert figures["gain1_code8"] == pytest.approx(0.88, rel=1e-4, abs=0)
    assert figures["gain2_code8"] == pytest.approx(0.44, rel=1e-3, abs=0)
    assert figures["corner1_mhz_code8"] == pytest.approx(192.0 * (1 + low), rel=2e-3, abs=0)
    assert figures["corner2_mhz_code8"] == pytest.approx(3840.0 * (1 + high), rel=2e-3, abs=0)
    assert figures["corner_error_pct_code8"] == pytest.approx(100 * max(abs(low), abs(high)), rel=0, abs=0.2)
    assert figures["cin_ff"] == pytest.approx(2.5, rel=1e-6, abs=0)
    assert figures["power_uw"] == pytest.approx(50e-6 * VDD * 1e6, rel=1e-6, abs=0)


def test_main_takes_the_calibration_code_when_there_is_one(monkeypatch, capsys, tmp_path):
    figures = run_main(monkeypatch, capsys, tmp_path, filter_bank(5, 0.03, -0.02), picked=9)
    assert figures["trim_code"] == 9
    assert figures["trim_from_taucal"] == 1
    assert figures["gain1"] == pytest.approx(0.89, rel=1e-4, abs=0)
    assert figures["corner_error_pct"] == pytest.approx(12.0, rel=0, abs=0.2)


def test_main_fails_on_bad_supply_currents(monkeypatch, capsys, tmp_path):
    with pytest.raises(lpf.BenchError, match="supply currents"):
        run_main(monkeypatch, capsys, tmp_path, filter_bank(8, 0.03, -0.02), log=supply_log(("nan", 1e-6)))


def test_filter_figures_runs_one_code(monkeypatch, tmp_path):
    bank = filter_bank(4, 0.03, -0.02)
    decks = fake_run(monkeypatch, tmp_path, ac_plot(bank, codes=[12]), supply_log())
    figures = lpf.filter_figures(lpf.environment(), 12)
    assert set(figures) == {"gain1", "gain2", "corner1_hz", "corner2_hz"}
    assert figures["gain1"] == pytest.approx(0.92, rel=1e-4, abs=0)
    assert figures["gain2"] == pytest.approx(0.46, rel=1e-3, abs=0)
    assert figures["corner1_hz"] == pytest.approx(lpf.TARGET_LOW * 1.24, rel=2e-3, abs=0)
    assert figures["corner2_hz"] == pytest.approx(lpf.TARGET_HIGH * 0.84, rel=2e-3, abs=0)
    instances = [line for line in decks[0] if re.match(r"x[lh]\d+ ", line)]
    assert len(instances) == 2 and all(" 0 0 hi hi vbn " in line for line in instances)


def test_taucal_code_settles_by_successive_approximation(monkeypatch, tmp_path):
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "taucal.py").write_text(
        "def taucal_figures(env):\n"
        "    return {'tau_ps': [800.0 + 10 * code for code in range(16)], 'target_ps': 862.0,\n"
        "            'margin_mv': [6.2 - code for code in range(16)], 'offset_mv': 0.0}\n")
    monkeypatch.setattr(lpf, "ROOT", tmp_path)
    assert lpf.taucal_code(None) == 6
    (tmp_path / "benches" / "taucal.py").write_text("def taucal_figures(env):\n    return {'tau_ps': [1.0]}\n")
    with pytest.raises(lpf.BenchError, match="taucal"):
        lpf.taucal_code(None)
    (tmp_path / "benches" / "taucal.py").unlink()
    assert lpf.taucal_code(None) is None
