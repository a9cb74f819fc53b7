"""Link model equations against known answers."""

import json

import numpy as np
import pytest

from lepsa import prbs
from lepsa.model import equations as eq
from lepsa.model.parameters import BlockParameters, Calibration, ParameterError

UI = 62.5e-12


def test_single_pole_pulse_response():
    # one 1 V bit into a 2 GHz pole: rises as 1 - exp(-t/tau) for one UI, then decays
    pole = 2e9
    tau = 1 / (2 * np.pi * pole)
    grid = eq.fft_grid(UI, 64, 256)[1:]
    time, pulse = eq.pulse_response_from_s21(grid, 1 / (1 + 1j * grid / pole), UI, edge=0.0)
    expected = np.where(time < 0, 0.0, np.where(time < UI, 1 - np.exp(-time / tau),
                                                 (1 - np.exp(-UI / tau)) * np.exp(-(time - UI) / tau)))
    peak = 1 - np.exp(-UI / tau)
    assert pulse.max() == pytest.approx(peak, rel=0.01, abs=0)
    assert time[np.argmax(pulse)] == pytest.approx(UI, rel=0.03, abs=0)
    assert np.max(np.abs(pulse - expected)) < 0.01 * peak


def test_pulse_area_is_dc_gain_times_ui():
    grid = eq.fft_grid(UI, 64, 256)[1:]
    time, pulse = eq.pulse_response_from_s21(grid, np.full(grid.shape, 0.5 + 0j), UI, edge=25e-12)
    assert np.sum(pulse) * (time[1] - time[0]) == pytest.approx(0.5 * UI, rel=1e-3, abs=0)


def test_interpolated_transfer_keeps_a_delay():
    frequency = np.linspace(1e8, 20e9, 50)
    transfer = np.exp(-2j * np.pi * frequency * 1e-9) / (1 + 1j * frequency / 5e9)
    grid = np.linspace(2e8, 19e9, 333)
    values = eq.interpolate_transfer(frequency, transfer, grid)
    exact = np.exp(-2j * np.pi * grid * 1e-9) / (1 + 1j * grid / 5e9)
    assert np.max(np.abs(values - exact)) < 0.01
    assert np.all(eq.interpolate_transfer(frequency, transfer, [25e9, 30e9]) == 0)


def test_matched_pad_takes_half_the_source():
    assert eq.pad_transfer(1.0, 0.0, eq.load_reflection(100.0)) == pytest.approx(0.5, abs=1e-12)
    # 50 ohm across a through line: 50 / 150
    assert eq.pad_transfer(1.0, 0.0, eq.load_reflection(50.0)) == pytest.approx(1 / 3, abs=1e-12)


