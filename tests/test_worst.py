import math

import numpy as np
import pytest

from lepsa.worst import worst

CORNERS = {"tt": 0.121, "slow": 0.094, "fast": 0.137}


@pytest.mark.parametrize("ordered", [list(CORNERS.items()), list(CORNERS.items())[::-1]])
def test_both_orders(ordered):
    values = dict(ordered)
    assert worst(values) == ("slow", 0.094)
    assert worst(values, sense="min") == ("slow", 0.094)
    assert worst(values, sense="max") == ("fast", 0.137)


@pytest.mark.parametrize("first, second", [(("a", -2.0), ("b", -1.0)), (("b", -1.0), ("a", -2.0))])
def test_negative_values(first, second):
    values = dict([first, second])
    assert worst(values) == ("a", -2.0)
    assert worst(values, sense="max") == ("b", -1.0)


def test_tie_goes_to_first_name():
    assert worst({"slow": 1.0, "fast": 1.0})[0] == "fast"
    assert worst({"fast": 1.0, "slow": 1.0})[0] == "fast"


def test_numpy_and_infinite_values():
    assert worst({"seed1": np.float64(3.0), "seed2": np.int64(2)}) == ("seed2", 2)
    assert worst({"matched": math.inf, "tt": 12.0}) == ("tt", 12.0)


@pytest.mark.parametrize(
    "values, sense",
    [
        ({}, "min"),
        ({"tt": 1.0, "slow": math.nan}, "min"),
        ({"tt": np.nan}, "max"),
        ({"tt": "1.0"}, "min"),
        ({"tt": None}, "min"),
        ({"tt": 1.0}, "lowest"),
    ],
)
def test_bad_input(values, sense):
    with pytest.raises(ValueError):
        worst(values, sense)
