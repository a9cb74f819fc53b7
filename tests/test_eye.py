import numpy as np
import pytest

from lepsa.eye import EyeError, measure

UI = 62.5e-12


def prbs7(count, seed=0x7F):
    state, bits = seed, []
    for _ in range(count):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits.append(bit)
    return np.array(bits)


def nrz(bits, level, pre, post, rise, delay):
    """Levels level*s[k] + pre*s[k+1] + post*s[k-1] with linear edges of
    0-100 % time `rise` centred on the slot boundaries, on a nonuniform grid."""
    sign = 2.0 * bits - 1.0
    ahead = np.append(sign[1:], sign[-1])
    behind = np.insert(sign[:-1], 0, sign[0])
    values = level * sign + pre * ahead + post * behind
    corners_t = [0.0]
    corners_v = [values[0]]
    for k in range(1, len(bits)):
        edge = delay + k * UI
        corners_t += [edge - rise / 2, edge + rise / 2]
        corners_v += [values[k - 1], values[k]]
    corners_t.append(delay + (len(bits) + 2) * UI)
    corners_v.append(values[-1])

    # a few uneven points inside each slot, as a simulator writes them
    extra = delay + UI * (np.arange(len(bits))[:, None] + [0.17, 0.29, 0.61, 0.83]).ravel()
    time = np.union1d(corners_t, extra)
    return time, np.interp(time, corners_t, corners_v)


BITS = prbs7(260)


@pytest.mark.parametrize(
    "level, post, rise, delay",
    [
        (0.2, 0.05, 0.8 * UI, 1.2345e-9),
        (0.2, 0.10, 1.0 * UI, 1.25e-9),
        (0.05, 0.02, 0.4 * UI, 3.1e-9),
    ],
)
def test_known_eye(level, post, rise, delay):
    time, voltage = nrz(BITS, level, 0.0, post, rise, delay)
    eye = measure(time, voltage, BITS, UI, start=delay + 40 * UI, count=127)

    # the first-order ISI eye opens from rise*post/(2 level) after the slot start
    # to the slot end, and its flat top is centred in the slot
    assert eye.height == pytest.approx(2 * (level - post), rel=0.01, abs=0)
    assert eye.width == pytest.approx(1 - rise * post / (2 * level * UI), abs=0.01)
    assert 0 <= eye.phase < UI
    assert eye.latency + eye.phase == pytest.approx(delay + UI / 2, abs=2 * UI / 64)


def test_best_instant_lands_inside_its_bit():
    time, voltage = nrz(BITS, 0.2, 0.0, 0.05, 0.5 * UI, 2.0e-9)
    eye = measure(time, voltage, BITS, UI, start=3e-9, count=127)
    # best instant of bit k is k UI + latency + phase, one UI per bit
    k = 100
    instant = k * UI + eye.latency + eye.phase
    assert np.interp(instant, time, voltage) * (2 * BITS[k] - 1) > 0.14


def test_inverted_waveform_is_closed():
    time, voltage = nrz(BITS, 0.2, 0.0, 0.05, 0.5 * UI, 1.0e-9)
    eye = measure(time, -voltage, BITS, UI, start=2e-9, count=127)
    assert eye.height < -0.1
    assert eye.width == 0


def test_closed_eye():
    # cursors 0.15 on each side of 0.2 close the eye to 2 (0.2 - 0.3)
    time, voltage = nrz(BITS, 0.2, 0.15, 0.15, 0.5 * UI, 1.0e-9)
    eye = measure(time, voltage, BITS, UI, start=2e-9, count=127)
    assert eye.height == pytest.approx(-0.2, abs=0.005)
    assert eye.width == 0


def test_waveform_shorter_than_window():
    time, voltage = nrz(BITS[:120], 0.2, 0.0, 0.05, 0.5 * UI, 1.0e-9)
    with pytest.raises(EyeError, match="outside the waveform"):
        measure(time, voltage, BITS, UI, start=2e-9, count=127)


def test_waveform_ends_inside_the_last_scan():
    time, voltage = nrz(BITS, 0.2, 0.0, 0.05, 0.5 * UI, 1.0e-9)
    end = 2e-9 + 127.5 * UI
    keep = time < end
    time = np.append(time[keep], end)
    voltage = np.append(voltage[keep], voltage[keep][-1])
    with pytest.raises(EyeError, match="waveform ends"):
        measure(time, voltage, BITS, UI, start=2e-9, count=127)


def test_window_needs_more_bits_than_sent():
    time, voltage = nrz(BITS, 0.2, 0.0, 0.05, 0.5 * UI, 1.0e-9)
    with pytest.raises(EyeError):
        measure(time, voltage, BITS[:100], UI, start=2e-9, count=127)


@pytest.mark.parametrize("fault", ["empty", "nan", "length", "bits", "ones", "backwards"])
def test_bad_input(fault):
    time, voltage = nrz(BITS, 0.2, 0.0, 0.05, 0.5 * UI, 1.0e-9)
    bits = BITS.copy()
    if fault == "empty":
        time, voltage = np.array([]), np.array([])
    elif fault == "nan":
        voltage[500] = np.nan
    elif fault == "length":
        voltage = voltage[:-1]
    elif fault == "bits":
        bits = 2 * bits - 1
    elif fault == "ones":
        bits = np.ones_like(bits)
    elif fault == "backwards":
        time[500], time[501] = time[501], time[500]
    with pytest.raises(EyeError):
        measure(time, voltage, bits, UI, start=2e-9, count=127)