def test_eye_of_known_isi():
    assert eq.eye_height_from_pulse([0.1, 1.0, 0.3], main=1) == pytest.approx(1.2, abs=1e-12)
    assert eq.eye_height_from_pulse([0.1, 1.0, -0.3], main=1, amplitude=0.4) == pytest.approx(0.48, abs=1e-12)

    # a pulse of 1 V for one UI and 0.25 V for the next: PRBS7 holds every pair of bits
    samples = 64
    pulse = np.concatenate([np.ones(samples), 0.25 * np.ones(samples), np.zeros(6 * samples)])
    time = np.arange(len(pulse)) * UI / samples
    bits = 2.0 * prbs.prbs7(127) - 1
    wave = eq.periodic_waveform(time, pulse, bits, UI, samples)
    centres = wave[samples // 2::samples]
    assert eq.pattern_eye_height(centres, bits > 0) == pytest.approx(1.5, abs=1e-9)


def test_pattern_eye_needs_both_levels():
    with pytest.raises(ValueError):
        eq.pattern_eye_height([0.1, 0.2], [1, 1])


def test_spectral_balance_of_ideal_filters():
    # lines of equal power at each filter's corner
    frequency = np.array([192e6, 3.84e9])
    power = np.array([1.0, 1.0])
    low = 2.3 ** 2 * (1 / 2 + 1 / (1 + 20 ** 2))
    high = 1.3 ** 2 * (1 / (1 + (1 / 20) ** 2) + 1 / 2)
    assert eq.first_order_filter_power(power, frequency, 192e6, 2.3) == pytest.approx(low, rel=1e-12, abs=0)
    ratio = eq.squared_power_ratio(power, frequency, 2.3, 192e6, 1.3, 3.84e9)
    assert ratio == pytest.approx(high / low, rel=1e-12, abs=0)
    assert ratio == pytest.approx(0.952070, rel=1e-5, abs=0)
    swapped = eq.squared_power_ratio(power, frequency, 1.3, 3.84e9, 2.3, 192e6)
    assert swapped == pytest.approx(1 / ratio, rel=1e-12, abs=0)


def test_line_power_of_a_sine():
    samples = 64
    time = np.arange(127 * samples) * UI / samples
    period = 127 * UI
    wave = 0.3 * np.sin(2 * np.pi * 5 * time / period)
    frequency, power = eq.line_spectrum_power(wave, UI, samples)
    assert frequency[4] == pytest.approx(5 / period, rel=1e-12, abs=0)
    assert power[4] == pytest.approx(0.045, rel=1e-9, abs=0)
    assert power.sum() == pytest.approx(0.045, rel=1e-9, abs=0)


def test_comparator_vote_and_balance_code():
    assert eq.comparator_vote(6.0, 68, 0.0) == 1
    assert eq.comparator_vote(7.0, 68, 0.0) == 0
    # a comparator reading 5 % high flips at 7.14
    assert eq.comparator_vote(7.0, 68, 0.05) == 1
    assert eq.balance_code([5.0, 6.0, 7.0, 8.0], 6.8) == pytest.approx(1.8, abs=1e-12)
    assert eq.balance_code([5.0, 6.0], 6.8) == np.inf
    assert eq.balance_code([7.0, 8.0], 6.8) == -np.inf
    with pytest.raises(ValueError):
        eq.balance_code([8.0, 7.0], 6.8)


def test_interpolator_phase_steps_wrap_both_ways():
    table = (np.arange(64) * 125 / 64 + 100) % 125
    assert eq.sampling_phase(table, 3) == pytest.approx((100 + 3 * 125 / 64) * 1e-12, abs=1e-18)
    # code 12 sits at 123.4 ps and code 13 at 0.4 ps
    assert eq.phase_step(table, 12, 13, 125e-12) == pytest.approx(125 / 64 * 1e-12, abs=1e-18)
    assert eq.phase_step(table, 13, 12, 125e-12) == pytest.approx(-125 / 64 * 1e-12, abs=1e-18)
    assert eq.edge_offset(table, 5, UI) == pytest.approx(UI / 2, abs=1e-18)
    assert eq.edge_offset(table, 60, UI) == pytest.approx(UI / 2, abs=1e-18)


def test_gaussian_tail():
    assert eq.gaussian_tail(0.0) == pytest.approx(0.5, abs=1e-15)
    assert eq.gaussian_tail(3.0) == pytest.approx(1.3499e-3, rel=1e-4, abs=0)
    assert eq.decision_error_probability(np.array([-1.0, 1.0]), 0.0).tolist() == [1.0, 0.0]


def test_calibration_decisions_and_successive_approximation():
    # 2 ohm a code from 85 ohm, the comparator seeing 1 mV an ohm below 100 ohm
    quantity = list(np.linspace(85, 115, 16))
    falling = Calibration(margin_mv=[100 - value for value in quantity], offset_mv=0.0, quantity=quantity, target=100.0)
    assert falling.wants_higher(5) == 1 and falling.wants_higher(9) == 0
    assert falling.settled_code() == 7
    shifted = Calibration(margin_mv=[100 - value for value in quantity], offset_mv=-4.0, quantity=quantity,
                          target=100.0)
    assert shifted.settled_code() == 9
    assert Calibration(margin_mv=[1.0] * 16, offset_mv=0.0, quantity=quantity, target=100.0).settled_code() == 15
    assert Calibration(margin_mv=[-1.0] * 16, offset_mv=0.0, quantity=quantity, target=100.0).settled_code() == 0
    with pytest.raises(ParameterError):
        Calibration(margin_mv=[1.0] * 15, offset_mv=0.0, quantity=quantity, target=100.0)
    with pytest.raises(ParameterError):
        falling.wants_higher(16)


def synthetic():
    import sys
    from pathlib import Path
    sys.path.insert(0, str(Path(__file__).parent / "cases" / "model"))
    import synthetic as cases
    return cases.figures()


@pytest.mark.parametrize("name", ["slicer_noise_mv", "pi_phase_ps", "rcal", "ratio_errors", "frontend_gain"])
def test_missing_block_figure_fails(name):
    figures = synthetic()
    del figures[name]
    with pytest.raises(ParameterError, match=name):
        BlockParameters.from_dict(figures)


@pytest.mark.parametrize("name, value", [("slicer_noise_mv", None), ("clock_jitter_ps", float("nan")),
                                         ("pi_phase_ps", [0.0] * 63), ("filter_corner2_hz", -1.0)])
def test_garbled_block_figure_fails(name, value):
    figures = synthetic()
    figures[name] = value
    with pytest.raises(ParameterError):
        BlockParameters.from_dict(figures)


def test_ratio_error_missing_for_one_code_fails():
    figures = synthetic()
    del figures["ratio_errors"][68]
    with pytest.raises(ParameterError, match="ratio_errors"):
        BlockParameters.from_dict(figures)


def test_json_round_trip_and_truncated_file(tmp_path):
    params = BlockParameters.from_dict(synthetic())
    path = tmp_path / "params.json"
    params.to_json(path)
    again = BlockParameters.from_json(path)
    assert np.array_equal(again.frontend_gain, params.frontend_gain)
    assert again.ratio_errors == params.ratio_errors
    assert again.rcal == params.rcal
    path.write_text(path.read_text()[:1000])
    with pytest.raises(ParameterError):
        BlockParameters.from_json(path)
    with pytest.raises(ParameterError):
        BlockParameters.from_json(tmp_path / "none.json")
    params.to_json(path)
    data = json.loads(path.read_text())
    assert len(data["pi_phase_ps"]) == 64


def test_compression_gives_the_measured_secant_gain():
    # tanh(2) / 2 = 0.482 at a linear level of 0.3 V puts the limit at 0.15 V
    limit = eq.compression_limit(0.3, np.tanh(2.0) / 2.0)
    assert limit == pytest.approx(0.15, rel=1e-9, abs=0)
    assert eq.compress([0.3, -0.3], limit) == pytest.approx([0.15 * np.tanh(2.0), -0.15 * np.tanh(2.0)], rel=1e-12,
                                                            abs=0)
    assert eq.compression_limit(0.3, 1.0) == np.inf
    assert eq.compress([0.5], np.inf)[0] == 0.5
    with pytest.raises(ValueError):
        eq.compression_limit(0.3, -0.2)
