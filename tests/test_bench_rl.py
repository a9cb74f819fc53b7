"""Code choice of the return-loss bench."""

import pytest

from benchlib import assert_import_is_quiet, load

rl = load("rl")


def test_import_runs_nothing(monkeypatch, capsys):
    assert_import_is_quiet("rl", monkeypatch, capsys)


def test_allowed_codes_lie_within_the_residual():
    resistance = {12: 104.0, 13: 101.9, 14: 99.5, 15: 98.1, 11: 97.9}
    assert rl.allowed_codes(resistance) == [13, 14, 15]
    assert rl.allowed_codes(dict(reversed(list(resistance.items())))) == [13, 14, 15]


def test_allowed_codes_fall_back_to_the_nearest():
    assert rl.allowed_codes({0: 110.0, 1: 106.0, 2: 103.5}) == [2]
    assert rl.allowed_codes({0: 96.0, 1: 93.0}) == [0]


@pytest.mark.parametrize("resistance", [{}, {3: 100.0, 4: -5.0}, {3: float("nan")}])
def test_allowed_codes_of_garbled_resistances_raise(resistance):
    with pytest.raises(rl.BenchError):
        rl.allowed_codes(resistance)


def test_worst_code_in_both_orders():
    losses = {13: (8e9, 10.9), 14: (8e9, 10.3), 15: (7.9e9, 10.6)}
    assert rl.worst_code(losses, [13, 14, 15]) == (14, 10.3)
    assert rl.worst_code(losses, [15, 14, 13]) == (14, 10.3)
    assert rl.worst_code(losses, [13, 15]) == (15, 10.6)


def test_worst_code_of_nothing_raises():
    with pytest.raises(rl.BenchError):
        rl.worst_code({}, [])
