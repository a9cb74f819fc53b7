"""Measurement code of the logic's harness: code tables, the mean PI code, flags and the stand-in link."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tb"))

import loop  # noqa: E402
from ideal_link import IdealLink  # noqa: E402
from lepsa.codes import pi_bits  # noqa: E402
from tb import simulate  # noqa: E402


def test_code_tables_invert_the_wire_maps():
    assert len(loop.PI_CODE) == 64 and len(loop.BOOST_CODE) == 16
    for code in range(64):
        assert loop.PI_CODE[sum(bit << index for index, bit in enumerate(pi_bits(code)))] == code
    assert loop.BOOST_CODE[0] == 0 and loop.BOOST_CODE[0x7FFF] == 15 and loop.BOOST_CODE[0b111] == 3


def test_code_step_takes_the_short_way():
    assert loop.code_step(63, 0) == 1 and loop.code_step(0, 63) == -1
    assert loop.code_step(10, 13) == 3 and loop.code_step(13, 10) == -3


def test_mean_code_of_a_dither_across_the_wrap():
    # 62, 63, 0, 1 unwrapped as 62 to 65: mean 63.5 rounds to 64, which is code 0
    assert loop.mean_code([62, 63, 64, 65]) == 0
    assert loop.mean_code([20, 22, 22, 22]) == 22
    assert loop.mean_code([20, 20, 20, 22]) == 20


def test_mean_code_of_nothing_raises():
    with pytest.raises(loop.LoopError):
        loop.mean_code([])


def test_status_flags_by_bit():
    flags = loop.status_flags(0b0001_0001_0111, 0b00100)
    assert flags["state"] == "ready" and flags["ready"] and flags["boost_pinned_high"]
    assert not flags["cdr_locked"] and not flags["boost_pinned_low"]
    assert flags["timeout_adapt"] and not flags["timeout_lock"] and not flags["timeout_check"]
    flags = loop.status_flags(0b0000_1000_1000, 0b10000)
    assert flags["state"] == "fail" and flags["boost_pinned_low"] and flags["timeout_check"] and not flags["timeout_adapt"]


def test_status_flags_pass_bit():
    assert loop.status_flags(0x1017, 0)["prbs_pass"] and not loop.status_flags(0x0017, 0)["prbs_pass"]


def clean_flags(**changes):
    flags = loop.status_flags(0x0837, 0)
    flags.update(changes)
    return flags


def test_settled_needs_boost_settled_cdr_locked_and_no_flag():
    assert loop.settled(clean_flags())
    assert not loop.settled(clean_flags(boost_settled=False))
    assert not loop.settled(clean_flags(cdr_locked=False))
    assert not loop.settled(clean_flags(boost_pinned_high=True))
    assert not loop.settled(clean_flags(boost_pinned_low=True))
    for name in loop.TIMEOUT_FLAGS:
        assert not loop.settled(clean_flags(**{name: True})), name


def test_settled_with_a_missing_flag_raises():
    flags = clean_flags()
    del flags["cdr_locked"]
    with pytest.raises(KeyError):
        loop.settled(flags)


def test_status_with_no_such_state_raises():
    with pytest.raises(loop.LoopError):
        loop.status_flags(0x000C, 0)


def test_ideal_link_samples_prbs_at_the_eye_centre():
    link = IdealLink(None, "long", seed=1)
    centre = link.best_pi_code(11)
    words = [link.words(centre, 11) for _ in range(32)]
    bits = [word >> slot & 1 for word, _ in words for slot in range(8)]
    assert all(bits[n] == bits[n - 6] ^ bits[n - 7] for n in range(7, len(bits)))


def test_ideal_link_votes_towards_its_optimum():
    link = IdealLink(None, "short", seed=1)
    assert [link.vote(code, 68) for code in (4, 5, 6, 7)] == [1, 1, 0, 0]
    assert link.vote(5, 58) == 0 and link.vote(6, 78) == 1
    assert all(IdealLink(None, "beyond", seed=1).vote(code, 68) for code in range(16))


def test_ideal_link_refuses_an_unknown_channel():
    with pytest.raises(ValueError):
        IdealLink(None, "medium", seed=1)


def test_run_on_model_fails_without_verilator(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(simulate.SimulationError):
        simulate.build(tmp_path / "build")


def test_ideal_link_refuses_a_pattern_other_than_prbs7(monkeypatch):
    monkeypatch.setenv("LEPSA_LINK", "ideal")
    assert isinstance(loop.make_link("short", 1), IdealLink)
    with pytest.raises(loop.LoopError):
        loop.make_link("short", 1, pattern="prbs9")
