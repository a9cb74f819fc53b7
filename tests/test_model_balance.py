"""Balance point from the corner's own filters and comparator error."""

from types import SimpleNamespace

import pytest

from lepsa.model import analysis
from lepsa.model.parameters import ParameterError

NOMINAL_CORNER1, NOMINAL_CORNER2 = 192e6, 3.84e9


class LinearLink:
    """P2/P1 = (1 + code) times how far corner2 and corner1 sit from their nominal values, so that the balance
    code is known in closed form."""

    def __init__(self, corner2_scale=1.1, ratio_error=0.02, **changes):
        figures = {"filter_gain1": 2.3, "filter_gain2": 1.3, "filter_corner1_hz": NOMINAL_CORNER1,
                   "filter_corner2_hz": NOMINAL_CORNER2 * corner2_scale, "ratio_errors": {68: ratio_error},
                   "lpf_trim": 7}
        figures.update(changes)
        self.params = SimpleNamespace(**figures)
        self.trims = set()

    def power_ratio(self, code, lpf_trim=None, corners=None, gains=None):
        self.trims.add(lpf_trim)
        corner1, corner2 = corners
        return (1 + code) * (corner2 / NOMINAL_CORNER2) * (NOMINAL_CORNER1 / corner1)


def expected(corner2_scale, error):
    """(nominal, low, high) in closed form: the code where (1 + code) k equals 6.8 (1 + e)."""
    nominal = 6.8 * (1 + error) / corner2_scale - 1
    low = 6.8 * (1 + error - 0.05) * 0.97 / (corner2_scale * 1.03) - 1
    high = 6.8 * (1 + error + 0.05) * 1.03 / (corner2_scale * 0.97) - 1
    return nominal, low, high


@pytest.mark.parametrize("corner2_scale, error", [(1.1, 0.02), (1.1, -0.02), (0.9, 0.02), (1.0, 0.0)])
def test_balance_codes_of_known_filters(corner2_scale, error):
    link = LinearLink(corner2_scale, error)
    codes = analysis.balance_codes(link, lpf_trim=7)
    assert codes == pytest.approx(expected(corner2_scale, error), rel=0, abs=1e-9)
    assert link.trims == {7}


def test_swapped_signs_are_caught():
    # A comparator error taken with the wrong sign moves the nominal code by 2 x 6.8 x 0.02 / 1.1 = 0.25 code,
    # and a measured corner2 10 % high moves it down by about 0.6 code against nominal filters.
    nominal, low, high = analysis.balance_codes(LinearLink(1.1, 0.02))
    assert nominal == pytest.approx(5.3055, abs=1e-3)
    assert abs(nominal - expected(1.1, -0.02)[0]) > 0.2
    assert abs(nominal - expected(1.0, 0.02)[0]) > 0.5
    assert low < nominal < high
    # more boost is needed for a higher target, less for a wider corner2
    assert analysis.balance_codes(LinearLink(1.1, 0.04))[0] > nominal
    assert analysis.balance_codes(LinearLink(1.2, 0.02))[0] < nominal


def test_wider_spread_widens_the_codes():
    nominal, low, high = analysis.balance_codes(LinearLink(), filter_error=0.0, comparator_error=0.0)
    assert low == pytest.approx(nominal, abs=1e-12) and high == pytest.approx(nominal, abs=1e-12)
    _, low5, high5 = analysis.balance_codes(LinearLink(), filter_error=0.03, comparator_error=0.05)
    assert low5 < nominal - 0.5 and high5 > nominal + 0.5


@pytest.mark.parametrize("changes", [{"ratio_errors": {}}, {"ratio_errors": {68: float("nan")}},
                                     {"ratio_errors": None}, {"filter_corner2_hz": None},
                                     {"filter_gain1": 0.0}, {"filter_corner1_hz": float("inf")}])
def test_missing_figure_fails(changes):
    with pytest.raises(ParameterError):
        analysis.balance_codes(LinearLink(**changes))


def test_missing_figure_attribute_fails():
    link = LinearLink()
    del link.params.filter_gain2
    with pytest.raises(ParameterError, match="filter_gain2"):
        analysis.balance_codes(link)
