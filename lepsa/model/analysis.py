"""What the model is run for: bathtubs, error-rate estimates, the best-eye code and the balance point's margin."""

import itertools
import math
import numbers

import numpy as np

from lepsa.model import equations as eq
from lepsa.model.link import UI, WORD, Link
from lepsa.model.parameters import BOOST_CODES, PI_CODES, RESET_RATIO_CODE, ParameterError

JITTER_POINTS = 2401
CHUNK = 1 << 17


def statistical_error_rate(link, boost_code, delay, slicers=(0, 1)):
    """Expected error rate of the data slicers at a delay after the I clock, from the noiseless pattern with the
    link's Gaussian clock jitter and slicer noise, averaged over the pattern's period and the given slicers."""
    response = link.response(boost_code)
    if link.jitter > 0:
        z = np.linspace(-8, 8, JITTER_POINTS)
        weight = np.exp(-z ** 2 / 2)
        weight /= weight.sum()
        shifts = z * link.jitter
    else:
        weight, shifts = np.ones(1), np.zeros(1)
    instants = link.origin + delay + np.arange(response.period) * UI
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


def balance_codes(link, ratio_code=RESET_RATIO_CODE, lpf_trim=None, filter_error=0.03, comparator_error=0.05):
    """Fractional balance code with the filters and comparator as measured at the corner, and its lowest and
    highest with each filter corner off by filter_error and the comparator's ratio off by comparator_error, at
    every sign.

    The filters' gains and corners are the ones measured at the trim that taucal settles at (lpf_trim, when it
    differs, scales both corners by the replica's time constant, as the logic's votes do). The comparator flips
    at (ratio_code / 10) (1 + e), with e its measured error at ratio_code, and the spread is added to e.
    """
    params = link.params
    measured = {}
    for name in ("filter_gain1", "filter_gain2", "filter_corner1_hz", "filter_corner2_hz"):
        value = getattr(params, name, None)
        if not isinstance(value, numbers.Real) or not math.isfinite(value) or value <= 0:
            raise ParameterError(f"the balance point needs {name}, got {value!r}")
        measured[name] = float(value)
    error = (getattr(params, "ratio_errors", None) or {}).get(ratio_code)
    if not isinstance(error, numbers.Real) or not math.isfinite(error):
        raise ParameterError(f"the balance point needs the comparator's ratio error at code {ratio_code}")

    gains = (measured["filter_gain1"], measured["filter_gain2"])
    ratios = {}
    for signs in [(0, 0)] + list(itertools.product((-1, 1), repeat=2)):
        corners = (measured["filter_corner1_hz"] * (1 + signs[0] * filter_error),
                   measured["filter_corner2_hz"] * (1 + signs[1] * filter_error))
        ratios[signs] = [link.power_ratio(code, lpf_trim, corners=corners, gains=gains) for code in range(BOOST_CODES)]

    target = ratio_code / 10
    nominal = eq.balance_code(ratios[(0, 0)], target * (1 + error))
    spread = [eq.balance_code(values, target * (1 + error + sign * comparator_error))
              for signs, values in ratios.items() if any(signs) for sign in (-1, 1)]
    return nominal, min(spread), max(spread)


