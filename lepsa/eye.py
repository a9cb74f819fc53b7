"""Eye height and width of a differential NRZ waveform against the bits sent."""

from dataclasses import dataclass

import numpy as np
from scipy.signal import correlate


class EyeError(ValueError):
    """A waveform or bit pattern that cannot give an eye."""


@dataclass
class Eye:
    height: float   # V, negative when closed
    width: float    # UI
    phase: float    # s, best sampling point after the start of a bit's slot, 0 to ui
    latency: float  # s, bit k is best sampled at k * ui + latency + phase


def measure(time, voltage, bits, ui, start, count, max_latency=5e-9, steps=64):
    """Eye over `count` bits from `start` (s), bit 0 sent from t = 0 to ui.

    The latency is searched from 0 to max_latency, which must stay below the
    pattern's period (127 UI for PRBS7) or a later repeat may be picked.
    """
    time = np.asarray(time, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    bits = np.asarray(bits)
    _check(time, voltage, bits, ui, start, count, steps)

    latency = _latency(time, voltage, bits, ui, start, count, max_latency, steps)

    # scan two UI so the one open region is seen whole whatever the latency's error
    phases = ui * np.arange(-steps // 2, 3 * steps // 2 + 1) / steps
    first = int(np.ceil((start - latency - phases[0]) / ui))
    index = first + np.arange(count)
    if index[0] < 0 or index[-1] >= len(bits):
        raise EyeError(f"bits {index[0]} to {index[-1]} are needed, {len(bits)} were given")
    instants = latency + index[:, None] * ui + phases[None, :]
    if instants[-1, -1] > time[-1]:
        raise EyeError(f"waveform ends at {time[-1]:.4g} s, the window needs {instants[-1, -1]:.4g} s")
    samples = np.interp(instants, time, voltage)

    ones = bits[index] == 1
    if ones.all() or not ones.any():
        raise EyeError("the window needs both ones and zeros")
    margin = samples[ones].min(axis=0) - samples[~ones].max(axis=0)

    best = int(np.argmax(margin))
    height = float(margin[best])
    if height <= 0:
        width = 0.0
    else:
        # middle of a flat top, then the open run around it with interpolated edges
        top = best
        while top + 1 < len(margin) and margin[top + 1] == height:
            top += 1
        best = (best + top) // 2
        low = best
        while low > 0 and margin[low - 1] > 0:
            low -= 1
        high = best
        while high < len(margin) - 1 and margin[high + 1] > 0:
            high += 1
        if low == 0 or high == len(margin) - 1:
            raise EyeError("eye open at the edge of the scan, the latency search failed")
        left = low - margin[low] / (margin[low] - margin[low - 1])
        right = high + margin[high] / (margin[high] - margin[high + 1])
        width = float(min((right - left) / steps, 1.0))

    phase = float(phases[best])
    shift = np.floor(phase / ui) * ui
    return Eye(height, width, float(phase - shift), float(latency + shift))


def _check(time, voltage, bits, ui, start, count, steps):
    if time.ndim != 1 or time.shape != voltage.shape or len(time) < 2:
        raise EyeError("time and voltage must be 1-D arrays of the same length, 2 points or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(voltage))):
        raise EyeError("time or voltage holds NaN or infinity")
    if np.any(np.diff(time) < 0):
        raise EyeError("time must not decrease")
    if bits.ndim != 1 or not np.all((bits == 0) | (bits == 1)):
        raise EyeError("bits must be a 1-D sequence of 0 and 1")
    if not (ui > 0 and count >= 2 and steps >= 8):
        raise EyeError(f"bad ui {ui}, count {count} or steps {steps}")
    if start < time[0] or start + count * ui > time[-1]:
        raise EyeError(
            f"window {start:.4g} s to {start + count * ui:.4g} s lies outside the waveform "
            f"({time[0]:.4g} s to {time[-1]:.4g} s)"
        )


def _latency(time, voltage, bits, ui, start, count, max_latency, steps):
    """Delay of the received NRZ behind the bits sent, to ui / steps."""
    step = ui / steps
    first = int(round(start / step))
    window = np.interp((first + np.arange(count * steps)) * step, time, voltage)
    window -= window.mean()
    sent = np.repeat(2.0 * bits - 1.0, steps)
    if len(sent) < len(window):
        raise EyeError(f"{len(bits)} bits sent, the window holds {count}")

    # lag m lines window sample j up with sent sample first + j - m
    lags = np.arange(first + len(window) - len(sent), first + 1)
    keep = (lags >= 0) & (lags * step <= max_latency)
    if not keep.any():
        raise EyeError("no latency up to max_latency fits the window inside the bits sent")
    score = correlate(sent, window, mode="valid", method="direct")[::-1]
    return float(lags[keep][np.argmax(score[keep])] * step)
