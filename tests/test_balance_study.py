"""Equations of the linear balance study."""

from pathlib import Path

import numpy as np
import pytest

from benchlib import assert_import_is_quiet, load

study = load("balance_study")
ENV = study.bench.Environment(folder=Path("run"), header="header.spice", netlist="cells.spice", vdd=0.7, corner="tt")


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


def test_bracket_takes_the_codes_around_the_crossing():
    assert study.bracket([2.0, 4.0, 6.0, 8.0, 10.0]) == (2, 3)
    assert study.bracket([1.0, 2.0, 6.8]) == (1, 2)
    assert study.bracket([6.8, 7.0, 9.0]) == (0, 1)


def test_bracket_refuses_ratios_that_never_cross():
    with pytest.raises(ValueError):
        study.bracket([2.0, 3.0, 4.0])


def test_compressed_balance_interpolates_between_its_codes():
    assert study.compressed_balance((8, 9), [6.0, 7.6]) == pytest.approx(8.5)
    assert study.compressed_balance((11, 12), [6.4, 7.2]) == pytest.approx(11.5)


def test_compressed_balance_is_none_outside_its_codes():
    assert study.compressed_balance((8, 9), [7.0, 8.0]) is None
    assert study.compressed_balance((8, 9), [5.0, 6.0]) is None


@pytest.mark.parametrize("codes, ratios", [((8, 10), [6.0, 7.6]), ((9, 8), [6.0, 7.6]), ((8, 9), [7.6, 6.0]),
                                           ((8, 9), [6.0, np.nan]), ((8, 9), [6.0]), ((8, 9), [6.0, 7.0, 8.0])])
def test_compressed_balance_refuses_garbled_input(codes, ratios):
    with pytest.raises(ValueError):
        study.compressed_balance(codes, ratios)


# the AC deck

def test_study_deck_drives_the_channel_and_reads_xp_xn():
    lines = study.study_deck(ENV, "long")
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
        study.study_deck(ENV, "short")


# the transistor filters on the lane's signal

def test_transmitter_pwl_centres_each_edge_on_its_boundary():
    text = study.transmitter_pwl([1, 1, 0, 1], 0.45, 1)
    values = [float(value) for value in text[4:-1].split()]
    times, levels = values[0::2], values[1::2]
    half = study.SWING / 2
    assert times == pytest.approx([0, 2 * study.UI - study.EDGE / 2, 2 * study.UI + study.EDGE / 2,
                                   3 * study.UI - study.EDGE / 2, 3 * study.UI + study.EDGE / 2, 4 * study.UI],
                                  rel=1e-4, abs=0)
    assert levels == pytest.approx([0.45 + half, 0.45 + half, 0.45 - half, 0.45 - half, 0.45 + half, 0.45 + half],
                                   rel=1e-6, abs=0)
    inverted = [float(value) for value in study.transmitter_pwl([1, 1, 0, 1], 0.45, -1)[4:-1].split()][1::2]
    assert inverted == pytest.approx([0.9 - level for level in levels], rel=1e-6, abs=0)


def test_lane_signal_deck_puts_both_filters_on_xp_xn():
    lines, stop = study.lane_signal_deck(ENV, 9, 6)
    text = "\n".join(lines)
    assert stop == pytest.approx((study.WARMUP_UI + study.WINDOW_UI) * study.UI, rel=1e-12, abs=0)
    assert not any(line.startswith("Cfilter_") for line in lines)
    assert "Rtxp txp chp 50" in lines and "Rtxn txn chn 50" in lines
    assert [line.split(" ")[0] for line in lines if line.startswith("Vtx")] == ["Vtxp", "Vtxn"]
    assert all("pwl(" in line for line in lines if line.startswith("Vtx"))
    assert ".param code=9 sig=0 inj1=0 inj2=0" in lines
    filters = [line for line in lines if line.startswith(("xl ", "xh "))]
    assert len(filters) == 2 and all(line.startswith(f"x{tag} xp xn {tag}p {tag}n 0 hi hi 0 vbn vdd_lpf 0 lpf ")
                                     for line, tag in zip(filters, "lh"))
    assert f"rload={study.lpf.LOW['rload']}" in filters[0] and f"rload={study.lpf.HIGH['rload']}" in filters[1]
    assert "xch chp chn padp padn channel_long" in lines and text.count("channel/long.sp") == 1


