"""PRBS7 (x^7 + x^6 + 1), the pattern of the transmitter and of the logic's checker."""

import numpy as np

PERIOD = 127


def prbs7(count, seed=0x7F):
    """count bits of PRBS7 from a non-zero 7-bit seed, first bit first."""
    if not 0 < seed < 128:
        raise ValueError(f"PRBS7 seed {seed} must be 1 to 127")
    state, bits = seed, np.empty(count, dtype=np.uint8)
    for index in range(count):
        new = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | new) & 0x7F
        bits[index] = new
    return bits
