"""Closed loops around lepsa_logic: the link answers the logic's codes every clk2g cycle."""

import os
import random
import sys
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import ClockCycles, FallingEdge, First, RisingEdge, Timer

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from cfg_port import CONTROL, CONTROL_PRBS_TEST, ERRORS_LOW, LOOP_CODES, STATUS, TIMEOUTS, TRIM_CODES, WORDS_LOW, CfgPort  # noqa: E402
from common import comparator_decides  # noqa: E402
from lepsa.codes import boost_bits, pi_bits  # noqa: E402

CLK2G_PS = 500
CYCLES_PER_US = 2000
INPUT_DELAY_PS = 50
RESET_CYCLES = 8
MEAN_WINDOW_US = 2.0
TRACE_EVERY = 16                 # cycles between the points of the returned code traces
CFG_HALF_PERIOD_PS = (4600, 5100)
COMPARATOR_STOP_NS = 300         # longer than a comparator window at the largest WINDOW and AUTOZERO

STATES = ("reset", "bias", "cal_term", "cal_lpf", "adapt", "lock", "check", "ready", "fail")
TIMEOUT_FLAGS = ("timeout_cal_term", "timeout_cal_lpf", "timeout_adapt", "timeout_lock", "timeout_check")


def word(bits):
    return sum(int(bit) << index for index, bit in enumerate(bits))


PI_CODE = {word(pi_bits(code)): code for code in range(64)}
BOOST_CODE = {word(boost_bits(code)): code for code in range(16)}


class LoopError(Exception):
    """The logic drove a word that is no valid code, or the run could not be read."""


def code_step(before, after):
    """Signed PI code step the short way round."""
    return (after - before + 32) % 64 - 32


def mean_code(unwrapped):
    """Rounded mean of an unwrapped PI code trace, back on 0 to 63."""
    if not unwrapped:
        raise LoopError("no PI codes to average")
    return round(sum(unwrapped) / len(unwrapped)) % 64


def status_flags(status, timeouts):
    """Flags of the STATUS and TIMEOUTS registers by name."""
    flags = {"ready": bool(status >> 4 & 1), "cdr_locked": bool(status >> 5 & 1), "prbs_locked": bool(status >> 6 & 1),
             "boost_pinned_low": bool(status >> 7 & 1), "boost_pinned_high": bool(status >> 8 & 1),
             "term_range": bool(status >> 9 & 1), "lpf_range": bool(status >> 10 & 1),
             "boost_settled": bool(status >> 11 & 1), "prbs_pass": bool(status >> 12 & 1)}
    state = status & 0xF
    if state >= len(STATES):
        raise LoopError(f"sequencer state {state} is not a state")
    flags["state"] = STATES[state]
    flags.update({name: bool(timeouts >> index & 1) for index, name in enumerate(TIMEOUT_FLAGS)})
    return flags


async def cfg_clock(dut, seed):
    """cfg_clk with half periods drawn at random, asynchronous to clk2g."""
    generator = random.Random(seed)
    while True:
        dut.cfg_clk.value = 1
        await Timer(generator.randint(*CFG_HALF_PERIOD_PS), unit="ps")
        dut.cfg_clk.value = 0
        await Timer(generator.randint(*CFG_HALF_PERIOD_PS), unit="ps")


