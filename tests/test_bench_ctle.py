"""Measurement functions of the front-end benches: ctle, rl and op."""

import math

import numpy as np
import pytest

from benchlib import assert_import_is_quiet, load

ctle = load("ctle")
rl = load("rl")
op = load("op")

FREQUENCY = np.array([1e6, 1e9, 4e9, 8e9])


@pytest.mark.parametrize("name", ["ctle", "rl", "op"])
def test_import_runs_nothing(name, monkeypatch, capsys):
    assert_import_is_quiet(name, monkeypatch, capsys)


# value_at

def test_value_at_picks_the_swept_point():
    values = np.array([1.0, 2.0, 3.0, 4.0])
    assert ctle.value_at(FREQUENCY, values, 8e9) == 4.0
    assert ctle.value_at(FREQUENCY[::-1], values, 8e9) == 1.0
    assert ctle.value_at(FREQUENCY, values, 1e6 * (1 + 1e-9)) == 1.0


def test_value_at_fails_off_the_sweep():
    with pytest.raises(ctle.BenchError):
        ctle.value_at(FREQUENCY, np.ones(4), 2e9)
    with pytest.raises(ctle.BenchError):
        ctle.value_at([], [], 8e9)
    with pytest.raises(ctle.BenchError):
        ctle.value_at([8e9, 8e9], [1.0, 2.0], 8e9)


@pytest.mark.parametrize("bad", [np.nan, np.inf, complex(np.nan, 1.0), complex(1.0, -np.inf)])
def test_value_at_fails_on_a_bad_value_at_the_target(bad):
    values = np.array([1.0, 2.0, 3.0, bad], dtype=complex)
    with pytest.raises(ctle.BenchError, match="value at"):
        ctle.value_at(FREQUENCY, values, 8e9)
    assert ctle.value_at(FREQUENCY, values, 4e9) == 3.0


def test_value_at_fails_on_length_mismatch():
    with pytest.raises(ctle.BenchError, match="values for a sweep"):
        ctle.value_at(FREQUENCY, np.array([1.0, 2.0, 3.0]), 4e9)
    with pytest.raises(ctle.BenchError, match="values for a sweep"):
        ctle.value_at(FREQUENCY, np.arange(5.0), 1e6)


# peaking

def test_peaking_known_answer():
    # 20 dB at 1 MHz, 30 dB at 8 GHz, with a phase that must not matter
    response = np.array([10.0, 12.0, 20.0, 31.6227766j])
    dc, peak = ctle.peaking(FREQUENCY, response)
    assert dc == pytest.approx(20.0, abs=1e-6)
    assert peak == pytest.approx(10.0, abs=1e-6)


def test_peaking_sign_and_order():
    response = np.array([4.0, 3.0, 2.0, 1.0])
    dc, peak = ctle.peaking(FREQUENCY[::-1], response)
    assert dc == pytest.approx(0.0, abs=1e-9)
    assert peak == pytest.approx(20 * math.log10(4), abs=1e-9)
    dc, peak = ctle.peaking(FREQUENCY, response)
    assert dc == pytest.approx(20 * math.log10(4), abs=1e-9)
    assert peak == pytest.approx(-20 * math.log10(4), abs=1e-9)


@pytest.mark.parametrize("bad", [0.0, np.nan, np.inf])
def test_peaking_fails_on_bad_point(bad):
    response = np.array([1.0, bad, 2.0, 3.0], dtype=complex)
    with pytest.raises(ctle.BenchError):
        ctle.peaking(FREQUENCY, response)


def test_peaking_fails_without_the_frequencies():
    with pytest.raises(ctle.BenchError):
        ctle.peaking(FREQUENCY[:3], np.ones(3))
    with pytest.raises(ctle.BenchError):
        ctle.peaking([], [])


# pole_frequency

def rc_impedance(resistance, capacitance, frequency):
    return 1 / (1 / resistance + 2j * math.pi * frequency * capacitance)


def test_pole_of_a_parallel_rc():
    # 1 kohm with 100 fF: 1.5915 GHz, read at any frequency
    expected = 1 / (2 * math.pi * 1e3 * 100e-15)
    assert ctle.pole_frequency(rc_impedance(1e3, 100e-15, 8e9)) == pytest.approx(expected, rel=1e-9, abs=0)
    assert ctle.pole_frequency(rc_impedance(1e3, 100e-15, 2e9), 2e9) == pytest.approx(expected, rel=1e-9, abs=0)


def test_pole_fails_on_non_rc_admittance():
    with pytest.raises(ctle.BenchError):
        ctle.pole_frequency(1 / (1e-3 - 1e-3j))      # inductive
    with pytest.raises(ctle.BenchError):
        ctle.pole_frequency(1 / (-1e-3 + 1e-3j))     # negative conductance
    with pytest.raises(ctle.BenchError):
        ctle.pole_frequency(complex(np.nan, 0))
    with pytest.raises(ctle.BenchError):
        ctle.pole_frequency(np.inf)


# compression_db

def static_points(small_gain, full_gain):
    small, full = ctle.SMALL_SWING, ctle.FULL_SWING
    return {0: (-small, -small * small_gain + 0.01), 1: (small, small * small_gain + 0.01),
            2: (-full, -full * full_gain + 0.01), 3: (full, full * full_gain + 0.01)}


