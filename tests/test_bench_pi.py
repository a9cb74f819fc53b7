"""Measurement functions of the phase interpolator benches, pi and pi_steps."""

import math
import re

import numpy as np
import pytest

from benchlib import assert_import_is_quiet, load

pi = load("pi")
pi_steps = load("pi_steps")

PERIOD = pi.PERIOD
STEP = 0.25e-12
CLOCK_RISE = 20e-12


@pytest.mark.parametrize("name", ["pi", "pi_steps"])
def test_import_runs_nothing(name, monkeypatch, capsys):
    assert_import_is_quiet(name, monkeypatch, capsys)


def interpolator_run(delays, amplitudes=None, late_shift=0.0, late_window=None):
    """Sine clock and an output delayed by one value a code window, on the bench's window plan.

    late_shift moves the output of late_window by that much over its last period only.
    """
    windows = pi.code_windows(list(range(len(delays))))
    stop = windows[-1][1]
    time = np.arange(int(round(stop / STEP)) + 1) * STEP
    delay = np.zeros_like(time)
    amplitude = np.zeros_like(time)
    for index, (start, end) in enumerate(windows):
        inside = (time >= start) & (time <= end)
        delay[inside] = delays[index]
        amplitude[inside] = 0.2 if amplitudes is None else amplitudes[index]
    if late_window is not None:
        end = windows[late_window][1]
        delay[(time >= end - PERIOD) & (time <= end)] += late_shift
    clock = np.sin(2 * math.pi * (time - CLOCK_RISE) / PERIOD)
    output = amplitude * np.sin(2 * math.pi * (time - CLOCK_RISE - delay) / PERIOD)
    return time, clock, output, windows


# code plan

def test_code_windows_follow_the_hold_times():
    assert pi.code_sequence()[-2:] == [pi.PI_CODES - 1, 0]
    windows = pi.code_windows([5, 6, 7])
    expected = PERIOD * np.array([[0, 4], [4, 7], [7, 10]])
    assert np.array(windows) == pytest.approx(expected)


def test_steps_cross_each_quadrant_boundary_and_return():
    assert pi_steps.code_sequence(0) == [62, 63, 0, 1, 2, 1, 0, 63, 62]
    assert pi_steps.code_sequence(16) == [14, 15, 16, 17, 18, 17, 16, 15, 14]


# rising_crossings and wrap

def test_rising_crossings_of_a_sine():
    time = np.arange(0, 4 * PERIOD, STEP)
    wave = np.sin(2 * math.pi * (time - 30e-12) / PERIOD)
    edges = pi.rising_crossings(time, wave)
    assert edges == pytest.approx(30e-12 + PERIOD * np.arange(4), abs=0.01e-12)
    falling = pi.rising_crossings(time, -wave)
    assert falling == pytest.approx(30e-12 + PERIOD / 2 + PERIOD * np.arange(4), abs=0.01e-12)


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

def test_phases_known_delays():
    delays = [3e-12, 3e-12 + PERIOD / 4, 3e-12 + PERIOD / 2, 3e-12 + 0.75 * PERIOD, 3e-12 + 1.1 * PERIOD]
    time, clock, output, windows = interpolator_run(delays)
    phase, drift = pi.phases(time, clock, output, windows)
    expected = np.array(delays) % PERIOD
    assert phase == pytest.approx(expected, abs=0.02e-12)
    assert drift.max() < 0.02e-12


def test_phases_inverted_output_is_half_a_period_off():
    time, clock, output, windows = interpolator_run([10e-12, 40e-12])
    phase, _ = pi.phases(time, clock, -output, windows)
    assert phase == pytest.approx(np.array([10e-12, 40e-12]) + PERIOD / 2, abs=0.02e-12)


@pytest.mark.parametrize("shift", [0.4e-12, -0.4e-12])
def test_phases_drift_over_the_last_period(shift):
    time, clock, output, windows = interpolator_run([10e-12, 40e-12, 70e-12], late_shift=shift, late_window=1)
    phase, drift = pi.phases(time, clock, output, windows)
    assert phase[1] == pytest.approx(40e-12 + shift, abs=0.02e-12)
    assert drift == pytest.approx([0.0, 0.4e-12, 0.0], abs=0.02e-12)


