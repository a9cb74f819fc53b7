"""Measurement functions of the deserialiser bench."""

import math
import re

import numpy as np
import pytest

from benchlib import FakeResult, assert_import_is_quiet, load, square
from lepsa import prbs

deser = load("deser")

PERIOD = deser.PERIOD
QUARTER = deser.QUARTER
VDD = 0.7
STEP = 0.5e-12
FIRST_RISE = 50e-12


def test_import_runs_nothing(monkeypatch, capsys):
    assert_import_is_quiet("deser", monkeypatch, capsys)


def clock(time, delay=0.0, duty=0.5):
    return square(time, PERIOD, FIRST_RISE + delay, high=VDD, duty=duty)


def toggling(time, after_edge):
    """Data that changes after_edge past every clock rise, from the first one on."""
    return square(time, 2 * PERIOD, FIRST_RISE + after_edge, high=VDD, edge=4e-12)


# crossings

def test_crossings_by_direction():
    time = np.arange(0, 3 * PERIOD, STEP)
    wave = 0.35 + 0.3 * np.sin(2 * math.pi * (time - 30e-12) / PERIOD)
    rising = 30e-12 + PERIOD * np.arange(3)
    falling = rising + PERIOD / 2
    assert deser.crossings(time, wave, 0.35, +1) == pytest.approx(rising, abs=0.01e-12)
    assert deser.crossings(time, wave, 0.35, -1) == pytest.approx(falling, abs=0.01e-12)
    assert deser.crossings(time, wave, 0.35) == pytest.approx(np.sort(np.concatenate([rising, falling])),
                                                               abs=0.01e-12)
    assert deser.crossings(time, -wave, -0.35, +1) == pytest.approx(falling, abs=0.01e-12)


# margins

def test_margins_known_answer():
    edges = PERIOD * np.arange(6)
    transitions = edges[:-1] + 30e-12
    assert deser.margins(transitions, edges) == pytest.approx((PERIOD - 30e-12, 30e-12), abs=1e-18)


@pytest.mark.parametrize("order", [1, -1])
def test_margins_take_the_worst_of_each(order):
    edges = PERIOD * np.arange(6)
    transitions = edges[1:4] + np.array([30e-12, 100e-12, 60e-12])[::order]
    # a transition outside the first and last edges is not timed
    transitions = np.sort(np.concatenate([transitions, [-10e-12, edges[-1] + 5e-12]]))
    setup, hold = deser.margins(transitions, edges)
    assert setup == pytest.approx(25e-12, abs=1e-18)
    assert hold == pytest.approx(30e-12, abs=1e-18)


def test_margins_fail_without_edges_or_transitions():
    with pytest.raises(deser.BenchError):
        deser.margins(np.array([10e-12]), np.array([0.0]))
    with pytest.raises(deser.BenchError):
        deser.margins(np.array([-10e-12, 2 * PERIOD]), PERIOD * np.arange(2))
    with pytest.raises(deser.BenchError):
        deser.margins(np.array([]), PERIOD * np.arange(4))


@pytest.mark.parametrize("position", [0, 3, 7])
def test_margins_fail_on_nan_edge(position):
    edges = PERIOD * np.arange(8.0)
    edges[position] = np.nan
    with pytest.raises(deser.BenchError, match="NaN or infinite"):
        deser.margins(PERIOD * np.arange(7) + 30e-12, edges)


def test_margins_fail_on_nan_transition():
    transitions = PERIOD * np.arange(7) + 30e-12
    transitions[4] = np.nan
    with pytest.raises(deser.BenchError, match="NaN or infinite"):
        deser.margins(transitions, PERIOD * np.arange(8.0))


def test_crossings_fail_on_nan():
    time = np.arange(0, 3 * PERIOD, STEP)
    wave = 0.35 + 0.3 * np.sin(2 * math.pi * (time - 30e-12) / PERIOD)
    wave[300] = np.nan
    with pytest.raises(deser.BenchError, match="NaN or infinite"):
        deser.crossings(time, wave, 0.35, +1)


# stage_margins

