"""Measurement functions of the lane bench."""

import re
from pathlib import Path

import numpy as np
import pytest

from benchlib import FakeResult, assert_import_is_quiet, load, square
from lepsa import bench, eye, prbs

lane = load("lane")

ROOT = Path(__file__).resolve().parents[1]

UI = lane.UI
PERIOD = lane.PERIOD
VDD = 0.7


def test_import_runs_nothing(monkeypatch, capsys):
    assert_import_is_quiet("lane", monkeypatch, capsys)


def pwl_points(text):
    values = np.array(re.fullmatch(r"v = pwl\(time, (.*)\)", text).group(1).split(", "), dtype=float)
    return values[0::2], values[1::2]


def evaluate(expression, time):
    """Value of a B-source expression of time, as ngspice reads min, max and floor."""
    body = re.fullmatch(r"v = (.*)", expression).group(1)
    return eval(body, {"__builtins__": {}}, {"time": time, "min": np.minimum, "max": np.maximum, "floor": np.floor})


# transmitter

def test_transmitter_levels_at_bit_centres():
    bits = np.array([1, 1, 0, 1, 0, 0, 0, 1], dtype=np.uint8)
    plus, minus = lane.transmitter(bits)
    times_p, values_p = pwl_points(plus)
    times_n, values_n = pwl_points(minus)
    centres = (np.arange(len(bits)) + 0.5) * UI
    expected = np.where(bits > 0, lane.SWING / 2, -lane.SWING / 2)
    assert np.interp(centres, times_p, values_p) == pytest.approx(expected, abs=1e-6)
    assert np.interp(centres, times_n, values_n) == pytest.approx(-expected, abs=1e-6)
    assert times_p[-1] == pytest.approx(len(bits) * UI, rel=1e-4, abs=0)
    assert np.all(np.diff(times_p) >= 0)


def test_transmitter_edges_centre_on_the_boundaries():
    bits = np.array([0, 1, 1, 0], dtype=np.uint8)
    times, values = pwl_points(lane.transmitter(bits)[0])
    crossing = times[:-1][(values[:-1] < 0) & (values[1:] >= 0)]
    assert len(crossing) == 1
    boundaries = np.array([1, 3]) * UI
    assert np.interp(boundaries, times, values) == pytest.approx([0.0, 0.0], abs=1e-6)
    assert np.interp(boundaries + lane.EDGE / 2, times, values) == pytest.approx([0.4, -0.4], abs=1e-6)
    assert np.interp(boundaries - lane.EDGE / 2, times, values) == pytest.approx([-0.4, 0.4], abs=1e-6)


# clock

@pytest.mark.parametrize("invert", [False, True])
def test_clock_crosses_its_middle_at_the_delay(invert):
    time = np.arange(0, 4 * PERIOD, 0.05e-12)
    wave = evaluate(lane.clock(30e-12, invert), time)
    high, low = lane.CLOCK_CM + lane.CLOCK_SWING / 2, lane.CLOCK_CM - lane.CLOCK_SWING / 2
    assert wave.max() == pytest.approx(high, abs=1e-9) and wave.min() == pytest.approx(low, abs=1e-9)
    rises = lane.crossings(time, wave, lane.CLOCK_CM, rising=not invert)
    falls = lane.crossings(time, wave, lane.CLOCK_CM, rising=invert)
    assert rises == pytest.approx(30e-12 + PERIOD * np.arange(len(rises)), abs=0.01e-12)
    assert falls == pytest.approx(30e-12 + PERIOD / 2 + PERIOD * np.arange(len(falls)), abs=0.01e-12)
    # 0 to 100 % in EDGE
    assert wave[0] == pytest.approx(high if invert else low, abs=1e-9)
    ramp = (np.abs(wave - lane.CLOCK_CM) < lane.CLOCK_SWING / 2 - 1e-9) & (time < PERIOD)
    assert np.count_nonzero(ramp) * 0.05e-12 == pytest.approx(2 * lane.EDGE, abs=0.2e-12)


