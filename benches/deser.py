#!/usr/bin/env python3
"""Deserialiser testbench: both interpolators on the slice's bias, clkbuf, four slicers and both deserialisers."""

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from lepsa import bench, codes, prbs, raw  # noqa: E402
from lepsa.bench import BenchError  # noqa: E402
from lepsa.mismatch import mismatch_lines, transistors  # noqa: E402
import pi  # noqa: E402

PERIOD = 125e-12
QUARTER = PERIOD / 4
WORD = 4 * PERIOD
RAMP = 200e-12
MAX_STEP = "2p"
MIN_WORDS = 5

# Power-up and at least five words. Bits and margins count from one period after ck0 settles, at
# 0.34 to 0.5 ns with vbn held; the 2.8 to 3 ns counted after that give each level 16 bits or more.
STOP = 3.3e-9
SETTLED = 0.02               # largest error of a ck0 period once settled, as a fraction

# The clock figures come from the last CLOCK_PERIODS of each words deck, and only if ck90's skew
# moved less than CLOCK_DRIFT_MAX over the last CLOCK_SETTLE_SPAN.
CLOCK_PERIODS = 4
CLOCK_SETTLE_SPAN = 0.5e-9
CLOCK_DRIFT_MAX = 0.25e-12
MIN_BITS = 16
ALIGN_WORDS = 3              # words that place the received stream in the pattern
STARTUP_WORDS = 3            # words read after ck0 settles that may still hold start-up bits

# slicer input levels: every third sample of a slicer at 100 mV, the others at 1 mV, so that each
# bit of a word meets both levels within three words
RUNS = {"large": 100e-3, "1mv": 1e-3}
LARGE_EVERY = 3

# bench quadrature clocks into both interpolators, as the lane has them
CLOCK_CM = 0.5
CLOCK_SWING = 0.4            # per side, peak to peak
CLOCK_SHAPE = 1.75           # 15 ps from 20 to 80 %
CLOCK_OHMS = 50
CLOCK_START = 20e-12         # first rising crossing of ip
PI_CODE = 8
Q_AHEAD = 16

# one words deck for each mismatch seed, on both interpolators and clkbuf
SEEDS = (1, 2)

# slicer inputs, one source per slicer so that each bit sits 62.5 ps either side of its own sample
INPUT_CM = 0.45
INPUT_EDGE = 20e-12
INPUT_OHMS = 300
# ip to ck0 at PI code 8, by corner, about halfway between its values at wire = 1 and wire = 2 (93.1
# and 106.6 ps at slow, 65.9 and 70.6 ps at fast); checked against the run by input_margin(). Inputs
# once timed for 64 ps at fast stopped the words deck with "timestep too small" at 3.8 ns, before
# the route estimates; at 69 ps it runs through.
CLOCK_DELAYS = {"slow": 102e-12, "fast": 69e-12}
CLOCK_DELAY = 80e-12
INPUT_MARGIN_MIN = 40e-12


SLICERS = (("d0", "ck0"), ("e0", "ck90"), ("d1", "ck180"), ("e1", "ck270"))
PHASES = ("ck0", "ck90", "ck180", "ck270")
INSTANCES = ("xdesd", "xdese")
SUPPLIES = ("vddb", "vddpi", "vddclk", "vdddes", "vddsl")

# Every clocked stage of a deserialiser: (data nets, clock net whose rising edge captures).
# A pair of data nets is a differential input.
STAGES = (
    (("ap", "an"), "cka"),
    (("bp", "bn"), "ckb"),
    (("a1",), "cab"),
    (("a2",), "cc"),
    (("b1d",), "cc"),
    (("a3d",), "c4"),
    (("b3d",), "c4"),
    (("a3d",), "c4b"),
    (("b3d",), "c4b"),
    (("oa",), "c4"),
    (("ob",), "c4"),
    *((((net,), "c2") for net in ("pa", "pb", "ea", "eb"))),
    *((((net,), "c2b") for net in ("pa", "pb", "ea", "eb"))),
    *((((net,), "c2") for net in ("na", "nb", "nc", "nd"))),
)
PORT_NETS = {"ap": "d0p", "an": "d0n", "bp": "d1p", "bn": "d1n", "cka": "ck270", "ckb": "ck90"}
EDGE_PORT_NETS = {"ap": "e0p", "an": "e0n", "bp": "e1p", "bn": "e1n", "cka": "ck0", "ckb": "ck180"}
WORD_NETS = tuple(f"wd{bit}" for bit in range(8)) + tuple(f"we{bit}" for bit in range(8))


