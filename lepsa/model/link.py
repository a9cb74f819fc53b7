"""The link, bit by bit: transmitter, board channel, front end, slicers, interpolator and comparators."""

from functools import lru_cache

import numpy as np

from lepsa import channel as board
from lepsa.model import equations as eq
from lepsa.model.parameters import BOOST_CODES, PI_CODES, ParameterError

UI = 62.5e-12
CLOCK_PERIOD = 2 * UI        # the PI's 8 GHz clocks
WORD = 8                     # bits per clk2g cycle
SAMPLES_PER_UI = 64
WINDOW_UI = 256
LEAD_UI = 4
TOP_FREQUENCY = 40e9         # the channel and the front end are 0 above this

# transmitter and bench clocks, as the lane bench drives them
TX_LEVEL = 0.8               # open-circuit differential volts of one bit: 0.8 Vppd into a matched load
TX_EDGE = 25e-12             # 0 to 100 %, 15 ps from 20 to 80 %
CLOCK_START = 20e-12         # first rising crossing of the bench's I clock at its source

CHANNELS = ("short", "long", "beyond")
NOISE_POOL = 1 << 14

# data patterns: x^n + x^m + 1 as (n, m); PRBS7 is the test pattern, PRBS9 stands for scrambled traffic
PATTERNS = {"prbs7": (7, 6), "prbs9": (9, 5)}


def pattern_bits(pattern):
    """One period of a data pattern from the all-ones state, first bit first."""
    if pattern not in PATTERNS:
        raise ValueError(f"pattern '{pattern}' is not one of {', '.join(PATTERNS)}")
    length, tap = PATTERNS[pattern]
    state, bits = (1 << length) - 1, np.empty((1 << length) - 1, dtype=np.uint8)
    for index in range(len(bits)):
        new = ((state >> (length - 1)) ^ (state >> (tap - 1))) & 1
        state = ((state << 1) | new) & ((1 << length) - 1)
        bits[index] = new
    return bits


@lru_cache(maxsize=None)
def channel_response(name):
    """(frequency, SDD21, SDD22) of a board channel on the model's grid, 100 ohm differential."""
    if name not in CHANNELS:
        raise ValueError(f"channel '{name}' is not one of {', '.join(CHANNELS)}")
    grid = eq.fft_grid(UI, SAMPLES_PER_UI, WINDOW_UI)
    frequency = grid[(grid > 0) & (grid <= TOP_FREQUENCY)]
    network = board.channel("long" if name == "beyond" else name, frequency)
    if name == "beyond":
        # the long channel twice over, past the equaliser's reach
        network = network ** network
    return frequency, network.s[:, 1, 0].copy(), network.s[:, 1, 1].copy()


class Response:
    """One boost code through one channel: pulse response, the pattern's periodic waveform and line powers."""

    def __init__(self, params, channel, boost_code, pattern="prbs7"):
        if not 0 <= boost_code < BOOST_CODES:
            raise ValueError(f"boost code {boost_code} is outside 0 to {BOOST_CODES - 1}")
        frequency, s21, s22 = channel_response(channel)
        table = params.frontend_frequency_hz
        transfer = eq.ctle_transfer(frequency, table, params.frontend_gain[boost_code],
                                    params.frontend_impedance_ohm[boost_code], s21, s22)
        self.time, pulse = eq.pulse_response_from_s21(frequency, transfer, UI, TX_EDGE, SAMPLES_PER_UI, WINDOW_UI,
                                                      LEAD_UI)
        self.pulse = TX_LEVEL * pulse
        self.cursor = eq.main_cursor_time(self.time, self.pulse)
        bits = 2.0 * pattern_bits(pattern) - 1
        self.bits = bits

        # The front end compresses at its input pair, where the pad's low-frequency swing is largest, so the
        # pad's waveform is limited before the front end's linear gain shapes it.
        pad = eq.loaded_pad_transfer(frequency, table, params.frontend_impedance_ohm[boost_code], s21, s22)
        _, pad_pulse = eq.pulse_response_from_s21(frequency, pad, UI, TX_EDGE, SAMPLES_PER_UI, WINDOW_UI, LEAD_UI)
        pad_wave = eq.periodic_waveform(self.time, TX_LEVEL * pad_pulse, bits, UI, SAMPLES_PER_UI)
        limit = eq.compression_limit(params.frontend_full_swing_v[boost_code], params.frontend_compression[boost_code])
        self.waveform = eq.filter_periodic(eq.compress(pad_wave, limit), UI / SAMPLES_PER_UI, table,
                                           params.frontend_gain[boost_code])
        sliced = eq.aperture_average(self.waveform, SAMPLES_PER_UI, UI, params.slicer_aperture_ps * 1e-12)

        # one sample more at the end so interpolation needs no wrap
        self.sliced = np.append(sliced, sliced[0])
        self.line_frequency, self.line_power = eq.line_spectrum_power(self.waveform, UI, SAMPLES_PER_UI)

    @property
    def period(self):
        """Bits in one period of the pattern."""
        return len(self.bits)

    def level(self, position, sliced=True):
        """Waveform at transmitter times position (s), linear between samples."""
        wave = self.sliced if sliced else np.append(self.waveform, self.waveform[0])
        length = len(wave) - 1
        x = np.asarray(position) * (SAMPLES_PER_UI / UI)
        index = np.floor(x)
        fraction = x - index
        index = index.astype(np.int64) % length
        return wave[index] + (wave[index + 1] - wave[index]) * fraction

    def expected(self, position):
        """Bit (0 or 1) that a sample at transmitter time position belongs to."""
        index = np.round((np.asarray(position) - self.cursor) / UI).astype(np.int64)
        return (self.bits[index % self.period] > 0).astype(np.uint8)