def test_clock_before_time_zero_is_periodic():
    time = np.array([5e-12, 5e-12 + PERIOD])
    wave = evaluate(lane.clock(10e-12), time)
    assert wave[0] == pytest.approx(wave[1], abs=1e-9)
    assert wave[0] == pytest.approx(lane.CLOCK_CM - lane.CLOCK_SWING / 2 * 0.4, abs=1e-9)


# deck

def test_deck_lane_line_matches_the_subcircuit(tmp_path):
    env = bench.Environment(tmp_path, "h.spice", "n.spice", VDD, "tt")
    lines = lane.deck(env, 9, 8, 8, 8, 68, prbs.prbs7(300))
    instance = next(line for line in lines if line.startswith("xlane "))
    text = (ROOT / "circuits" / "lane.sp").read_text().replace("\n+", " ")
    ports = re.search(r"(?m)^\.subckt lane (.*)$", text).group(1).split()
    assert len(instance.split()) == len(ports) + 2
    nodes = dict(zip(ports, instance.split()[1:-1]))
    assert nodes["strobe"] == "strobe" and nodes["az"] == "az" and nodes["up"] == "up"
    assert [nodes[f"r{bit}"] for bit in range(7)] == ["0", "0", "vdig", "0", "0", "0", "vdig"]
    assert [nodes[f"b{wire}"] for wire in range(15)] == ["vdig"] * 9 + ["0"] * 6
    assert lines[-1].startswith(".save") and any(line.startswith(".tran") for line in lines)


@pytest.mark.parametrize("corner, step", [("tt", 2e-12), ("slow", 2e-12), ("fast", 1.5e-12)])
def test_deck_solver_settings(tmp_path, corner, step):
    env = bench.Environment(tmp_path, "h.spice", "n.spice", VDD, corner)
    lines = lane.deck(env, 9, 8, 8, 8, 68, prbs.prbs7(300))
    options = next(line for line in lines if line.startswith(".options")).split()[1:]
    assert "klu" in options
    tolerances = {key: float(value) for key, value in (item.split("=") for item in options if "=" in item)}
    assert tolerances == {"reltol": 0.1, "vntol": 1e-3}
    tran = next(line for line in lines if line.startswith(".tran")).split()
    assert float(tran[2]) == pytest.approx(lane.STOP, rel=1e-4)
    assert float(tran[4]) == pytest.approx(step) and tran[5] == "uic"


# crossings

def test_crossings_rising_and_falling():
    time = np.arange(0, 4 * PERIOD, 0.5e-12)
    wave = square(time, PERIOD, 20e-12, high=VDD, edge=20e-12)
    assert lane.crossings(time, wave, VDD / 2) == pytest.approx(20e-12 + PERIOD * np.arange(4), abs=0.01e-12)
    falls = lane.crossings(time, wave, VDD / 2, rising=False)
    assert falls == pytest.approx(20e-12 + PERIOD / 2 + PERIOD * np.arange(4), abs=0.01e-12)


# received_words

def word_run(period=4 * PERIOD, stop=6e-9, seed=5):
    time = np.arange(0, stop, 1e-12)
    vectors = {"v(clk2g)": square(time, period, 100e-12, high=VDD, edge=20e-12)}
    edges = 100e-12 + period * np.arange(int(stop / period) + 1)
    edges = edges[edges < stop]
    words = np.random.default_rng(seed).integers(0, 2, size=(len(edges), 8))
    latched = np.searchsorted(edges + 50e-12, time, side="right") - 1
    for bit in range(8):
        vectors[f"v(wd{bit})"] = VDD * np.where(latched >= 0, words[np.maximum(latched, 0), bit], 0)
    return FakeResult(time, vectors), edges, words


def test_received_words_mid_period_after_each_edge():
    result, edges, words = word_run()
    reads, bits = lane.received_words(result, VDD, "wd")
    keep = edges + 2 * PERIOD < result.scale[-1]
    assert reads == pytest.approx(edges[keep] + 2 * PERIOD, abs=0.05e-12)
    assert bits.dtype == np.uint8
    assert np.array_equal(bits, words[keep])


