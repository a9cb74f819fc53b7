"""Measurement functions of the slicer bench, with ngspice replaced by a model slicer."""

import math
import re

import numpy as np
import pytest

from benchlib import assert_import_is_quiet, load, square

slicer = load("slicer")

PERIOD = slicer.PERIOD
VDD = 0.7


def test_import_runs_nothing(monkeypatch, capsys):
    assert_import_is_quiet("slicer", monkeypatch, capsys)


@pytest.fixture
def env(tmp_path):
    return {"dir": str(tmp_path), "header": "header.spice", "netlist": "cells.spice", "vdd": VDD}


def pwl_source(lines, name):
    line = next(line for line in lines if line.startswith(f"{name} "))
    values = np.array(re.search(r"pwl\((.*)\)", line).group(1).split(), dtype=float)
    return values[0::2], values[1::2]


# staircase

@pytest.mark.parametrize("sign", [+1, -1])
def test_staircase_holds_each_level_over_its_edge(sign):
    levels = np.array([-4e-3, 1e-3, 2.5e-3, 7e-3])
    times, values = pwl_source([f"V x 0 pwl({slicer.staircase(levels, sign)})"], "V")
    for cycle, level in enumerate(levels):
        edge = slicer.edge_time(cycle)
        for at in (edge - PERIOD / 3, edge, edge + PERIOD / 3):
            assert np.interp(at, times, values) == pytest.approx(slicer.COMMON_MODE + sign * level / 2, abs=1e-6)


# threshold search

class ModelSlicer:
    """Decides on the differential input at each clock edge; a high decision raises its next threshold
    by memory, as the trace of the last decision does on transistors."""

    def __init__(self, thresholds, memory=0.0, wrong_band=None):
        self.thresholds = thresholds
        self.memory = memory
        self.wrong_band = wrong_band
        self.runs = 0

    def run_deck(self, env, name, lines, data_file, stop):
        self.runs += 1
        probes = re.search(r"wrdata \S+ (.*)$", lines[-2]).group(1).split()
        time = np.arange(0, stop + 1e-12, 1e-12)
        columns = []
        for probe in probes:
            instance = re.fullmatch(r"v\(outp_(\w+),outn_\1\)", probe).group(1)
            times_p, values_p = pwl_source(lines, f"Vp_{instance}")
            times_n, values_n = pwl_source(lines, f"Vn_{instance}")
            output = np.zeros_like(time)
            high = False
            cycle = 0
            while slicer.edge_time(cycle) < stop:
                edge = slicer.edge_time(cycle)
                difference = np.interp(edge, times_p, values_p) - np.interp(edge, times_n, values_n)
                threshold = self.thresholds[instance] + (self.memory if high else 0.0)
                high = difference > threshold
                if self.wrong_band is not None and self.wrong_band[0] < difference < self.wrong_band[1]:
                    high = False
                output[time >= edge + 30e-12] = 0.9 * VDD if high else -0.9 * VDD
                cycle += 1
            columns += [time, output]
        return np.column_stack(columns)


def search(monkeypatch, env, model, names):
    monkeypatch.setattr(slicer, "run_deck", model.run_deck)
    return slicer.find_offsets(env, names)


THRESHOLDS = {"slicer": 0.05e-3, "slicer_seed1": 3.21e-3, "slicer_seed2": -17.4e-3, "slicer_seed3": 41.0e-3}


@pytest.mark.parametrize("order", [1, -1])
def test_find_offsets_known_thresholds(monkeypatch, env, order):
    names = list(THRESHOLDS)[::order]
    model = ModelSlicer(THRESHOLDS)
    offsets, brackets = search(monkeypatch, env, model, names)
    assert model.runs == slicer.STAGES
    for index, name in enumerate(names):
        low, high = brackets[index]
        assert low < THRESHOLDS[name] <= high
        assert high - low < 0.5e-3
        assert offsets[name] == pytest.approx(THRESHOLDS[name], abs=0.25e-3)


def test_find_offsets_accepts_a_late_low_within_memory(monkeypatch, env):
    monkeypatch.setattr(slicer, "run_deck", ModelSlicer({"slicer": 3.0e-3}, memory=0.6e-3).run_deck)
    patterns = []
    search_stage = slicer.search_stage

    def recording(*args):
        levels, decisions = search_stage(*args)
        patterns.append("".join(map(str, decisions["slicer"])))
        return levels, decisions

    monkeypatch.setattr(slicer, "search_stage", recording)
    offsets, _ = slicer.find_offsets(env, ["slicer"])
    assert any("10" in pattern for pattern in patterns)
    assert offsets["slicer"] == pytest.approx(3.0e-3, abs=0.5e-3)