def test_lane_signal_deck_refuses_a_front_end_without_its_sources(monkeypatch):
    monkeypatch.setattr(study, "front_end", lambda: ["Rtxp txp padp 50", "Rtxn txn padn 50"])
    with pytest.raises(RuntimeError):
        study.lane_signal_deck(ENV, 0, 8)


SPAN = 1e-9
POINTS = 1000


def sine(frequency, amplitude, offset=0.0, phase=0.0):
    time = np.linspace(0, 2 * SPAN, 4001)
    return time, offset + amplitude * np.sin(2 * np.pi * frequency * time + phase)


def test_window_spectrum_and_power_of_a_sine():
    time, wave = sine(5e9, 0.3, offset=0.2)
    frequency, spectrum = study.window_spectrum(time, wave, 0.5e-9, SPAN, POINTS)
    assert frequency[5] == pytest.approx(5e9, rel=1e-12, abs=0)
    assert abs(spectrum[5]) == pytest.approx(0.15, rel=1e-3, abs=0)
    assert abs(spectrum[0]) == pytest.approx(0.2, rel=1e-3, abs=0)
    # the mean does not count, a sine carries half its amplitude squared
    assert study.ac_power(spectrum) == pytest.approx(0.045, rel=2e-3, abs=0)


def test_window_spectrum_refuses_a_window_outside_the_run_or_nan():
    time, wave = sine(5e9, 0.3)
    with pytest.raises(ValueError):
        study.window_spectrum(time, wave, 1.5e-9, SPAN, POINTS)
    with pytest.raises(ValueError):
        study.window_spectrum(time[:-1], wave, 0.0, SPAN, POINTS)
    wave[10] = np.nan
    with pytest.raises(ValueError):
        study.window_spectrum(time, wave, 0.0, SPAN, POINTS)


@pytest.mark.parametrize("frequencies", [(1e9, 8e9), (8e9, 1e9)])
def test_filter_ratios_of_two_tones_known_answer(frequencies):
    # two tones through first-order filters, written exactly, give back the ideal ratio; a
    # high filter that reads half the power shows as half the ratio
    time = np.linspace(0, 2 * SPAN, 8001)
    low = {"corner_hz": 0.5e9, "gain": 2.0}
    high = {"corner_hz": 4e9, "gain": 1.0}

    def through(spec, scale=1.0):
        out = np.zeros_like(time)
        for frequency, amplitude in zip(frequencies, (0.2, 0.1)):
            response = study.first_order(frequency, spec["corner_hz"], spec["gain"]) * scale
            out += amplitude * abs(response) * np.sin(2 * np.pi * frequency * time + np.angle(response))
        return out

    drive = through({"corner_hz": 1e30, "gain": 1.0})
    transistor, ideal = study.filter_ratios(time, drive, through(low), through(high), 0.0, SPAN, (low, high), POINTS)
    powers = {name: sum((amplitude * abs(study.first_order(f, spec["corner_hz"], spec["gain"]))) ** 2 / 2
                        for f, amplitude in zip(frequencies, (0.2, 0.1))) for name, spec in (("low", low), ("high", high))}
    assert ideal == pytest.approx(powers["high"] / powers["low"], rel=2e-3, abs=0)
    assert transistor == pytest.approx(ideal, rel=2e-3, abs=0)
    halved, _ = study.filter_ratios(time, drive, through(low), through(high, 1 / np.sqrt(2)), 0.0, SPAN,
                                    (low, high), POINTS)
    assert halved == pytest.approx(ideal / 2, rel=2e-3, abs=0)
    swapped, _ = study.filter_ratios(time, drive, through(high), through(low), 0.0, SPAN, (low, high), POINTS)
    assert swapped == pytest.approx(1 / ideal, rel=2e-3, abs=0)


def test_filter_ratios_refuse_a_dead_low_filter():
    time, wave = sine(5e9, 0.3)
    with pytest.raises(ValueError):
        study.filter_ratios(time, wave, np.zeros_like(wave), wave, 0.0, SPAN, (study.LOW, study.HIGH), POINTS)