def pwl(times, values):
    return "pwl(time, " + ", ".join(f"{t:.5e}, {v:.6f}" for t, v in zip(times, values)) + ")"


def clock_delay_guess(env):
    return CLOCK_DELAYS.get(env.corner, CLOCK_DELAY)


def sample_time(index, delay=CLOCK_DELAY):
    """Sampling edge of symbol index, counted over all four slicers."""
    return CLOCK_START + delay + index * QUARTER


def amplitudes(count):
    """Input level of every symbol, by the sample count of its own slicer."""
    index = np.arange(count)
    return np.where((index // 4) % LARGE_EVERY == 0, RUNS["large"], RUNS["1mv"])


def slicer_input(symbols, levels, phase, cm, delay=CLOCK_DELAY):
    """Differential PWL pair of one slicer: its bit j is held from 62.5 ps before to 62.5 ps after sample j.

    They go into B sources, which set no breakpoints: as V sources every corner of the pair cut the
    time step, and the deck took a third more time points.
    """
    values = np.where(symbols > 0, 0.5, -0.5) * levels
    times, points = [0.0], [values[0]]
    for index in range(1, len(values)):
        boundary = sample_time(4 * index + phase, delay) - PERIOD / 2
        if boundary < INPUT_EDGE or values[index] == values[index - 1]:
            continue
        times += [boundary - INPUT_EDGE / 2, boundary + INPUT_EDGE / 2]
        points += [values[index - 1], values[index]]
    return pwl(times, [cm + v for v in points]), pwl(times, [cm - v for v in points])


def clock_source(name, delay, invert):
    """Bench clock through its source resistance, a clipped sine whose edges take 15 ps from 20 to 80 %.

    A smooth source sets no breakpoints, which halves the time steps of the run against a pulse.
    """
    sign = -1 if invert else 1
    swing = f"{sign * CLOCK_SWING / 2}*tanh({CLOCK_SHAPE}*sin({2 * np.pi / PERIOD:.6e}*(time-{delay:.5e})))/tanh({CLOCK_SHAPE})"
    return [f"b{name} {name}s 0 v={CLOCK_CM}+{swing}", f"r{name} {name}s {name} {CLOCK_OHMS}"]


def select_wires(code):
    return " ".join("vddpi" if bit else "0" for bit in codes.pi_bits(code))


def saved_vectors():
    nets = ["ip", "clk2g", *PHASES, "ck4g", "vbn"]
    nets += [f"{name}{side}" for name, _ in SLICERS for side in ("p", "n", "ips", "ins")]
    nets += list(WORD_NETS)
    internal = {net for data, clock in STAGES for net in data + (clock,)} - set(PORT_NETS)
    nets += [f"{instance}.{net}" for instance in INSTANCES for net in sorted(internal)]
    return [f"v({net})" for net in nets] + [f"i({source})" for source in SUPPLIES]


def deck(env, name, symbols, seed, stop, vbn):
    cm = INPUT_CM * env.vdd / 0.7
    lines = bench.deck_head(f"LEPSA deserialiser bench, interpolators at code {PI_CODE}, mismatch seed {seed} on "
                            "both interpolators and clkbuf", env)
    lines += [
        ".options klu",
        "",
        "* supplies ramp up from zero, so start-up is simulated from a real power-up state",
        *[f"{source} {source} 0 pwl(0 0 {RAMP:.3e} {{vdd}})" for source in SUPPLIES],
        "xbias vbn vddb 0 bias",
        "* vbn held at the bias's operating point, where the lane has it once the words flow",
        *pi.vbn_force(vbn),
        "",
        "* bench quadrature clocks",
        *clock_source("ip", CLOCK_START, False),
        *clock_source("in", CLOCK_START, True),
        *clock_source("qp", CLOCK_START + QUARTER, False),
        *clock_source("qn", CLOCK_START + QUARTER, True),
        "",
        "* interpolators, Q 16 codes ahead of I, and the clock buffer",
        f"xpii ip in qp qn pip pin {select_wires(PI_CODE)} vbn vddpi 0 pi",
        f"xpiq ip in qp qn pqp pqn {select_wires((PI_CODE + Q_AHEAD) % codes.PI_CODES)} vbn vddpi 0 pi",
        "xclk pip pin pqp pqn ck0 ck90 ck180 ck270 ck4g clk2g vddclk 0 clkbuf",
        "",
        "* slicer inputs, one interleaved quarter of the pattern each",
    ]
    levels = amplitudes(len(symbols))
    for phase, (slicer, clock) in enumerate(SLICERS):
        plus, minus = slicer_input(symbols[phase::4], levels[phase::4], phase, cm, clock_delay_guess(env))
        lines += [
            f"b{slicer}ip {slicer}ips 0 v={plus}",
            f"b{slicer}in {slicer}ins 0 v={minus}",
            f"r{slicer}ip {slicer}ips {slicer}ip {INPUT_OHMS}",
            f"r{slicer}in {slicer}ins {slicer}in {INPUT_OHMS}",
            f"x{slicer} {slicer}ip {slicer}in {clock} {slicer}p {slicer}n vddsl 0 slicer",
        ]
    words_d = " ".join(WORD_NETS[:8])
    words_e = " ".join(WORD_NETS[8:])
    lines += [
        "",
        "* deserialisers, both on ck0 for the common phase",
        f"xdesd d0p d0n d1p d1n ck270 ck90 ck0 ck4g clk2g {words_d} vdddes 0 deser",
        f"xdese e0p e0n e1p e1n ck0 ck180 ck0 ck4g clk2g {words_e} vdddes 0 deser bfins=4 atrim=0 btrim=0",
        "",
        "* logic input pins",
        *[f"cl_{net} {net} 0 {bench.LOGIC_PIN}" for net in ("clk2g", *WORD_NETS)],
        "",
        "* routes between the blocks",
        *[bench.route_load(net) for net in
          ("ip", "in", "qp", "qn", "vbn", "pip", "pin", "pqp", "pqn", *PHASES, "ck4g", "clk2g", "d0p", "d0n",
           "d1p", "d1n", "e0p", "e0n", "e1p", "e1n", *WORD_NETS)],
        "",
        f".save {' '.join(saved_vectors())}",
        ".control",
        "set noaskquit",
        *mismatch_lines(clock_devices(env), seed),
        f"tran 0.5p {stop:.4e} 0 {MAX_STEP} uic",
        f"write {name}.raw",
        ".endc",
    ]
    return lines


def bias_point(env):
    """vbn at the operating point of the bias with both interpolators on it at the bench's codes."""
    lines = bench.deck_head("LEPSA deserialiser bench, operating point of the interpolators' bias", env) + [
        *[f"{source} {source} 0 {{vdd}}" for source in ("vddb", "vddpi")],
        "xbias vbn vddb 0 bias",
        *clock_source("ip", CLOCK_START, False),
        *clock_source("in", CLOCK_START, True),
        *clock_source("qp", CLOCK_START + QUARTER, False),
        *clock_source("qn", CLOCK_START + QUARTER, True),
        f"xpii ip in qp qn pip pin {select_wires(PI_CODE)} vbn vddpi 0 pi",
        f"xpiq ip in qp qn pqp pqn {select_wires((PI_CODE + Q_AHEAD) % codes.PI_CODES)} vbn vddpi 0 pi",
        *[bench.route_load(net) for net in ("ip", "in", "qp", "qn", "vbn", "pip", "pin", "pqp", "pqn")],
        ".options klu",
        ".op",
    ]
    return pi.bias_level(env, "bias", lines)


def clock_devices(env):
    """Transistors of both interpolators and clkbuf."""
    text = Path(env.netlist).read_text()
    return transistors(text, "pi", "xpii") + transistors(text, "pi", "xpiq") + transistors(text, "clkbuf", "xclk")


def simulate(env, name, lines, stop):
    bench.run(env.folder, name, lines, raw_file=False)
    try:
        result = raw.read(env.folder / f"{name}.raw", plot="Transient")
    except raw.RawError as problem:
        raise BenchError(f"{name}: {problem}")
    if result.scale[-1] < stop * (1 - 1e-3):
        raise BenchError(f"{name}: the transient stopped at {result.scale[-1]:.4g} s, not {stop:.4g} s")
    return result


def crossings(time, wave, level, direction=0):
    """Times where wave crosses level, linearly interpolated; direction +1 rising, -1 falling, 0 both."""
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(wave))):
        raise BenchError("a waveform holds NaN or infinite points")
    above = wave > level
    change = np.nonzero(above[:-1] != above[1:])[0]
    if direction > 0:
        change = change[~above[change]]
    elif direction < 0:
        change = change[above[change]]
    fraction = (level - wave[change]) / (wave[change + 1] - wave[change])
    return time[change] + fraction * (time[change + 1] - time[change])