def test_received_words_fails_on_a_bad_clock():
    with pytest.raises(lane.LaneError, match="not 2 GHz"):
        lane.received_words(word_run(period=2 * PERIOD)[0], VDD, "wd")
    with pytest.raises(lane.LaneError, match="fewer than four"):
        lane.received_words(word_run(stop=1.5e-9)[0], VDD, "wd")
    with pytest.raises(KeyError):
        lane.received_words(word_run()[0], VDD, "we")


def test_received_words_fails_on_nan_bit():
    result, _, _ = word_run()
    result.vectors["v(wd0)"][:] = np.nan
    with pytest.raises((lane.LaneError, ValueError)):
        lane.received_words(result, VDD, "wd")


# align

SENT = prbs.prbs7(220)


def test_align_finds_the_latency():
    stream = SENT[37:37 + 144].copy()
    assert lane.align(SENT, stream) == (37, 0)
    stream[[3, 50, 140]] ^= 1
    assert lane.align(SENT, stream) == (37, 3)


def test_align_inverted_stream_is_all_errors():
    stream = 1 - SENT[37:37 + 144]
    _, errors = lane.align(SENT, stream)
    assert errors > 40


def test_align_fails_when_more_is_received_than_sent():
    with pytest.raises(lane.LaneError):
        lane.align(SENT[:100], SENT[:144])


def test_align_fails_on_an_empty_stream():
    with pytest.raises(lane.LaneError):
        lane.align(SENT, np.zeros(0, dtype=np.uint8))


# energy

def supply_run(currents, nan_in=None):
    time = np.arange(0, 6e-9, 1e-12)
    vectors = {}
    for name, current in zip(lane.SUPPLIES, currents):
        # start-up current outside the window must not count
        vectors[f"i(vdd_{name})"] = np.where(time < 1e-9, -10e-3, -current)
    if nan_in:
        vectors[f"i(vdd_{nan_in})"][3000] = np.nan
    return FakeResult(time, vectors)


def test_energy_per_bit_of_each_supply():
    currents = [(index + 1) * 1e-3 for index in range(len(lane.SUPPLIES))]
    shares = lane.energy(supply_run(currents), VDD, 2e-9, 5e-9)
    assert list(shares) == list(lane.SUPPLIES)
    # 1 mA at 0.7 V is 0.7 mW, 43.75 fJ a bit at 16 Gb/s
    for name, current in zip(lane.SUPPLIES, currents):
        assert shares[name] == pytest.approx(0.04375 * current / 1e-3, rel=1e-9, abs=0)


def test_energy_fails_on_a_missing_supply():
    result = supply_run([1e-3] * len(lane.SUPPLIES))
    del result.vectors["i(vdd_deser)"]
    with pytest.raises(KeyError):
        lane.energy(result, VDD, 2e-9, 5e-9)


def test_energy_fails_on_nan():
    result = supply_run([1e-3] * len(lane.SUPPLIES), nan_in="pi")
    with pytest.raises((lane.LaneError, ValueError)):
        lane.energy(result, VDD, 2e-9, 5e-9)


def phase_run(powers):
    """pcmp current stepping through auto-zero, window and hold with the given powers (W)."""
    time = np.arange(0, lane.STOP, 1e-12)
    power = np.select([time < lane.AUTOZERO_END, time < lane.STROBE_END], powers[:2], powers[2])
    vectors = {f"i(vdd_{name})": np.zeros_like(time) for name in lane.SUPPLIES}
    vectors["i(vdd_pcmp)"] = -power / VDD
    return FakeResult(time, vectors)


def test_comparator_energy_weighs_the_phases_as_the_product():
    # 0.7 mW during the window alone: 63.5 of 72.5 ns of the cycle, 43.75 fJ a bit when on
    window_only = lane.comparator_energy(phase_run([0.0, 0.7e-3, 0.0]), VDD, 2e-9)
    assert window_only == pytest.approx(0.04375 * 63.5 / 72.5, rel=1e-3, abs=0)
    autozero_only = lane.comparator_energy(phase_run([0.7e-3, 0.0, 0.0]), VDD, 2e-9)
    assert autozero_only == pytest.approx(0.04375 * 8 / 72.5, rel=1e-3, abs=0)