def test_phases_fail_without_output_edges():
    time, clock, output, windows = interpolator_run([10e-12, 40e-12])
    flat = output.copy()
    flat[time > windows[0][1]] = 0.1
    with pytest.raises(RuntimeError, match="output edges"):
        pi.phases(time, clock, flat, windows)
    with pytest.raises(RuntimeError, match="no clock edge"):
        pi.phases(time, np.full_like(clock, -1.0), output, windows)


# swing

@pytest.mark.parametrize("amplitudes", [[0.30, 0.15, 0.25], [0.25, 0.30, 0.15], [0.15, 0.25, 0.30]])
def test_swing_is_the_smallest_window(amplitudes):
    time, _, output, windows = interpolator_run([10e-12] * 3, amplitudes=amplitudes)
    assert pi.swing(time, output, windows) == pytest.approx(0.15, rel=1e-3, abs=0)


def test_swing_fails_on_a_sparse_window():
    time, _, output, windows = interpolator_run([10e-12] * 2)
    keep = (time < windows[1][1] - PERIOD) | (np.arange(len(time)) % 100 == 0)
    with pytest.raises(RuntimeError, match="too few points"):
        pi.swing(time[keep], output[keep], windows)


@pytest.mark.parametrize("bad_window", [0, 1])
@pytest.mark.parametrize("bad", [np.nan, np.inf])
def test_swing_fails_on_nan(bad_window, bad):
    time, _, output, windows = interpolator_run([10e-12] * 2)
    end = windows[bad_window][1]
    output[(time > end - PERIOD / 2) & (time < end - PERIOD / 4)] = bad
    with pytest.raises(RuntimeError, match="NaN or infinite"):
        pi.swing(time, output, windows)


def test_swing_fails_without_windows():
    time, _, output, _ = interpolator_run([10e-12] * 2)
    with pytest.raises(RuntimeError, match="no code windows"):
        pi.swing(time, output, [])


def test_rising_crossings_fail_on_nan():
    time = np.arange(0, 4 * PERIOD, STEP)
    wave = np.sin(2 * math.pi * (time - 30e-12) / PERIOD)
    wave[100] = np.nan
    with pytest.raises(RuntimeError, match="NaN or infinite"):
        pi.rising_crossings(time, wave)


# measure

def measured_table(delays, late_shift=0.0):
    time, clock, output, windows = interpolator_run(delays, amplitudes=[0.2, 0.18, 0.22, 0.21, 0.2],
                                                    late_shift=late_shift, late_window=2)
    supply = np.where(time >= windows[0][1], 1.5e-3, 10e-3)
    return np.column_stack([time, clock, output, supply]), windows


QUARTERS = [3e-12 + code * PERIOD / 4 for code in range(4)] + [3e-12]


def test_measure_known_answer():
    table, windows = measured_table(QUARTERS)
    result = pi.measure(table, windows)
    assert result["steps"] == pytest.approx(np.full(4, PERIOD / 4), abs=0.05e-12)
    assert result["repeat"] < 0.05e-12
    assert result["swing"] == pytest.approx(0.18, rel=1e-3, abs=0)
    assert result["supply_current"] == pytest.approx(1.5e-3, rel=1e-3, abs=0)


def test_measure_fails_when_the_steps_miss_a_period():
    delays = QUARTERS[:-1] + [3e-12 + PERIOD / 8]
    with pytest.raises(RuntimeError, match="not one period"):
        pi.measure(*measured_table(delays))


def test_measure_fails_when_the_output_is_still_moving():
    with pytest.raises(RuntimeError, match="not settled"):
        pi.measure(*measured_table(QUARTERS, late_shift=0.4e-12))


