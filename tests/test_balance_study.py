"""Equations of the linear balance study."""

import numpy as np
import pytest

from benchlib import assert_import_is_quiet, load

study = load("balance_study")


def test_import_runs_nothing(monkeypatch, capsys):
    assert_import_is_quiet("balance_study", monkeypatch, capsys)


def test_prbs7_line_spectrum_holds_the_pattern_power():
    spectrum = study.prbs7_line_spectrum(lines=127 * study.SAMPLES_PER_UI // 2 - 1)
    # +-1 levels carry unit power. A 25 ps ramp averages 1/3 over 0.4 UI at each of the
    # 64 transitions, which takes 0.4 x 2/3 x 64/127 = 0.134, and one-sided lines count twice.
    power = 2 * np.sum(np.abs(spectrum) ** 2)
    assert power == pytest.approx(1 - 0.4 * 2 / 3 * 64 / 127, abs=0.005)
    # no line at the bit rate, where NRZ has its null
    assert abs(spectrum[126]) < 1e-3 * np.max(np.abs(spectrum))


def test_first_order_power_of_white_lines():
    frequency = np.arange(1, 100001) * 1e6
    power = study.first_order_power(np.ones_like(frequency), frequency, 200e6, 2.0)
    # sum of 1/(1+(f/fc)^2) over 1 MHz steps is close to fc atan(fmax/fc) / step
    expected = 4.0 * 200 * np.arctan(100e9 / 200e6)
    assert power == pytest.approx(expected, rel=0.01, abs=0)


def test_power_ratio_of_white_lines_is_the_corner_ratio():
    frequency = np.arange(1, 400001) * 1e6
    ratio = study.power_ratio(np.ones_like(frequency), frequency)
    # a wide flat spectrum reads (1.3/2.3)^2 x 3.84 GHz / 192 MHz, about 6.4
    expected = (1.3 / 2.3) ** 2 * np.arctan(400e9 / 3.84e9) / np.arctan(400e9 / 192e6) * 20
    assert ratio == pytest.approx(expected, rel=5e-3, abs=0)
    assert 6.2 < ratio < 6.5


def test_power_ratio_rises_with_high_frequency_content():
    frequency = np.arange(1, 101) * 126e6
    flat = np.ones(100)
    tilted = np.sqrt(1 + (frequency / 2e9) ** 2)
    assert study.power_ratio(tilted, frequency) > 2 * study.power_ratio(flat, frequency)


def test_power_ratio_refuses_a_mismatch_or_nan():
    with pytest.raises(ValueError):
        study.power_ratio(np.ones(3), np.ones(4))
    with pytest.raises(ValueError):
        study.power_ratio(np.array([1.0, np.nan]), np.array([1e8, 2e8]))


def test_balance_code_interpolates_the_crossing():
    assert study.balance_code([5.0, 6.0, 7.0, 8.0]) == pytest.approx(1.8)
    assert study.balance_code([1.0, 2.0, 6.8, 9.0]) == pytest.approx(2.0)


def test_balance_code_is_none_outside_the_range():
    assert study.balance_code([2.0, 3.0, 4.78]) is None
    assert study.balance_code([7.0, 8.0, 9.0]) is None


def test_balance_code_refuses_garbled_ratios():
    with pytest.raises(ValueError):
        study.balance_code([5.0, 7.0, 6.9])
    with pytest.raises(ValueError):
        study.balance_code([5.0, np.nan, 8.0])
    with pytest.raises(ValueError):
        study.balance_code([7.0])


# the AC deck

def test_study_deck_drives_the_channel_and_reads_xp_xn():
    lines = study.study_deck("header.spice", "cells.spice", "long")
    text = "\n".join(lines)
    assert "Rtxp txp chp" in text and "Rtxn txn chn" in text
    assert "Rtxp txp padp" not in text and "Rtxn txn padn" not in text
    assert "xch chp chn padp padn channel_long" in lines
    assert text.count("write response_") == study.BOOST_CODES
    assert all(f"write response_{code}.raw v(xp) v(xn)" in lines for code in range(study.BOOST_CODES))
    sweeps = [line.split() for line in lines if line.startswith("ac lin")]
    assert len(sweeps) == study.BOOST_CODES
    count, first, last = int(sweeps[0][2]), float(sweeps[0][3]), float(sweeps[0][4])
    # the lines of a 127-bit pattern at 16 Gb/s: 126 MHz apart, from the first one up
    assert first == pytest.approx(16e9 / 127, rel=1e-9, abs=0)
    assert last == pytest.approx(count * 16e9 / 127, rel=1e-9, abs=0)


def test_study_deck_refuses_a_front_end_without_its_transmitter_resistors(monkeypatch):
    monkeypatch.setattr(study, "front_end", lambda: ["Rsource txp padp 50"])
    with pytest.raises(RuntimeError):
        study.study_deck("header.spice", "cells.spice", "short")