def test_comparator_energy_fails_on_nan():
    result = phase_run([1e-4, 2e-4, 1e-4])
    result.vectors["i(vdd_pcmp)"][9000] = np.nan
    with pytest.raises(lane.LaneError):
        lane.comparator_energy(result, VDD, 2e-9)


# edge words

def test_edge_check_counts_steady_mismatches_only():
    data = np.array([0, 0, 1, 1, 1, 0, 1, 1], dtype=np.uint8)
    # edge n between data n and n+1: steady at 0, 2, 3, 6; transitions at 1, 4, 5
    edges = np.array([0, 0, 1, 1, 1, 0, 1, 0], dtype=np.uint8)
    assert lane.edge_check(data, edges) == (0, 4, pytest.approx(100.0, abs=0))
    edges = np.array([1, 1, 1, 0, 0, 1, 0, 1], dtype=np.uint8)
    # steady mismatches at 0, 3 and 6; every transition late
    assert lane.edge_check(data, edges) == (3, 4, pytest.approx(0.0, abs=0))


def test_edge_check_one_bit_late_edges_fail():
    data = prbs.prbs7(127)
    errors, checked, _ = lane.edge_check(data, np.roll(data, -2))
    assert errors > checked // 4
    assert lane.edge_check(data, np.roll(data, -1))[0] == 0


def test_edge_check_refuses_garbled_streams():
    with pytest.raises(lane.LaneError):
        lane.edge_check(np.zeros(8), np.zeros(7))
    with pytest.raises(lane.LaneError):
        lane.edge_check(np.ones(16), np.ones(16))


# comparator decision

def test_logic_level_reads_both_levels_and_refuses_the_middle():
    time = np.array([0.0, 1e-9, 2e-9])
    assert lane.logic_level(time, np.array([0.0, 0.7, 0.7]), 1.5e-9, VDD, "up") == 1
    assert lane.logic_level(time, np.array([0.7, 0.0, 0.0]), 1.5e-9, VDD, "up") == 0
    with pytest.raises(lane.LaneError):
        lane.logic_level(time, np.array([0.35, 0.35, 0.35]), 1.5e-9, VDD, "up")
    with pytest.raises(lane.LaneError):
        lane.logic_level(time, np.array([0.0, np.nan, 0.0]), 1e-9, VDD, "up")


# behavioural stand-ins

CELLS = """* cells
.subckt pi_unit a b
Cw a b 1f
.ends pi_unit
.subckt pi a b
Xu a b pi_unit
.ends pi
.subckt slicer a b
Cw a b 1f
.ends slicer
"""