class DeserWaves(FakeResult):
    """Every deserialiser clock is the same clock, every data net toggles a fixed time after it."""

    CLOCKS = {clock for _, clock in deser.STAGES} | set(deser.PHASES)
    COMPLEMENTS = {"an", "bn", "d0n", "d1n", "e0n", "e1n"}

    def __init__(self, time, after_edge, late=None):
        super().__init__(time, {})
        self.after_edge = after_edge
        self.late = late or {}

    def __getitem__(self, name):
        net = re.fullmatch(r"v\((.*)\)", name).group(1)
        local = net.split(".")[-1]
        if local in self.CLOCKS:
            return clock(self.scale)
        wave = toggling(self.scale, self.late.get(net, self.after_edge))
        return VDD - wave if local in self.COMPLEMENTS else wave


def stage_time():
    return np.arange(0, 24 * PERIOD, STEP)


def test_stage_margins_known_answer():
    setup, hold = deser.stage_margins(DeserWaves(stage_time(), 40e-12), VDD, 0.0)
    assert setup == pytest.approx(PERIOD - 40e-12, abs=0.05e-12)
    assert hold == pytest.approx(40e-12, abs=0.05e-12)


@pytest.mark.parametrize("late", [{"xdese.pa": 100e-12, "xdesd.oa": 15e-12},
                                  {"xdesd.pa": 100e-12, "xdese.oa": 15e-12},
                                  {"d1p": 100e-12, "d1n": 100e-12, "xdesd.b3d": 15e-12}])
def test_stage_margins_find_the_worst_stage(late):
    setup, hold = deser.stage_margins(DeserWaves(stage_time(), 40e-12, late), VDD, 0.0)
    assert setup == pytest.approx(25e-12, abs=0.05e-12)
    assert hold == pytest.approx(15e-12, abs=0.05e-12)


# input_margin

class SlicerSources(FakeResult):
    def __init__(self, time, after_edge):
        vectors = {}
        for index, (slicer, name) in enumerate(deser.SLICERS):
            delay = index * QUARTER
            vectors[f"v({name})"] = clock(time, delay)
            if after_edge[index] is None:
                data = np.full_like(time, VDD / 2)
            else:
                data = square(time, 2 * PERIOD, FIRST_RISE + delay + after_edge[index], high=VDD, edge=4e-12)
            vectors[f"v({slicer}ips)"] = data
            vectors[f"v({slicer}ins)"] = VDD - data
        super().__init__(time, vectors)


@pytest.mark.parametrize("after_edge", [[62.5e-12, 40e-12, 62.5e-12, 70e-12],
                                        [70e-12, 62.5e-12, 40e-12, 62.5e-12]])
def test_input_margin_is_the_closest_source_change(after_edge):
    result = SlicerSources(stage_time(), after_edge)
    assert deser.input_margin(result, VDD, 0.0) == pytest.approx(40e-12, abs=0.05e-12)


@pytest.mark.parametrize("after_edge", [[None] * 4, [62.5e-12, None, 62.5e-12, 62.5e-12],
                                        [62.5e-12, 62.5e-12, 62.5e-12, None]])
def test_input_margin_fails_on_a_flat_source(after_edge):
    with pytest.raises(deser.BenchError, match="never changes"):
        deser.input_margin(SlicerSources(stage_time(), after_edge), VDD, 0.0)


# read_words

def word_run(period=deser.WORD, drop=None, seed=3):
    stop = 8e-9
    time = np.arange(0, stop, 1e-12)
    ck2g = square(time, period, 100e-12, high=VDD, edge=20e-12)
    if drop is not None:
        ck2g[(time > drop - 10e-12) & (time < drop + period / 2 + 10e-12)] = 0.0
    edges = 100e-12 + period * np.arange(int(stop / period) + 1)
    edges = edges[edges < stop]
    words = np.random.default_rng(seed).integers(0, 2, size=(len(edges), 8))
    vectors = {"v(clk2g)": ck2g}
    latched = np.searchsorted(edges + 50e-12, time, side="right") - 1
    for bit in range(8):
        level = np.where(latched >= 0, words[np.maximum(latched, 0), bit], 0)
        vectors[f"v(wd{bit})"] = VDD * level
    return FakeResult(time, vectors), edges, words


def test_read_words_reads_the_word_of_the_previous_edge():
    result, edges, words = word_run()
    read = deser.read_words(result, VDD, "wd", 2e-9)
    counted = np.nonzero(edges > 2e-9)[0]
    assert read.dtype == np.uint8
    assert read.shape == (len(counted), 8)
    assert np.array_equal(read, words[counted - 1])