def margins(transitions, edges):
    """Smallest setup (transition to next edge) and hold (previous edge to transition), in seconds."""
    if len(edges) < 2:
        raise BenchError("fewer than two clock edges to time a stage against")
    if not (np.all(np.isfinite(edges)) and np.all(np.isfinite(transitions))):
        raise BenchError("a clock edge or data transition time is NaN or infinite")
    transitions = transitions[(transitions > edges[0]) & (transitions < edges[-1])]
    if len(transitions) == 0:
        raise BenchError("a stage's data never changed between two clock edges")
    following = np.searchsorted(edges, transitions)
    setup = edges[following] - transitions
    hold = transitions - edges[following - 1]
    return float(setup.min()), float(hold.min())


def stage_margins(result, vdd, start):
    """Smallest setup and hold over every stage of both deserialisers.

    A net that holds its value through the window is not timed there; a stage must be timed in
    at least one of the two instances.
    """
    time = result.scale
    window = time >= start
    worst_setup, worst_hold = np.inf, np.inf
    timed = set()
    for instance in INSTANCES:
        ports = PORT_NETS if instance == "xdesd" else EDGE_PORT_NETS

        def wave(net):
            name = ports.get(net, f"{instance}.{net}")
            return result[f"v({name})"][window]

        for stage, (data, clock) in enumerate(STAGES):
            edges = crossings(time[window], wave(clock), vdd / 2, +1)
            if len(data) == 2:
                transitions = crossings(time[window], wave(data[0]) - wave(data[1]), 0.0)
            else:
                transitions = crossings(time[window], wave(data[0]), vdd / 2)
            if len(edges) >= 2 and not np.any((transitions > edges[0]) & (transitions < edges[-1])):
                continue
            setup, hold = margins(transitions, edges)
            worst_setup, worst_hold = min(worst_setup, setup), min(worst_hold, hold)
            timed.add(stage)
    untimed = [f"{'/'.join(STAGES[stage][0])} on {STAGES[stage][1]}" for stage in range(len(STAGES))
               if stage not in timed]
    if untimed:
        raise BenchError(f"no data change to time in either deserialiser at {', '.join(untimed)}")
    return worst_setup, worst_hold


