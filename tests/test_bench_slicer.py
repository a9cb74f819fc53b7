"""Measurement functions of the slicer bench, with ngspice replaced by a model slicer."""

import math
import re
from pathlib import Path

import numpy as np
import pytest

from benchlib import assert_import_is_quiet, load, square
from lepsa import bench, mismatch

slicer = load("slicer")

PERIOD = slicer.PERIOD
VDD = 0.7


def test_import_runs_nothing(monkeypatch, capsys):
    assert_import_is_quiet("slicer", monkeypatch, capsys)


@pytest.fixture
def env(tmp_path):
    return bench.Environment(folder=tmp_path, header="header.spice", netlist=str(tmp_path / "cells.spice"),
                             vdd=VDD, corner="tt")


def pwl_source(lines, name):
    line = next(line for line in lines if line.startswith(f"{name} "))
    values = np.array(re.search(r"pwl\(time, (.*)\)", line).group(1).split(", "), dtype=float)
    return values[0::2], values[1::2]


def probed_inputs(lines):
    """Each probed instance of a deck with the PWL points of its two inputs."""
    probes = re.search(r"wrdata \S+ (.*)$", lines[-2]).group(1).split()
    for probe in probes:
        instance = re.fullmatch(r"v\(outp_(\w+),outn_\1\)", probe).group(1)
        yield instance, pwl_source(lines, f"Bp_{instance}"), pwl_source(lines, f"Bn_{instance}")


# staircase

@pytest.mark.parametrize("sign", [+1, -1])
def test_staircase_holds_each_level_over_its_edge(sign):
    levels = np.array([-4e-3, 1e-3, 2.5e-3, 7e-3])
    times, values = pwl_source([slicer.pwl_source("Bx", "x", slicer.staircase(levels, sign))], "Bx")
    for cycle, level in enumerate(levels):
        edge = slicer.edge_time(cycle)
        for at in (edge - PERIOD / 3, edge, edge + PERIOD / 3):
            assert np.interp(at, times, values) == pytest.approx(slicer.COMMON_MODE + sign * level / 2, abs=1e-6)


@pytest.mark.parametrize("edge", [slicer.CLOCK_EDGE, slicer.APERTURE_CLOCK_EDGE])
def test_clock_source_is_the_pulse_trapezoid(edge):
    expression = re.fullmatch(r"Bclk clksrc 0 v=(.*)", slicer.clock_source(edge)).group(1)
    time = np.arange(0, 6 * PERIOD, 0.25e-12)
    names = {"time": time, "min": np.minimum, "max": np.maximum, "floor": np.floor,
             "u": lambda x: (x > 0).astype(float)}
    wave = eval(expression.replace("{vdd}", str(VDD)), names)
    expected = np.where(time < slicer.CLOCK_DELAY, 0.0, square(time, PERIOD, slicer.edge_time(0, edge), high=VDD, edge=edge))
    assert np.max(np.abs(wave - expected)) < 1e-9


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
        time = np.arange(0, stop + 1e-12, 1e-12)
        columns = []
        for instance, (times_p, values_p), (times_n, values_n) in probed_inputs(lines):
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


THRESHOLDS = {"slicer": 0.05e-3, "slicer_seed1": 3.21e-3, "slicer_seed2": -17.4e-3, "slicer_seed3": 24.0e-3}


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
    monkeypatch.setattr(slicer, "run_deck", ModelSlicer({"slicer": 2.3e-3}, memory=0.6e-3).run_deck)
    patterns = []
    search_stage = slicer.search_stage

    def recording(*args):
        levels, decisions = search_stage(*args)
        patterns.append("".join(map(str, decisions["slicer"])))
        return levels, decisions

    monkeypatch.setattr(slicer, "search_stage", recording)
    offsets, _ = slicer.find_offsets(env, ["slicer"])
    assert any("10" in pattern for pattern in patterns)
    assert offsets["slicer"] == pytest.approx(2.3e-3, abs=0.5e-3)


