"""Measurement functions of the phase interpolator benches, pi and pi_steps."""

import math
import re

import numpy as np
import pytest

from benchlib import assert_import_is_quiet, load
from lepsa.bench import BenchError, Environment
from lepsa.codes import pi_bits

pi = load("pi")
pi_steps = load("pi_steps")

PERIOD = pi.PERIOD
STEP = 0.25e-12
CLOCK_RISE = pi.CLOCK_CROSSING


@pytest.mark.parametrize("name", ["pi", "pi_steps"])
def test_import_runs_nothing(name, monkeypatch, capsys):
    assert_import_is_quiet(name, monkeypatch, capsys)


def interpolator_run(extras, amplitudes=None, late_shift=0.0, late_window=None, holds=None):
    """Sine clock and an output on the bench's window plan, each window's delay off the planned one
    (PI_DELAY and one code step a window) by its extra.

    late_shift moves the output of late_window by that much over its last period only.
    """
    delays = [pi.PI_DELAY + index * pi.CODE_STEP + extra for index, extra in enumerate(extras)]
    holds = [1] * len(delays) if holds is None else holds
    windows = pi.code_windows(holds, pi.PI_DELAY)
    stop = windows[-1][1]
    time = np.arange(int(round(stop / STEP)) + 1) * STEP
    delay = np.zeros_like(time)
    amplitude = np.zeros_like(time)
    for index, (start, end) in enumerate(windows):
        inside = (time >= start) & (time <= end)
        delay[inside] = delays[index]
        amplitude[inside] = 0.2 if amplitudes is None else amplitudes[index]
        # the output moves to the new delay over 20 ps, as a circuit would, instead of jumping
        if index:
            ramp = inside & (time < start + 20e-12)
            delay[ramp] = delays[index - 1] + (delays[index] - delays[index - 1]) * (time[ramp] - start) / 20e-12
    if late_window is not None:
        end = windows[late_window][1]
        delay[(time >= end - PERIOD) & (time <= end)] += late_shift
    clock = np.sin(2 * math.pi * (time - CLOCK_RISE) / PERIOD)
    output = amplitude * np.sin(2 * math.pi * (time - CLOCK_RISE - delay) / PERIOD)
    return time, clock, output, windows, holds


# code plan

def test_code_windows_put_each_change_three_quarters_of_a_period_before_the_edge():
    windows = pi.code_windows([1, 2, 1], 25e-12)
    first_edge = pi.CLOCK_CROSSING + 25e-12 + pi.START_PERIODS * PERIOD
    ends = np.array([end for _, end in windows])
    expected = first_edge + PERIOD / 4 + pi.CODE_STEP + np.array([0, 2 * PERIOD + pi.CODE_STEP,
                                                                   3 * PERIOD + 2 * pi.CODE_STEP])
    assert ends == pytest.approx(expected, abs=1e-18)
    assert [start for start, _ in windows] == pytest.approx([0.0, *ends[:-1]], abs=1e-18)
    with pytest.raises(ValueError):
        pi.code_windows([], 25e-12)
    with pytest.raises(ValueError):
        pi.code_windows([1, 0], 25e-12)


def test_code_sequences():
    assert pi.full_sequence()[:2] == [0, 1] and pi.full_sequence()[-2:] == [pi.PI_CODES - 1, 0]
    assert pi.quadrant_sequence() == list(range(17))
    holds = pi.nominal_holds()
    assert len(holds) == pi.PI_CODES + 1 and sorted(set(holds)) == [1, 2]
    assert [code for code, hold in enumerate(holds) if hold == 2] == list(pi.SETTLE_CODES)


def test_steps_cross_each_boundary_and_return():
    assert pi_steps.code_sequence(48) == [46, 47, 48, 49, 50, 49, 48, 47, 46]
    assert pi_steps.code_sequence(0) == [62, 63, 0, 1, 2, 1, 0, 63, 62]


