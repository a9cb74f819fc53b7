"""Pad table of the lane and crossings of the front end's compression study."""

import numpy as np
import pytest

from benchlib import assert_import_is_quiet, load

pad_swing = load("pad_swing")
compression = load("signal_compression")


@pytest.mark.parametrize("name", ["pad_swing", "signal_compression"])
def test_import_runs_nothing(name, monkeypatch, capsys):
    assert_import_is_quiet(name, monkeypatch, capsys)


@pytest.mark.parametrize("sign", [1, -1])
def test_table_centres_on_the_largest_magnitude_of_either_sign(sign):
    time = np.arange(0, 5e-9, 1e-12)
    diff = 0.2 * np.sin(2 * np.pi * 1e9 * time)
    diff[3000] = sign * 0.33
    table_time, table_diff = pad_swing.table(time, diff)
    assert table_time[0] == 0
    assert np.max(np.abs(table_diff)) == pytest.approx(0.33)
    assert table_diff[np.argmax(np.abs(table_diff))] == pytest.approx(sign * 0.33)
    # the peak at 3 ns sits WINDOW_BEFORE into the window
    assert table_time[np.argmax(np.abs(table_diff))] == pytest.approx(pad_swing.WINDOW_BEFORE, abs=1e-12)
    span = pad_swing.WINDOW_BEFORE + pad_swing.WINDOW_AFTER
    assert span - pad_swing.TABLE_STEP - 1e-12 <= table_time[-1] <= span + 1e-12


def test_table_is_cut_at_the_ends_of_the_run():
    time = np.arange(0, 1e-9, 1e-12)
    diff = np.where(time < 0.1e-9, 0.3, 0.1)
    table_time, table_diff = pad_swing.table(time, diff)
    assert table_time[0] == 0 and table_diff[0] == pytest.approx(0.3)
    assert table_time[-1] <= time[-1]


def test_crossings_of_a_sine():
    time = np.linspace(0, 1e-9, 2001)
    wave = np.sin(2 * np.pi * 3e9 * time + 0.3)
    expected = (np.arange(1, 7) * np.pi - 0.3) / (2 * np.pi * 3e9)
    assert compression.crossings(time, wave) == pytest.approx(expected, abs=0.05e-12)


def test_crossings_of_a_delayed_copy_are_later():
    time = np.linspace(0, 1e-9, 2001)
    early = compression.crossings(time, np.sin(2 * np.pi * 3e9 * time + 0.3))
    late = compression.crossings(time, np.sin(2 * np.pi * 3e9 * (time - 10e-12) + 0.3))
    assert late - early == pytest.approx(np.full(len(early), 10e-12), abs=0.05e-12)