def test_read_words_fails_on_a_bad_clock():
    with pytest.raises(deser.BenchError, match="steady"):
        deser.read_words(word_run(period=deser.WORD / 2)[0], VDD, "wd", 2e-9)
    with pytest.raises(deser.BenchError, match="steady"):
        deser.read_words(word_run(drop=100e-12 + 10 * deser.WORD)[0], VDD, "wd", 2e-9)
    with pytest.raises(deser.BenchError, match="rising edges"):
        deser.read_words(word_run(period=4 * deser.WORD)[0], VDD, "wd", 2e-9)
    with pytest.raises(KeyError):
        deser.read_words(word_run()[0], VDD, "we", 2e-9)


@pytest.mark.parametrize("samples", [slice(None), slice(5000, 5001)])
def test_read_words_fails_on_nan_bit(samples):
    result, _, _ = word_run()
    result.vectors["v(wd3)"][samples] = np.nan
    with pytest.raises(deser.BenchError, match="wd3 holds NaN"):
        deser.read_words(result, VDD, "wd", 2e-9)


def test_read_words_fails_on_a_nan_clock():
    result, _, _ = word_run()
    result.vectors["v(clk2g)"][3000] = np.nan
    with pytest.raises(deser.BenchError, match="NaN or infinite"):
        deser.read_words(result, VDD, "wd", 2e-9)


# compare_words and errors_by_level

SYMBOLS = prbs.prbs7(400)


def received(offset, words):
    data = SYMBOLS[0::2][offset:offset + 8 * words].reshape(words, 8).copy()
    edge = SYMBOLS[1::2][offset:offset + 8 * words].reshape(words, 8).copy()
    return data, edge


def test_compare_words_clean_stream():
    index, errors = deser.compare_words(SYMBOLS, *received(13, 20))
    assert len(index) == 320 and not errors.any()
    assert np.array_equal(index[:160], 26 + 2 * np.arange(160))
    assert np.array_equal(index[160:], 27 + 2 * np.arange(160))


def test_compare_words_finds_errors_in_both_words():
    data, edge = received(13, 20)
    data[2, 5] ^= 1
    edge[11, 3] ^= 1
    index, errors = deser.compare_words(SYMBOLS, data, edge)
    assert sorted(index[errors]) == [2 * (13 + 21), 2 * (13 + 91) + 1]


def test_compare_words_swapped_words_do_not_pass():
    # the odd symbols of PRBS7 are the pattern again, shifted, so swapped words align far off
    data, edge = received(13, 20)
    with pytest.raises(deser.BenchError, match="ahead of the first symbol"):
        deser.compare_words(SYMBOLS, edge, data)
    index, errors = deser.compare_words(SYMBOLS, data, data)
    assert np.count_nonzero(errors) > len(errors) / 8


def test_compare_words_fails_when_more_is_received_than_sent():
    data, edge = received(0, 20)
    with pytest.raises(deser.BenchError, match="ahead of the first symbol"):
        deser.compare_words(SYMBOLS[:300], data, edge)
    with pytest.raises(deser.BenchError, match="fewer bits"):
        deser.compare_words(SYMBOLS[:40], data, edge)


def test_compare_words_leave_out_start_up_words():
    data, edge = received(0, 10)
    garbage = np.random.default_rng(5).integers(0, 2, size=(2, 8))
    index, errors = deser.compare_words(SYMBOLS, np.vstack([garbage, data]), np.vstack([1 - garbage, edge]))
    assert index[0] == 0 and len(index) == 160 and not errors.any()
    with pytest.raises(deser.BenchError, match="4 words lie ahead"):
        deser.compare_words(SYMBOLS, np.vstack([garbage, garbage, data]), np.vstack([garbage, garbage, edge]))


def test_compare_words_fails_on_no_words():
    empty = np.zeros((0, 8), dtype=np.uint8)
    with pytest.raises(deser.BenchError, match="0 data bits"):
        deser.compare_words(SYMBOLS, empty, empty)


