"""Link model as a whole: channel and front end, the CDR on the words, bathtubs and the comparators."""

import sys
from pathlib import Path

import numpy as np
import pytest

from lepsa.model import analysis
from lepsa.model import equations as eq
from lepsa.model.cdr import BangBangCdr, alexander_votes
from lepsa.model.link import TX_LEVEL, UI, Link, Response, channel_response
from lepsa.model.parameters import BlockParameters, ParameterError

sys.path.insert(0, str(Path(__file__).parent / "cases" / "model"))
import synthetic  # noqa: E402


@pytest.fixture(scope="module")
def params():
    return BlockParameters.from_dict(synthetic.figures())


def prbs_violations(words):
    bits = np.array([[(word >> bit) & 1 for bit in range(8)] for word in words]).reshape(-1)
    return int(np.count_nonzero(bits[7:] != (bits[:-7] ^ bits[1:-6])))


def test_pulse_sums_to_the_dc_gain(params):
    link = Link(params, "short", seed=1)
    response = link.response(0)
    frequency, s21, _ = channel_response("short")
    gain = abs(synthetic.ctle_stage(np.array([frequency[0]]), np.geomspace(1.5, 7.0, 16)[0])[0]) ** 2
    # a matched 100 ohm load takes half the source's open-circuit voltage
    expected = TX_LEVEL * 0.5 * abs(s21[0]) * gain
    assert np.sum(response.pulse) * (response.time[1] - response.time[0]) / UI == pytest.approx(expected, rel=0.02,
                                                                                                abs=0)


def test_long_channel_is_later_and_lower(params):
    short, long = Link(params, "short", 1).response(4), Link(params, "long", 1).response(4)
    assert long.cursor > short.cursor + 0.4e-9
    assert long.pulse.max() < 0.7 * short.pulse.max()


def test_words_oldest_bit_first_and_prbs_clean(params):
    link = Link(params, "short", seed=2)
    code = link.best_pi_code(4)
    words = [link.words(code, 4) for _ in range(200)]
    assert prbs_violations([word for word, _ in words]) == 0
    # the same bits read newest first break the PRBS7 recurrence
    reversed_words = [int(f"{word:08b}"[::-1], 2) for word, _ in words]
    assert prbs_violations(reversed_words) > 100


def early_share(params, code):
    link = Link(params, "short", seed=3)
    early = late = 0
    last = (0, 0)
    for _ in range(100):
        word_d, word_e = link.words(code, 4)
        votes = alexander_votes(word_d, word_e, *last)
        last = (word_d >> 7, word_e >> 7)
        early, late = early + votes[0], late + votes[1]
    return early / (early + late)


def test_edge_samples_turn_from_early_to_late(params):
    shares = np.array([early_share(params, code) for code in range(0, 64, 2)])
    # going later, the votes turn from early to late where the edge sample crosses the data's transition, once a UI
    stable = [index for index in range(len(shares)) if shares[index - 1] > 0.9 and shares[(index + 1) % len(shares)] < 0.1]
    assert len(stable) == 2
    assert stable[1] - stable[0] == 16


@pytest.mark.parametrize("sampling_ps", [4.0, -3.0])
def test_slicer_sampling_delay_moves_every_decision(sampling_ps):
    # a slicer that decides 4 ps after its clock sees what a prompt one clocked 4 ps later sees
    figures = synthetic.figures()
    prompt = Link(BlockParameters.from_dict(figures), "long", seed=5)
    late = Link(BlockParameters.from_dict(figures | {"slicer_sampling_ps": sampling_ps}), "long", seed=5)
    delays = np.array([10e-12, 25e-12, 40e-12])
    assert late.margins(6, delays) == pytest.approx(prompt.margins(6, delays + sampling_ps * 1e-12), abs=1e-9)
    assert late.origin - prompt.origin == pytest.approx(sampling_ps * 1e-12, abs=1e-18)

    # the words of the late slicer equal those of a prompt one on a phase table later by the same delay
    shifted = Link(BlockParameters.from_dict(figures | {"pi_phase_ps": (np.asarray(figures["pi_phase_ps"])
                                                                          + sampling_ps).tolist()}), "long", seed=5)
    code = late.best_pi_code(6) + 12
    assert [late.words(code, 6) for _ in range(50)] == [shifted.words(code, 6) for _ in range(50)]


