"""Equations of the link model, one function each, in SI units unless a name says otherwise."""

import numpy as np
from scipy.optimize import brentq
from scipy.special import erfc

PRBS_PERIOD = 127


# transmitter and channel

def transmitter_pulse_spectrum(frequency, ui, edge, start=0.0):
    """Spectrum of a 1 V pulse from start to start + ui whose linear edges (edge, 0 to 100 %) are centred on its ends."""
    frequency = np.asarray(frequency, dtype=float)
    return ui * np.sinc(frequency * ui) * np.sinc(frequency * edge) * np.exp(-2j * np.pi * frequency * (start + ui / 2))


def load_reflection(impedance, reference=100.0):
    impedance = np.asarray(impedance, dtype=complex)
    return (impedance - reference) / (impedance + reference)


def pad_transfer(s21, s22, reflection):
    """Pad voltage over the source's open-circuit voltage, for a source matched to the channel's reference."""
    return s21 * (1 + reflection) / (2 * (1 - s22 * reflection))


def group_delay(frequency, transfer):
    """Mean delay over the band where the transfer is within 60 dB of its largest value."""
    frequency = np.asarray(frequency, dtype=float)
    transfer = np.asarray(transfer, dtype=complex)
    band = np.abs(transfer) > 1e-3 * np.abs(transfer).max()
    if band.sum() < 2:
        return 0.0
    phase = np.unwrap(np.angle(transfer[band]))
    return float(-(phase[-1] - phase[0]) / (2 * np.pi * (frequency[band][-1] - frequency[band][0])))


def interpolate_transfer(frequency, transfer, grid):
    """Transfer on another frequency grid: its delay is taken out, real and imaginary parts are interpolated,
    the delay is put back. Below the first point the first value holds; above the last the transfer is 0."""
    frequency = np.asarray(frequency, dtype=float)
    transfer = np.asarray(transfer, dtype=complex)
    grid = np.asarray(grid, dtype=float)
    if frequency.ndim != 1 or frequency.shape != transfer.shape or len(frequency) < 2:
        raise ValueError("the transfer and its frequencies must be 1-D and of one length, 2 points or more")
    if np.any(np.diff(frequency) <= 0) or not np.all(np.isfinite(transfer)):
        raise ValueError("the frequencies must rise and the transfer must be finite")
    delay = group_delay(frequency, transfer)
    flat = transfer * np.exp(2j * np.pi * frequency * delay)
    values = np.interp(grid, frequency, flat.real) + 1j * np.interp(grid, frequency, flat.imag)
    values = values * np.exp(-2j * np.pi * grid * delay)
    values[grid > frequency[-1] * (1 + 1e-9)] = 0
    return values


def fft_grid(ui, samples_per_ui, length_ui):
    count = samples_per_ui * length_ui
    return np.fft.rfftfreq(count, ui / samples_per_ui)


def pulse_response_from_s21(frequency, s21, ui, edge=0.0, samples_per_ui=64, length_ui=256, lead_ui=2):
    """Response to one 1 V bit of the source that drives the transfer s21, from -lead_ui UI to the end of the window.

    The bit spans 0 to ui. The window must hold the whole response, since the FFT folds what is left over
    back into its start.
    """
    step = ui / samples_per_ui
    grid = fft_grid(ui, samples_per_ui, length_ui)
    transfer = interpolate_transfer(frequency, s21, grid)
    spectrum = transfer * transmitter_pulse_spectrum(grid, ui, edge, start=lead_ui * ui)
    count = samples_per_ui * length_ui
    response = np.fft.irfft(spectrum, n=count) / step
    time = np.arange(count) * step - lead_ui * ui
    return time, response