class Loops:
    """Feeds the link's words, comparator votes and calibration decisions to the logic."""

    def __init__(self, dut, link, inject=None):
        self.dut = dut
        self.link = link
        self.inject = inject
        self.cycle = 0
        self.ready_cycle = None
        self.pi = []                 # I code after each rising edge
        self.boost = []
        self.unwrapped = []
        self.windows = 0
        self.votes = 0
        self.running = True

    async def comparator(self):
        # Like powcmp, the comparator decides only if strobe and az both stay low after the window,
        # and its latch holds the last decision otherwise.
        dut = self.dut
        while self.running:
            await FallingEdge(dut.pcmp_strobe)
            self.windows += 1
            decision = self.link.vote(BOOST_CODE[int(dut.boost_therm.value)], int(dut.pcmp_ratio.value))
            if await comparator_decides(dut.pcmp_strobe, dut.pcmp_az):
                dut.pcmp_up.value = decision
                self.votes += 1

    async def calibration(self):
        dut = self.dut
        while True:
            await RisingEdge(dut.cal_strobe)
            dut.rcal_up.value = self.link.rcal_up(int(dut.term_trim.value))
            dut.taucal_up.value = self.link.taucal_up(int(dut.lpf_trim.value))

    async def feed(self):
        dut = self.dut
        clock = dut.clk2g
        pi_cells, boost_wires, ready = dut.pi_i_cell, dut.boost_therm, dut.ready
        word_d, word_e = dut.word_d, dut.word_e
        words, inject = self.link.words, self.inject
        position = None
        while self.running:
            await RisingEdge(clock)
            try:
                pi = PI_CODE[int(pi_cells.value)]
                boost = BOOST_CODE[int(boost_wires.value)]
            except KeyError as missing:
                raise LoopError(f"cycle {self.cycle}: {missing} is no interpolator or boost code")
            position = pi if position is None else position + code_step(self.pi[-1], pi)
            self.pi.append(pi)
            self.boost.append(boost)
            self.unwrapped.append(position)
            data, edges = words(pi, boost)
            if inject is not None:
                data ^= inject(self.cycle)
            word_d.value = data
            word_e.value = edges
            if self.ready_cycle is None and self.cycle % 8 == 0 and int(ready.value):
                self.ready_cycle = self.cycle
            self.cycle += 1


def start_clocks(dut, seed):
    """clk2g and cfg_clk, returned so that a run can stop them again."""
    clock = Clock(dut.clk2g, CLK2G_PS, unit="ps")
    clock.start()
    return clock, cocotb.start_soon(cfg_clock(dut, seed))


async def release_reset(dut):
    """Known inputs and a reset released just after a clk2g rising edge."""
    for name in ("word_d", "word_e", "pcmp_up", "rcal_up", "taucal_up"):
        getattr(dut, name).value = 0
    port = CfgPort(dut)
    dut.rst_n.value = 0
    await ClockCycles(dut.clk2g, RESET_CYCLES)
    await Timer(INPUT_DELAY_PS, unit="ps")
    dut.rst_n.value = 1
    return port


async def start_logic(dut, seed):
    """Clocks, known inputs and a reset released just after a clk2g rising edge."""
    start_clocks(dut, seed)
    return await release_reset(dut)


def settled(flags):
    """True when the flags at the end of a run show the boost settled, the CDR locked and no time-out or pin."""
    return (flags["boost_settled"] and flags["cdr_locked"] and not flags["boost_pinned_low"]
            and not flags["boost_pinned_high"] and not any(flags[name] for name in TIMEOUT_FLAGS))


