"""Worst case over named values (corners, seeds, channels)."""

import math
import numbers


def worst(values, sense="min"):
    """(name, value) of the smallest value for sense "min", the largest for "max".

    Equal values go to the first name in sorted order, so the answer never
    depends on the order in which the values were given.
    """
    if sense not in ("min", "max"):
        raise ValueError(f'sense must be "min" or "max", got {sense!r}')
    if not values:
        raise ValueError("no values to pick from")
    for name, value in values.items():
        if not isinstance(value, numbers.Real) or isinstance(value, bool):
            raise ValueError(f"{name}: {value!r} is not a number")
        if math.isnan(value):
            raise ValueError(f"{name} is NaN")

    sign = 1 if sense == "min" else -1
    name = min(sorted(values), key=lambda key: sign * values[key])
    return name, values[name]
