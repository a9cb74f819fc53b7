"""Return loss from a reflection coefficient or an impedance."""

import numpy as np


def reflection(impedance, reference=100.0):
    """Reflection coefficient of an impedance against a real reference (ohm)."""
    impedance = np.asarray(impedance, dtype=complex)
    if not reference > 0:
        raise ValueError(f"reference impedance must be positive, got {reference}")
    if np.any(np.isnan(impedance)):
        raise ValueError("impedance holds NaN")
    return (impedance - reference) / (impedance + reference)


def return_loss(gamma):
    """-20 log10 |gamma| in dB, infinite for a perfect match."""
    gamma = np.asarray(gamma, dtype=complex)
    if np.any(np.isnan(gamma)):
        raise ValueError("reflection coefficient holds NaN")
    with np.errstate(divide="ignore"):
        loss = -20 * np.log10(np.abs(gamma))
    return float(loss) if loss.ndim == 0 else loss


def impedance_return_loss(impedance, reference=100.0):
    return return_loss(reflection(impedance, reference))


def worst_in_band(frequency, impedance, low, high, reference=100.0):
    """Smallest return loss from low to high (Hz), edges included; (frequency, dB)."""
    frequency = np.asarray(frequency, dtype=float)
    impedance = np.asarray(impedance, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != impedance.shape:
        raise ValueError("frequency and impedance must be 1-D arrays of the same length")
    if np.any(np.isnan(frequency)) or np.any(np.isnan(impedance)):
        raise ValueError("frequency or impedance holds NaN")

    # a sweep written as text can end a hair off its stop frequency
    inside = (frequency >= low * (1 - 1e-9)) & (frequency <= high * (1 + 1e-9))
    if not inside.any():
        raise ValueError(f"no point between {low:.4g} Hz and {high:.4g} Hz")

    loss = impedance_return_loss(impedance[inside], reference)
    worst = int(np.argmin(loss))
    return float(frequency[inside][worst]), float(loss[worst])
