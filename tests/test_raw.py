import sys
import tempfile
from pathlib import Path

import numpy as np
import pytest

from lepsa.raw import RawError, read, read_all

sys.path.insert(0, str(Path(__file__).parent / "cases"))
import make_cases  # noqa: E402

# raw files are made by ngspice at test time and never committed
CASES = Path(tempfile.mkdtemp(prefix="lepsa-raw-cases-"))


@pytest.fixture(scope="module", autouse=True)
def raw_cases():
    make_cases.generate(CASES)

# divider of tests/cases/make_cases.py
GAIN = 2 / 3
TAU = 1e3 * 2e3 / 3e3 * 1e-12
STEP = 0.505e-9


def rc_step(time):
    return np.where(time > STEP, GAIN * (1 - np.exp(-(time - STEP) / TAU)), 0.0)


@pytest.mark.parametrize("name", ["rc_tran_binary.raw", "rc_tran_ascii.raw"])
def test_transient_matches_rc(name):
    plot = read(CASES / name)
    assert plot.plotname == "Transient Analysis"
    assert plot.names == ["time", "v(in)", "v(out)", "i(vdd_ctle)"]
    time = plot.scale
    assert time[-1] == pytest.approx(4e-9)
    assert np.all(np.diff(time) > 0)
    assert np.max(np.abs(plot["v(out)"] - rc_step(time))) < 2e-3
    assert plot["v(in)"][-1] == pytest.approx(1.0)

    # the source delivers current, so ngspice's branch current is negative
    assert plot["I(VDD_CTLE)"][-1] == pytest.approx(-(1 - plot["v(out)"][-1]) / 1e3, rel=1e-6, abs=0)


def test_binary_and_ascii_agree():
    binary = read(CASES / "rc_tran_binary.raw")
    ascii_ = read(CASES / "rc_tran_ascii.raw")
    for name in binary.names:
        assert np.allclose(binary[name], ascii_[name], rtol=1e-12, atol=1e-18)


@pytest.mark.parametrize("name", ["rc_ac_binary.raw", "rc_ac_ascii.raw"])
def test_ac_is_complex_low_pass(name):
    plot = read(CASES / name)
    assert plot.is_complex
    frequency = plot.scale
    assert not np.iscomplexobj(frequency)
    assert frequency[0] == pytest.approx(1e7)
    expected = GAIN / (1 + 2j * np.pi * frequency * TAU)
    assert np.max(np.abs(plot["v(out)"] - expected)) < 1e-9
    # a conjugate would turn this lag into a lead
    assert np.all(np.angle(plot["v(out)"])[1:] < 0)


def test_dc_sweep():
    plot = read(CASES / "rc_dc_binary.raw")
    assert np.allclose(plot.scale, [0, 0.25, 0.5, 0.75, 1.0])
    assert np.allclose(plot["v(out)"], GAIN * plot.scale, atol=1e-12)
    assert np.allclose(plot["i(vdd_ctle)"], -plot.scale / 3e3, rtol=1e-9)


def test_several_plots_need_a_name():
    assert [p.plotname for p in read_all(CASES / "rc_batch.raw")] == [
        "Operating Point",
        "Transient Analysis",
    ]
    with pytest.raises(RawError, match="expected one plot"):
        read(CASES / "rc_batch.raw")
    transient = read(CASES / "rc_batch.raw", plot="transient")
    assert transient.scale[-1] == pytest.approx(2e-9)
    assert np.max(np.abs(transient["v(out)"] - rc_step(transient.scale))) < 5e-3
    assert read(CASES / "rc_batch.raw", plot="operating")["v(out)"][0] == 0.0


def test_unknown_vector():
    plot = read(CASES / "rc_tran_binary.raw")
    assert "v(xp)" not in plot
    with pytest.raises(RawError, match="v\\(xp\\)"):
        plot["v(xp)"]


def test_missing_file(tmp_path):
    with pytest.raises(RawError, match="cannot read"):
        read(tmp_path / "absent.raw")
    (tmp_path / "empty.raw").write_bytes(b"")
    with pytest.raises(RawError):
        read(tmp_path / "empty.raw")


def cut(tmp_path, name, size):
    data = (CASES / name).read_bytes()
    path = tmp_path / name
    path.write_bytes(data[:size])
    return path


def test_binary_cut_inside_a_point(tmp_path):
    path = cut(tmp_path, "rc_tran_binary.raw", -5)
    with pytest.raises(RawError, match="cut short"):
        read(path)


def test_binary_cut_by_one_point(tmp_path):
    path = cut(tmp_path, "rc_tran_binary.raw", -4 * 8)
    with pytest.raises(RawError, match="cut short"):
        read(path)


def test_complex_binary_cut_by_one_value(tmp_path):
    path = cut(tmp_path, "rc_ac_binary.raw", -8)
    with pytest.raises(RawError, match="cut short"):
        read(path)


def test_ascii_cut_by_one_value(tmp_path):
    data = (CASES / "rc_tran_ascii.raw").read_bytes().rstrip()
    path = tmp_path / "cut.raw"
    path.write_bytes(data[: data.rindex(b"\n")])
    with pytest.raises(RawError, match="cut short"):
        read(path)


def test_batch_file_cut_in_second_plot(tmp_path):
    path = cut(tmp_path, "rc_batch.raw", -100)
    with pytest.raises(RawError, match="cut short"):
        read(path, plot="transient")


def test_binary_with_trailing_bytes(tmp_path):
    path = tmp_path / "long.raw"
    path.write_bytes((CASES / "rc_tran_binary.raw").read_bytes() + b"\x00" * 32)
    with pytest.raises(RawError, match="unexpected bytes"):
        read(path)


@pytest.mark.parametrize(
    "old, new",
    [
        (b"No. Points: 216", b"No. Points: 2l6"),
        (b"No. Variables: 4", b"No. Variables: four"),
        (b"Flags: real", b"Flags: reel"),
        (b"Binary:", b"Bimary:"),
        (b"\t2\tv(out)", b"\t5\tv(out)"),
        (b"Title:", b"Tilte:"),
    ],
)
def test_garbled_header(tmp_path, old, new):
    data = (CASES / "rc_tran_binary.raw").read_bytes()
    assert old in data
    path = tmp_path / "garbled.raw"
    path.write_bytes(data.replace(old, new, 1))
    with pytest.raises(RawError):
        read(path)


def test_garbled_ascii_value(tmp_path):
    data = (CASES / "rc_tran_ascii.raw").read_bytes()
    path = tmp_path / "garbled.raw"
    path.write_bytes(data.replace(b"e-13", b"x-13", 1))
    with pytest.raises(RawError, match="unreadable"):
        read(path)