@pytest.mark.parametrize("bad", [None, float("nan"), "4"])
def test_slicer_sampling_delay_is_required(bad):
    figures = synthetic.figures() | {"slicer_sampling_ps": bad}
    with pytest.raises(ParameterError, match="slicer_sampling_ps"):
        BlockParameters.from_dict(figures)


def test_alexander_votes_sign():
    # data 0 then 1 from bit 0 to 1: edge 0 still 0 means the clock is early
    assert alexander_votes(0b11111110, 0b11111110, 0, 0) == (1, 0)
    assert alexander_votes(0b11111110, 0b11111111, 0, 0) == (0, 1)


@pytest.mark.parametrize("ppm", [200.0, -200.0])
def test_ideal_cdr_tracks_a_slow_phase_ramp(params, ppm):
    link = Link(params, "short", seed=4, ppm=ppm)
    cdr = BangBangCdr(code=0)
    code, shifts, words = 0, [], []
    for _ in range(12000):
        word_d, word_e = link.words(code, 4)
        code = cdr.update(word_d, word_e)
        shifts.append(link.shift)
        words.append(word_d)

    # +ppm brings the transmitter's bits earlier by ppm UI per UI
    slope = (shifts[-1] - shifts[4000]) / (len(shifts) - 1 - 4000)
    assert slope == pytest.approx(-ppm * 1e-6 * 8 * UI, rel=0.05, abs=0)
    assert prbs_violations(words[4000:]) == 0


def ideal_nrz(link):
    """Response of a lossless, jitter-free NRZ of +-0.4 V that crosses exactly on the bit boundaries."""
    response = object.__new__(Response)
    samples = 64
    response.bits = link.response(0).bits
    levels = np.repeat(0.4 * response.bits, samples)
    levels[::samples] = 0.2 * (response.bits + np.roll(response.bits, 1))
    response.waveform = levels
    response.sliced = np.append(levels, levels[0])
    response.cursor = UI / 2
    return response


def test_bathtub_of_pure_gaussian_jitter(params):
    link = Link(params, "short", seed=5)
    link.responses[0] = ideal_nrz(link)
    link.noise, link.offsets = 0.0, np.zeros(4)
    link.jitter = sigma = 4e-12
    transitions = np.count_nonzero(link.responses[0].bits != np.roll(link.responses[0].bits, 1))
    for distance in (8e-12, 12e-12):
        delay = distance - 20e-12 - UI
        expected = transitions / 127 * (eq.gaussian_tail(distance / sigma) + eq.gaussian_tail((UI - distance) / sigma))
        assert analysis.statistical_error_rate(link, 0, delay) == pytest.approx(expected, rel=0.02, abs=0)
        errors, bits = analysis.counted_errors(link, 0, delay, 400_000, stop_after=10 ** 9)
        assert errors / bits == pytest.approx(expected, rel=0.15, abs=0)


@pytest.mark.parametrize("channel, boost", [("short", 4), ("long", 11)])
def test_bathtub_is_centred_on_the_eye(params, channel, boost):
    link = Link(params, channel, seed=6)
    table = analysis.bathtub(link, boost, bits=20_000, steps=8)
    assert table["statistical"][4] < 1e-12 and table["errors"][4] == 0
    assert table["statistical"][0] > 0.05 and table["statistical"][-1] > 0.05


def test_bathtub_table_and_estimate(params):
    link = Link(params, "short", seed=6)
    table = analysis.bathtub(link, 4, bits=20_000, steps=8)
    assert table["statistical"][4] < 1e-12 and table["errors"][4] == 0
    assert table["statistical"][0] > 0.05 and table["statistical"][-1] > 0.05
    estimate = analysis.error_rate_estimate(link, 4, link.best_pi_code(4), bits=50_000)
    assert estimate["bits"] == 50_000 and estimate["errors"] == 0
    assert "ps rms random jitter" in estimate["text"] and "mV rms slicer noise" in estimate["text"]


