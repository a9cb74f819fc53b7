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

PERIOD = 125e-12
QUARTER = PERIOD / 4
WORD = 4 * PERIOD
RAMP = 200e-12
MAX_STEP = "2p"
MIN_WORDS = 5

# Power-up and at least five words. Bits and margins count from one period after ck0 settles,
# 0.8 ns at fast and 1.6 ns at slow; at slow with wire = 2 the clocks settle 0.14 ns later, so the
# run there is one word longer to count 16 bits at each level.
STOPS = {"slow": 4.55e-9}
STOP = 4.05e-9
SETTLED = 0.02               # largest error of a ck0 period once settled, as a fraction
CLOCK_STOPS = {"slow": 3.0e-9}  # clock deck, by corner
CLOCK_STOP = 2.0e-9
CLOCK_MAX_STEP = "1p"        # at fast a 2 ps limit stops the bias's power-up at 0.42 ns
CLOCK_PERIODS = 4            # periods timed at the end of the clock deck

# vbn settles for about 4 ns at slow and the clocks follow it, so the clock deck's figures are only
# taken if ck90's skew moved less than CLOCK_DRIFT_MAX over the last CLOCK_SETTLE_SPAN. At fast the
# skew settles within 0.01 ps by 2 ns, and the longer deck would cost two more CPU-minutes.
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

# Mismatch seeds: the words deck takes the first on both interpolators, the clock deck each of them
# on both interpolators and clkbuf. With clkbuf's mismatch in it, the words deck stopped at fast.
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
    return "pwl(" + " ".join(f"{t:.5e} {v:.6f}" for t, v in zip(times, values)) + ")"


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
    """Differential PWL pair of one slicer: its bit j is held from 62.5 ps before to 62.5 ps after sample j."""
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


def select_wires(code, high="vddpi"):
    return " ".join(high if bit else "0" for bit in codes.pi_bits(code))


def saved_vectors():
    nets = ["ip", "clk2g", *PHASES, "ck4g", "vbn"]
    nets += [f"{name}{side}" for name, _ in SLICERS for side in ("p", "n", "ips", "ins")]
    nets += list(WORD_NETS)
    internal = {net for data, clock in STAGES for net in data + (clock,)} - set(PORT_NETS)
    nets += [f"{instance}.{net}" for instance in INSTANCES for net in sorted(internal)]
    return [f"v({net})" for net in nets] + [f"i({source})" for source in SUPPLIES]


def deck(env, name, symbols, seed, stop=STOP):
    cm = INPUT_CM * env.vdd / 0.7
    lines = bench.deck_head(f"LEPSA deserialiser bench, interpolators at code {PI_CODE}, their mismatch seed {seed}", env)
    lines += [
        ".options klu",
        "",
        "* supplies ramp up from zero, so start-up is simulated from a real power-up state",
        *[f"{source} {source} 0 pwl(0 0 {RAMP:.3e} {{vdd}})" for source in SUPPLIES],
        "xbias vbn vddb 0 bias",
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
            f"v{slicer}ip {slicer}ips 0 {plus}",
            f"v{slicer}in {slicer}ins 0 {minus}",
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
        f"xdese e0p e0n e1p e1n ck0 ck180 ck0 ck4g clk2g {words_e} vdddes 0 deser bfins=4",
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
        *mismatch_lines(clock_devices(env, buffer=False), seed),
        f"tran 0.5p {stop:.4e} 0 {MAX_STEP} uic",
        f"write {name}.raw",
        ".endc",
    ]
    return lines


def clock_devices(env, tag="", buffer=True):
    """Transistors of both interpolators and, with buffer, of clkbuf."""
    text = Path(env.netlist).read_text()
    devices = transistors(text, "pi", f"xpii{tag}") + transistors(text, "pi", f"xpiq{tag}")
    return devices + (transistors(text, "clkbuf", f"xclk{tag}") if buffer else [])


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
                         "of the clock deck, so the clocks have not settled")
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