def test_steps_change_every_gray_bit_both_ways_in_both_branches():
    changes = set()
    for boundary in pi_steps.BOUNDARIES:
        codes = pi_steps.code_sequence(boundary)
        for before, after in zip(codes, codes[1:]):
            old, new = pi_bits(before), pi_bits(after)
            wire = next(index for index in range(32) if old[index] != new[index])
            branch = old[2 * (wire // 2) + 1] if wire % 2 == 0 else None
            changes.add((wire % 2, new[wire], branch))
    assert changes == {(0, 1, 0), (0, 0, 0), (0, 1, 1), (0, 0, 1), (1, 1, None), (1, 0, None)}


def test_steps_come_at_one_point_of_the_clock_cycle():
    windows = pi_steps.step_windows(9)
    changes = np.array([start for start, _ in windows[1:]])
    assert np.diff(changes) == pytest.approx(np.full(7, 4 * PERIOD), abs=1e-18)
    assert changes[0] == pytest.approx(pi_steps.POWER_UP, abs=1e-18)
    assert pi.wrap(changes) == pytest.approx(np.zeros(8), abs=1e-15)


def source_value(expression, time):
    """Value of a B source's expression at time, with ngspice's functions."""
    body = expression.split("=", 1)[1]
    return eval(body, {"min": min, "max": max, "floor": math.floor, "time": time, "vdd": 0.7})


def test_clock_sources_are_quadrature_trapezoids():
    lines = pi.clock_sources()
    sources = {line.split()[0]: line.split(" ", 3)[3] for line in lines if line.startswith("b")}
    assert set(sources) == {"bip", "bin", "bqp", "bqn"}
    assert all(f"{name}_src {name} 50" in " ".join(lines) for name in ("ip", "in", "qp", "qn"))
    for cycle in range(3):
        for name, delay in (("bip", 0.0), ("bqp", pi.QUADRANT)):
            crossing = pi.CLOCK_CROSSING + delay + cycle * PERIOD
            assert source_value(sources[name], crossing) == pytest.approx(0.5, abs=1e-9)
            assert source_value(sources[name], crossing + pi.CLOCK_EDGE / 2) == pytest.approx(0.7, abs=1e-9)
            assert source_value(sources[name], crossing + PERIOD / 2) == pytest.approx(0.5, abs=1e-9)
            assert source_value(sources[name], crossing - pi.CLOCK_EDGE / 2) == pytest.approx(0.3, abs=1e-9)
        for offset in np.linspace(0, PERIOD, 11):
            time = cycle * PERIOD + offset
            assert source_value(sources["bin"], time) == pytest.approx(1 - source_value(sources["bip"], time), abs=1e-9)
            assert source_value(sources["bqn"], time) == pytest.approx(1 - source_value(sources["bqp"], time), abs=1e-9)
    assert source_value(sources["bip"], 0.0) == pytest.approx(0.3, abs=1e-9)
    assert source_value(sources["bin"], 0.0) == pytest.approx(0.7, abs=1e-9)


def test_select_wires_step_at_their_windows_and_end_flat():
    windows = [(0.0, 1e-9), (1e-9, 1.2e-9), (1.2e-9, 1.4e-9)]
    lines = pi.select_sources("s", [0, 1, 2], windows)
    sources = {line.split()[0]: line for line in lines if line.startswith(("b", "v"))}
    changing = [name for name in sources if name.startswith("b")]
    assert sorted(changing) == ["bs0", "bs2"]
    assert sources["vs1"] == "vs1 s1_src 0 {0*vdd}"
    for name in changing:
        expression = sources[name].split(" ", 3)[3].replace("{", "(").replace("}", ")")
        arguments = [float(eval(item, {"vdd": 0.7})) for item in expression[len("v = pwl(time, "):-1].split(", ")]
        times, levels = arguments[0::2], arguments[1::2]
        assert times[0] == 0.0 and times == sorted(times)
        assert levels[-1] == levels[-2] and times[-1] > windows[-1][1]
    assert "1.000000e-09, (0*vdd), 1.020000e-09, (1*vdd)" in sources["bs0"].replace("{", "(").replace("}", ")")


def test_every_load_output_carries_a_wire():
    path = "\n".join(pi.clock_path([0, 1], [(0.0, 1e-9), (1e-9, 2e-9)], pi.STEADY_SUPPLIES))
    loaded = set(re.findall(r"^cw_\S+ (\S+) 0", path, re.M))
    for line in path.splitlines():
        if line.startswith(("xl", "xs")):
            nets = line.split()[1:-1]
            assert all(net in loaded or net in ("0", "vddl", "dp", "dn") for net in nets), line


# rising_crossings and wrap

def test_rising_crossings_of_a_sine():
    time = np.arange(0, 4 * PERIOD, STEP)
    wave = np.sin(2 * math.pi * (time - 30e-12) / PERIOD)
    edges = pi.rising_crossings(time, wave)
    assert edges == pytest.approx(30e-12 + PERIOD * np.arange(4), abs=0.01e-12)
    falling = pi.rising_crossings(time, -wave)
    assert falling == pytest.approx(30e-12 + PERIOD / 2 + PERIOD * np.arange(4), abs=0.01e-12)


def test_rising_crossings_of_a_sine_at_half_its_peak_on_a_coarse_grid():
    time = np.arange(0, 4 * PERIOD, 5e-12)
    wave = np.sin(2 * math.pi * (time - 30e-12) / PERIOD)
    expected = 30e-12 + PERIOD / 12 + PERIOD * np.arange(4)
    assert pi.rising_crossings(time, wave, 0.5) == pytest.approx(expected, abs=0.002e-12)
    straight = np.interp(0.5, wave[:13], time[:13])
    assert abs(straight - expected[0]) > 0.02e-12


def test_rising_crossing_through_an_exact_zero_is_counted_once():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    assert list(pi.rising_crossings(time, np.array([-1.0, 0.0, 1.0, 0.0, -1.0]))) == [1.0]
    assert list(pi.rising_crossings(time, np.array([-1.0, 0.0, 0.0, 1.0, 2.0]))) == [1.0]


def test_wrap_folds_into_half_a_period():
    assert pi.wrap(0.0) == 0.0
    assert pi.wrap(0.6 * PERIOD) == pytest.approx(-0.4 * PERIOD)
    assert pi.wrap(-0.6 * PERIOD) == pytest.approx(0.4 * PERIOD)
    assert pi.wrap(2.1 * PERIOD) == pytest.approx(0.1 * PERIOD)
    assert pi.wrap(np.array([0.4, -0.4]) * PERIOD) == pytest.approx([0.4 * PERIOD, -0.4 * PERIOD])


# steps

def test_steps_include_the_wrap_back_to_code_zero():
    phase = np.arange(65) % 64 * PERIOD / 64
    assert pi.steps(phase) == pytest.approx(np.full(64, PERIOD / 64), abs=1e-18)
    assert pi.steps(phase[::-1]) == pytest.approx(np.full(64, -PERIOD / 64), abs=1e-18)


def test_steps_show_a_reversal():
    phase = np.array([0.0, 2e-12, 1.5e-12, 4e-12])
    assert pi.steps(phase) == pytest.approx([2e-12, -0.5e-12, 2.5e-12], abs=1e-18)


# phases

def read_phases(time, clock, output, windows, holds):
    return pi.phases(pi.rising_crossings(time, clock), pi.rising_crossings(time, output), windows, holds)


def planned(extras):
    return (pi.PI_DELAY + np.arange(len(extras)) * pi.CODE_STEP + np.array(extras)) % PERIOD


def test_phases_known_delays():
    extras = [0.0, 3e-12, -5e-12, 8e-12, -10e-12]
    time, clock, output, windows, holds = interpolator_run(extras)
    phase, drift = read_phases(time, clock, output, windows, holds)
    assert phase == pytest.approx(planned(extras), abs=0.02e-12)
    assert drift.max() < 0.02e-12


def test_phases_late_clock_reads_a_shorter_delay():
    extras = [0.0, 4e-12]
    time, clock, output, windows, holds = interpolator_run(extras)
    late = np.sin(2 * math.pi * (time - CLOCK_RISE - 2e-12) / PERIOD)
    phase, _ = read_phases(time, late, output, windows, holds)
    assert phase == pytest.approx(planned(extras) - 2e-12, abs=0.02e-12)


@pytest.mark.parametrize("shift", [0.4e-12, -0.4e-12])
def test_phases_drift_over_the_last_period(shift):
    time, clock, output, windows, holds = interpolator_run([0.0, 0.0, 0.0], late_shift=shift, late_window=1,
                                                           holds=[1, 2, 1])
    phase, drift = read_phases(time, clock, output, windows, holds)
    assert phase[1] == pytest.approx(planned([0.0, 0.0])[1] + shift, abs=0.02e-12)
    assert drift == pytest.approx([0.0, 0.4e-12, 0.0], abs=0.02e-12)


def test_phases_fail_on_a_missing_or_extra_edge():
    time, clock, output, windows, holds = interpolator_run([0.0, 0.0])
    flat = output.copy()
    flat[time > windows[0][1]] = 0.1
    with pytest.raises(BenchError, match="output edges"):
        read_phases(time, clock, flat, windows, holds)
    with pytest.raises(BenchError, match="output edges"):
        read_phases(time, clock, output, windows, [1, 2])
    with pytest.raises(BenchError, match="no clock edge"):
        read_phases(time, np.full_like(clock, -1.0), output, windows, holds)


# swing

@pytest.mark.parametrize("amplitudes", [[0.30, 0.15, 0.25], [0.25, 0.30, 0.15], [0.15, 0.25, 0.30]])
def test_swing_is_the_smallest_window(amplitudes):
    time, _, output, windows, _ = interpolator_run([0.0] * 3, amplitudes=amplitudes)
    assert pi.swing(time, output, windows) == pytest.approx(0.15, rel=1e-3, abs=0)


def test_swing_fails_on_a_sparse_window():
    time, _, output, windows, _ = interpolator_run([0.0] * 2)
    keep = (time < windows[1][1] - PERIOD) | (np.arange(len(time)) % 100 == 0)
    with pytest.raises(BenchError, match="too few points"):
        pi.swing(time[keep], output[keep], windows)


@pytest.mark.parametrize("bad_window", [0, 1])
@pytest.mark.parametrize("bad", [np.nan, np.inf])
def test_swing_fails_on_nan(bad_window, bad):
    time, _, output, windows, _ = interpolator_run([0.0] * 2)
    end = windows[bad_window][1]
    output[(time > end - PERIOD / 2) & (time < end - PERIOD / 4)] = bad
    with pytest.raises(BenchError, match="NaN or infinite"):
        pi.swing(time, output, windows)


def test_swing_fails_without_windows():
    time, _, output, _, _ = interpolator_run([0.0] * 2)
    with pytest.raises(BenchError, match="no code windows"):
        pi.swing(time, output, [])


def test_rising_crossings_fail_on_nan():
    time = np.arange(0, 4 * PERIOD, STEP)
    wave = np.sin(2 * math.pi * (time - 30e-12) / PERIOD)
    wave[100] = np.nan
    with pytest.raises(BenchError, match="NaN or infinite"):
        pi.rising_crossings(time, wave)


# measure

TURN = [0.3e-12 * math.sin(index) for index in range(pi.PI_CODES)] + [0.0]


def measured_run(extras, late_shift=0.0, holds=None):
    amplitudes = [0.2 - 0.02 * (index == 7) for index in range(len(extras))]
    time, clock, output, windows, holds = interpolator_run(extras, amplitudes=amplitudes, late_shift=late_shift,
                                                           late_window=2, holds=holds)
    supply = np.where(time >= windows[0][1], 1.5e-3, 10e-3)
    return time, clock, output, supply, windows, holds


def test_measure_known_answer():
    result = pi.measure(*measured_run(TURN))
    expected = pi.CODE_STEP + np.diff(TURN)
    assert result["steps"] == pytest.approx(expected, abs=0.03e-12)
    assert pi.check_full_turn(result) < 0.05e-12
    assert result["swing"] == pytest.approx(0.18, rel=1e-3, abs=0)
    assert result["supply_current"] == pytest.approx(1.5e-3, rel=1e-3, abs=0)


def test_full_turn_fails_when_the_steps_miss_a_period():
    result = pi.measure(*measured_run(TURN[:-1] + [1e-12]))
    with pytest.raises(BenchError, match="not one period"):
        pi.check_full_turn(result)


def test_measure_fails_when_the_output_is_still_moving():
    extras = [0.0] * 5
    with pytest.raises(BenchError, match="not settled"):
        pi.measure(*measured_run(extras, late_shift=0.4e-12, holds=[1, 1, 2, 1, 1]))
    assert pi.measure(*measured_run(extras, late_shift=0.1e-12, holds=[1, 1, 2, 1, 1]))["drift"] == \
        pytest.approx(0.1e-12, abs=0.02e-12)


@pytest.mark.parametrize("column", [0, 1, 2, 3])
def test_measure_fails_on_a_nan_in_any_column(column):
    columns = list(measured_run([0.0] * 5))
    columns[column] = columns[column].copy()
    columns[column][len(columns[0]) // 2] = np.nan
    with pytest.raises(BenchError, match="NaN or infinite"):
        pi.measure(*columns)


# quadrant symmetry

def test_unfold_quadrant_turns_each_quadrant_by_a_quarter():
    phase = 20e-12 + np.arange(17) * PERIOD / 64 + 0.3e-12 * np.sin(np.arange(17))
    phase[16] = phase[0] + PERIOD / 4
    table = pi.unfold_quadrant(phase)
    assert len(table) == 64
    assert table[16:32] == pytest.approx((phase[:16] + PERIOD / 4) % PERIOD, abs=1e-18)
    assert table[48:] == pytest.approx((phase[:16] + 0.75 * PERIOD) % PERIOD, abs=1e-18)
    assert pi.steps(np.append(table, table[0])).sum() == pytest.approx(PERIOD, abs=1e-18)


@pytest.mark.parametrize("error", [0.5e-12, -0.5e-12])
def test_unfold_quadrant_fails_when_code_sixteen_disagrees(error):
    phase = 20e-12 + np.arange(17) * PERIOD / 64
    phase[16] += error
    with pytest.raises(BenchError, match="code 16"):
        pi.unfold_quadrant(phase)
    with pytest.raises(BenchError, match="quadrant phases"):
        pi.unfold_quadrant(phase[:16])


# the slice clock's phase table

def test_source_crossings_are_the_bench_clock_midpoints():
    crossings = pi.source_crossings(pi.CLOCK_CROSSING + 3.5 * PERIOD)
    assert crossings == pytest.approx(pi.CLOCK_START + pi.CLOCK_EDGE / 2 + PERIOD * np.arange(4), abs=1e-18)
    assert pi.CLOCK_CROSSING == pytest.approx(32.5e-12, abs=1e-18)


class Result(dict):
    def __init__(self, scale, vectors):
        super().__init__(vectors)
        self.scale = scale


def clock_path_run(code_phase, interpolator_move, corner="tt", settling=0.0, ratio=0.0):
    """Both decks of the phase table: the interpolator alone moves by interpolator_move(code) from code 0,
    and ck0 settles to code_phase(code) after the source crossing for the code in place LEAD before the
    interpolator's edge, keeping ratio of the step's error from one edge to the next. settling adds a
    move of ck0 that decays over the power-up."""
    seen = {}

    def simulate(env, name, lines, stop):
        seen[name] = lines
        if name == "phase_table_pi":
            extras = [interpolator_move(code) - code * pi.CODE_STEP for code in range(17)]
            time, clock, output, _, _ = interpolator_run(extras)
            return Result(time, {"v(ip)": clock / 2, "v(in)": -clock / 2, "v(outp)": output / 2,
                                 "v(outn)": -output / 2, "i(vdd)": np.full_like(time, -1e-4)})
        windows = pi.code_windows([1] * 9, pi.PI_DELAY, int(round(pi.POWER_UP / PERIOD)), pi.PATH_STEP)
        changes = [start for start, _ in windows[1:]]
        time = np.arange(0, stop, 0.25e-12)
        wave = np.zeros_like(time)
        code, error = 0, 0.0
        for crossing in pi.source_crossings(stop):
            new = pi.PATH_STEP * int(np.searchsorted(changes, crossing + pi.PI_DELAY, side="right"))
            error = ratio * (error + code_phase(code) - code_phase(new))
            code = new
            edge = crossing + code_phase(code) + error + settling * np.exp(-crossing / 0.3e-9)
            # linear 10 ps edges through the middle at the edge's time
            wave += 0.7 * (np.clip((time - edge) / 10e-12 + 0.5, 0, 1)
                           - np.clip((time - edge - PERIOD / 2) / 10e-12 + 0.5, 0, 1))
        return Result(time, {"v(ck0)": wave})

    def operating_point(env, name, lines):
        seen[name] = lines
        return {"v(vbn)": np.array([0.352])}

    simulate.operating_point = operating_point
    return simulate, seen


def bent(code):
    return code * PERIOD / 64 + 1.5e-12 * math.sin(math.pi * code / 16)


@pytest.mark.parametrize("corner", ["tt", "slow"])
def test_phase_table_reads_ck0_from_the_source(monkeypatch, tmp_path, corner):
    # ck0 70 ps after the source at code 0; the interpolator alone moves on a bent staircase, and
    # clkbuf adds a smooth bump of up to 1 ps across the quadrant
    def code_phase(code):
        return 70e-12 + bent(code) + 1e-12 * math.sin(math.pi * code / 16) ** 2

    simulate, seen = clock_path_run(code_phase, bent, corner)
    monkeypatch.setattr(pi, "simulate", simulate)
    monkeypatch.setattr(pi, "operating_point", simulate.operating_point)
    table = pi.phase_table(Environment(tmp_path, "header.sp", "cells.sp", 0.7, corner))
    expected = np.array([code_phase(code % 16) + (code // 16) * PERIOD / 4 for code in range(64)]) % PERIOD
    # the odd codes take the bump from their even neighbours
    assert table == pytest.approx(expected * 1e12, abs=0.06)
    assert table[::2] == pytest.approx(expected[::2] * 1e12, abs=0.02)
    assert any(line.startswith("xclk pip pin pqp pqn ck0") for line in seen["phase_table"])
    # vbn is held at the bias's operating point from the start
    assert "vforce vbn_set 0 0.352000" in seen["phase_table"]
    assert "rforce vbn_set vbn 1" in seen["phase_table"]
    assert ".op" in seen["phase_table_bias"]
    assert not any(line.startswith("xclk") for line in seen["phase_table_bias"])


@pytest.mark.parametrize("late", [20e-12, 60e-12, 100e-12])
def test_phase_table_holds_for_any_clkbuf_delay_that_keeps_one_edge_a_window(monkeypatch, tmp_path, late):
    simulate, _ = clock_path_run(lambda code: late + bent(code), bent)
    monkeypatch.setattr(pi, "simulate", simulate)
    monkeypatch.setattr(pi, "operating_point", simulate.operating_point)
    table = pi.phase_table(Environment(tmp_path, "header.sp", "cells.sp", 0.7, "fast"))
    expected = np.array([late + bent(code % 16) + (code // 16) * PERIOD / 4 for code in range(64)]) % PERIOD
    assert pi.wrap(table * 1e-12 - expected) == pytest.approx(np.zeros(64), abs=0.01e-12)


def test_phase_table_fails_when_ck0_has_not_settled(monkeypatch, tmp_path):
    simulate, _ = clock_path_run(lambda code: 70e-12 + bent(code), bent, settling=50e-12)
    monkeypatch.setattr(pi, "simulate", simulate)
    monkeypatch.setattr(pi, "operating_point", simulate.operating_point)
    with pytest.raises(BenchError, match="still moves"):
        pi.phase_table(Environment(tmp_path, "header.sp", "cells.sp", 0.7, "tt"))


@pytest.mark.parametrize("late", [150e-12, 240e-12])
def test_phase_table_fails_when_ck0_leaves_its_window(monkeypatch, tmp_path, late):
    # each window then reads the edge of the code before, which code 16 against code 0 shows
    simulate, _ = clock_path_run(lambda code: late + bent(code), bent)
    monkeypatch.setattr(pi, "simulate", simulate)
    monkeypatch.setattr(pi, "operating_point", simulate.operating_point)
    with pytest.raises(BenchError, match="code 16 lies"):
        pi.phase_table(Environment(tmp_path, "header.sp", "cells.sp", 0.7, "tt"))


def test_phase_table_fails_on_a_second_edge_in_a_code_window(monkeypatch, tmp_path):
    simulate, _ = clock_path_run(lambda code: 70e-12 + bent(code), bent)

    def doubled(env, name, lines, stop):
        result = simulate(env, name, lines, stop)
        if name == "phase_table":
            shifted = np.interp(result.scale - PERIOD / 2, result.scale, result["v(ck0)"], left=0.0)
            result["v(ck0)"] = np.maximum(result["v(ck0)"], shifted * (result.scale > 1.2e-9))
        return result

    monkeypatch.setattr(pi, "simulate", doubled)
    monkeypatch.setattr(pi, "operating_point", simulate.operating_point)
    with pytest.raises(BenchError, match="ck0 edges at code .*not one"):
        pi.phase_table(Environment(tmp_path, "header.sp", "cells.sp", 0.7, "tt"))


def test_steps_deck_starts_the_bias_at_its_operating_point(monkeypatch, tmp_path):
    levels = {"v(vbn)": 0.35, "v(xbias.g)": 0.44, "v(xbias.d2)": 0.31, "v(n.xbias.nst#di)": 0.2, "v(ip)": 0.3}

    class Point(dict):
        names = list(levels)

    monkeypatch.setattr(pi_steps.pi, "operating_point", lambda env, name, lines: Point(levels))
    env = Environment(tmp_path, "header.sp", "cells.sp", 0.7, "slow")
    bias = pi_steps.bias_start(env)
    assert bias == {"v(vbn)": 0.35, "v(xbias.g)": 0.44, "v(xbias.d2)": 0.31}
    lines, stop = pi_steps.deck(env, 16, bias)
    assert ".ic v(xbias.g)=0.440000" in lines and ".ic v(vbn)=0.350000" in lines
    assert "vddb vddb 0 {vdd}" in lines
    assert any(line.startswith("vddpi vddpi 0 pwl(0 0") for line in lines)
    assert not any(line.startswith(("vforce", "rforce")) for line in lines)
    assert stop == pytest.approx(pi_steps.POWER_UP + 8 * pi_steps.HOLD, abs=1e-18)


def test_steps_deck_fails_on_a_bias_off_the_rails(monkeypatch, tmp_path):
    class Point(dict):
        names = ["v(vbn)", "v(xbias.g)"]

    point = Point({"v(vbn)": 0.9, "v(xbias.g)": 0.4})
    monkeypatch.setattr(pi_steps.pi, "operating_point", lambda env, name, lines: point)
    with pytest.raises(BenchError, match="outside the rails"):
        pi_steps.bias_start(Environment(tmp_path, "header.sp", "cells.sp", 0.7, "slow"))


# noise

def test_integrated_noise_of_a_white_density():
    frequency = np.linspace(0, 1e9, 1001)
    assert pi.integrated_noise(frequency, np.full_like(frequency, 1e-9)) == pytest.approx(
        1e-9 * math.sqrt(1e9), rel=1e-9, abs=0)


@pytest.mark.parametrize("change", ["nan", "negative", "falling", "short"])
def test_integrated_noise_fails_on_bad_input(change):
    frequency = np.linspace(1e6, 1e9, 11)
    density = np.full_like(frequency, 1e-9)
    if change == "nan":
        density[3] = np.nan
    elif change == "negative":
        density[3] = -1e-9
    elif change == "falling":
        frequency = frequency[::-1]
    else:
        frequency, density = frequency[:1], density[:1]
    with pytest.raises(BenchError):
        pi.integrated_noise(frequency, density)


def test_clock_fundamental_of_the_trapezoid():
    # 25 ps edges in a 125 ps period: 4/pi x sinc(pi/5) of the 0.4 V differential peak
    assert pi.clock_fundamental() == pytest.approx(0.4 * 4 / math.pi * 0.935489, rel=1e-5, abs=0)


def test_jitter_from_noise_known_answer():
    frequency = np.linspace(1e6, 20e9, 2001)
    gain = 2.0
    output = np.full_like(frequency, 1e-8)
    jitter = pi.jitter_from_noise(frequency, output, output / gain)
    spread = 1e-8 * math.sqrt(frequency[-1] - frequency[0])
    slope = gain * 2 * math.pi * 8e9 * pi.clock_fundamental()
    assert jitter == pytest.approx(spread / slope, rel=1e-6, abs=0)
    assert pi.jitter_from_noise(frequency, output, output) == pytest.approx(2 * jitter, rel=1e-6, abs=0)
    with pytest.raises(BenchError, match="input-referred"):
        pi.jitter_from_noise(frequency, output, np.zeros_like(output))
    with pytest.raises(BenchError, match="clock frequency"):
        pi.jitter_from_noise(frequency / 10, output, output)


# pi_steps: rising, edge_steps, divider_faults

def test_rising_at_a_level():
    time = np.arange(0, 3 * PERIOD, STEP)
    wave = 0.35 + 0.3 * np.sin(2 * math.pi * (time - 30e-12) / PERIOD)
    assert pi.rising_crossings(time, wave, 0.35) == pytest.approx(30e-12 + PERIOD * np.arange(3), abs=0.01e-12)
    assert pi.rising_crossings(time, -wave, -0.35) == pytest.approx(30e-12 + PERIOD * np.array([0.5, 1.5, 2.5]),
                                                                 abs=0.01e-12)
    assert len(pi.rising_crossings(time, wave, 0.7)) == 0


def test_edge_steps_show_the_moved_edge():
    edges = 30e-12 + PERIOD * np.arange(6)
    edges[3:] += 2e-12
    assert pi_steps.edge_steps(edges) == pytest.approx([0, 0, 2e-12, 0, 0], abs=1e-18)
    edges[3:] -= 4e-12
    assert pi_steps.edge_steps(edges) == pytest.approx([0, 0, -2e-12, 0, 0], abs=1e-18)
    with pytest.raises(BenchError):
        pi_steps.edge_steps(edges[:2])


@pytest.mark.parametrize("position", [0, 2, 4])
@pytest.mark.parametrize("bad", [np.nan, np.inf])
def test_edge_steps_fail_on_nan(position, bad):
    edges = PERIOD * np.arange(5.0)
    edges[position] = bad
    with pytest.raises(BenchError, match="NaN or infinite"):
        pi_steps.edge_steps(edges)


def test_rising_fails_on_nan():
    time = np.arange(0, 3 * PERIOD, STEP)
    wave = 0.35 + 0.3 * np.sin(2 * math.pi * (time - 30e-12) / PERIOD)
    wave[50] = np.nan
    with pytest.raises(BenchError, match="NaN or infinite"):
        pi.rising_crossings(time, wave, 0.35)


@pytest.mark.parametrize("divide", [2, 4])
def test_divider_faults_counts_dropped_and_added_edges(divide):
    edges = list(divide * PERIOD * np.arange(10) + 5e-12)
    end = edges[-1] + PERIOD
    assert pi_steps.divider_faults(np.array(edges), divide, end) == 0
    dropped = edges[:4] + edges[5:]
    assert pi_steps.divider_faults(np.array(dropped), divide, end) == 1
    added = sorted(edges + [edges[6] + PERIOD])
    assert pi_steps.divider_faults(np.array(added), divide, end) == 2
    other = 6 - divide
    assert pi_steps.divider_faults(np.array(edges), other, end) == 9


def test_divider_faults_tolerance():
    edges = 2 * PERIOD * np.arange(5)
    end = edges[-1] + PERIOD
    edges[2] += 0.9 * pi_steps.DIVIDER_TOLERANCE
    assert pi_steps.divider_faults(edges, 2, end) == 0
    edges[2] += 0.2 * pi_steps.DIVIDER_TOLERANCE
    assert pi_steps.divider_faults(edges, 2, end) == 2
    with pytest.raises(BenchError):
        pi_steps.divider_faults(edges[:2], 2, end)


@pytest.mark.parametrize("divide", [2, 4])
def test_divider_faults_count_edges_missing_at_the_end(divide):
    interval = divide * PERIOD
    tolerance = pi_steps.DIVIDER_TOLERANCE
    edges = interval * np.arange(10) + 5e-12
    # the run may end up to one interval and the tolerance after the last edge
    assert pi_steps.divider_faults(edges, divide, edges[-1] + interval + 0.9 * tolerance) == 0
    assert pi_steps.divider_faults(edges, divide, edges[-1] + interval + 1.1 * tolerance) == 1
    assert pi_steps.divider_faults(edges, divide, edges[-1] + 2 * interval + 0.9 * tolerance) == 1
    # a divider that stops after six edges of a ten-edge run
    assert pi_steps.divider_faults(edges[:6], divide, edges[-1] + 0.5 * interval) == 4
    assert pi_steps.divider_faults(edges[:6], divide, edges[-1] + 0.5 * interval) == \
        pi_steps.divider_faults(np.delete(edges, [6, 7, 8, 9]), divide, edges[-1] + 0.5 * interval)


def test_divider_faults_fail_on_an_end_before_the_last_edge():
    edges = 2 * PERIOD * np.arange(6.0)
    with pytest.raises(BenchError, match="after the end"):
        pi_steps.divider_faults(edges, 2, edges[-1] - 1e-12)


@pytest.mark.parametrize("position", [0, 3, 5])
def test_divider_faults_fails_on_nan(position):
    edges = 2 * PERIOD * np.arange(6.0)
    end = edges[-1] + PERIOD
    edges[position] = np.nan
    with pytest.raises(BenchError, match="NaN or infinite"):
        pi_steps.divider_faults(edges, 2, end)
    with pytest.raises(BenchError, match="NaN or infinite"):
        pi_steps.divider_faults(2 * PERIOD * np.arange(6.0), 2, np.nan)