def test_compression_known_answer():
    assert ctle.compression_db(static_points(2.0, 1.0)) == pytest.approx(-6.0206, abs=1e-4)
    assert ctle.compression_db(static_points(1.0, 2.0)) == pytest.approx(6.0206, abs=1e-4)
    assert ctle.compression_db(static_points(1.5, 1.5)) == pytest.approx(0.0, abs=1e-9)


def test_compression_does_not_care_which_side_comes_first():
    points = static_points(2.0, 1.0)
    swapped = {0: points[1], 1: points[0], 2: points[3], 3: points[2]}
    assert ctle.compression_db(swapped) == pytest.approx(ctle.compression_db(points), abs=1e-12)


def test_compression_fails_on_inverted_or_missing_points():
    with pytest.raises(ctle.BenchError):
        ctle.compression_db(static_points(-2.0, -1.0))
    with pytest.raises(ctle.BenchError):
        ctle.compression_db(static_points(2.0, -1.0))
    points = static_points(2.0, 1.0)
    points[3] = (np.nan, np.nan)
    with pytest.raises(ctle.BenchError):
        ctle.compression_db(points)
    del points[3]
    with pytest.raises(KeyError):
        ctle.compression_db(points)


# rl: differential impedance and pin capacitance

def matched_plot(load):
    """Divider of the bench: +-0.5 V through 50 ohm a side into a differential load."""
    source = rl.SOURCE_RESISTANCE
    current = 1.0 / (2 * source + load)
    return {"v(txp)": np.full_like(load, 0.5), "v(padp)": 0.5 - current * source,
            "v(padn)": -0.5 + current * source}


def test_differential_impedance_of_a_resistor():
    load = np.array([100.0, 150.0, 60.0], dtype=complex)
    assert rl.differential_impedance(matched_plot(load)) == pytest.approx(load, rel=1e-12, abs=0)


def test_pin_capacitance_of_two_shunt_capacitors():
    # 100 ohm across the pads, 120 fF from each pad to ground
    frequency = np.array([100e6, 4e9, 8e9])
    omega = 2 * math.pi * frequency
    load = 1 / (1 / 100.0 + 1j * omega * 120e-15 / 2)
    impedance = rl.differential_impedance(matched_plot(load))
    assert rl.pin_capacitance(frequency, impedance) == pytest.approx(120e-15, rel=1e-9, abs=0)
    assert rl.pin_capacitance(frequency, impedance, at=4e9) == pytest.approx(120e-15, rel=1e-9, abs=0)


def test_pin_capacitance_fails_off_the_sweep():
    with pytest.raises(rl.BenchError):
        rl.pin_capacitance(np.array([1e9, 4e9]), np.array([100.0, 100.0]))


def test_pin_capacitance_fails_on_a_nan_impedance():
    frequency = np.array([100e6, 4e9, 8e9])
    with pytest.raises(rl.BenchError):
        rl.pin_capacitance(frequency, np.array([100.0, 90.0 - 5j, np.nan], dtype=complex))


# op: values echoed into the log

LOG = """Circuit: op
opv cm_x_1 0.4123
opv cm_x_10 0.5
opv vbn_0 3.1e-01
Note: done
"""


def test_op_values_reads_each_name():
    values = op.op_values(LOG, ["cm_x_1", "cm_x_10", "vbn_0"])
    assert values == {"cm_x_1": 0.4123, "cm_x_10": 0.5, "vbn_0": 0.31}


def test_op_values_fails_on_missing_repeated_or_garbled():
    with pytest.raises(op.BenchError):
        op.op_values(LOG, ["cm_x_2"])
    with pytest.raises(op.BenchError):
        op.op_values(LOG + "opv vbn_0 0.3\n", ["vbn_0"])
    with pytest.raises(op.BenchError):
        op.op_values("opv vbn_0 $&vbn_0\n", ["vbn_0"])


@pytest.mark.parametrize("text", ["nan", "inf", "-inf", "NaN"])
def test_op_values_fails_on_nan(text):
    with pytest.raises(op.BenchError, match="vbn_0 reads"):
        op.op_values(f"opv vbn_0 {text}\n", ["vbn_0"])
    with pytest.raises(op.BenchError, match="vbn_0 reads"):
        op.op_values(LOG.replace("3.1e-01", text), ["cm_x_1", "vbn_0"])


def test_start_up_steps_stay_fine_on_the_slow_ramp():
    assert op.start_step(1e-9) == pytest.approx(5e-12, rel=1e-9, abs=0)
    assert op.start_step(200e-9) == pytest.approx(0.2e-9, rel=1e-9, abs=0)


# raw files a deck's control block writes

def test_read_raws_fails_on_a_missing_or_empty_file(tmp_path):
    with pytest.raises(ctle.BenchError, match="response_dc_0.raw"):
        ctle.read_raws(tmp_path, ["response_dc_0.raw"])
    (tmp_path / "response_dc_1.raw").write_bytes(b"")
    with pytest.raises(ctle.BenchError, match="empty"):
        ctle.read_raws(tmp_path, ["response_dc_1.raw"])