def test_vote_turns_over_with_boost_and_target(params):
    link = Link(params, "long", seed=1)
    votes = [link.vote(code, 68) for code in range(16)]
    assert votes[0] == 1 and votes[-1] == 0
    assert votes == sorted(votes, reverse=True)
    assert link.vote(15, 100) == 1 or link.power_ratio(15) > 10
    with pytest.raises(ParameterError):
        link.vote(8, 20)


def test_filter_corners_follow_the_trim(params):
    link = Link(params, "short", seed=1)
    # a later trim code lowers the time constant, so both corners rise and pass more high-frequency power
    assert link.power_ratio(8, lpf_trim=12) != pytest.approx(link.power_ratio(8), rel=1e-3, abs=0)
    assert link.power_ratio(8, lpf_trim=8) == link.power_ratio(8)


def test_calibration_comparators(params):
    link = Link(params, "short", seed=1)
    assert [link.rcal_up(code) for code in (0, 15)] == [1, 0]
    assert [link.taucal_up(code) for code in (0, 15)] == [1, 0]


def test_eye_closed_beyond_reach_and_open_on_short(params):
    short = Link(params, "short", seed=1)
    eye = short.eye(short.best_pi_code(4), 4)
    assert eye["height_mv"] > 100 and 0.4 < eye["width_ui"] <= 1.0
    beyond = Link(params, "beyond", seed=1)
    assert max(beyond.eye(beyond.best_pi_code(code), code)["best_height_mv"] for code in (0, 8)) < 0


class StubLink:
    def __init__(self, heights):
        self.heights = heights

    def best_pi_code(self, code):
        return 0

    def eye(self, pi_code, code):
        return {"best_height_mv": self.heights[code]}


@pytest.mark.parametrize("heights, best", [([10.0, 30.0, 20.0], 1), ([20.0, 30.0, 10.0], 1), ([5.0, 1.0, 9.0], 2),
                                           ([9.0, 1.0, 5.0], 0)])
def test_best_eye_code_in_both_orders(heights, best):
    assert analysis.best_eye_code(StubLink(heights), codes=range(3))[0] == best


def test_balance_spread_brackets_nominal(params):
    nominal, low, high = analysis.balance_codes(Link(params, "long", seed=1))
    assert low < nominal < high
    assert 1 < high - low < 4


def test_unknown_channel_fails(params):
    with pytest.raises(ValueError):
        Link(params, "medium", seed=1)


def test_pad_then_front_end_equals_the_whole_cascade(params):
    # with no compression, limiting at the pad and filtering after it must give the linear superposition
    link = Link(params, "long", seed=1)
    response = link.response(6)
    direct = eq.periodic_waveform(response.time, response.pulse, response.bits, UI, 64)
    assert np.max(np.abs(response.waveform - direct)) < 2e-3 * np.max(np.abs(direct))


def test_compression_at_the_pad_lowers_the_levels(params):
    figures = synthetic.figures()
    figures["frontend_compression"] = [0.8] * 16
    compressed = Link(BlockParameters.from_dict(figures), "short", seed=1).response(6).waveform
    linear = Link(params, "short", seed=1).response(6).waveform
    assert 0.75 * np.max(linear) < np.max(compressed) < 0.97 * np.max(linear)


def test_prbs9_pattern_is_not_prbs7_and_keeps_its_own_period(params):
    from lepsa import prbs
    from lepsa.model.link import pattern_bits

    assert np.array_equal(pattern_bits("prbs7"), prbs.prbs7(eq.PRBS_PERIOD))
    bits = pattern_bits("prbs9")
    assert len(bits) == 511 and int(bits.sum()) == 256
    assert np.array_equal(bits[9:], bits[:-9] ^ bits[4:-5])
    link = Link(params, "short", seed=2, pattern="prbs9")
    assert link.response(4).period == 511
    code = link.best_pi_code(4)
    words = [link.words(code, 4) for _ in range(200)]
    assert prbs_violations([word for word, _ in words]) > 100
    data = np.array([[(word >> bit) & 1 for bit in range(8)] for word, _ in words]).reshape(-1)
    assert np.count_nonzero(data[9:] != (data[:-9] ^ data[4:-5])) == 0
    with pytest.raises(ValueError):
        Link(params, "short", seed=2, pattern="prbs8")