async def run_loops(dut, link, duration_us, seed=1, inject=None, during=None, hold_us=None, test_mode=False):
    """Runs the logic on the link from reset release for duration_us and returns its figures.

    ready_us is the time from reset release to ready, and settle_us the same time only when the
    flags at the end show a settled boost, a locked CDR and no time-out or pin flag (None
    otherwise). test_mode selects the PRBS7 check before ready. during, if given, is a coroutine
    function called with (dut, port, loops) that runs alongside. With hold_us the run ends that
    long after ready, or at duration_us without ready. Everything the run starts is stopped at its
    end, so that another run can follow in the same test.
    """
    clock, cfg = start_clocks(dut, seed)
    port = await release_reset(dut)
    if test_mode:
        # The sequencer reads the mode as it leaves LOCK, microseconds after this write.
        await port.write(CONTROL, CONTROL_PRBS_TEST)
    loops = Loops(dut, link, inject)
    tasks = [cfg, cocotb.start_soon(loops.comparator()), cocotb.start_soon(loops.calibration())]
    feeder = cocotb.start_soon(loops.feed())
    if during is not None:
        tasks.append(cocotb.start_soon(during(dut, port, loops)))
    end = int(duration_us * CYCLES_PER_US)
    if hold_us is None:
        await ClockCycles(dut.clk2g, end)
    else:
        # ready is sampled every 8 cycles, so the run is checked in steps of that length
        hold = int(hold_us * CYCLES_PER_US)
        while loops.cycle < end and (loops.ready_cycle is None or loops.cycle < loops.ready_cycle + hold):
            await ClockCycles(dut.clk2g, 8)
        end = min(loops.cycle, end)

    # The loops keep running while the registers are read.
    status = await port.read(STATUS)
    timeouts = await port.read(TIMEOUTS)
    loop_codes = await port.read(LOOP_CODES)
    trims = await port.read(TRIM_CODES)
    errors = await port.read_counter(ERRORS_LOW)
    words = await port.read_counter(WORDS_LOW)
    loops.running = False
    await feeder
    # A comparator cancelled in its decision gap, inside First, does not end cleanly, so it is
    # given a window period to finish on its own.
    comparator = tasks[1]
    await First(comparator.complete, Timer(COMPARATOR_STOP_NS, unit="ns"))
    for task in tasks:
        if not task.done():
            task.cancel()
    clock.stop()

    flags = status_flags(status, timeouts)
    window = int(MEAN_WINDOW_US * CYCLES_PER_US)
    ready_us = None if loops.ready_cycle is None else loops.ready_cycle / CYCLES_PER_US
    return {
        "settle_us": ready_us if settled(flags) else None,
        "ready_us": ready_us,
        "boost_code": loop_codes & 0xF,
        "pi_code": mean_code(loops.unwrapped[max(0, end - window):end]),
        "pi_code_last": loop_codes >> 8 & 0x3F,
        "term_trim": trims & 0xF,
        "lpf_trim": trims >> 4 & 0xF,
        "prbs_errors": errors,
        "prbs_bits": 16 * words,
        "votes": loops.votes,
        "flags": flags,
        "run_us": end / CYCLES_PER_US,
        "trace": {"time_us": [cycle / CYCLES_PER_US for cycle in range(0, end, TRACE_EVERY)],
                  "boost": loops.boost[0:end:TRACE_EVERY], "pi": loops.pi[0:end:TRACE_EVERY]},
        "loops": loops,
    }


def make_link(channel, seed, ppm=0.0, sj_uipp=0.0, sj_hz=10e6, pattern="prbs7"):
    """The link model with the figures in $LEPSA_LINK_PARAMS, or the ideal stand-in when $LEPSA_LINK is 'ideal'.

    pattern is the transmitted data, PRBS7 (the test pattern) or PRBS9 (standing for scrambled traffic).
    """
    kind = os.environ.get("LEPSA_LINK", "model")
    if kind == "ideal":
        if pattern != "prbs7":
            raise LoopError(f"the ideal link sends PRBS7 only, not {pattern}")
        from ideal_link import IdealLink
        return IdealLink(None, channel, seed, ppm=ppm, sj_uipp=sj_uipp, sj_hz=sj_hz)
    if kind != "model":
        raise LoopError(f"LEPSA_LINK is '{kind}', not 'model' or 'ideal'")
    from lepsa.model.link import Link
    from lepsa.model.parameters import BlockParameters
    path = os.environ.get("LEPSA_LINK_PARAMS")
    if not path:
        raise LoopError("LEPSA_LINK_PARAMS names no block figures for the link model")
    return Link(BlockParameters.from_json(path), channel, seed, ppm=ppm, sj_uipp=sj_uipp, sj_hz=sj_hz, pattern=pattern)


def run_logic_on_model(params, channel, ppm=0.0, sj_uipp=0.0, duration_us=14.0, seed=1, folder=None):
    """One run of the logic on lepsa.model.link.Link in its own simulator process (see tb.simulate)."""
    from tb.simulate import run_logic_on_model as run
    return run(params, channel, ppm=ppm, sj_uipp=sj_uipp, duration_us=duration_us, seed=seed, folder=folder)


def run_cases_on_model(params, cases, folder=None):
    """Several runs of the logic on lepsa.model.link.Link in one simulator process (see tb.simulate)."""
    from tb.simulate import run_cases_on_model as run
    return run(params, cases, folder=folder)