def input_margin(result, vdd, start):
    """Smallest distance from a slicer clock edge to a transition of its own input source.

    The sources are timed rather than the slicer pins, because at 1 mV the slicer's kickback crosses zero.
    """
    time = result.scale
    window = time >= start
    worst = np.inf
    for slicer, clock in SLICERS:
        edges = crossings(time[window], result[f"v({clock})"][window], vdd / 2, +1)
        diff = result[f"v({slicer}ips)"][window] - result[f"v({slicer}ins)"][window]
        transitions = crossings(time[window], diff, 0.0)
        if len(transitions) == 0:
            raise BenchError(f"the input source of {slicer} never changes")
        setup, hold = margins(transitions, edges)
        worst = min(worst, setup, hold)
    return worst


def settled_from(result, vdd, net="ck0"):
    """One period after the last ck0 interval that is off its period by more than SETTLED."""
    edges = crossings(result.scale, result[f"v({net})"], vdd / 2, +1)
    if len(edges) < 2:
        raise BenchError(f"{net} has fewer than two rising edges")
    off = np.nonzero(np.abs(np.diff(edges) - PERIOD) > SETTLED * PERIOD)[0]
    first = 0 if len(off) == 0 else off[-1] + 1
    if len(edges) - first < CLOCK_PERIODS + 2:
        raise BenchError(f"{net} does not settle to its period")
    return float(edges[first]) + PERIOD


