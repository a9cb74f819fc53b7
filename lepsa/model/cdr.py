"""Reference bang-bang CDR in Python, for the model's own runs without the logic."""

import math
from collections import deque

from lepsa.model.link import WORD
from lepsa.model.parameters import PI_CODES


def alexander_votes(word_d, word_e, last_data, last_edge):
    """(early, late) counts of one word pair; edge k lies between data k and k+1, and the previous word's last
    bits close the first pair."""
    data = [last_data] + [(word_d >> bit) & 1 for bit in range(WORD)]
    edges = [last_edge] + [(word_e >> bit) & 1 for bit in range(WORD - 1)]
    early = late = 0
    for before, edge, after in zip(data[:-1], edges, data[1:]):
        if before != after:
            if edge == before:
                early += 1
            else:
                late += 1
    return early, late


class BangBangCdr:
    """Alexander detector, majority vote, proportional and integral paths into a phase accumulator of
    1/16 code, one code step a cycle at most, and a latency of whole cycles from word to code."""

    def __init__(self, code=0, proportional=5 / 8, integral=1 / 256, latency=8):
        self.proportional = proportional
        self.integral = integral
        self.frequency = 0.0
        self.accumulator = float(code)
        self.code = code
        self.position = code
        self.pending = deque([code] * latency)
        self.last_data = self.last_edge = 0

    def update(self, word_d, word_e):
        """Code for the PI after this cycle's words."""
        early, late = alexander_votes(word_d, word_e, self.last_data, self.last_edge)
        self.last_data, self.last_edge = (word_d >> (WORD - 1)) & 1, (word_e >> (WORD - 1)) & 1

        # an early clock moves to a later code
        vote = (early > late) - (late > early)
        self.frequency += self.integral * vote
        step = self.proportional * vote + self.frequency
        self.accumulator += max(-1.0, min(1.0, round(step * 16) / 16))
        self.position += max(-1, min(1, math.floor(self.accumulator + 0.5) - self.position))
        self.pending.append(self.position % PI_CODES)
        self.code = self.pending.popleft()
        return self.code