def test_compare_words_fails_on_unequal_words():
    data, edge = received(13, 20)
    with pytest.raises(deser.BenchError, match="160 data bits and 152 edge bits"):
        deser.compare_words(SYMBOLS, data, edge[:-1])
    with pytest.raises(deser.BenchError, match="152 data bits and 160 edge bits"):
        deser.compare_words(SYMBOLS, data[:-1], edge)


def test_compare_words_fails_when_the_odd_bits_run_out():
    # the data words fit at the very end of the even symbols, where one odd symbol is missing
    symbols = SYMBOLS[:321]
    data = symbols[0::2][-160:].reshape(20, 8)
    edge = np.zeros((20, 8), dtype=symbols.dtype)
    with pytest.raises(deser.BenchError, match="odd bits"):
        deser.compare_words(symbols, data, edge)


def test_amplitudes_follow_each_slicer_sample():
    levels = deser.amplitudes(4 * 3 * deser.LARGE_EVERY)
    per_slicer = levels.reshape(-1, 4)
    assert np.all(per_slicer == per_slicer[:, :1])
    assert list(per_slicer[:deser.LARGE_EVERY, 0]) == [0.1] + [1e-3] * (deser.LARGE_EVERY - 1)


@pytest.mark.parametrize("order", [1, -1])
def test_errors_by_level_counts_each_level(order):
    levels = np.array([0.1, 1e-3, 1e-3, 0.1, 1e-3, 0.1, 1e-3, 1e-3])
    index = np.arange(8)[::order]
    errors = np.array([True, False, True, False, True, True, False, False])[::order]
    assert deser.errors_by_level(index, errors, levels) == {"large": (2, 3), "1mv": (2, 5)}


# clock_figures, clock_delay

def clock_run(shift=None, duty=None, ip_lead=25e-12):
    time = np.arange(0, 40 * PERIOD, STEP)
    shift, duty = shift or {}, duty or {}
    vectors = {f"v({name})": clock(time, index * QUARTER + shift.get(name, 0.0), duty.get(name, 0.5))
               for index, name in enumerate(deser.PHASES)}
    low = deser.CLOCK_CM - deser.CLOCK_SWING / 2
    vectors["v(ip)"] = square(time, PERIOD, FIRST_RISE - ip_lead, low=low, high=low + deser.CLOCK_SWING)
    return FakeResult(time, vectors)


def test_clock_figures_ideal_clocks():
    quadrature, duty, skew = deser.clock_figures(clock_run(), VDD, 0.0)
    assert quadrature == pytest.approx(0.0, abs=0.05e-12)
    assert duty == pytest.approx(0.0, abs=1e-3)
    assert skew == pytest.approx(0.0, abs=0.05e-12)


@pytest.mark.parametrize("shift", [{"ck90": 2e-12, "ck270": -3e-12}, {"ck90": -3e-12, "ck270": 2e-12},
                                   {"ck180": 3e-12}])
def test_clock_figures_worst_quadrature(shift):
    quadrature, _, _ = deser.clock_figures(clock_run(shift=shift), VDD, 0.0)
    assert quadrature == pytest.approx(3e-12, abs=0.05e-12)


@pytest.mark.parametrize("shift", [{"ck90": 2e-12}, {"ck90": -2e-12, "ck270": 3e-12}])
def test_clock_figures_skew_is_ck90_with_its_sign(shift):
    _, _, skew = deser.clock_figures(clock_run(shift=shift), VDD, 0.0)
    assert skew == pytest.approx(shift["ck90"], abs=0.05e-12)


def test_clock_figures_skew_against_a_late_ck0():
    _, _, skew = deser.clock_figures(clock_run(shift={"ck0": 2e-12}), VDD, 0.0)
    assert skew == pytest.approx(-2e-12, abs=0.05e-12)


def test_clock_figures_swapped_phases():
    swapped = {"ck90": 2 * QUARTER, "ck270": -2 * QUARTER}
    quadrature, _, _ = deser.clock_figures(clock_run(shift=swapped), VDD, 0.0)
    assert quadrature == pytest.approx(2 * QUARTER, abs=0.05e-12)


@pytest.mark.parametrize("duty", [{"ck180": 0.55, "ck0": 0.47}, {"ck0": 0.55, "ck270": 0.47}])
def test_clock_figures_worst_duty(duty):
    _, error, _ = deser.clock_figures(clock_run(duty=duty), VDD, 0.0)
    assert error == pytest.approx(0.05, abs=1e-3)