@pytest.mark.parametrize("threshold", [75e-3, -75e-3])
def test_find_offsets_fails_outside_the_span(monkeypatch, env, threshold):
    with pytest.raises(slicer.BenchError, match="outside"):
        search(monkeypatch, env, ModelSlicer({"slicer": threshold}), ["slicer"])


def test_find_offsets_fails_on_scattered_decisions(monkeypatch, env):
    model = ModelSlicer({"slicer": -40e-3}, wrong_band=(10e-3, 20e-3))
    with pytest.raises(slicer.BenchError, match="not monotonic"):
        search(monkeypatch, env, model, ["slicer"])


def test_search_stage_fails_on_an_unsettled_output(monkeypatch, env):
    model = ModelSlicer({"slicer": 1e-3})

    def weak(*args):
        data = model.run_deck(*args)
        data[:, 1::2] *= 0.5
        return data

    monkeypatch.setattr(slicer, "run_deck", weak)
    with pytest.raises(slicer.BenchError, match="settle"):
        slicer.search_stage(env, 1, ["slicer"], [(-60e-3, 60e-3)])


def test_search_stage_fails_on_a_nan_output(monkeypatch, env):
    model = ModelSlicer({"slicer": 1e-3})

    def garbled(*args):
        data = model.run_deck(*args)
        data[len(data) // 2:, 1] = np.nan
        return data

    monkeypatch.setattr(slicer, "run_deck", garbled)
    with pytest.raises(slicer.BenchError, match="NaN or infinite"):
        slicer.search_stage(env, 1, ["slicer"], [(-60e-3, 60e-3)])


# delay and power

def delay_data(delays, currents):
    """Clock, outputs and supply current of the three common-mode instances; outputs latch the sign."""
    cycles = 12
    stop = slicer.edge_time(cycles - 1) + PERIOD
    time = np.arange(0, stop + 1e-12, 0.5e-12)
    signs = np.array([1 if cycle % 2 == 0 else -1 for cycle in range(cycles)])
    clock = square(time, PERIOD, slicer.edge_time(0), high=VDD, edge=slicer.CLOCK_EDGE)
    columns = []
    for (delay_p, delay_n), current in zip(delays, currents):
        outp = np.zeros_like(time)
        outn = np.full_like(time, VDD)
        for cycle in range(cycles):
            edge = slicer.edge_time(cycle)
            outp[time >= edge + delay_p] = VDD if signs[cycle] > 0 else 0.0
            outn[time >= edge + delay_n] = 0.0 if signs[cycle] > 0 else VDD
        for wave in (clock, outp, outn, np.full_like(time, -current)):
            columns += [time, wave]
    return np.column_stack(columns)


@pytest.mark.parametrize("delays", [[(30e-12, 28e-12), (33e-12, 45e-12), (25e-12, 26e-12)],
                                    [(45e-12, 20e-12), (30e-12, 31e-12), (26e-12, 25e-12)]])
def test_delay_and_power_known_answer(monkeypatch, env, delays):
    data = delay_data(delays, [30e-6, 20e-6, 40e-6])
    monkeypatch.setattr(slicer, "run_deck", lambda *args: data)
    delay, power = slicer.delay_and_power(env)
    assert delay == pytest.approx(45e-12, abs=1e-12)
    assert power == pytest.approx(20e-6 * VDD, rel=1e-3, abs=0)


def test_delay_and_power_fails_on_a_wrong_decision(monkeypatch, env):
    data = delay_data([(30e-12, 30e-12)] * 3, [20e-6] * 3)
    outp, outn = data[:, 2 * 5 + 1].copy(), data[:, 2 * 6 + 1].copy()
    data[:, 2 * 5 + 1], data[:, 2 * 6 + 1] = outn, outp
    monkeypatch.setattr(slicer, "run_deck", lambda *args: data)
    with pytest.raises(slicer.BenchError, match="wrong or missing decision"):
        slicer.delay_and_power(env)


@pytest.mark.parametrize("column", [1, 7, 23])
def test_delay_and_power_fails_on_nan(monkeypatch, env, column):
    data = delay_data([(30e-12, 30e-12)] * 3, [20e-6] * 3)
    data[len(data) // 2, column] = np.nan
    monkeypatch.setattr(slicer, "run_deck", lambda *args: data)
    with pytest.raises(slicer.BenchError, match="NaN or infinite"):
        slicer.delay_and_power(env)


def test_delay_and_power_fails_on_a_missing_column(monkeypatch, env):
    data = delay_data([(30e-12, 30e-12)] * 3, [20e-6] * 3)[:, :-2]
    monkeypatch.setattr(slicer, "run_deck", lambda *args: data)
    with pytest.raises(slicer.BenchError, match="missing"):
        slicer.delay_and_power(env)


# input capacitance

def cin_row(capacitances):
    frequency = 8e9
    row = []
    for index, capacitance in enumerate(capacitances):
        row += [frequency, (-1) ** index * 2 * math.pi * frequency * capacitance]
    return np.array([row])


@pytest.mark.parametrize("capacitances", [[1.0e-15, 1.4e-15, 0.9e-15, 1.2e-15],
                                          [1.4e-15, 0.9e-15, 1.2e-15, 1.0e-15]])
def test_input_capacitance_is_the_largest_case(monkeypatch, env, capacitances):
    monkeypatch.setattr(slicer, "run_deck", lambda *args: cin_row(capacitances))
    assert slicer.input_capacitance(env) == pytest.approx(1.4e-15, rel=1e-9, abs=0)


@pytest.mark.parametrize("bad_case", [0, 2])
@pytest.mark.parametrize("bad", [np.nan, np.inf])
def test_input_capacitance_fails_on_nan(monkeypatch, env, bad_case, bad):
    capacitances = [1.0e-15, 1.4e-15, 0.9e-15, 1.2e-15]
    capacitances[bad_case] = bad
    monkeypatch.setattr(slicer, "run_deck", lambda *args: cin_row(capacitances))
    with pytest.raises(slicer.BenchError, match="input capacitance reads"):
        slicer.input_capacitance(env)


def test_input_capacitance_fails_on_a_missing_case(monkeypatch, env):
    monkeypatch.setattr(slicer, "run_deck", lambda *args: cin_row([1.0e-15, 1.4e-15, 0.9e-15]))
    with pytest.raises(slicer.BenchError, match="for 4 cases"):
        slicer.input_capacitance(env)


# seeded copies

NETLIST = """* slicer
.subckt slicer inp inn clk outp outn vdd vss
* input pair
Nin1 xp inp tail vss nmos_lvt l=20n nfin=16 $ 16 fins: 1.9 mV sigma
Nin2 xn inn tail vss nmos_lvt l=20n nfin=16
Ntail tail clk vss vss nmos_lvt l=20n nfin=4
Cw_tail tail vss {cwire}
.ends slicer
"""


def test_slicer_body_and_seeded_copy(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(NETLIST)
    ports, body = slicer.slicer_body(str(path))
    assert ports == ["inp", "inn", "clk", "outp", "outn", "vdd", "vss"]
    lines, devices = slicer.mismatched_copy(ports, body, seed=7)
    assert devices == 3
    assert lines[0] == ".subckt slicer_seed7 inp inn clk outp outn vdd vss"
    assert lines[-1] == ".ends slicer_seed7"
    shifted = [line for line in lines if "delvtrand=" in line]
    assert len(shifted) == 3 and all(line.startswith("N") for line in shifted)
    assert lines == slicer.mismatched_copy(ports, body, seed=7)[0]
    assert lines != slicer.mismatched_copy(ports, body, seed=8)[0]


def test_seeded_sigma_falls_with_fins():
    body = [f"N{index} d g s vss nmos_lvt l=20n nfin=4" for index in range(3000)]
    lines, _ = slicer.mismatched_copy(["d", "g", "s", "vss"], body, seed=1)
    shifts = np.array([float(line.split("delvtrand=")[1]) for line in lines[1:-1]])
    assert shifts.std() == pytest.approx(slicer.SIGMA_UNIT / 2, rel=0.05, abs=0)


def test_seeded_copy_fails_on_unreadable_lines(tmp_path):
    with pytest.raises(slicer.BenchError):
        slicer.mismatched_copy(["a"], ["Nin1 a b c d nmos_lvt l=20n nfin={k}"], seed=1)
    with pytest.raises(slicer.BenchError):
        slicer.mismatched_copy(["a"], ["Nin1 a b c d nmos_lvt l=20n nfin=4 delvtrand=1m"], seed=1)
    with pytest.raises(slicer.BenchError):
        slicer.mismatched_copy(["a"], ["Cw a 0 1f"], seed=1)
    path = tmp_path / "cells.spice"
    path.write_text(NETLIST.replace("Ntail", "Xtail"))
    with pytest.raises(slicer.BenchError):
        slicer.slicer_body(str(path))
    path.write_text(NETLIST.replace(".subckt slicer ", ".subckt slicer2 "))
    with pytest.raises(slicer.BenchError):
        slicer.slicer_body(str(path))