def periodic_waveform(time, pulse, bits, ui, samples_per_ui):
    """Steady-state waveform of a repeating bit pattern (+-1 a bit) from the pulse response, one period long,
    sampled every ui / samples_per_ui from the start of bit 0."""
    bits = np.asarray(bits, dtype=float)
    length = len(bits) * samples_per_ui
    step = ui / samples_per_ui
    start = int(round(time[0] / step))
    if abs(time[0] - start * step) > 1e-3 * step:
        raise ValueError("the pulse response must start on a multiple of the sample step")
    kernel = np.zeros(length)
    np.add.at(kernel, (start + np.arange(len(pulse))) % length, pulse)
    train = np.zeros(length)
    train[::samples_per_ui] = bits
    return np.fft.irfft(np.fft.rfft(train) * np.fft.rfft(kernel), n=length)


def main_cursor_time(time, pulse):
    return float(time[int(np.argmax(pulse))])


# front end and slicer

def loaded_pad_transfer(frequency, table_frequency, table_impedance, s21, s22, reference=100.0):
    """Source to pad through the channel, loaded by the front end's input impedance (reference above the table)."""
    impedance = interpolate_transfer(table_frequency, table_impedance, frequency)
    impedance[np.asarray(frequency) > table_frequency[-1]] = reference
    return pad_transfer(s21, s22, load_reflection(impedance, reference))


def ctle_transfer(frequency, table_frequency, table_gain, table_impedance, s21, s22, reference=100.0):
    """Source to xp/xn: the channel loaded by the front end's input impedance, then the front end's pad-to-xp gain."""
    gain = interpolate_transfer(table_frequency, table_gain, frequency)
    return loaded_pad_transfer(frequency, table_frequency, table_impedance, s21, s22, reference) * gain


def filter_periodic(waveform, step, table_frequency, table_gain):
    """A periodic waveform, sampled every step, through a transfer given as a table."""
    spectrum = np.fft.rfft(waveform)
    gain = interpolate_transfer(table_frequency, table_gain, np.fft.rfftfreq(len(waveform), step))
    return np.fft.irfft(spectrum * gain, n=len(waveform))


def compression_limit(linear_level, secant_ratio):
    """Limit A of y = A tanh(x / A) that gives the measured secant gain ratio at the linear level; inf for none."""
    if secant_ratio >= 1 - 1e-4:
        return np.inf
    if not 0 < secant_ratio:
        raise ValueError(f"secant gain ratio {secant_ratio} is not positive")
    depth = brentq(lambda u: np.tanh(u) / u - secant_ratio, 1e-6, 1e3)
    return linear_level / depth


def compress(waveform, limit):
    waveform = np.asarray(waveform, dtype=float)
    return waveform.copy() if np.isinf(limit) else limit * np.tanh(waveform / limit)


def aperture_average(waveform, samples_per_ui, ui, aperture):
    """A periodic waveform averaged over a window of the slicer's aperture centred on each instant."""
    width = aperture / (ui / samples_per_ui)
    if width <= 1:
        return np.asarray(waveform, dtype=float).copy()
    frequency = np.fft.rfftfreq(len(waveform))
    return np.fft.irfft(np.fft.rfft(waveform) * np.sinc(frequency * width), n=len(waveform))


# spectral balancing

def line_spectrum_power(waveform, ui, samples_per_ui):
    """One-sided power of each spectral line k / (pattern period), k >= 1, of one period of a periodic waveform."""
    spectrum = np.fft.rfft(waveform) / len(waveform)
    period = len(waveform) / samples_per_ui * ui
    frequency = np.arange(1, len(spectrum)) / period
    return frequency, 2 * np.abs(spectrum[1:]) ** 2


def first_order_filter_power(line_power, frequency, corner_hz, gain):
    """Power at the output of a first-order low-pass of DC gain `gain` and corner `corner_hz`."""
    frequency = np.asarray(frequency, dtype=float)
    return float(np.sum(np.asarray(line_power) * gain ** 2 / (1 + (frequency / corner_hz) ** 2)))