def test_clock_delay():
    assert deser.clock_delay(clock_run(ip_lead=37e-12), VDD, 0.0) == pytest.approx(37e-12, abs=0.05e-12)


@pytest.mark.parametrize("name", ["ck0", "ck90", "ck270"])
def test_clock_figures_fail_on_a_dead_clock(name):
    result = clock_run()
    result.vectors[f"v({name})"][:] = 0.0
    with pytest.raises(deser.BenchError, match=f"{name} has too few edges"):
        deser.clock_figures(result, VDD, 0.0)


def test_clock_delay_fails_on_a_dead_input_clock():
    result = clock_run()
    result.vectors["v(ip)"][:] = VDD
    with pytest.raises(deser.BenchError, match="too few edges"):
        deser.clock_delay(result, VDD, 0.0)


def test_clock_figures_end_of_window():
    result = clock_run(shift={"ck90": 2e-12})
    late = result.scale >= 20 * PERIOD
    result.vectors["v(ck90)"][late] = clock(result.scale[late], QUARTER)
    assert deser.clock_figures(result, VDD, 0.0, 19 * PERIOD)[2] == pytest.approx(2e-12, abs=0.05e-12)
    assert deser.clock_figures(result, VDD, 21 * PERIOD)[2] == pytest.approx(0.0, abs=0.05e-12)


def settled_clocks(ck90_shift=0.0):
    time = np.arange(0, 3e-9, STEP)
    vectors = {f"v({name})": clock(time, index * QUARTER + (ck90_shift if name == "ck90" else 0.0))
               for index, name in enumerate(deser.PHASES)}
    return FakeResult(time, vectors)


@pytest.mark.parametrize("shift", [0.0, 1.5e-12])
def test_skew_drift_against_the_earlier_window(shift):
    result = settled_clocks(shift)
    stop = result.scale[-1]
    assert deser.skew_drift(result, VDD, shift, stop) == pytest.approx(0.0, abs=0.05e-12)
    assert deser.skew_drift(result, VDD, shift - 0.2e-12, stop) == pytest.approx(-0.2e-12, abs=0.05e-12)


def test_skew_drift_fails_on_clocks_still_moving():
    with pytest.raises(deser.BenchError, match="have not settled"):
        deser.skew_drift(settled_clocks(), VDD, 2 * deser.CLOCK_DRIFT_MAX, 3e-9)


# word_timing

def word_change_run(delays, duty=0.5):
    """clk2g and sixteen word bits; bit k changes delays[k % len(delays)] after every rising edge."""
    time = np.arange(0, 12 * deser.WORD, STEP)
    vectors = {"v(clk2g)": square(time, deser.WORD, FIRST_RISE, high=VDD, edge=20e-12, duty=duty)}
    for position, net in enumerate(deser.WORD_NETS):
        delay = delays[position % len(delays)]
        vectors[f"v({net})"] = square(time, 2 * deser.WORD, FIRST_RISE + delay, high=VDD, edge=8e-12)
    return FakeResult(time, vectors)


@pytest.mark.parametrize("delays", [[30e-12, 45e-12, 38e-12], [45e-12, 38e-12, 30e-12]])
def test_word_timing_known_answer(delays):
    earliest, latest, setup, hold = deser.word_timing(word_change_run(delays), VDD, 0.0)
    assert earliest == pytest.approx(30e-12, abs=0.05e-12)
    assert latest == pytest.approx(45e-12, abs=0.05e-12)
    assert setup == pytest.approx(deser.WORD / 2 - 45e-12, abs=0.05e-12)
    assert hold == pytest.approx(deser.WORD / 2 + 30e-12, abs=0.05e-12)


def test_word_timing_follows_the_falling_edge():
    _, _, setup, hold = deser.word_timing(word_change_run([40e-12], duty=0.45), VDD, 0.0)
    assert setup == pytest.approx(0.45 * deser.WORD - 40e-12, abs=0.1e-12)
    assert hold == pytest.approx(0.55 * deser.WORD + 40e-12, abs=0.1e-12)


