"""Measurement functions of the lane bench."""

import re

import numpy as np
import pytest

from benchlib import FakeResult, assert_import_is_quiet, load, square
from lepsa import eye, prbs

lane = load("lane")

UI = lane.UI
PERIOD = lane.PERIOD
VDD = 0.7


def test_import_runs_nothing(monkeypatch, capsys):
    assert_import_is_quiet("lane", monkeypatch, capsys)


def pwl_points(text):
    values = np.array(re.fullmatch(r"pwl\((.*)\)", text).group(1).split(), dtype=float)
    return values[0::2], values[1::2]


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
    assert times_p[-1] == pytest.approx(len(bits) * UI)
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
    low, high, start, rise, fall, width, period = map(float, re.fullmatch(r"pulse\((.*)\)",
                                                                           lane.clock(30e-12, invert)).group(1).split())
    assert (low < high) is not invert
    assert start + rise / 2 == pytest.approx(30e-12, abs=1e-16)
    assert rise / 2 + width + fall / 2 == pytest.approx(PERIOD / 2, abs=1e-16)
    assert period == pytest.approx(PERIOD)
    early = lane.clock(5e-12).split()
    assert float(early[2]) == pytest.approx(5e-12 - lane.EDGE / 2 + PERIOD, abs=1e-16)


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
