"""Measurement functions of the time-constant calibration bench."""

import math

import pytest

from benchlib import assert_import_is_quiet, load

taucal = load("taucal")


def charge(time, tau, supply=0.7, start=0.0):
    return supply * (1 - math.exp(-(time - start) / tau))


def test_import_runs_nothing(monkeypatch, capsys):
    assert_import_is_quiet("taucal", monkeypatch, capsys)


@pytest.mark.parametrize("tau", [1e-9, 1.4e-9, 0.5e-9])
def test_time_constant_of_a_known_charge(tau):
    # a late start does not move the fit
    first = (0.3e-9, charge(0.3e-9, tau, start=0.05e-9))
    second = (0.9e-9, charge(0.9e-9, tau, start=0.05e-9))
    assert taucal.time_constant(first, second, 0.7) == pytest.approx(tau, rel=1e-9, abs=0)


@pytest.mark.parametrize("first, second", [((0.9e-9, 0.3), (0.3e-9, 0.4)), ((0.3e-9, 0.4), (0.9e-9, 0.3)),
                                           ((0.3e-9, 0.3), (0.9e-9, 0.7)), ((0.3e-9, -0.1), (0.9e-9, 0.3)),
                                           ((0.3e-9, math.nan), (0.9e-9, 0.3))])
def test_time_constant_of_an_impossible_charge_raises(first, second):
    with pytest.raises(taucal.BenchError):
        taucal.time_constant(first, second, 0.7)


def test_target_lies_near_twice_lpf1_rc():
    assert 0.97 < taucal.TARGET / (2 * 5.81e3 * 153.5e-15) < 1.03
