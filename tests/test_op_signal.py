"""CTLE headroom under the lane's pad swing, from bench op's signal run."""

import numpy as np
import pytest

from benchlib import FakeResult, assert_import_is_quiet, load

op = load("op")

TIME = np.linspace(0, 1e-9, 201)
ONE_STAGE = {"ctle1": ("midp", "midn")}


def flat_vectors(saturation=0.1):
    """ctle1 with its outputs at 0.5 V, its sources at 0.2 V and every Vdsat at saturation."""
    levels = {"midp": 0.5, "midn": 0.5, "xctle1.sp": 0.2, "xctle1.sn": 0.2, "xctle1.sx": 0.2}
    vectors = {f"v({node})": np.full(TIME.shape, level) for node, level in levels.items()}
    for device in op.drain_source("ctle1", "midp", "midn"):
        vectors[f"v(@n.xctle1.{device}[vdssat])"] = np.full(TIME.shape, saturation)
    return vectors


def test_import_runs_nothing(monkeypatch, capsys):
    assert_import_is_quiet("op", monkeypatch, capsys)


def test_every_pair_and_tail_device_is_named():
    vectors = op.signal_vectors(op.STAGES)
    assert sorted(vectors) == sorted(f"{stage}_{device}" for stage in ("ctle1", "ctle2")
                                     for device in ("nip", "nin", "nxp", "nxn", "ntp", "ntn", "ntx"))
    assert vectors["ctle1_ntp"] == ("v(xctle1.sp)", None, "v(@n.xctle1.ntp[vdssat])")
    assert vectors["ctle2_nip"] == ("v(xn)", "v(xctle2.sp)", "v(@n.xctle2.nip[vdssat])")


def test_a_sine_on_the_drain_gives_its_trough():
    vectors = flat_vectors()
    vectors["v(midn)"] = 0.5 + 0.15 * np.sin(2 * np.pi * 3e9 * TIME)
    headroom = op.signal_headroom(FakeResult(TIME, vectors), op.signal_vectors(ONE_STAGE))

    # nip's drain is midn: 0.35 - 0.2 - 0.1; a sign or node swap reads 0.2 or more
    assert headroom["ctle1_nip"] == pytest.approx(0.05, abs=1e-3)
    assert headroom["ctle1_nin"] == pytest.approx(0.2)
    assert headroom["ctle1_ntp"] == pytest.approx(0.1)


def test_a_tail_dip_is_the_worst_instant_not_the_average():
    vectors = flat_vectors()
    dip = np.where((TIME > 0.4e-9) & (TIME < 0.45e-9), 0.12, 0.2)
    vectors["v(xctle1.sp)"] = dip
    headroom = op.signal_headroom(FakeResult(TIME, vectors), op.signal_vectors(ONE_STAGE))
    assert headroom["ctle1_ntp"] == pytest.approx(0.02)
    assert min(headroom, key=headroom.get) == "ctle1_ntp"


@pytest.mark.parametrize("first, second", [("ctle1_nxp", "ctle1_ntn"), ("ctle1_ntn", "ctle1_nxp")])
def test_unequal_devices_in_both_orders(first, second):
    vectors = flat_vectors()
    devices = op.signal_vectors(ONE_STAGE)
    vectors[devices[first][2]] = np.full(TIME.shape, 0.1)
    vectors[devices[second][2]] = np.full(TIME.shape, 0.25)
    order = {name: devices[name] for name in (first, second)}
    headroom = op.signal_headroom(FakeResult(TIME, vectors), order)
    expected = {"ctle1_nxp": 0.3, "ctle1_ntn": 0.2}
    expected[first] -= 0.1
    expected[second] -= 0.25
    assert headroom == pytest.approx(expected)
    assert min(headroom, key=headroom.get) == min(expected, key=expected.get)


def test_a_missing_device_fails():
    vectors = flat_vectors()
    del vectors["v(@n.xctle1.ntx[vdssat])"]
    with pytest.raises(op.BenchError, match="ntx"):
        op.signal_headroom(FakeResult(TIME, vectors), op.signal_vectors(ONE_STAGE))


@pytest.mark.parametrize("garbled", [np.full(TIME.shape, np.nan), np.full(10, 0.5), np.full(TIME.shape, np.inf)])
def test_a_garbled_vector_fails(garbled):
    vectors = flat_vectors()
    vectors["v(xctle1.sx)"] = garbled
    with pytest.raises(op.BenchError):
        op.signal_headroom(FakeResult(TIME, vectors), op.signal_vectors(ONE_STAGE))


def test_no_device_fails():
    with pytest.raises(op.BenchError):
        op.signal_headroom(FakeResult(TIME, flat_vectors()), {})


def test_the_pad_table_reads_back(tmp_path):
    path = tmp_path / "pad.csv"
    path.write_text("# generated\ntime_ps,vdiff_v\n0.0,0.01\n5.0,-0.3\n10.0,0.33\n")
    time, wave = op.pad_wave(path)
    assert time == pytest.approx([0, 5e-12, 10e-12])
    assert wave == pytest.approx([0.01, -0.3, 0.33])


def test_the_committed_pad_table_reads():
    time, wave = op.pad_wave()
    assert time[-1] > 1e-9
    assert 0.25 < np.max(np.abs(wave)) < 0.45


@pytest.mark.parametrize("text", [
    "",
    "time_ps,vdiff_v\n",
    "time_ps,vdiff_v\n0.0,0.1\n",
    "time_ps,vdiff_v\n0.0,0.1\n5.0,abc\n",
    "time_ps,vdiff_v\n0.0,0.1\n5.0,nan\n",
    "time_ps,vdiff_v\n0.0,0.1\n0.0,0.2\n",
    "time_ps,vdiff_v\n0.0,0.1\n5.0\n",
    "vdiff_v,time_ps\n0.1,0.0\n0.2,5.0\n",
])
def test_a_garbled_pad_table_fails(tmp_path, text):
    path = tmp_path / "pad.csv"
    path.write_text(text)
    with pytest.raises(op.BenchError):
        op.pad_wave(path)


def test_a_missing_pad_table_fails(tmp_path):
    with pytest.raises(op.BenchError):
        op.pad_wave(tmp_path / "nothing.csv")