def clock_window(result, vdd, stop, periods):
    """Start of the last periods of a run, where the clocks are timed; ck0 must have settled by then."""
    start = stop - periods * PERIOD - PERIOD / 4
    if settled_from(result, vdd) > start:
        raise BenchError(f"ck0 settles only after {start * 1e9:.2f} ns, where the clocks are timed")
    return start


def clock_edges(result, vdd, start):
    """Rising edges of clk2g after start, checked for a steady 2 GHz."""
    edges = crossings(result.scale, result["v(clk2g)"], vdd / 2, +1)
    edges = edges[edges > start]
    if len(edges) < MIN_WORDS:
        raise BenchError(f"clk2g has {len(edges)} rising edges after {start * 1e9:.2f} ns")
    if np.max(np.abs(np.diff(edges) - WORD)) > 0.02 * WORD:
        raise BenchError(f"clk2g is not a steady {1e-9 / WORD:.0f} GHz clock after start-up")
    return edges


def read_words(result, vdd, prefix, start):
    """Word bits, oldest first, read 100 ps before each rising edge of clk2g."""
    time = result.scale
    reads = clock_edges(result, vdd, start) - 100e-12
    waves = [result[f"v({prefix}{bit})"] for bit in range(8)]
    for bit, wave in enumerate(waves):
        if not np.all(np.isfinite(wave)):
            raise BenchError(f"{prefix}{bit} holds NaN or infinite points")
    bits = np.array([np.interp(reads, time, wave) > vdd / 2 for wave in waves]).T
    return bits.astype(np.uint8)


def compare_words(symbols, data_words, edge_words):
    """Data and edge words against the symbols sent, aligned by the data stream of the last words.

    Returns the symbol index of every received bit and whether it is wrong, data bits first. Words
    that would lie before the first symbol were clocked out during start-up and are left out.
    """
    if data_words.size == 0 or data_words.shape != edge_words.shape:
        raise BenchError(f"{data_words.size} data bits and {edge_words.size} edge bits to check")
    even, odd = symbols[0::2], symbols[1::2]
    tail = data_words[-ALIGN_WORDS:].reshape(-1)
    offsets = range(0, len(even) - len(tail) + 1)
    if not offsets:
        raise BenchError("fewer bits were sent than received")
    wrong = [int(np.count_nonzero(even[offset:offset + len(tail)] != tail)) for offset in offsets]
    # the pattern repeats, so of equal fits the latest keeps the most words
    best = int(np.flatnonzero(np.array(wrong) == min(wrong))[-1])
    first = offsets[best] - 8 * (len(data_words) - len(data_words[-ALIGN_WORDS:]))
    kept = first + 8 * np.arange(len(data_words)) >= 0
    if np.count_nonzero(~kept) > STARTUP_WORDS:
        raise BenchError(f"{np.count_nonzero(~kept)} words lie ahead of the first symbol sent")
    data = data_words[kept].reshape(-1)
    edge = edge_words[kept].reshape(-1)
    positions = first + 8 * np.count_nonzero(~kept) + np.arange(len(data))
    if len(odd) <= positions[-1]:
        raise BenchError("fewer odd bits were sent than received")
    index = np.concatenate([2 * positions, 2 * positions + 1])
    errors = np.concatenate([even[positions] != data, odd[positions] != edge])
    return index, errors


def errors_by_level(index, errors, levels):
    """Errors and bits checked for each input level, by the level each bit was sent at."""
    counts = {}
    for name, level in RUNS.items():
        sent = levels[index] == level
        counts[name] = (int(np.count_nonzero(errors[sent])), int(np.count_nonzero(sent)))
    return counts


def rising_falling(result, net, vdd, start, end=np.inf):
    time = result.scale
    window = (time >= start) & (time < end)
    rising = crossings(time[window], result[f"v({net})"][window], vdd / 2, +1)
    falling = crossings(time[window], result[f"v({net})"][window], vdd / 2, -1)
    if len(rising) < 3 or len(falling) < 3:
        raise BenchError(f"{net} has too few edges to time")
    return rising, falling


