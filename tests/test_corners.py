"""Corner headers for runs made outside signoff."""

import pytest

from lepsa import corners

LIMITS = """
[[corner]]
name = "slow"
process = "ss"
vdd = 0.665
temp = 125
params = {rscale = 1.15, cscale = 1.15}

[[corner]]
name = "odd"
process = "nokit"
vdd = 0.7
temp = 25
"""


@pytest.fixture
def limits(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text(LIMITS)
    return path


def test_header_carries_corner(tmp_path, limits, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/pdk")
    header, vdd = corners.write_header("slow", tmp_path / "run", limits)
    text = header.read_text()
    assert vdd == 0.665
    assert ".include /pdk/asap7/models/ngspice/7nm_SS.pm" in text
    assert ".temp 125" in text and ".param vdd=0.665" in text
    assert ".param rscale=1.15" in text and ".param cscale=1.15" in text
    assert "set num_threads=1" in (tmp_path / "run" / ".spiceinit").read_text()


def test_unknown_corner_raises(tmp_path, limits, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/pdk")
    with pytest.raises(KeyError):
        corners.write_header("fast", tmp_path, limits)


def test_process_without_card_raises(tmp_path, limits, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/pdk")
    with pytest.raises(KeyError, match="nokit"):
        corners.write_header("odd", tmp_path, limits)


def test_missing_pdk_root_raises(tmp_path, limits, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KeyError):
        corners.write_header("slow", tmp_path, limits)
