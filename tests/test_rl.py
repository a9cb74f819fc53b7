import numpy as np
import pytest

from lepsa.rl import impedance_return_loss, reflection, return_loss, worst_in_band


def test_100_ohm_on_50_ohm():
    assert impedance_return_loss(100.0, reference=50.0) == pytest.approx(9.5424, abs=1e-4)
    assert reflection(100.0, reference=50.0) == pytest.approx(1 / 3)
    assert reflection(25.0, reference=50.0) == pytest.approx(-1 / 3)


def test_default_reference_is_100_ohm_differential():
    assert impedance_return_loss(100.0) == np.inf
    assert impedance_return_loss(200.0) == pytest.approx(9.5424, abs=1e-4)
    # 10 dB, the specification's floor, is |gamma| = 0.316: 192.4 ohm or 52.0 ohm
    assert impedance_return_loss(192.4) == pytest.approx(10.0, abs=0.01)
    assert impedance_return_loss(51.98) == pytest.approx(10.0, abs=0.01)


def test_complex_load():
    # 50 + j50 on 50: gamma = (1 + 2j) / 5
    assert reflection(50 + 50j, reference=50.0) == pytest.approx((1 + 2j) / 5)
    assert impedance_return_loss(50 + 50j, reference=50.0) == pytest.approx(6.9897, abs=1e-4)


def test_from_gamma():
    assert return_loss(0.1) == pytest.approx(20.0)
    assert return_loss(-0.1j) == pytest.approx(20.0)
    assert np.allclose(return_loss([0.5, 0.01]), [6.0206, 40.0], atol=1e-4)


def test_nan_fails():
    with pytest.raises(ValueError):
        return_loss(np.nan)
    with pytest.raises(ValueError):
        impedance_return_loss(complex(np.nan, 0))


FREQUENCY = np.array([50e6, 100e6, 1e9, 4e9, 8e9, 12e9])
# 20 ohm outside the band is worse than anything inside it
IMPEDANCE = np.array([20.0, 98.0, 105.0 - 10j, 150.0, 110 - 40j, 20.0])


@pytest.mark.parametrize("order", [slice(None), slice(None, None, -1)])
def test_worst_in_band_both_orders(order):
    frequency, loss = worst_in_band(FREQUENCY[order], IMPEDANCE[order], 100e6, 8e9)
    assert frequency == 4e9
    assert loss == pytest.approx(impedance_return_loss(150.0), abs=1e-9)
    assert loss == pytest.approx(13.979, abs=1e-3)


def test_band_edges_are_included():
    impedance = np.array([20.0, 70.0, 105.0, 101.0, 60.0, 20.0])
    assert worst_in_band(FREQUENCY, impedance, 100e6, 8e9)[0] == 8e9
    assert worst_in_band(FREQUENCY, impedance, 100e6, 7.9e9)[0] == 100e6
    assert worst_in_band(FREQUENCY, impedance, 100e6 * (1 + 1e-12), 8e9 * (1 - 1e-12))[0] == 8e9
    assert worst_in_band(FREQUENCY, impedance, 100e6 * (1 + 1e-12), 4e9)[0] == 100e6


def test_empty_band_fails():
    with pytest.raises(ValueError, match="no point"):
        worst_in_band(FREQUENCY, IMPEDANCE, 13e9, 20e9)
    with pytest.raises(ValueError):
        worst_in_band([], [], 100e6, 8e9)


def test_nan_in_sweep_fails():
    impedance = IMPEDANCE.copy()
    impedance[2] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        worst_in_band(FREQUENCY, impedance, 100e6, 8e9)


def test_length_mismatch_fails():
    with pytest.raises(ValueError):
        worst_in_band(FREQUENCY, IMPEDANCE[:-1], 100e6, 8e9)