def clock_figures(result, vdd, start, end=np.inf):
    """Largest quadrature error of ck90 to ck270 against ck0, largest duty-cycle error, mean ck90 skew."""
    edges = {name: rising_falling(result, name, vdd, start, end) for name in PHASES}
    reference = edges["ck0"][0]
    quadrature, skew = 0.0, 0.0
    for index, name in enumerate(PHASES[1:], start=1):
        rising = edges[name][0]
        position = np.searchsorted(rising, reference)
        kept = position < len(rising)
        offsets = rising[position[kept]] - reference[kept] - index * QUARTER
        quadrature = max(quadrature, float(np.max(np.abs(offsets))))
        if name == "ck90":
            skew = float(np.mean(offsets))
    duty = 0.0
    for name in PHASES:
        rising, falling = edges[name]
        falling = falling[falling > rising[0]]
        count = min(len(rising), len(falling)) - 1
        high = (falling[:count] - rising[:count]) / PERIOD
        duty = max(duty, float(np.max(np.abs(high - 0.5))))
    return quadrature, duty, skew


def skew_drift(result, vdd, skew, stop):
    """Move of ck90's mean skew from the same periods CLOCK_SETTLE_SPAN before the end window; fails
    above CLOCK_DRIFT_MAX, where the clocks are still following the bias."""
    earlier = stop - CLOCK_SETTLE_SPAN
    start = clock_window(result, vdd, earlier, CLOCK_PERIODS)
    drift = skew - clock_figures(result, vdd, start, earlier)[2]
    if abs(drift) > CLOCK_DRIFT_MAX:
        raise BenchError(f"ck90's skew moved {drift * 1e12:+.2f} ps over the last {CLOCK_SETTLE_SPAN * 1e9:.1f} ns "
                         "of the run, so the clocks have not settled")
    return drift


def clock_delay(result, vdd, start):
    """Median delay from a rising crossing of the bench clock ip to the next ck0 edge."""
    time = result.scale
    window = time >= start
    ip = crossings(time[window], result["v(ip)"][window], CLOCK_CM, +1)
    ck0 = crossings(time[window], result["v(ck0)"][window], vdd / 2, +1)
    if len(ip) < 3 or len(ck0) < 3:
        raise BenchError("ip or ck0 has too few edges to time")
    ip = ip[ip < ck0[-1]]
    if len(ip) == 0:
        raise BenchError("no ck0 edge follows an edge of ip")
    return float(np.median(ck0[np.searchsorted(ck0, ip)] - ip))


def word_timing(result, vdd, start):
    """Earliest and latest word change after a rising clk2g edge, and the setup and hold that leaves
    to the falling edges where the logic captures the words."""
    time = result.scale
    rising, falling = rising_falling(result, "clk2g", vdd, start)
    window = time >= start
    changes = []
    for net in WORD_NETS:
        changes.append(crossings(time[window], result[f"v({net})"][window], vdd / 2))
    changes = np.concatenate(changes)
    changes = changes[(changes > rising[0]) & (changes < rising[-1])]
    if len(changes) == 0:
        raise BenchError("no word bit changed between two rising edges of clk2g")
    after = changes - rising[np.searchsorted(rising, changes) - 1]
    setup, hold = margins(changes, falling)
    return float(after.min()), float(after.max()), setup, hold


def slicer_delay(result, vdd, start):
    """Largest delay from a slicer clock edge to its output crossing."""
    time = result.scale
    window = time >= start
    worst = 0.0
    for slicer, clock in SLICERS:
        edges = crossings(time[window], result[f"v({clock})"][window], vdd / 2, +1)
        outputs = crossings(time[window], result[f"v({slicer}p)"][window] - result[f"v({slicer}n)"][window], 0.0)
        if len(edges) == 0:
            raise BenchError(f"{clock} never rises")
        outputs = outputs[outputs > edges[0]]
        if len(outputs) == 0:
            raise BenchError(f"the output of {slicer} never changes")
        previous = edges[np.searchsorted(edges, outputs) - 1]
        worst = max(worst, float(np.max(outputs - previous)))
    return worst


def power(result, vdd, source, start):
    time = result.scale
    window = time >= start
    current = -result[f"i({source})"][window]
    if np.count_nonzero(window) < 2:
        raise BenchError(f"fewer than two points of i({source}) after {start:.4g} s")
    if not (np.all(np.isfinite(current)) and np.all(np.isfinite(time[window]))):
        raise BenchError(f"i({source}) holds NaN or infinite points")
    return vdd * float(np.trapezoid(current, time[window]) / (time[window][-1] - time[window][0]))