class LogicCdr:
    """The CDR filter's loop in Python at the logic's reset gains (Kp = 10/16 code, Ki = 4/1024 code a tick), one
    clk2g cycle a call, for jitter searches that would cost too much in the RTL. It follows the loop's equations
    and its delay to the interpolator, not the RTL's pipeline register by register, so every limit that it finds
    is checked by the logic itself.

    Two 8-bit words make one 16-bit tick, whose Alexander vote is registered and moves the phase accumulator on
    the next tick. The code steps at most once a tick towards the accumulator, and latency cycles pass before a
    code reaches the interpolator, as between the harness's words and pi_i_cell.
    """

    # Two cycles: the gearbox pairs a word one edge after it arrives, and in Verilator the harness reads
    # pi_i_cell after the edge that sets it. With 3 or 4 the copy failed 0.8 UIpp at tt, which the logic held.
    def __init__(self, code, kp=10, ki=4, latency=2):
        self.kp, self.ki = kp, ki
        self.code = code % PI_CODES
        self.phase = self.code << 10
        self.frequency = 0
        self.vote = 0
        self.first = None
        self.last_data = self.last_edge = 0
        self.pending = [self.code] * latency

    def update(self, word_d, word_e):
        """Code at the interpolator after this cycle's words."""
        if self.first is None:
            self.first = (word_d, word_e)
        else:
            data, edges = self.first[0] | word_d << 8, self.first[1] | word_e << 8
            self.first = None
            self.step()
            self.vote = self.detect(data, edges)
        self.pending.append(self.code)
        return self.pending.pop(0)

    def detect(self, data, edges):
        # an edge bit equal to the data bit before it means an early clock
        extended_data = data << 1 | self.last_data
        extended_edges = (edges & 0x7FFF) << 1 | self.last_edge
        self.last_data, self.last_edge = data >> 15 & 1, edges >> 15 & 1
        changes = (extended_data ^ extended_data >> 1) & 0xFFFF
        early = bin(changes & ~(extended_edges ^ extended_data)).count("1")
        late = bin(changes).count("1") - early
        return (early > late) - (late > early)

    def step(self):
        frequency = max(-511, min(511, self.frequency + self.vote * self.ki))
        phase = (self.phase + self.frequency + self.vote * self.kp * 64) % 65536
        difference = ((phase >> 10) - self.code) % PI_CODES
        if difference:
            self.code = (self.code + (1 if difference < PI_CODES // 2 else -1)) % PI_CODES
        self.frequency = frequency
        # the accumulator never runs more than one code ahead of the code
        ahead = ((phase >> 10) - self.code) % PI_CODES
        self.phase = phase if ahead in (0, 1, PI_CODES - 1) else self.code << 10


def prbs7_violations(bits):
    """Bits that break the PRBS7 recurrence x^7 + x^6 + 1; one wrong bit breaks up to three."""
    bits = np.asarray(bits, dtype=np.uint8)
    return int(np.count_nonzero(bits[7:] != (bits[:-7] ^ bits[1:-6])))


def reference_jitter_run(params, channel, boost_code, pi_code, ppm, sj_uipp, sj_hz=10e6, seed=1, lock_us=2.0,
                         count_us=10.0, check_us=1.0, responses=None):
    """(violations, bits) of the PRBS7 data through the link with LogicCdr closed around it, counted for count_us
    after lock_us from pi_code; the run stops at the first check_us block that breaks the recurrence.

    responses, a dict kept by the caller for one channel and one set of figures, saves building the same
    waveforms for every run.
    """
    link = Link(params, channel, seed, ppm=ppm, sj_uipp=sj_uipp, sj_hz=sj_hz)
    if responses is not None:
        link.responses = responses
    cdr = LogicCdr(pi_code)
    cycles_per_us = round(1e-6 / (WORD * UI))
    code = pi_code
    for _ in range(round(lock_us * cycles_per_us)):
        code = cdr.update(*link.words(code, boost_code))

    words = link.words
    update = cdr.update
    block = round(check_us * cycles_per_us)
    blocks = max(1, round(count_us / check_us))
    kept = np.zeros(0, dtype=np.uint8)
    bits = 0
    for _ in range(blocks):
        data = np.empty(block, dtype=np.uint8)
        for cycle in range(block):
            word, edges = words(code, boost_code)
            code = update(word, edges)
            data[cycle] = word
        received = np.concatenate([kept, np.unpackbits(data, bitorder="little")])
        violations = prbs7_violations(received)
        bits += len(received) - 7
        kept = received[-7:]
        if violations:
            return violations, bits
    return 0, bits
