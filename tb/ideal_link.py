"""Stand-in for lepsa.model.link.Link: an ideal channel with a settable boost optimum."""

import math
import random

from lepsa.prbs import prbs7

WORD = 8
CODES_PER_UI = 32
# Boost codes at which the spectral balance falls for each channel
OPTIMUM = {"short": 5.4, "long": 10.6, "beyond": 22.0}


class IdealLink:
    """PRBS7 through a channel whose eye half-width shrinks by 0.05 UI per boost code off the optimum.

    A sample farther than the half-width from the eye centre is a coin toss, so the edge samples
    dither about the bit boundary as real ones do.
    """

    def __init__(self, params, channel, seed, ppm=0.0, sj_uipp=0.0, sj_hz=10e6, optimum=None, delay_ui=0.37,
                 rcal_target=9.3, taucal_target=6.7):
        if channel not in OPTIMUM:
            raise ValueError(f"channel '{channel}' is not one of {', '.join(OPTIMUM)}")
        self.params = params
        self.channel = channel
        self.optimum = OPTIMUM[channel] if optimum is None else optimum
        self.ppm = float(ppm)
        self.sj_uipp = float(sj_uipp)
        self.sj_hz = float(sj_hz)
        self.delay_ui = delay_ui
        self.rcal_target = rcal_target
        self.taucal_target = taucal_target
        self.random = random.Random(seed)
        self.bits = [int(bit) for bit in prbs7(127)]
        self.cycle = 0
        self.ui_ps = 62.5
        self.code = None
        self.unwrapped = 0

    def half_width(self, boost_code):
        return max(0.0, 0.4 - 0.05 * abs(boost_code - self.optimum))

    def position(self, time_ui):
        """Transmitter position (UI) of a receiver time (UI)."""
        jitter = 0.5 * self.sj_uipp * math.sin(2 * math.pi * self.sj_hz * time_ui * self.ui_ps * 1e-12)
        return time_ui * (1 + self.ppm * 1e-6) + jitter - self.delay_ui

    def decide(self, time_ui, half_width):
        position = self.position(time_ui)
        index = math.floor(position)
        if abs(position - index - 0.5) > half_width:
            return self.random.getrandbits(1)
        return self.bits[index % 127]

    def words(self, pi_i_code, boost_code):
        """(word_d, word_e) of the next clk2g cycle: data at the I code, edges half a UI later.

        The clocks move the short way round from the last code, so a wrap from 63 to 0 is one step.
        """
        if self.code is None:
            self.unwrapped = pi_i_code
        else:
            self.unwrapped += (pi_i_code - self.code + 32) % 64 - 32
        self.code = pi_i_code
        phase = self.unwrapped / CODES_PER_UI
        width = self.half_width(boost_code)
        start = self.cycle * WORD
        self.cycle += 1
        data = edge = 0
        for slot in range(WORD):
            data |= self.decide(start + slot + phase, width) << slot
            edge |= self.decide(start + slot + phase + 0.5, width) << slot
        return data, edge

    def vote(self, boost_code, ratio_code, lpf_trim=None):
        """1 asks for more boost; the ratio target moves the balance by 0.1 code a ratio code."""
        balance = self.optimum + 0.1 * (ratio_code - 68)
        return int(boost_code < balance)

    def rcal_up(self, term_trim):
        return int(term_trim < self.rcal_target)

    def taucal_up(self, lpf_trim):
        return int(lpf_trim < self.taucal_target)

    def best_pi_code(self, boost_code):
        """I code that samples at the eye centre (position fraction 0.5) at time 0."""
        return round((self.delay_ui + 0.5) * CODES_PER_UI) % 64

    def eye(self, pi_i_code, boost_code):
        offset = ((pi_i_code / CODES_PER_UI - self.delay_ui) % 1.0) - 0.5
        width = self.half_width(boost_code)
        return {"height_mv": 100.0 * max(0.0, 1 - abs(offset) / width) if width else 0.0, "width_ui": 2 * width}