def test_word_timing_fails_on_still_words():
    result = word_change_run([40e-12])
    for net in deser.WORD_NETS:
        result.vectors[f"v({net})"][:] = 0.0
    with pytest.raises(deser.BenchError, match="no word bit changed"):
        deser.word_timing(result, VDD, 0.0)


def test_word_timing_fails_on_a_missing_bit():
    result = word_change_run([40e-12])
    del result.vectors["v(we7)"]
    with pytest.raises(KeyError):
        deser.word_timing(result, VDD, 0.0)


# slicer_delay

def slicer_outputs(delays):
    time = np.arange(0, 20 * PERIOD, STEP)
    vectors = {}
    for index, (slicer, name) in enumerate(deser.SLICERS):
        vectors[f"v({name})"] = clock(time, index * QUARTER)
        data = square(time, 2 * PERIOD, FIRST_RISE + index * QUARTER + delays[index], high=VDD, edge=4e-12)
        vectors[f"v({slicer}p)"] = data
        vectors[f"v({slicer}n)"] = VDD - data
    return FakeResult(time, vectors)


@pytest.mark.parametrize("delays", [[30e-12, 45e-12, 20e-12, 38e-12], [45e-12, 20e-12, 38e-12, 30e-12]])
def test_slicer_delay_is_the_slowest(delays):
    assert deser.slicer_delay(slicer_outputs(delays), VDD, 0.0) == pytest.approx(45e-12, abs=0.05e-12)


def test_slicer_delay_fails_without_decisions():
    result = slicer_outputs([30e-12] * 4)
    result.vectors["v(e1p)"][:] = VDD
    result.vectors["v(e1n)"][:] = 0.0
    with pytest.raises(deser.BenchError, match="e1 never changes"):
        deser.slicer_delay(result, VDD, 0.0)


def test_slicer_delay_fails_without_a_clock():
    result = slicer_outputs([30e-12] * 4)
    result.vectors["v(ck180)"][:] = 0.0
    with pytest.raises(deser.BenchError, match="ck180 never rises"):
        deser.slicer_delay(result, VDD, 0.0)


# power

def test_power_of_a_drawn_current():
    time = np.arange(0, 4e-9, 1e-12)
    current = np.where(time >= 1e-9, -2e-3, -50e-3)
    current[(time >= 2e-9) & (time < 3e-9)] = -4e-3
    result = FakeResult(time, {"i(vddclk)": current})
    expected = VDD * (2e-3 * 2 + 4e-3) / 3
    assert deser.power(result, VDD, "vddclk", 1e-9) == pytest.approx(expected, rel=2e-3, abs=0)


@pytest.mark.parametrize("bad", [np.nan, np.inf])
def test_power_fails_on_nan(bad):
    time = np.arange(0, 4e-9, 1e-12)
    current = np.full_like(time, -2e-3)
    current[2000] = bad
    with pytest.raises(deser.BenchError, match="NaN or infinite"):
        deser.power(FakeResult(time, {"i(vddclk)": current}), VDD, "vddclk", 1e-9)


def test_power_fails_on_an_empty_window():
    time = np.arange(0, 4e-9, 1e-12)
    result = FakeResult(time, {"i(vddclk)": np.full_like(time, -2e-3)})
    with pytest.raises(deser.BenchError, match="fewer than two points"):
        deser.power(result, VDD, "vddclk", time[-1])
    with pytest.raises(deser.BenchError, match="fewer than two points"):
        deser.power(result, VDD, "vddclk", 5e-9)


# slicer_input: each bit holds around its own sample

def pwl_points(text):
    values = np.array(re.fullmatch(r"pwl\(time, (.*)\)", text).group(1).split(", "), dtype=float)
    return values[0::2], values[1::2]


@pytest.mark.parametrize("phase", range(4))
def test_slicer_input_is_settled_at_each_sample(phase):
    symbols = prbs.prbs7(48)[phase::4]
    levels = deser.amplitudes(48)[phase::4]
    plus, minus = deser.slicer_input(symbols, levels, phase, 0.45)
    times_p, values_p = pwl_points(plus)
    times_n, values_n = pwl_points(minus)
    samples = np.array([deser.sample_time(4 * index + phase) for index in range(len(symbols))])
    assert samples[0] == pytest.approx(deser.CLOCK_START + deser.CLOCK_DELAY + phase * QUARTER, abs=1e-18)
    guard = PERIOD / 2 - deser.INPUT_EDGE / 2
    for offset in (-guard, 0.0, guard):
        at = np.clip(samples + offset, 0.0, None)
        difference = np.interp(at, times_p, values_p) - np.interp(at, times_n, values_n)
        assert difference == pytest.approx(np.where(symbols > 0, levels, -levels), abs=1e-9)
    assert np.interp(samples, times_p, values_p) + np.interp(samples, times_n, values_n) == \
        pytest.approx(np.full(len(symbols), 0.9), abs=1e-9)


