"""What the model is run for: bathtubs, error-rate estimates, the best-eye code and the balance point's margin."""

import itertools

import numpy as np

from lepsa.model import equations as eq
from lepsa.model.link import CLOCK_START, UI
from lepsa.model.parameters import BOOST_CODES

NOMINAL_FILTERS = {"gain1": 2.3, "gain2": 1.3, "corner1_hz": 192e6, "corner2_hz": 3.84e9}
JITTER_POINTS = 2401
CHUNK = 1 << 17


def statistical_error_rate(link, boost_code, delay, slicers=(0, 1)):
    """Expected error rate of the data slicers at a delay after the I clock, from the noiseless pattern with the
    link's Gaussian clock jitter and slicer noise, averaged over the PRBS7 period and the given slicers."""
    response = link.response(boost_code)
    if link.jitter > 0:
        z = np.linspace(-8, 8, JITTER_POINTS)
        weight = np.exp(-z ** 2 / 2)
        weight /= weight.sum()
        shifts = z * link.jitter
    else:
        weight, shifts = np.ones(1), np.zeros(1)
    instants = CLOCK_START + delay + np.arange(eq.PRBS_PERIOD) * UI
    expected = response.expected(instants).astype(float) * 2 - 1
    levels = response.level(link.transmitter_time(instants[:, None] + shifts[None, :]))
    rates = []
    for slicer in slicers:
        margin = expected[:, None] * (levels + link.offsets[slicer])
        rates.append(float((eq.decision_error_probability(margin, link.noise) @ weight).mean()))
    return float(np.mean(rates))


def counted_errors(link, boost_code, delay, bits, stop_after=200, slicers=(0, 1)):
    """(errors, bits) of data decisions at a fixed delay, in chunks, stopping early once stop_after errors are seen."""
    errors = counted = 0
    while counted < bits and errors < stop_after:
        count = min(CHUNK, bits - counted)
        for slicer in slicers:
            errors += link.sample_errors(boost_code, delay, count // len(slicers), slicer, first=counted)
        counted += (count // len(slicers)) * len(slicers)
    return errors, counted


def bathtub(link, boost_code, bits=2_000_000, steps=32):
    """Error rate against the sampling delay over one UI centred on the eye's horizontal middle, counted and
    statistical."""
    centre = link.eye(link.best_pi_code(boost_code), boost_code)["centre_delay_ps"] * 1e-12
    offsets = (np.arange(steps + 1) / steps - 0.5) * UI
    table = {"offset_ui": offsets / UI, "counted": [], "errors": [], "bits": [], "statistical": []}
    for offset in offsets:
        errors, counted = counted_errors(link, boost_code, centre + offset, bits)
        table["errors"].append(errors)
        table["bits"].append(counted)
        table["counted"].append(errors / counted)
        table["statistical"].append(statistical_error_rate(link, boost_code, centre + offset))
    for key in ("counted", "errors", "bits", "statistical"):
        table[key] = np.asarray(table[key])
    table.update(centre_ps=centre * 1e12, rj_ps=link.jitter * 1e12, noise_mv=link.noise * 1e3,
                 offsets_mv=(link.offsets[:2] * 1e3).tolist())
    return table


def error_rate_estimate(link, boost_code, pi_code, bits=1_000_000):
    """Counted and statistical error rate at a PI code, with what they assume."""
    delay = eq.sampling_phase(link.phases, pi_code)
    errors, counted = counted_errors(link, boost_code, delay, bits, stop_after=bits)
    statistical = statistical_error_rate(link, boost_code, delay)
    return {"errors": errors, "bits": counted, "counted": errors / counted, "statistical": statistical,
            "rj_ps": link.jitter * 1e12, "noise_mv": link.noise * 1e3,
            "text": (f"model estimate: {errors} errors in {counted} bits, statistical {statistical:.2e}, "
                     f"with {link.jitter * 1e12:.2f} ps rms random jitter, {link.noise * 1e3:.2f} mV rms slicer "
                     f"noise and offsets of {link.offsets[0] * 1e3:.1f} and {link.offsets[1] * 1e3:.1f} mV")}


def best_eye_code(link, codes=range(BOOST_CODES)):
    """Boost code with the highest eye at its best phase, and the heights (mV) of all codes."""
    heights = {code: link.eye(link.best_pi_code(code), code)["best_height_mv"] for code in codes}
    return max(heights, key=heights.get), heights


def balance_codes(link, ratio_code=68, filter_error=0.03, comparator_error=0.05):
    """Fractional balance code with nominal filters, and its lowest and highest with the filters' corners and the
    comparator's ratio off by their budgets at every sign."""
    ratios = {}
    for signs in itertools.product((-1, 0, 1), repeat=3):
        if 0 in signs and any(signs):
            continue
        corners = (NOMINAL_FILTERS["corner1_hz"] * (1 + signs[0] * filter_error),
                   NOMINAL_FILTERS["corner2_hz"] * (1 + signs[1] * filter_error))
        gains = (NOMINAL_FILTERS["gain1"], NOMINAL_FILTERS["gain2"])
        ratios[signs] = [link.power_ratio(code, corners=corners, gains=gains) for code in range(BOOST_CODES)]
    target = ratio_code / 10
    nominal = eq.balance_code(ratios[(0, 0, 0)], target)
    spread = [eq.balance_code(values, target * (1 + signs[2] * comparator_error))
              for signs, values in ratios.items() if any(signs)]
    return nominal, min(spread), max(spread)