def squared_power_ratio(line_power, frequency, gain1, corner1_hz, gain2, corner2_hz):
    """P2/P1: power behind the wide filter over power behind the narrow one, as the squaring comparator weighs them."""
    low = first_order_filter_power(line_power, frequency, corner1_hz, gain1)
    if low <= 0:
        raise ValueError("no power behind the narrow filter")
    return first_order_filter_power(line_power, frequency, corner2_hz, gain2) / low


def comparator_vote(ratio, ratio_code, ratio_error):
    """pcmp_up: 1 (more boost) while P2/P1 stays below the target, which the comparator sees (1 + error) times too high."""
    return int(ratio < ratio_code / 10 * (1 + ratio_error))


def balance_code(ratios, target):
    """Fractional boost code where P2/P1 crosses the target, -inf or inf when it stays above or below it."""
    ratios = np.asarray(ratios, dtype=float)
    if ratios.ndim != 1 or len(ratios) < 2 or not np.all(np.isfinite(ratios)):
        raise ValueError("the ratios must be a finite list of two or more codes")
    if np.any(np.diff(ratios) <= 0):
        raise ValueError("the ratio does not rise with the boost code")
    if target < ratios[0]:
        return -np.inf
    if target > ratios[-1]:
        return np.inf
    return float(np.interp(target, ratios, np.arange(len(ratios))))


# interpolator and jitter

def sampling_phase(phase_table_ps, code):
    """Delay in s of the ck0 edge at the slicer pin for a PI code, from the I clock's rising crossing."""
    return float(phase_table_ps[code % len(phase_table_ps)]) * 1e-12


def phase_step(phase_table_ps, old, new, period):
    """Move in s of the sampling clock when the code goes from old to new, the shorter way round the period."""
    move = sampling_phase(phase_table_ps, new) - sampling_phase(phase_table_ps, old)
    return float((move + period / 2) % period - period / 2)


def edge_offset(phase_table_ps, code, ui, quadrature=16):
    """Delay in s of the edge sample after its data sample: the Q code's phase less the I code's, within one UI."""
    move = sampling_phase(phase_table_ps, code + quadrature) - sampling_phase(phase_table_ps, code)
    return float(move % ui)


def sinusoidal_jitter(time, amplitude_uipp, frequency, ui):
    """Displacement in s of the transmitter's edges at time."""
    return amplitude_uipp / 2 * ui * np.sin(2 * np.pi * frequency * np.asarray(time))


def transmitter_position(time, ppm, jitter):
    """Time on the transmitter's bit clock, in its own nominal seconds, of a receiver instant."""
    return (np.asarray(time) - jitter) * (1 + ppm * 1e-6)


# eye and error rate

def eye_height_from_pulse(cursors, main, amplitude=1.0):
    """Worst-case (peak distortion) vertical opening for +-amplitude bits from the pulse's samples one UI apart."""
    cursors = np.asarray(cursors, dtype=float)
    others = np.abs(np.delete(cursors, main)).sum()
    return 2 * amplitude * (abs(cursors[main]) - others)


def pattern_eye_height(samples, bits):
    """Lowest one less highest zero of samples taken at one phase of every bit."""
    samples = np.asarray(samples, dtype=float)
    ones = np.asarray(bits).astype(bool)
    if ones.all() or not ones.any():
        raise ValueError("the pattern needs both ones and zeros")
    return float(samples[ones].min() - samples[~ones].max())


def gaussian_tail(x):
    """Q(x), the chance that a unit normal lies above x."""
    return 0.5 * erfc(np.asarray(x, dtype=float) / np.sqrt(2))


def decision_error_probability(margin, noise_sigma):
    """Chance that noise of noise_sigma flips a decision whose signed margin (positive when right) is margin."""
    margin = np.asarray(margin, dtype=float)
    if noise_sigma <= 0:
        return (margin < 0).astype(float) + 0.5 * (margin == 0)
    return gaussian_tail(margin / noise_sigma)