# settled_from

def starting_clock(time, late_edges):
    """ck0 whose first edges come late_edges[k] after their place, then runs on its period."""
    wave = clock(time)
    for index, late in enumerate(late_edges):
        edge = FIRST_RISE + index * PERIOD
        span = (time > edge - PERIOD / 2) & (time <= edge + PERIOD / 2)
        wave[span] = clock(time[span], late)
    return wave


def test_settled_from_one_period_after_the_last_wrong_interval():
    time = np.arange(0, 30 * PERIOD, STEP)
    result = FakeResult(time, {"v(ck0)": starting_clock(time, [20e-12, 12e-12, 5e-12, 1.0e-12])})
    # intervals of 117, 118 and 121 ps are off by more than 2 %, the next one (124 ps) is not
    assert deser.settled_from(result, VDD) == pytest.approx(FIRST_RISE + 4 * PERIOD + 1.0e-12, abs=0.05e-12)


def test_settled_from_a_clean_clock():
    time = np.arange(0, 30 * PERIOD, STEP)
    result = FakeResult(time, {"v(ck0)": clock(time)})
    assert deser.settled_from(result, VDD) == pytest.approx(FIRST_RISE + PERIOD, abs=0.05e-12)


def test_settled_from_fails_on_a_clock_that_never_settles():
    time = np.arange(0, 30 * PERIOD, STEP)
    result = FakeResult(time, {"v(ck0)": clock(time, duty=0.5)})
    result.vectors["v(ck0)"][time > 25 * PERIOD] = 0.0
    result.vectors["v(ck0)"][(time > 26 * PERIOD) & (time < 26.3 * PERIOD)] = VDD
    with pytest.raises(deser.BenchError, match="does not settle"):
        deser.settled_from(result, VDD)
    with pytest.raises(deser.BenchError, match="fewer than two"):
        deser.settled_from(FakeResult(time, {"v(ck0)": np.zeros_like(time)}), VDD)


def test_stage_margins_fail_on_a_stage_that_never_changes():
    result = DeserWaves(stage_time(), 40e-12)
    still = {"xdesd.nb", "xdese.nb"}
    original = result.__getitem__

    class Still(DeserWaves):
        def __getitem__(self, name):
            wave = original(name)
            return np.zeros_like(wave) if name[2:-1] in still else wave

    with pytest.raises(deser.BenchError, match="nb on c2"):
        deser.stage_margins(Still(stage_time(), 40e-12), VDD, 0.0)


def test_stage_margins_time_a_stage_held_in_one_instance():
    class HalfStill(DeserWaves):
        def __getitem__(self, name):
            wave = super().__getitem__(name)
            return np.zeros_like(wave) if name == "v(xdesd.nb)" else wave

    setup, hold = deser.stage_margins(HalfStill(stage_time(), 40e-12), VDD, 0.0)
    assert hold == pytest.approx(40e-12, abs=0.05e-12)


# clock window and mismatch devices

def test_clock_window_is_the_end_of_a_settled_run():
    time = np.arange(0, 30 * PERIOD, STEP)
    result = FakeResult(time, {"v(ck0)": starting_clock(time, [20e-12, 12e-12, 5e-12, 1.0e-12])})
    stop = time[-1]
    assert deser.clock_window(result, VDD, stop, 4) == pytest.approx(stop - 4.25 * PERIOD, abs=1e-18)
    with pytest.raises(deser.BenchError, match="settles only after"):
        deser.clock_window(result, VDD, 6 * PERIOD, 2)