def port_loads(tag):
    """Clock ports of both deserialisers and the slicers' clock pins, as next stages of one clkbuf."""
    lines = [f"vsin{tag} sin{tag} 0 {{{INPUT_CM}*vdd/0.7}}"]
    for slicer, clock in SLICERS:
        lines.append(f"xs{slicer}{tag} sin{tag} sin{tag} {clock}{tag} s{slicer}p{tag} s{slicer}n{tag} vddl{tag} 0 slicer")
    for instance, (cka, ckb, ckc) in {"d": ("ck270", "ck90", "ck0"), "e": ("ck0", "ck180", "ck0")}.items():
        name = f"{instance}{tag}"
        lines += [
            f"xl{name}a {cka}{tag} l{name}ca l{name}cab vddl{tag} 0 deser_clk",
            f"xl{name}ra 0 vddl{tag} {cka}{tag} l{name}cab l{name}a1 vddl{tag} 0 deser_ffd",
            f"xl{name}b {ckb}{tag} l{name}cbb vddl{tag} 0 deser_unit",
            f"xl{name}rb 0 vddl{tag} {ckb}{tag} l{name}cbb l{name}b1 vddl{tag} 0 deser_ffd",
            f"xl{name}c {ckc}{tag} l{name}cc l{name}ccb vddl{tag} 0 deser_clk",
            f"xl{name}4 ck4g{tag} l{name}c4 l{name}c4b vddl{tag} 0 deser_clk",
            f"xl{name}2 clk2g{tag} l{name}c2 l{name}c2b vddl{tag} 0 deser_clk",
        ]
    return lines


def clock_deck(env, name, seeds, stop):
    """Clock path alone for more mismatch seeds: bench clocks, bias, both interpolators and clkbuf per
    seed, each with the slicers' clock pins and the deserialisers' clock ports as load."""
    lines = bench.deck_head(f"LEPSA clock path, interpolators at code {PI_CODE}, mismatch seeds "
                            f"{', '.join(map(str, seeds))}", env)
    lines.append(".options klu")
    alters = []
    for seed in seeds:
        tag = f"_{seed}"
        lines += [
            "",
            f"* seed {seed}",
            *[f"{source}{tag} {source}{tag} 0 pwl(0 0 {RAMP:.3e} {{vdd}})" for source in ("vddb", "vddpi", "vddclk", "vddl")],
            f"xbias{tag} vbn{tag} vddb{tag} 0 bias",
            *clock_source(f"ip{tag}", CLOCK_START, False),
            *clock_source(f"in{tag}", CLOCK_START, True),
            *clock_source(f"qp{tag}", CLOCK_START + QUARTER, False),
            *clock_source(f"qn{tag}", CLOCK_START + QUARTER, True),
            f"xpii{tag} ip{tag} in{tag} qp{tag} qn{tag} pip{tag} pin{tag} {select_wires(PI_CODE, f'vddpi{tag}')} "
            f"vbn{tag} vddpi{tag} 0 pi",
            f"xpiq{tag} ip{tag} in{tag} qp{tag} qn{tag} pqp{tag} pqn{tag} "
            f"{select_wires((PI_CODE + Q_AHEAD) % codes.PI_CODES, f'vddpi{tag}')} vbn{tag} vddpi{tag} 0 pi",
            f"xclk{tag} pip{tag} pin{tag} pqp{tag} pqn{tag} ck0{tag} ck90{tag} ck180{tag} ck270{tag} ck4g{tag} "
            f"clk2g{tag} vddclk{tag} 0 clkbuf",
            f"cl_clk2g{tag} clk2g{tag} 0 {bench.LOGIC_PIN}",
            *port_loads(tag),
            *[bench.route_load(net, tag) for net in
              ("ip", "in", "qp", "qn", "vbn", "pip", "pin", "pqp", "pqn", *PHASES, "ck4g", "clk2g")],
        ]
        alters += mismatch_lines(clock_devices(env, tag), seed)
    saved = [f"v({net}_{seed})" for seed in seeds for net in PHASES]
    lines += ["", f".save {' '.join(saved)}", ".control", "set noaskquit", *alters,
              f"tran 0.5p {stop:.4e} 0 {CLOCK_MAX_STEP} uic", f"write {name}.raw", ".endc"]
    return lines