def test_behavioural_takes_out_only_the_named_block(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(CELLS)
    text = lane.behavioural(path, ["pi"])
    assert ".subckt pi a b" not in text
    assert ".subckt pi_unit a b" in text and ".subckt slicer a b" in text
    with pytest.raises(lane.LaneError):
        lane.behavioural(path, ["pi_unit"])


# sample offset

def test_sample_offset_is_signed():
    opening = eye.Eye(height=0.1, width=0.5, phase=20e-12, latency=1e-9)
    centre = 1e-9 + 20e-12
    late = centre + 7e-12 + np.arange(10) * 2 * lane.UI
    early = centre - 5e-12 + np.arange(10) * 2 * lane.UI
    assert lane.sample_offset(late, opening) == pytest.approx(7e-12, abs=1e-15)
    assert lane.sample_offset(early, opening) == pytest.approx(-5e-12, abs=1e-15)


def test_sample_offset_fails_without_edges():
    opening = eye.Eye(height=0.1, width=0.5, phase=20e-12, latency=1e-9)
    with pytest.raises(lane.LaneError):
        lane.sample_offset(np.zeros(0), opening)
    with pytest.raises(lane.LaneError):
        lane.sample_offset(np.array([1e-9, np.nan]), opening)


# whole measurement on a made-up lane

def made_up_lane(flip=None, weak=None):
    """A clean lane: 200 mVpp NRZ at xp/xn 1.2 ns late, ck0 on the eye centre, words of the bits sent.

    weak is a PRBS7 position whose bits reach xp/xn at half their level, in every period.
    """
    time = np.arange(0, lane.STOP, 1e-12)
    bits = prbs.prbs7(int(lane.STOP / UI) + 8)
    latency = 1.2e-9
    level = np.where(bits > 0, 0.1, -0.1)
    if weak is not None:
        level[weak::prbs.PERIOD] *= 0.5
    corners = np.arange(len(bits)) * UI + latency
    diff = np.interp(time, np.repeat(corners, 2) + np.tile([-10e-12, 10e-12], len(bits)), np.repeat(np.roll(level, 1), 2)
                     * np.tile([1, 0], len(bits)) + np.repeat(level, 2) * np.tile([0, 1], len(bits)))
    vectors = {"v(xlane.xp)": diff / 2, "v(xlane.xn)": -diff / 2,
               "v(xlane.ck0)": square(time, PERIOD, latency + UI / 2, high=VDD, edge=10e-12),
               "v(clk2g)": square(time, lane.WORD, 100e-12, high=VDD, edge=20e-12), "v(up)": np.full_like(time, VDD)}
    edges = 100e-12 + lane.WORD * np.arange(int(lane.STOP / lane.WORD) + 1)
    latched = np.maximum(np.searchsorted(edges + 50e-12, time, side="right") - 1, 0)
    sent = bits.copy()
    if flip is not None:
        sent[flip] ^= 1
    for bit in range(8):
        vectors[f"v(wd{bit})"] = VDD * sent[8 * latched + bit]
        vectors[f"v(we{bit})"] = VDD * sent[8 * latched + bit]
    for name in lane.SUPPLIES:
        vectors[f"i(vdd_{name})"] = np.full_like(time, -1e-3)
    return FakeResult(time, vectors), bits


def test_measure_reads_a_clean_lane():
    result, bits = made_up_lane()
    figures = lane.measure(result, bits, VDD)
    assert (figures["errors"], figures["bits"]) == (0, 128)
    assert (figures["edge_errors"], figures["edge_early_pct"]) == (0, pytest.approx(100.0, abs=0))
    assert figures["eye_height_mv"] == pytest.approx(200.0, abs=1.0)
    assert figures["sample_offset_ps"] == pytest.approx(0.0, abs=1.0)
    assert figures["comparator_up"] == 1
    # 1 mA from 0.7 V in each of nine supplies
    assert figures["energy_pj_bit"] == pytest.approx(9 * 0.04375, rel=1e-3, abs=0)


@pytest.mark.parametrize("weak", [0, 17, 63, 100, 126])
def test_eye_takes_every_bit_of_the_period(weak):
    # a bit at half level in one position of the period sets the eye: 0.05 + 0.1 V whichever it is
    result, bits = made_up_lane(weak=weak)
    figures = lane.measure(result, bits, VDD)
    assert figures["eye_height_mv"] == pytest.approx(150.0, abs=1.0)
    assert figures["eye_bits"] == prbs.PERIOD


def test_eye_window_is_one_period_inside_the_run():
    assert lane.EYE_BITS == prbs.PERIOD == 127
    first = np.ceil(lane.EYE_FROM / UI) * UI
    # the scan runs up to 1.5 UI past the last bit, and the latency may add one more
    assert first + (lane.EYE_BITS + 3) * UI < lane.STOP
    assert lane.EYE_FROM > 2e-9


def test_measure_counts_a_flipped_bit_once():
    result, bits = made_up_lane()
    reads = 100e-12 + lane.WORD * np.arange(40) + lane.WORD / 2
    word = int(np.argmax(reads >= lane.COUNT_FROM)) + 3
    result, _ = made_up_lane(flip=8 * word + 5)
    assert lane.measure(result, bits, VDD)["errors"] == 1


def test_measure_fails_without_the_edge_words():
    result, bits = made_up_lane()
    del result.vectors["v(we3)"]
    with pytest.raises(KeyError):
        lane.measure(result, bits, VDD)