# 9.0 mV turns at the top level of the second stage's span, which is not simulated
@pytest.mark.parametrize("thresholds", [THRESHOLDS, {"slicer": 9.0e-3, "slicer_seed1": -0.2e-3}])
def test_later_stages_skip_the_top_level(monkeypatch, env, thresholds):
    model = ModelSlicer(thresholds)
    trials = []

    def run_deck(env, name, lines, data_file, stop):
        trials.append([len(times) // 2 for _, (times, _), _ in probed_inputs(lines)])
        return model.run_deck(env, name, lines, data_file, stop)

    monkeypatch.setattr(slicer, "run_deck", run_deck)
    offsets, brackets = slicer.find_offsets(env, list(thresholds))
    count = len(thresholds)
    assert trials == [[slicer.LEVELS] * count] + [[slicer.LEVELS - 1] * count] * (slicer.STAGES - 1)
    for index, name in enumerate(thresholds):
        assert brackets[index][0] < thresholds[name] <= brackets[index][1]
        assert brackets[index][1] - brackets[index][0] < slicer.RESOLUTION


@pytest.mark.parametrize("threshold", [35e-3, -35e-3])
def test_find_offsets_fails_outside_the_span(monkeypatch, env, threshold):
    with pytest.raises(slicer.BenchError, match="outside"):
        search(monkeypatch, env, ModelSlicer({"slicer": threshold}), ["slicer"])


def test_find_offsets_fails_on_scattered_decisions(monkeypatch, env):
    model = ModelSlicer({"slicer": -20e-3}, wrong_band=(-5e-3, 5e-3))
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


# mismatch by alter lines

NETLIST = """* slicer
.subckt slicer inp inn clk outp outn vdd vss
* input pair
Nin1 xp inp tail vss nmos_lvt l=20n nfin=16 $ 16 fins: 1.9 mV sigma
Nin2 xn inn tail vss nmos_lvt l=20n nfin=16
Ntail tail clk vss vss nmos_lvt l=20n nfin=4
Xbuf xp xpb vdd vss slicer_inv
Cw_tail tail vss {cwire}
.ends slicer

.subckt slicer_inv a y vdd vss
Nn y a vss vss nmos_lvt l=20n
+ nfin=2
Np y a vdd vdd pmos_lvt l=20n nfin=9
.ends slicer_inv
"""


def test_transistors_walk_the_hierarchy():
    devices = slicer.transistors(NETLIST, "slicer", "x_seed3")
    assert devices == [("n.x_seed3.nin1", 16), ("n.x_seed3.nin2", 16), ("n.x_seed3.ntail", 4),
                       ("n.x_seed3.xbuf.nn", 2), ("n.x_seed3.xbuf.np", 9)]


def test_mismatch_lines_are_fixed_by_the_seed():
    devices = slicer.transistors(NETLIST, "slicer", "x_seed3")
    lines = slicer.mismatch_lines(devices, seed=7)
    assert [line.split("[")[0] for line in lines] == [f"alter @{name}" for name, _ in devices]
    assert lines == slicer.mismatch_lines(devices, seed=7)
    assert lines != slicer.mismatch_lines(devices, seed=8)


def test_mismatch_sigma_falls_with_fins():
    for fins in (1, 4, 16):
        lines = slicer.mismatch_lines([(f"n.x.n{index}", fins) for index in range(4000)], seed=1)
        shifts = np.array([float(line.split("=")[1]) for line in lines])
        assert shifts.std() == pytest.approx(mismatch.SIGMA_UNIT / np.sqrt(fins), rel=0.05, abs=0)
        assert abs(shifts.mean()) < 0.1 * mismatch.SIGMA_UNIT / np.sqrt(fins)


def test_transistors_fail_on_unreadable_netlists():
    with pytest.raises(slicer.BenchError, match="no .subckt slicer2"):
        slicer.transistors(NETLIST, "slicer2", "x")
    with pytest.raises(slicer.BenchError, match="no plain nfin"):
        slicer.transistors(NETLIST.replace("nfin=4", "nfin={k}"), "slicer", "x")
    with pytest.raises(slicer.BenchError, match="already sets delvtrand"):
        slicer.transistors(NETLIST.replace("nfin=4", "nfin=4 delvtrand=1m"), "slicer", "x")
    with pytest.raises(slicer.BenchError, match="no .subckt slicer_inv"):
        slicer.transistors(NETLIST.split(".subckt slicer_inv")[0], "slicer", "x")
    with pytest.raises(slicer.BenchError, match="no transistor"):
        slicer.transistors(".subckt empty a b\nR1 a b 1k\n.ends empty\n", "empty", "x")


def test_seeded_instances_name_and_shift_each_seed(env):
    (env.folder / "cells.spice").write_text(NETLIST)
    names, alters = slicer.seeded_instances(env, [2, 5])
    assert names == ["slicer", "seed2", "seed5"]
    assert len(alters) == 10
    assert all(line.startswith("alter @n.x_seed2.") for line in alters[:5])
    assert all(line.startswith("alter @n.x_seed5.") for line in alters[5:])


# sampling window

def test_aperture_levels_step_at_each_offset():
    times, values = slicer.aperture_levels(-0.8)
    for cycle, offset in enumerate(slicer.APERTURE_TIMES, start=1):
        edge = slicer.edge_time(cycle, slicer.APERTURE_CLOCK_EDGE)
        assert np.interp(edge + offset - 2e-12, times, values) == pytest.approx(-1.8, abs=1e-9)
        assert np.interp(edge + offset + 2e-12, times, values) == pytest.approx(0.2, abs=1e-9)
        assert np.interp(edge - PERIOD / 2, times, values) == pytest.approx(-1.8, abs=1e-9)


def test_aperture_fine_sweep_spans_the_coarse_turn(monkeypatch, env):
    sweeps = []

    def sweep(env, name, offsets):
        sweeps.append(offsets)
        decisions = {}
        for instance, times in offsets.items():
            flip = 2.2e-12 if instance == "early" else 7.7e-12
            decisions[instance] = np.where(times < flip, 0.9 * VDD, -0.9 * VDD)
        return decisions

    monkeypatch.setattr(slicer, "aperture_sweep", sweep)
    width, centre = slicer.aperture(env)
    ps = 1e-12
    assert sweeps[0]["early"] / ps == pytest.approx([-6, -3, 0, 3, 6, 9, 12])
    assert sweeps[1]["early"] / ps == pytest.approx([0, 0.5, 1, 1.5, 2, 2.5, 3])
    assert sweeps[1]["late"] / ps == pytest.approx([6, 6.5, 7, 7.5, 8, 8.5, 9])
    assert width / ps == pytest.approx(7.75 - 2.25)
    assert centre / ps == pytest.approx(0.5 * (7.75 + 2.25))


@pytest.mark.parametrize("flip", [1, 10, len(slicer.APERTURE_TIMES) - 1])
def test_window_flip_between_last_high_and_first_low(flip):
    difference = np.where(np.arange(len(slicer.APERTURE_TIMES)) < flip, 0.9 * VDD, -0.9 * VDD)
    expected = 0.5 * (slicer.APERTURE_TIMES[flip - 1] + slicer.APERTURE_TIMES[flip])
    assert slicer.window_flip(difference, VDD, "early") == pytest.approx(expected, abs=1e-18)


@pytest.mark.parametrize("pattern", ["0" * 60, "1" * 60, "1101" + "0" * 56, "0" + "1" * 20 + "0" * 39])
def test_window_flip_fails_without_one_turn(pattern):
    difference = np.array([0.9 * VDD if bit == "1" else -0.9 * VDD for bit in pattern[:len(slicer.APERTURE_TIMES)]])
    with pytest.raises(slicer.BenchError, match="turn over once"):
        slicer.window_flip(difference, VDD, "late")


def test_window_flip_fails_on_a_weak_or_nan_output():
    difference = np.where(np.arange(len(slicer.APERTURE_TIMES)) < 5, 0.9 * VDD, -0.9 * VDD)
    difference[7] = 0.1
    with pytest.raises(slicer.BenchError, match="did not settle"):
        slicer.window_flip(difference, VDD, "late")
    difference[7] = np.nan
    with pytest.raises(slicer.BenchError, match="NaN"):
        slicer.window_flip(difference, VDD, "late")


class WindowSlicer:
    """Decides on the input weighted by a uniform window from start to start + width after each edge."""

    def __init__(self, start, width):
        self.start, self.width = start, width

    def run_deck(self, env, name, lines, data_file, stop):
        time = np.arange(0, stop + 1e-12, 0.25e-12)
        columns = []
        for _, (times_p, values_p), (times_n, values_n) in probed_inputs(lines):
            output = np.zeros_like(time)
            cycle = 0
            while slicer.edge_time(cycle, slicer.APERTURE_CLOCK_EDGE) < stop:
                edge = slicer.edge_time(cycle, slicer.APERTURE_CLOCK_EDGE)
                window = np.linspace(edge + self.start, edge + self.start + self.width, 200)
                difference = np.interp(window, times_p, values_p) - np.interp(window, times_n, values_n)
                output[time >= edge + 30e-12] = 0.9 * VDD if difference.mean() > 0 else -0.9 * VDD
                cycle += 1
            columns += [time, output]
        return np.column_stack(columns)


@pytest.mark.parametrize("start, width", [(-6e-12, 12e-12), (2e-12, 7e-12)])
def test_aperture_of_a_uniform_window(monkeypatch, env, start, width):
    seen = {}

    def run_deck(env, name, lines, data_file, stop):
        seen[name] = lines
        return WindowSlicer(start, width).run_deck(env, name, lines, data_file, stop)

    monkeypatch.setattr(slicer, "run_deck", run_deck)
    measured, centre = slicer.aperture(env)
    assert list(seen) == ["aperture", "aperture_fine"]
    for lines in seen.values():
        assert slicer.clock_source(25e-12) in lines
        for _, (times, _), _ in probed_inputs(lines):
            assert len(times) == 1 + 4 * (slicer.APERTURE_COARSE + 1)
    step = slicer.APERTURE_TIMES[1] - slicer.APERTURE_TIMES[0]
    assert measured == pytest.approx(0.8 * width, abs=step)
    assert centre == pytest.approx(start + width / 2, abs=step / 2 + 0.1e-12)


# noise

def noise_table(density, frequencies=np.logspace(9, 12, 61)):
    return np.column_stack([frequencies, np.full_like(frequencies, density)])


SLICER_NETLIST = (Path(__file__).resolve().parents[1] / "circuits" / "slicer.sp").read_text()


@pytest.fixture
def pair_env(env):
    Path(env.netlist).write_text(SLICER_NETLIST)
    return env


def test_pair_lines_take_the_slicer_devices():
    lines = slicer.pair_lines(NETLIST.replace("Nin1", "Ninp").replace("Nin2", "Ninn"))
    assert lines == ["Ntail_pair tail vdd 0 0 nmos_lvt l=20n nfin=4",
                     "Ninp_pair dn inp tail 0 nmos_lvt l=20n nfin=16",
                     "Ninn_pair dp inn tail 0 nmos_lvt l=20n nfin=16"]


def test_pair_lines_fail_without_the_pair():
    with pytest.raises(slicer.BenchError, match="no Ntail, Ninp and Ninn"):
        slicer.pair_lines(NETLIST)
    with pytest.raises(slicer.BenchError, match="no .subckt slicer"):
        slicer.pair_lines(".subckt other a\n.ends other\n")


def test_input_noise_of_a_flat_density(monkeypatch, pair_env):
    env = pair_env
    monkeypatch.setattr(slicer, "run_deck", lambda *args: noise_table(2e-9))
    window = 10e-12
    # flat density through a rectangular window: density^2 / (2 window), less the band below 1 GHz
    expected = 2e-9 * np.sqrt(1 / (2 * window) - 1e9)
    assert slicer.input_noise(env, window) == pytest.approx(expected, rel=0.03, abs=0)
    assert slicer.input_noise(env, 2 * window) < 0.75 * slicer.input_noise(env, window)


@pytest.mark.parametrize("bad", [np.nan, 0.0, -1e-9])
def test_input_noise_fails_on_a_bad_spectrum(monkeypatch, pair_env, bad):
    env = pair_env
    table = noise_table(2e-9)
    table[5, 1] = bad
    monkeypatch.setattr(slicer, "run_deck", lambda *args: table)
    with pytest.raises(slicer.BenchError, match="spectrum"):
        slicer.input_noise(env, 10e-12)


def test_input_noise_fails_on_a_short_table(monkeypatch, pair_env):
    env = pair_env
    monkeypatch.setattr(slicer, "run_deck", lambda *args: noise_table(2e-9)[:3])
    with pytest.raises(slicer.BenchError, match="missing"):
        slicer.input_noise(env, 10e-12)


# plumbing and the model's figures

def test_run_deck_fails_without_data(monkeypatch, env):
    monkeypatch.setattr(slicer.bench, "run", lambda *args, **kwargs: ("", None))
    with pytest.raises(slicer.BenchError, match="no data written"):
        slicer.run_deck(env, "search1", [], "search1.dat", 1e-9)


def test_run_deck_fails_short_of_stop(monkeypatch, env):
    monkeypatch.setattr(slicer.bench, "run", lambda *args, **kwargs: ("", None))
    np.savetxt(env.folder / "search1.dat", np.array([[0.0, 0.1], [0.5e-9, 0.2]]))
    with pytest.raises(slicer.BenchError, match="ended at"):
        slicer.run_deck(env, "search1", [], "search1.dat", 1e-9)


def test_slicer_figures_units_and_window(monkeypatch, env):
    seen = {}
    monkeypatch.setattr(slicer, "seeded_offsets", lambda env, seeds: np.array([1e-3, -3e-3, 4e-3, 2e-3]))
    monkeypatch.setattr(slicer, "aperture", lambda env: (8e-12, 3e-12))
    monkeypatch.setattr(slicer, "delay_and_power", lambda env, common_modes: (21e-12, 30e-6))

    def noise(env, window):
        seen["window"] = window
        return 0.4e-3

    monkeypatch.setattr(slicer, "input_noise", noise)
    figures = slicer.slicer_figures(env)
    assert figures["offset_mean_mv"] == pytest.approx(1.0, abs=1e-9)
    assert figures["offset_sigma_mv"] == pytest.approx(np.std([1, -3, 4, 2], ddof=1), abs=1e-9)
    assert figures["noise_rms_mv"] == pytest.approx(0.4, abs=1e-12)
    assert figures["aperture_ps"] == pytest.approx(8.0, abs=1e-9)
    assert figures["sampling_ps"] == pytest.approx(3.0, abs=1e-9)
    assert figures["delay_ps"] == pytest.approx(21.0, abs=1e-9)
    assert seen["window"] == pytest.approx(10e-12, abs=1e-18)


def test_slicer_figures_are_plain_floats(monkeypatch, env):
    monkeypatch.setattr(slicer, "seeded_offsets", lambda env, seeds: np.array([1e-3, -3e-3]))
    monkeypatch.setattr(slicer, "aperture", lambda env: (np.float64(8e-12), 3e-12))
    monkeypatch.setattr(slicer, "delay_and_power", lambda env, common_modes: (np.float64(21e-12), 30e-6))
    monkeypatch.setattr(slicer, "input_noise", lambda env, window: np.float64(0.4e-3))
    assert all(type(value) is float for value in slicer.slicer_figures(env).values())
