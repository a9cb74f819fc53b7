"""Python copy of the CDR filter and the jitter runs made with it."""

import sys
from pathlib import Path

import numpy as np
import pytest

from lepsa import prbs
from lepsa.model import analysis
from lepsa.model.link import Link
from lepsa.model.parameters import BlockParameters

sys.path.insert(0, str(Path(__file__).parent / "cases" / "model"))
import synthetic  # noqa: E402

ALTERNATING = 0b0101010101010101


@pytest.fixture(scope="module")
def params():
    return BlockParameters.from_dict(synthetic.figures())


def test_votes_of_known_words():
    cdr = analysis.LogicCdr(0)
    # every edge bit equal to the data bit before it: an early clock
    early = ALTERNATING << 0
    assert cdr.detect(ALTERNATING, early) == 1
    cdr = analysis.LogicCdr(0)
    assert cdr.detect(ALTERNATING, ALTERNATING ^ 0xFFFF) == -1
    cdr = analysis.LogicCdr(0)
    assert cdr.detect(0, 0xFFFF) == 0 and cdr.detect(0xFFFF, 0) == -1


def test_code_steps_of_a_steady_vote():
    # Kp = 10/16 and Ki = 4/1024 code a tick: the accumulator reaches code 1 on the second tick
    cdr = analysis.LogicCdr(0, latency=0)
    cdr.vote = 1
    cdr.step()
    assert (cdr.code, cdr.phase, cdr.frequency) == (0, 640, 4)
    cdr.step()
    assert (cdr.code, cdr.phase, cdr.frequency) == (1, 1284, 8)
    # the code is the accumulator's top bits, truncated, so a late vote steps down on the first tick
    down = analysis.LogicCdr(0, latency=0)
    down.vote = -1
    down.step()
    assert (down.code, down.phase, down.frequency) == (63, 65536 - 640, -4)
    down.step()
    assert (down.code, down.phase, down.frequency) == (62, 65536 - 1284, -8)


def test_code_moves_one_step_a_tick_at_most():
    cdr = analysis.LogicCdr(10, latency=0)
    codes = []
    for _ in range(40):
        cdr.vote = 1
        cdr.step()
        codes.append(cdr.code)
    assert max(np.diff([10] + codes)) == 1 and codes[-1] > 10 + 20


def test_latency_in_cycles():
    cdr = analysis.LogicCdr(5, latency=3)
    codes = [cdr.update(ALTERNATING & 0xFF, ALTERNATING & 0xFF) for _ in range(12)]
    assert codes[:3] == [5, 5, 5]
    assert codes[-1] > 5


def test_prbs7_violations_of_one_wrong_bit():
    bits = prbs.prbs7(400).astype(np.uint8)
    assert analysis.prbs7_violations(bits) == 0
    bits[200] ^= 1
    assert analysis.prbs7_violations(bits) == 3


def test_jitter_runs_hold_and_fail(params):
    link = Link(params, "long", seed=1)
    boost = analysis.best_eye_code(link)[0]
    pi_code = link.best_pi_code(boost)
    errors, bits = analysis.reference_jitter_run(params, "long", boost, pi_code, 200.0, 0.2, lock_us=1.0,
                                                 count_us=2.0)
    assert errors == 0 and bits == 2 * 16000 - 7
    # far beyond the loop's slew of one code a nanosecond, the run stops in its first microsecond
    errors, bits = analysis.reference_jitter_run(params, "long", boost, pi_code, -200.0, 4.0, lock_us=1.0,
                                                 count_us=2.0)
    assert errors > 0 and bits == 16000 - 7