def test_clock_devices_take_both_interpolators_and_clkbuf(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt pi a b\nNa a b 0 0 nmos_lvt l=20n nfin=4\n.ends pi\n"
                       ".subckt clkbuf a b\nXu a b clkbuf_unit\n.ends clkbuf\n"
                       ".subckt clkbuf_unit a y\nNn y a 0 0 nmos_lvt l=20n nfin=2\n.ends clkbuf_unit\n")
    env = deser.bench.Environment(folder=tmp_path, header="h", netlist=str(netlist), vdd=VDD, corner="slow")
    assert deser.clock_devices(env) == [("n.xpii.na", 4), ("n.xpiq.na", 4), ("n.xclk.xu.nn", 2)]
# vbn held at the bias's operating point

def bias_env(tmp_path):
    return deser.bench.Environment(folder=tmp_path, header="h", netlist="n", vdd=VDD, corner="fast")


def test_bias_point_reads_vbn_of_the_bench_codes(monkeypatch, tmp_path):
    seen = {}

    def operating_point(env, name, lines):
        seen[name] = lines
        return FakeResult([0.0], {"v(vbn)": [0.343]})

    monkeypatch.setattr(deser.pi, "operating_point", operating_point)
    assert deser.bias_point(bias_env(tmp_path)) == pytest.approx(0.343, abs=1e-9)
    lines = seen["bias"]
    assert ".op" in lines and "xbias vbn vddb 0 bias" in lines
    assert any(line.startswith(f"xpii ip in qp qn pip pin {deser.select_wires(deser.PI_CODE)} vbn") for line in lines)
    assert not any(line.startswith(("xclk", "xdes", "vforce")) for line in lines)


@pytest.mark.parametrize("vbn", [[0.0], [-0.1], [VDD], [float("nan")], []])
def test_bias_point_fails_on_a_vbn_off_the_rails(monkeypatch, tmp_path, vbn):
    monkeypatch.setattr(deser.pi, "operating_point", lambda env, name, lines: FakeResult([0.0], {"v(vbn)": vbn}))
    with pytest.raises(deser.BenchError, match="vbn"):
        deser.bias_point(bias_env(tmp_path))


def test_bias_point_fails_without_vbn(monkeypatch, tmp_path):
    monkeypatch.setattr(deser.pi, "operating_point", lambda env, name, lines: FakeResult([0.0], {"v(vref)": [0.3]}))
    with pytest.raises(deser.BenchError, match="no v\\(vbn\\)"):
        deser.bias_point(bias_env(tmp_path))


def test_vbn_force_holds_the_tagged_net():
    lines = deser.pi.vbn_force(0.3425)
    assert "vforce vbn_set 0 0.342500" in lines and "rforce vbn_set vbn 1" in lines


# seeds into one report

def seed_run(**changes):
    figures = {name: 50.0 for name in deser.COMBINE}
    figures.update(errors_large=0, bits_large=20, errors_1mv=0, bits_1mv=40)
    figures.update(changes)
    return figures


@pytest.mark.parametrize("order", [1, -1])
def test_combine_takes_the_worst_seed_each_way(order):
    first = seed_run(setup_min_ps=41.0, hold_min_ps=47.0, quadrature_error_ps=1.6, word_change_min_ps=30.0,
                     word_change_max_ps=40.0, errors_1mv=1, bits_large=19)
    second = seed_run(setup_min_ps=44.0, hold_min_ps=42.5, quadrature_error_ps=0.4, word_change_min_ps=33.0,
                      word_change_max_ps=45.0, errors_1mv=2, bits_large=21)
    report = deser.combine([first, second][::order])
    assert report["setup_min_ps"] == 41.0
    assert report["hold_min_ps"] == 42.5
    assert report["quadrature_error_ps"] == 1.6
    assert report["word_change_min_ps"] == 30.0
    assert report["word_change_max_ps"] == 45.0
    assert report["errors_1mv"] == 3
    assert report["bits_large"] == 40
    assert list(report) == list(deser.COMBINE)


def test_combine_fails_on_a_missing_or_stray_figure():
    short = seed_run()
    del short["hold_min_ps"]
    with pytest.raises(deser.BenchError, match="hold_min_ps"):
        deser.combine([seed_run(), short])
    with pytest.raises(deser.BenchError, match="garbled"):
        deser.combine([seed_run(garbled=1.0)])
    with pytest.raises(deser.BenchError, match="no seed"):
        deser.combine([])