class Renamed:
    """One seed's vectors of the clock deck under the names of the words deck."""

    def __init__(self, result, tag):
        self.result, self.tag, self.scale = result, tag, result.scale

    def __getitem__(self, name):
        return self.result[f"{name[:-1]}{self.tag})"]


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


def main():
    env = bench.environment()
    stop = STOPS.get(env.corner, STOP)
    symbols = prbs.prbs7(int(stop / QUARTER) + 16)
    levels = amplitudes(len(symbols))
    delay = clock_delay_guess(env)
    result = simulate(env, "words", deck(env, "words", symbols, SEEDS[0], stop), stop)
    start = settled_from(result, env.vdd)

    margin = input_margin(result, env.vdd, start)
    if margin < INPUT_MARGIN_MIN:
        raise BenchError(f"a slicer input changes {margin * 1e12:.1f} ps from its sampling edge")
    index, errors = compare_words(symbols, read_words(result, env.vdd, "wd", start),
                                  read_words(result, env.vdd, "we", start))
    counted = sample_time(index, delay) >= start
    figures = {}
    for name, (wrong, checked) in errors_by_level(index[counted], errors[counted], levels).items():
        if checked < MIN_BITS:
            raise BenchError(f"only {checked} bits were sent at the {name} level")
        figures[f"errors_{name}"] = wrong
        figures[f"bits_{name}"] = checked

    setup, hold = stage_margins(result, env.vdd, start)
    figures["setup_min_ps"] = setup * 1e12
    figures["hold_min_ps"] = hold * 1e12
    figures["slicer_delay_ps"] = slicer_delay(result, env.vdd, start) * 1e12

    earliest, latest, word_setup, word_hold = word_timing(result, env.vdd, start)
    figures["word_change_min_ps"] = earliest * 1e12
    figures["word_change_max_ps"] = latest * 1e12
    figures["word_setup_ps"] = word_setup * 1e12
    figures["word_hold_ps"] = word_hold * 1e12

    clock_stop = CLOCK_STOPS.get(env.corner, CLOCK_STOP)
    clocks = simulate(env, "clocks", clock_deck(env, "clocks", SEEDS, clock_stop), clock_stop)
    quadrature, duty, skews, drifts = 0.0, 0.0, {}, {}
    for seed in SEEDS:
        seed_result = Renamed(clocks, f"_{seed}")
        window = clock_window(seed_result, env.vdd, clock_stop, CLOCK_PERIODS)
        seed_quadrature, seed_duty, skews[seed] = clock_figures(seed_result, env.vdd, window)
        quadrature, duty = max(quadrature, seed_quadrature), max(duty, seed_duty)
        drifts[seed] = skew_drift(seed_result, env.vdd, skews[seed], clock_stop)
    print("ck90 skew by seed: " + ", ".join(f"{seed}: {value * 1e12:+.2f} ps (moved {drifts[seed] * 1e12:+.2f} ps "
                                            f"over the last {CLOCK_SETTLE_SPAN * 1e9:.1f} ns)"
                                            for seed, value in skews.items()))
    figures["skew_ck90_max_ps"] = max(abs(value) for value in skews.values()) * 1e12
    figures["skew_drift_ps"] = max(abs(value) for value in drifts.values()) * 1e12
    figures["quadrature_error_ps"] = quadrature * 1e12
    figures["duty_error_pct"] = duty * 100
    figures["clock_delay_ps"] = clock_delay(result, env.vdd, start) * 1e12
    figures["clkbuf_power_mw"] = power(result, env.vdd, "vddclk", start) * 1e3
    figures["deser_power_mw"] = power(result, env.vdd, "vdddes", start) * 1e3
    bench.report(figures)


if __name__ == "__main__":
    bench.main_guard(main, "deser")