def seed_figures(env, symbols, seed, vbn, stop):
    """Every figure of one mismatch seed's words deck, in the units of the report."""
    name = f"words_{seed}"
    result = simulate(env, name, deck(env, name, symbols, seed, stop, vbn), stop)
    start = settled_from(result, env.vdd)

    margin = input_margin(result, env.vdd, start)
    if margin < INPUT_MARGIN_MIN:
        raise BenchError(f"seed {seed}: a slicer input changes {margin * 1e12:.1f} ps from its sampling edge")
    index, errors = compare_words(symbols, read_words(result, env.vdd, "wd", start),
                                  read_words(result, env.vdd, "we", start))
    counted = sample_time(index, clock_delay_guess(env)) >= start
    figures = {}
    for level, (wrong, checked) in errors_by_level(index[counted], errors[counted], amplitudes(len(symbols))).items():
        if checked < MIN_BITS:
            raise BenchError(f"seed {seed}: only {checked} bits were sent at the {level} level")
        figures[f"errors_{level}"] = wrong
        figures[f"bits_{level}"] = checked

    setup, hold = stage_margins(result, env.vdd, start)
    figures["setup_min_ps"] = setup * 1e12
    figures["hold_min_ps"] = hold * 1e12
    figures["slicer_delay_ps"] = slicer_delay(result, env.vdd, start) * 1e12

    earliest, latest, word_setup, word_hold = word_timing(result, env.vdd, start)
    figures["word_change_min_ps"] = earliest * 1e12
    figures["word_change_max_ps"] = latest * 1e12
    figures["word_setup_ps"] = word_setup * 1e12
    figures["word_hold_ps"] = word_hold * 1e12

    window = clock_window(result, env.vdd, stop, CLOCK_PERIODS)
    quadrature, duty, skew = clock_figures(result, env.vdd, window)
    drift = skew_drift(result, env.vdd, skew, stop)
    figures["skew_ck90_max_ps"] = abs(skew) * 1e12
    figures["skew_drift_ps"] = abs(drift) * 1e12
    figures["quadrature_error_ps"] = quadrature * 1e12
    figures["duty_error_pct"] = duty * 100
    figures["clock_delay_ps"] = clock_delay(result, env.vdd, start) * 1e12
    figures["clkbuf_power_mw"] = power(result, env.vdd, "vddclk", start) * 1e3
    figures["deser_power_mw"] = power(result, env.vdd, "vdddes", start) * 1e3
    print(f"seed {seed}: setup {figures['setup_min_ps']:.2f} ps, hold {figures['hold_min_ps']:.2f} ps, "
          f"ck90 skew {skew * 1e12:+.2f} ps (moved {drift * 1e12:+.2f} ps over the last "
          f"{CLOCK_SETTLE_SPAN * 1e9:.1f} ns)")
    return figures


# how the seeds' figures make the bench's: counts add up, every other figure takes its worst seed
COMBINE = {
    "errors_large": sum, "bits_large": sum, "errors_1mv": sum, "bits_1mv": sum,
    "setup_min_ps": min, "hold_min_ps": min, "slicer_delay_ps": max,
    "word_change_min_ps": min, "word_change_max_ps": max, "word_setup_ps": min, "word_hold_ps": min,
    "skew_ck90_max_ps": max, "skew_drift_ps": max, "quadrature_error_ps": max, "duty_error_pct": max,
    "clock_delay_ps": max, "clkbuf_power_mw": max, "deser_power_mw": max,
}


def combine(seeds):
    """One report from the figures of every seed; each seed must carry exactly the figures of COMBINE."""
    if not seeds:
        raise BenchError("no seed was run")
    for figures in seeds:
        if set(figures) != set(COMBINE):
            raise BenchError(f"a seed's figures differ from the report's: {sorted(set(figures) ^ set(COMBINE))}")
    return {name: pick([figures[name] for figures in seeds]) for name, pick in COMBINE.items()}


def main():
    env = bench.environment()
    symbols = prbs.prbs7(int(STOP / QUARTER) + 16)
    vbn = bias_point(env)
    bench.report(combine([seed_figures(env, symbols, seed, vbn, STOP) for seed in SEEDS]))


if __name__ == "__main__":
    bench.main_guard(main, "deser")