@pytest.mark.parametrize("column", [0, 1, 2, 3])
def test_measure_fails_on_a_nan_in_any_column(column):
    table, windows = measured_table(QUARTERS)
    table[len(table) // 2, column] = np.nan
    with pytest.raises(RuntimeError, match="NaN or infinite"):
        pi.measure(table, windows)


# netlist_devices and mismatch_lines

NETLIST = """* interpolator
.subckt pi_unit a b vdd vss
* pair
Nin1 a b vss vss nmos_lvt l=20n nfin=8 $ 8 fins: 2.7 mV sigma
Nin2 a b
+ vss vss nmos_lvt l=20n nfin=4
Cw_a a vss {cwire}
.ends pi_unit
.subckt pi a vbn vdd vss
Xu1 a n1 vdd vss pi_unit
Xu2 a n2 vdd vss pi_unit
Ntail n1 vbn vss vss nmos_lvt l=20n nfin=2
.ends
"""


def test_netlist_devices_walks_the_hierarchy():
    assert pi.netlist_devices(NETLIST) == [
        ("n.xpi.xu1.nin1", 8), ("n.xpi.xu1.nin2", 4),
        ("n.xpi.xu2.nin1", 8), ("n.xpi.xu2.nin2", 4),
        ("n.xpi.ntail", 2),
    ]


def test_netlist_devices_fails_on_unreadable_netlist():
    with pytest.raises(RuntimeError, match="not in the netlist"):
        pi.netlist_devices(NETLIST.replace(".subckt pi a", ".subckt pix a"))
    with pytest.raises(RuntimeError, match="numeric nfin"):
        pi.netlist_devices(NETLIST.replace("nfin=2", "nfin={2*k}"))
    with pytest.raises(RuntimeError, match="numeric nfin"):
        pi.netlist_devices(NETLIST.replace(" nfin=8", ""))


def test_mismatch_sigma_falls_with_fins():
    devices = [(f"n.xpi.n{index}", 4) for index in range(4000)]
    lines = pi.mismatch_lines(devices, seed=1)
    assert lines == pi.mismatch_lines(devices, seed=1)
    shifts = np.array([float(re.fullmatch(r"alter @n\.xpi\.n\d+\[delvtrand\] = (\S+)", line).group(1))
                       for line in lines])
    assert shifts.std() == pytest.approx(pi.SIGMA_VT / 2, rel=0.05, abs=0)
    assert abs(shifts.mean()) < 0.2e-3


# pi_steps: rising, edge_steps, divider_faults

def test_rising_at_a_level():
    time = np.arange(0, 3 * PERIOD, STEP)
    wave = 0.35 + 0.3 * np.sin(2 * math.pi * (time - 30e-12) / PERIOD)
    assert pi_steps.rising(time, wave, 0.35) == pytest.approx(30e-12 + PERIOD * np.arange(3), abs=0.01e-12)
    assert pi_steps.rising(time, -wave, -0.35) == pytest.approx(30e-12 + PERIOD * np.array([0.5, 1.5, 2.5]),
                                                                 abs=0.01e-12)
    assert len(pi_steps.rising(time, wave, 0.7)) == 0


def test_edge_steps_show_the_moved_edge():
    edges = 30e-12 + PERIOD * np.arange(6)
    edges[3:] += 2e-12
    assert pi_steps.edge_steps(edges) == pytest.approx([0, 0, 2e-12, 0, 0], abs=1e-18)
    edges[3:] -= 4e-12
    assert pi_steps.edge_steps(edges) == pytest.approx([0, 0, -2e-12, 0, 0], abs=1e-18)
    with pytest.raises(pi_steps.BenchError):
        pi_steps.edge_steps(edges[:2])


@pytest.mark.parametrize("position", [0, 2, 4])
@pytest.mark.parametrize("bad", [np.nan, np.inf])
def test_edge_steps_fail_on_nan(position, bad):
    edges = PERIOD * np.arange(5.0)
    edges[position] = bad
    with pytest.raises(pi_steps.BenchError, match="NaN or infinite"):
        pi_steps.edge_steps(edges)


def test_rising_fails_on_nan():
    time = np.arange(0, 3 * PERIOD, STEP)
    wave = 0.35 + 0.3 * np.sin(2 * math.pi * (time - 30e-12) / PERIOD)
    wave[50] = np.nan
    with pytest.raises(pi_steps.BenchError, match="NaN or infinite"):
        pi_steps.rising(time, wave, 0.35)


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
    with pytest.raises(pi_steps.BenchError):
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
    with pytest.raises(pi_steps.BenchError, match="after the end"):
        pi_steps.divider_faults(edges, 2, edges[-1] - 1e-12)


@pytest.mark.parametrize("position", [0, 3, 5])
def test_divider_faults_fails_on_nan(position):
    edges = 2 * PERIOD * np.arange(6.0)
    end = edges[-1] + PERIOD
    edges[position] = np.nan
    with pytest.raises(pi_steps.BenchError, match="NaN or infinite"):
        pi_steps.divider_faults(edges, 2, end)
    with pytest.raises(pi_steps.BenchError, match="NaN or infinite"):
        pi_steps.divider_faults(2 * PERIOD * np.arange(6.0), 2, np.nan)
