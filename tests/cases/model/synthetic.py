"""Synthetic block figures for the model's tests: an analytic two-stage CTLE and round numbers elsewhere."""

import numpy as np

FREQUENCY = np.arange(1, 321) * 125e6
PAD_CAPACITANCE = 200e-15


def ctle_stage(frequency, boost):
    """Degenerated stage: zero at 12 GHz / boost, poles at 12 and 30 GHz, high-frequency gain 1.5."""
    s = 1j * frequency
    zero, pole, output = 12e9 / boost, 12e9, 30e9
    return 1.5 / boost * (1 + s / zero) / ((1 + s / pole) * (1 + s / output))


def figures(corner="synthetic"):
    boosts = np.geomspace(1.5, 7.0, 16)
    gain = [ctle_stage(FREQUENCY, boost) ** 2 for boost in boosts]
    # 100 ohm across, 200 fF per pin
    impedance = 1 / (1 / 100 + 1j * 2 * np.pi * FREQUENCY * PAD_CAPACITANCE / 2)
    term = np.linspace(85, 115, 16)
    tau = np.linspace(850, 1150, 16)
    return {
        "corner": corner,
        "term_trim": 8,
        "frontend_frequency_hz": FREQUENCY.tolist(),
        "frontend_gain": [list(row) for row in gain],
        "frontend_impedance_ohm": [list(impedance) for _ in boosts],
        "frontend_full_swing_v": [0.4] * 16,
        "frontend_compression": [1.0] * 16,
        "lpf_trim": 8,
        "filter_gain1": 2.3,
        "filter_gain2": 1.3,
        "filter_corner1_hz": 192e6,
        "filter_corner2_hz": 3.84e9,
        "ratio_errors": {code: 0.0 for code in range(34, 101)},
        "slicer_offset_mean_mv": 0.0,
        "slicer_offset_sigma_mv": 5.0,
        "slicer_noise_mv": 1.0,
        "slicer_aperture_ps": 10.0,
        "slicer_sampling_ps": 0.0,
        "slicer_delay_ps": 40.0,
        "pi_phase_ps": ((30 + np.arange(64) * 125 / 64) % 125).tolist(),
        "clock_jitter_ps": 0.5,
        # the comparators see 1 mV per ohm and per 10 ps off target
        "rcal": {"margin_mv": (100 - term).tolist(), "offset_mv": 0.5, "quantity": term.tolist(), "target": 100.0},
        "taucal": {"margin_mv": ((1000 - tau) / 10).tolist(), "offset_mv": 0.0, "quantity": tau.tolist(),
                   "target": 1000.0},
    }