class Link:
    """The slice's analog side and the transmitter, driven one clk2g cycle at a time by the logic's codes."""

    def __init__(self, params, channel, seed, ppm=0.0, sj_uipp=0.0, sj_hz=10e6, pattern="prbs7"):
        if channel not in CHANNELS:
            raise ValueError(f"channel '{channel}' is not one of {', '.join(CHANNELS)}")
        if pattern not in PATTERNS:
            raise ValueError(f"pattern '{pattern}' is not one of {', '.join(PATTERNS)}")
        self.params = params
        self.channel = channel
        self.pattern = pattern
        self.ppm = float(ppm)
        self.sj_uipp = float(sj_uipp)
        self.sj_hz = float(sj_hz)
        self.rng = np.random.default_rng(seed)

        # slicers: data on ck0 and ck180, edge on ck90 and ck270
        self.offsets = self.rng.normal(params.slicer_offset_mean_mv, params.slicer_offset_sigma_mv, 4) * 1e-3
        self.noise = params.slicer_noise_mv * 1e-3
        self.jitter = params.clock_jitter_ps * 1e-12
        self.phases = params.pi_phase_ps
        # a slicer decides on its window's centre, which lies this long after its clock's midpoint
        self.origin = CLOCK_START + params.slicer_sampling_ps * 1e-12
        self._word_offsets = np.concatenate([self.offsets[[0, 1] * 4], self.offsets[[2, 3] * 4]])
        self._slots = np.concatenate([np.arange(WORD), np.arange(WORD)]) * UI
        self._edge = np.concatenate([np.zeros(WORD), np.ones(WORD)])
        self._edge_offsets = np.array([eq.edge_offset(self.phases, code, UI) for code in range(PI_CODES)])
        self._instants = self._slots[None, :] + self._edge_offsets[:, None] * self._edge[None, :]
        self._scale = 1 + self.ppm * 1e-6
        self._pool_used = NOISE_POOL

        self.responses = {}
        self.cycle = 0
        self.code = None
        self.shift = 0.0

    def response(self, boost_code):
        if boost_code not in self.responses:
            self.responses[boost_code] = Response(self.params, self.channel, boost_code, self.pattern)
        return self.responses[boost_code]

    # sampling

    def transmitter_time(self, time):
        return eq.transmitter_position(time, self.ppm, eq.sinusoidal_jitter(time, self.sj_uipp, self.sj_hz, UI))

    def follow(self, pi_i_code):
        """Moves the sampling clocks to a PI code the short way round, as the real clocks move, and returns their shift."""
        if not 0 <= pi_i_code < PI_CODES:
            raise ValueError(f"PI code {pi_i_code} is outside 0 to {PI_CODES - 1}")
        if self.code is None:
            self.shift = eq.sampling_phase(self.phases, pi_i_code)
        elif pi_i_code != self.code:
            self.shift += eq.phase_step(self.phases, self.code, pi_i_code, CLOCK_PERIOD)
        self.code = pi_i_code
        return self.shift

    def _draw(self, count):
        if self._pool_used + count > NOISE_POOL:
            self._timing_pool = self.rng.standard_normal(NOISE_POOL) * self.jitter
            self._voltage_pool = self.rng.standard_normal(NOISE_POOL) * self.noise
            self._pool_used = 0
        start, self._pool_used = self._pool_used, self._pool_used + count
        return self._timing_pool[start:self._pool_used], self._voltage_pool[start:self._pool_used]

    def words(self, pi_i_code, boost_code):
        """(word_d, word_e) of the next clk2g cycle, oldest bit in bit 0."""
        shift = self.follow(pi_i_code)
        response = self.responses.get(boost_code) or self.response(boost_code)
        timing, voltage = self._draw(2 * WORD)
        instants = (self.cycle * WORD * UI + self.origin + shift) + self._instants[pi_i_code] + timing
        self.cycle += 1
        if self.sj_uipp:
            instants = instants - eq.sinusoidal_jitter(instants, self.sj_uipp, self.sj_hz, UI)
        levels = response.level(instants * self._scale) + self._word_offsets + voltage
        data, edges = np.packbits(levels > 0, bitorder="little")
        return int(data), int(edges)

    def sample_errors(self, boost_code, phase, count, slicer=0, first=0):
        """Errors of count data decisions of one slicer clocked at a fixed delay `phase` (s) after the I clock,
        bit-clock free."""
        response = self.response(boost_code)
        instants = self.origin + phase + (first + np.arange(count)) * UI
        expected = response.expected(self.transmitter_time(instants)).astype(bool)
        position = self.transmitter_time(instants + self.rng.standard_normal(count) * self.jitter)
        levels = response.level(position) + self.offsets[slicer] + self.rng.standard_normal(count) * self.noise
        return int(np.count_nonzero((levels > 0) != expected))

    # comparators

    def power_ratio(self, boost_code, lpf_trim=None, corners=None, gains=None):
        """P2/P1 of the filters at an lpf_trim code (default: the one taucal settles at)."""
        params = self.params
        corner1, corner2 = corners or (params.filter_corner1_hz, params.filter_corner2_hz)
        gain1, gain2 = gains or (params.filter_gain1, params.filter_gain2)
        if lpf_trim is not None and lpf_trim != params.lpf_trim:
            # both corners follow the replica's time constant, 1 / tau
            scale = params.taucal.quantity[params.lpf_trim] / params.taucal.quantity[lpf_trim]
            corner1, corner2 = corner1 * scale, corner2 * scale
        response = self.response(boost_code)
        return eq.squared_power_ratio(response.line_power, response.line_frequency, gain1, corner1, gain2, corner2)

    def vote(self, boost_code, ratio_code, lpf_trim=None):
        """pcmp_up of one strobe window: 1 asks for more boost."""
        if ratio_code not in self.params.ratio_errors:
            raise ParameterError(f"ratio code {ratio_code} has no measured error")
        return eq.comparator_vote(self.power_ratio(boost_code, lpf_trim), ratio_code, self.params.ratio_errors[ratio_code])

    def rcal_up(self, term_trim):
        return self.params.rcal.wants_higher(term_trim)

    def taucal_up(self, lpf_trim):
        return self.params.taucal.wants_higher(lpf_trim)

    # eye at the data-slicer input, no noise, no jitter

    def margins(self, boost_code, delays):
        """Eye opening (V) of the data pattern for a slicer clock at each delay (s) after the I clock's crossing."""
        response = self.response(boost_code)
        instants = self.origin + np.asarray(delays)[:, None] + np.arange(response.period)[None, :] * UI
        levels = response.level(instants, sliced=False)
        ones = response.expected(instants).astype(bool)
        return np.where(ones, levels, np.inf).min(axis=1) - np.where(ones, -np.inf, levels).max(axis=1)

    def eye(self, pi_i_code, boost_code, steps=64):
        """Height (mV) and width (UI) at a PI code's phase, the scan's best height with its delay, and the delay
        half way across the open region around the best."""
        phase = eq.sampling_phase(self.phases, pi_i_code)
        delays = phase + UI * np.arange(-steps, steps + 1) / steps
        margin = self.margins(boost_code, delays)
        width, _ = open_region(margin, steps, steps)

        # the open region around the best point, scanned again about it so that it can't run off the scan
        best = delays[int(np.argmax(margin))]
        around = best + UI * np.arange(-steps, steps + 1) / steps
        best_margin = self.margins(boost_code, around)
        _, middle = open_region(best_margin, steps, steps)
        return {"height_mv": float(margin[steps] * 1e3), "width_ui": width,
                "best_height_mv": float(best_margin[steps] * 1e3), "best_delay_ps": float(best * 1e12),
                "centre_delay_ps": float((best + (middle - steps) / steps * UI) * 1e12)}

    def best_pi_code(self, boost_code):
        """PI code whose phase gives the highest eye."""
        delays = np.array([eq.sampling_phase(self.phases, code) for code in range(PI_CODES)])
        return int(np.argmax(self.margins(boost_code, delays)))


def open_region(margin, index, steps):
    """(width in UI, fractional index of its middle) of the run of positive margin through index; (0, index) when
    the margin there is not positive."""
    if margin[index] <= 0:
        return 0.0, float(index)
    low = high = index
    while low > 0 and margin[low - 1] > 0:
        low -= 1
    while high < len(margin) - 1 and margin[high + 1] > 0:
        high += 1
    left = low - (margin[low] / (margin[low] - margin[low - 1]) if low > 0 else 0)
    right = high + (margin[high] / (margin[high] - margin[high + 1]) if high < len(margin) - 1 else 0)
    return float(min((right - left) / steps, 1.0)), float((left + right) / 2)
