#!/usr/bin/env python3
"""Phase interpolator testbench: output phase against the I clock for every code, and the slice clock's phase table."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from lepsa import bench, raw  # noqa: E402
from lepsa.codes import PI_CELLS, PI_CODES, pi_bits  # noqa: E402
from lepsa.mismatch import mismatch_lines, transistors  # noqa: E402

PERIOD = 125e-12
QUADRANT = PERIOD / 4
CODE_STEP = PERIOD / PI_CODES

# bench quadrature clocks
CLOCK_CM = 0.5
CLOCK_SWING = 0.4
CLOCK_EDGE = 25e-12
CLOCK_OHMS = 50
CLOCK_START = 20e-12
CLOCK_CROSSING = CLOCK_START + CLOCK_EDGE / 2

SELECT_EDGE = 20e-12
SELECT_OHMS = 1000
Q_AHEAD = 16
CLKBUF_INPUT = 3e-15

# Code changes are placed three quarters of a period ahead of the expected output edge, so each code
# settles for that long before it is read. The delays only place the changes and may be off by
# 20 ps either way.
LEAD = 0.75 * PERIOD
PI_DELAY = 25e-12
START_PERIODS = 5

TIME_STEP = 2e-12
MAX_STEP = 5e-12
CHAIN_MAX_STEP = 2e-12
REFERENCE_UNITS = 64
MISMATCH_SEEDS = (1, 2)
SETTLE_LIMIT = 0.25e-12
REPEAT_LIMIT = 0.5e-12
SYMMETRY_LIMIT = 0.3e-12
SETTLE_CODES = (6, 22, 38, 54, 64)

PHASES = ("ck0", "ck90", "ck180", "ck270")
NOISE_BAND = (1e6, 100e9)
NOISE_POINTS_PER_DECADE = 20


# code plan

def full_sequence():
    """Every code once, then code 0 again so that the wrap is stepped for real."""
    return list(range(PI_CODES)) + [0]


def quadrant_sequence():
    """Codes 0 to 16: the nominal slice repeats this quadrant a quarter period later in each of the others."""
    return list(range(PI_CELLS + 1))


def code_windows(holds, delay, start_periods=START_PERIODS, step=1):
    """Start and end time of each code's window for a sequence that rises by step codes a window.

    holds gives the periods of each code. Each code changes LEAD ahead of its first expected edge,
    a quarter period after the last edge of the code before.
    """
    holds = list(holds)
    if not holds or min(holds) < 1:
        raise ValueError("a code plan needs at least one code and one period a code")
    last = CLOCK_CROSSING + delay + (start_periods + holds[0] - 1) * PERIOD
    ends = []
    for index, hold in enumerate(holds):
        if index:
            last += hold * PERIOD + step * CODE_STEP
        ends.append(last + PERIOD - LEAD + step * CODE_STEP)
    return list(zip([0.0] + ends[:-1], ends))


def select_sources(prefix, codes, windows):
    """Select wires of one interpolator, each change driven through a resistor at its window's start.

    A wire that changes is a B source, which sets no breakpoints. Its pwl() runs on past its last point
    along the last segment, so every wire ends on a flat segment one period after the last window.
    """
    levels = np.array([pi_bits(code) for code in codes])
    lines = []
    for wire in range(levels.shape[1]):
        source = f"{prefix}{wire}_src"
        points = [(0.0, levels[0, wire])]
        for index in range(1, len(codes)):
            if levels[index, wire] != levels[index - 1, wire]:
                start = windows[index][0]
                points += [(start, levels[index - 1, wire]), (start + SELECT_EDGE, levels[index, wire])]
        if len(points) == 1:
            lines.append(f"v{prefix}{wire} {source} 0 {{{levels[0, wire]}*vdd}}")
        else:
            points.append((windows[-1][1] + PERIOD, levels[-1, wire]))
            pairs = ", ".join(f"{time:.6e}, {{{level}*vdd}}" for time, level in points)
            lines.append(f"b{prefix}{wire} {source} 0 v = pwl(time, {pairs})")
        lines.append(f"r{prefix}{wire} {source} {prefix}{wire} {SELECT_OHMS}")
    return lines


def clock_sources():
    """The four bench clocks, trapezoids through a 50 ohm source each, Q a quarter period after I."""
    lines = []
    for name, delay, inverted in (("ip", 0, False), ("in", 0, True), ("qp", QUADRANT, False), ("qn", QUADRANT, True)):
        clock = bench.trapezoid_clock(CLOCK_CROSSING + delay, PERIOD, CLOCK_EDGE, CLOCK_CM, CLOCK_SWING, inverted)
        lines += [f"b{name} {name}_src 0 {clock}",
                  f"r{name} {name}_src {name} {CLOCK_OHMS}"]
    return lines


def transient(stop):
    return [".options klu", f".tran {TIME_STEP:.3e} {stop:.6e} 0 {MAX_STEP:.3e}"]


# interpolator alone

def interpolator_deck(env, codes, windows, devices=None, seed=None):
    """The I interpolator on the bench clocks, its vbn from a reference of REFERENCE_UNITS 25 uA units.

    Every code change charges a tail gate from vbn and empties another to ground. The bias block's
    four units sag by 2.3 % under one change a period, so the bench reference is made strong enough
    to hold the static tail current.
    """
    stop = windows[-1][1]
    title = f"LEPSA phase interpolator, codes {codes[0]} to {max(codes)}" + ("" if seed is None else f", mismatch seed {seed}")
    lines = bench.deck_head(title, env) + [
        "",
        "* supplies and bias",
        "vdd vdd 0 {vdd}",
        "vddb vddb 0 {vdd}",
        f"iref vddb vbn {{{REFERENCE_UNITS * 25}u*vdd/0.7/rscale}}",
        f"nref vbn vbn 0 0 nmos_lvt l=20n nfin={REFERENCE_UNITS * 4}",
        "",
        "* quadrature clocks",
        *clock_sources(),
        "",
        "* select wires",
        *select_sources("s", codes, windows),
        "",
        "xpi ip in qp qn outp outn " + " ".join(f"s{i}" for i in range(32)) + " vbn vdd 0 pi",
        "",
        "* clock buffer input",
        f"cbufp outp 0 {CLKBUF_INPUT:.3e}",
        f"cbufn outn 0 {CLKBUF_INPUT:.3e}",
        "",
        *transient(stop),
        ".save v(ip) v(in) v(outp) v(outn) i(vdd)",
    ]
    if seed is not None:
        lines += [".control", "set noaskquit", *mismatch_lines(devices, seed), "run",
                  f"write {{raw}} v(ip) v(in) v(outp) v(outn) i(vdd)", ".endc"]
    return lines, stop


def simulate(env, name, lines, stop):
    """Runs a deck; a deck with a control section writes its own raw file where bench.run reads it."""
    raw_path = env.folder / f"{name}.raw"
    lines = [line.replace("{raw}", str(raw_path)) for line in lines]
    if any(line.strip() == ".control" for line in lines):
        if raw_path.exists():
            raw_path.unlink()
        bench.run(env.folder, name, lines, raw_file=False)
        try:
            result = raw.read(raw_path, plot="Transient")
        except raw.RawError as problem:
            raise bench.BenchError(f"{name}: {problem}")
        if result.scale[-1] < stop * (1 - 1e-3):
            raise bench.BenchError(f"{name}: the transient stopped at {result.scale[-1]:.4g} s, not {stop:.4g} s")
        return result
    return bench.run(env.folder, name, lines, plot="Transient", stop=stop)[1]


# mismatch

# measurement

def rising_crossings(time, wave, level=0.0):
    """Times where wave crosses level going up.

    Each crossing is placed on the cubic through the two points around it and one more on either side.
    With the step near 5 ps a straight line between two points misplaced output edges by up to 0.2 ps
    against a run with a 1 ps step. The straight line is kept where the cubic has no single root
    between the two points, and at either end of the run.
    """
    time, wave = np.asarray(time, dtype=float), np.asarray(wave, dtype=float)
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(wave))):
        raise bench.BenchError("a waveform holds NaN or infinite points")
    wave = wave - level
    index = np.nonzero((wave[:-1] < 0) & (wave[1:] >= 0))[0]
    fraction = -wave[index] / (wave[index + 1] - wave[index])
    crossings = time[index] + fraction * (time[index + 1] - time[index])
    for n, k in enumerate(index):
        if k < 1 or k + 2 >= len(time):
            continue
        span = time[k + 1] - time[k]
        offsets = (time[k - 1:k + 3] - time[k]) / span
        roots = np.roots(np.polyfit(offsets, wave[k - 1:k + 3], 3))
        inside = [root.real for root in roots if abs(root.imag) < 1e-9 and 0 <= root.real <= 1]
        if len(inside) == 1:
            crossings[n] = time[k] + inside[0] * span
    return crossings


def wrap(delay, period=PERIOD):
    """Delay folded into -period/2 to +period/2."""
    return (np.asarray(delay) + period / 2) % period - period / 2


def phases(references, edges, windows, holds):
    """Phase of the last output edge in each window, and its move from the edge one period before.

    Every window after the first must hold exactly as many edges as its code has periods; with one
    edge the move is zero.
    """
    references, edges = np.asarray(references, dtype=float), np.asarray(edges, dtype=float)
    result, drift = [], []
    for index, ((start, end), hold) in enumerate(zip(windows, holds)):
        inside = edges[(edges >= start) & (edges < end)]
        if len(inside) == 0 or (index > 0 and len(inside) != hold):
            raise bench.BenchError(f"{len(inside)} output edges in the window {start:.4e} s to {end:.4e} s, "
                                   f"not {hold}")
        pair = []
        for edge in inside[-2:]:
            earlier = references[references <= edge]
            if len(earlier) == 0:
                raise bench.BenchError(f"no clock edge before the output edge at {edge:.4e} s")
            pair.append((edge - earlier[-1]) % PERIOD)
        result.append(pair[-1])
        drift.append(abs(wrap(pair[-1] - pair[0])))
    return np.array(result), np.array(drift)


def steps(phase):
    """Delay change for each code step."""
    return wrap(np.diff(phase))


def swing(time, output, windows):
    """Smallest differential peak (half the peak-to-peak) over the last period of each window."""
    if not windows:
        raise bench.BenchError("no code windows to measure the swing in")
    peaks = []
    for start, end in windows:
        mask = (time >= end - PERIOD) & (time < end)
        if mask.sum() < 10:
            raise bench.BenchError(f"too few points in the window ending at {end:.4e} s")
        if not np.all(np.isfinite(output[mask])):
            raise bench.BenchError(f"the output holds NaN or infinite points in the window ending at {end:.4e} s")
        peaks.append((output[mask].max() - output[mask].min()) / 2)
    return min(peaks)


def measure(time, clock, output, supply, windows, holds):
    """Phases, steps, settling, swing and mean supply current of one code run."""
    columns = [np.asarray(column, dtype=float) for column in (time, clock, output, supply)]
    if not all(np.all(np.isfinite(column)) for column in columns):
        raise bench.BenchError("a waveform holds NaN or infinite points")
    time, clock, output, supply = columns
    phase, drift = phases(rising_crossings(time, clock), rising_crossings(time, output), windows, holds)
    if drift.max() > SETTLE_LIMIT:
        raise bench.BenchError(f"output not settled: phase moved {drift.max() * 1e12:.3f} ps over one period")
    settled = time >= windows[0][1]
    return {
        "phase": phase,
        "steps": steps(phase),
        "drift": drift.max(),
        "swing": swing(time, output, windows),
        "supply_current": np.trapezoid(supply[settled], time[settled]) / (time[-1] - windows[0][1]),
    }


def check_full_turn(result):
    """The steps of a run through every code and back to code 0 add to one period."""
    error = abs(result["steps"].sum() - PERIOD)
    if error > REPEAT_LIMIT:
        raise bench.BenchError(f"steps add to {result['steps'].sum() * 1e12:.3f} ps, not one period")
    return error


def unfold_quadrant(phase):
    """All 64 phases from codes 0 to 16 of the nominal slice.

    Code 16 q + m steers the inputs of code m turned by q quarter periods, so its phase is that of
    code m plus q quarter periods. Code 16 read directly must agree with code 0 plus a quarter.
    """
    phase = np.asarray(phase, dtype=float)
    if len(phase) != PI_CELLS + 1:
        raise bench.BenchError(f"{len(phase)} quadrant phases, not {PI_CELLS + 1}")
    error = abs(wrap(phase[PI_CELLS] - phase[0] - QUADRANT))
    if error > SYMMETRY_LIMIT:
        raise bench.BenchError(f"code 16 lies {error * 1e12:.3f} ps off code 0 plus a quarter period")
    table = np.concatenate([phase[:PI_CELLS] + quadrant * QUADRANT for quadrant in range(4)])
    return table % PERIOD


# the slice's clock path

def deser_port_loads():
    """Each deserialiser clock port as the deserialiser presents it, for the data and the edge instance."""
    lines = []
    for tag, (cka, ckb, ckc) in {"d": ("ck270", "ck90", "ck0"), "e": ("ck0", "ck180", "ck0")}.items():
        lines += [
            f"xl{tag}a {cka} l{tag}ca l{tag}cab vddl 0 deser_clk",
            f"xl{tag}ra 0 vddl {cka} l{tag}cab l{tag}a1 vddl 0 deser_ffd",
            f"xl{tag}b {ckb} l{tag}cbb vddl 0 deser_unit",
            f"xl{tag}rb 0 vddl {ckb} l{tag}cbb l{tag}b1 vddl 0 deser_ffd",
            f"xl{tag}c {ckc} l{tag}cc l{tag}ccb vddl 0 deser_clk",
            f"xl{tag}4 ck4g l{tag}c4 l{tag}c4b vddl 0 deser_clk",
            f"xl{tag}2 ck2g l{tag}c2 l{tag}c2b vddl 0 deser_clk",
        ]
    return lines


def load_nets():
    """Outputs of the slicers and the deserialiser port loads. They drive nothing here but their
    wires: the kit has no junction capacitance, and an unloaded output stalls ngspice at fast."""
    nets = [f"s{name}{side}" for name in PHASES for side in "pn"]
    for tag in "de":
        nets += [f"l{tag}{net}" for net in ("ca", "cab", "a1", "cbb", "b1", "cc", "ccb", "c4", "c4b", "c2", "c2b")]
    return nets


def clock_path(i_codes, windows, supplies):
    """Both interpolators on the slice's bias, clkbuf and the loads of the lane: a slicer on each phase
    and the deserialisers' clock ports."""
    return [
        "* supplies and bias",
        *supplies,
        "xbias vbn vddb 0 bias",
        "",
        "* quadrature clocks",
        *clock_sources(),
        "",
        "* select wires, Q runs 16 codes ahead of I",
        *select_sources("si", i_codes, windows),
        *select_sources("sq", [(code + Q_AHEAD) % PI_CODES for code in i_codes], windows),
        "",
        "xpii ip in qp qn pip pin " + " ".join(f"si{i}" for i in range(32)) + " vbn vddpi 0 pi",
        "xpiq ip in qp qn pqp pqn " + " ".join(f"sq{i}" for i in range(32)) + " vbn vddpi 0 pi",
        "xclk pip pin pqp pqn ck0 ck90 ck180 ck270 ck4g ck2g vddclk 0 clkbuf",
        "",
        "* next stages, the slicers on a steady 20 mV input",
        *[f"xs{name} dp dn {name} s{name}p s{name}n vddl 0 slicer" for name in PHASES],
        "vdp dp 0 {0.46*vdd/0.7}",
        "vdn dn 0 {0.44*vdd/0.7}",
        *deser_port_loads(),
        f"cl_ck2g ck2g 0 {bench.LOGIC_PIN}",
        "",
        "* routes between the blocks, local wires of the loads",
        *[bench.route_load(net) for net in ("ip", "in", "qp", "qn", "vbn", "pip", "pin", "pqp", "pqn", *PHASES, "ck4g")],
        "cw_ck2g ck2g 0 {cwire+route_clk2g}",
        *[f"cw_{net} {net} 0 {{cwire}}" for net in load_nets()],
    ]


STEADY_SUPPLIES = [f"{name} {name} 0 {{vdd}}" for name in ("vddpi", "vddclk", "vddl", "vddb")]
RAMP = 200e-12
RAMPED_SUPPLIES = [f"{name} {name} 0 pwl(0 0 {RAMP:.3e} {{vdd}})" for name in ("vddpi", "vddclk", "vddl", "vddb")]

# The latches of clkbuf, the slicers and the port loads have no operating point at a clock crossing,
# so the clock path powers up from zero (uic). The slow node of that power-up is the bias: vbn
# carries the tail gates of both interpolators, and with the bias running from zero ck0 still
# crept by 0.6 ps between 1.4 and 2.7 ns at tt and by 0.8 ps between 2.6 and 5 ns at slow. With
# vbn held at the bias's operating point from the start, ck0 moved by less than 0.005 ps a period
# from its fourth edge on (0.4 ns) at every corner in the phase-table decks of the CI run of
# 374668c, so the table reads ck0 after a power-up of five periods.
POWER_UP = 0.625e-9

# ck0 is read in the select windows moved by about clkbuf's delay (41 ps at tt). A window that takes
# an edge of the next code fails the edge count.
CLKBUF_DELAY = 50e-12
# vbn is held at its operating point through this resistance, against the bias's own output
FORCE_OHMS = 1
PATH_STEP = 2


def power_up_transient(stop, max_step=CHAIN_MAX_STEP):
    """The clock path keeps a 2 ps step limit unless a bench has checked another: with 5 ps, ngspice
    stalls at fast in the power-up on the fast edges of the port loads' outputs."""
    return [".options klu", f".tran {TIME_STEP:.3e} {stop:.6e} 0 {max_step:.3e} uic"]


def phase_table(env):
    """Phase of the ck0 rising edge at the slicer pin against the rising crossing of the bench I clock
    at its source, in ps, for I codes 0 to 63 with the Q interpolator 16 codes ahead.

    The even codes 0 to 16 are read at ck0 through both interpolators, clkbuf and the lane's loads,
    and the odd codes between them add the interpolator's own move to the clock path's correction
    interpolated from its even neighbours. The other quadrants are unfolded from these.
    """
    moves = interpolator_moves(env)
    path = clock_path_phases(env)
    even = np.arange(0, PI_CELLS + 1, PATH_STEP)
    correction = wrap(path - path[0] - moves[even])
    quadrant = path[0] + moves + np.interp(np.arange(PI_CELLS + 1), even, correction)
    return unfold_quadrant(quadrant) * 1e12


def interpolator_moves(env):
    """The I interpolator's static moves from code 0 for codes 0 to 16, in s."""
    codes = quadrant_sequence()
    holds = [1] * len(codes)
    windows = code_windows(holds, PI_DELAY)
    lines, stop = interpolator_deck(env, codes, windows)
    result = simulate(env, "phase_table_pi", lines, stop)
    run = measure(result.scale, result["v(ip)"] - result["v(in)"], result["v(outp)"] - result["v(outn)"],
                  -result["i(vdd)"], windows, holds)
    return (run["phase"] - run["phase"][0]) % PERIOD


def clock_path_phases(env):
    """ck0's phase from the I clock's source for the even codes 0 to 16 through the whole clock path, in s.

    The phase is taken from the I clock's crossing at its source, as the lane bench and the model place
    it; the clock reaches the PI input through 50 ohm and the route about 1.2 ps later at tt. Each code
    step recharges the tail gates from vbn, which dipped by 5 mV at fast and took about two periods to
    recover while the bias drove it. vbn is therefore held at the bias's operating point for the whole
    run (``vbn_force``), and each code is read on the one ck0 edge that follows its change by LEAD. In
    the CI run of 374668c, which held each code for three periods, that edge lay within 0.05 ps of the
    third at slow and fast and within 0.09 ps at tt. A ck0 late enough for a window to take the edge of
    the code before puts code 16 two code steps off code 0 plus a quarter, and the unfolding fails.
    """
    codes = list(range(0, PI_CELLS + 1, PATH_STEP))
    windows = code_windows([1] * len(codes), PI_DELAY, int(round(POWER_UP / PERIOD)), PATH_STEP)
    reads = [(start + CLKBUF_DELAY, end + CLKBUF_DELAY) for start, end in windows]
    stop = reads[-1][1]
    vbn = bias_point(env)
    lines = bench.deck_head("LEPSA slice clocks, phase of ck0 for the even I codes 0 to 16", env) + [
        "", *clock_path(codes, windows, RAMPED_SUPPLIES), "", *vbn_force(vbn), "",
        *power_up_transient(stop), ".save v(ck0)",
    ]
    result = simulate(env, "phase_table", lines, stop)
    edges = rising_crossings(result.scale, result["v(ck0)"], env.vdd / 2)
    references = source_crossings(stop)
    phase = []
    for index, (start, end) in enumerate(reads):
        inside = edges[(edges >= start) & (edges < end)]
        if (index == 0 and len(inside) < 2) or (index and len(inside) != 1):
            wanted = "two or more" if index == 0 else "one"
            raise bench.BenchError(f"{len(inside)} ck0 edges at code {codes[index]}, not {wanted}")
        delays = []
        for edge in inside[-2:]:
            earlier = references[references <= edge]
            if len(earlier) == 0:
                raise bench.BenchError(f"no clock edge before the ck0 edge at {edge:.4e} s")
            delays.append(edge - earlier[-1])
        if index == 0 and abs(wrap(delays[-1] - delays[-2])) > SETTLE_LIMIT:
            raise bench.BenchError(f"ck0 still moves {abs(wrap(delays[-1] - delays[-2])) * 1e12:.3f} ps a period at "
                                   "the end of the power-up")
        phase.append(delays[-1] % PERIOD)
    return np.array(phase)


def bias_point(env):
    """vbn at the operating point of the bias with both interpolators on it at codes 0 and 16."""
    return bias_level(env, "phase_table_bias", bias_deck(env))


def bias_deck(env):
    """Operating point of the bias with both interpolators on it at codes 0 and 16, the clocks standing
    at their first level; the clock buffer and its loads hang on the interpolators' outputs only, so
    they are left out."""
    return bench.deck_head("LEPSA slice clocks, operating point of the interpolators' bias", env) + [
        "", *STEADY_SUPPLIES,
        "xbias vbn vddb 0 bias",
        *clock_sources(),
        *[f"vsi{wire} si{wire} 0 {{{level}*vdd}}" for wire, level in enumerate(pi_bits(0))],
        *[f"vsq{wire} sq{wire} 0 {{{level}*vdd}}" for wire, level in enumerate(pi_bits(Q_AHEAD))],
        "xpii ip in qp qn pip pin " + " ".join(f"si{i}" for i in range(32)) + " vbn vddpi 0 pi",
        "xpiq ip in qp qn pqp pqn " + " ".join(f"sq{i}" for i in range(32)) + " vbn vddpi 0 pi",
        *[bench.route_load(net) for net in ("ip", "in", "qp", "qn", "vbn", "pip", "pin", "pqp", "pqn")],
        "", ".options klu", ".op",
    ]


def bias_level(env, name, lines):
    """vbn of an operating-point deck of the bias and the interpolators; one outside the rails fails."""
    result = operating_point(env, name, lines)
    try:
        vbn = float(np.asarray(result["v(vbn)"]).ravel()[0])
    except (KeyError, IndexError):
        raise bench.BenchError("the bias's operating point has no v(vbn)")
    if not 0 < vbn < env.vdd:
        raise bench.BenchError(f"the bias's operating point puts vbn at {vbn:.4g} V")
    return vbn


def operating_point(env, name, lines):
    return bench.run(env.folder, name, lines, plot="Operating Point")[1]


def vbn_force(level):
    """vbn held at level from the start through FORCE_OHMS, a bench element between the bias and the
    interpolators. In the lane the code stays put and vbn settles long before it matters, but from
    zero it takes the bias nanoseconds to settle, and in the phase table every code step dips it, so
    the clock benches hold it at its operating point."""
    return [
        "* vbn held at the bias's operating point",
        f"vforce vbn_set 0 {level:.6f}",
        f"rforce vbn_set vbn {FORCE_OHMS}",
    ]


def source_crossings(stop):
    """Rising crossings of the bench I clock at its source, up to stop."""
    return CLOCK_CROSSING + PERIOD * np.arange(int(np.floor((stop - CLOCK_CROSSING) / PERIOD)) + 1)


# jitter

def integrated_noise(frequency, density):
    """RMS of a noise density in V/sqrt(Hz), by the trapezoid rule over the frequency points."""
    frequency, density = np.asarray(frequency, dtype=float), np.asarray(density, dtype=float)
    if len(frequency) < 2 or len(frequency) != len(density):
        raise bench.BenchError("the noise spectrum has too few or unequal points")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density))) or np.any(density < 0):
        raise bench.BenchError("the noise spectrum holds NaN, infinite or negative points")
    if np.any(np.diff(frequency) <= 0):
        raise bench.BenchError("the noise frequencies do not rise")
    return float(np.sqrt(np.trapezoid(density ** 2, frequency)))


def clock_jitter_ps(env):
    """RMS jitter of the interpolator's output crossing from the noise of the I interpolator and the bias, in ps.

    The noise is taken at the operating point of a code-0 crossing (I inputs equal, Q at its
    extreme) with clkbuf's input as the load, and divided by the small-signal slope that the I
    clock's fundamental gives there. clkbuf's own noise is left out: its cross-coupled stages sit at
    their metastable point at a crossing, where ngspice finds no operating point.
    """
    held = {"ip": CLOCK_CM, "in": CLOCK_CM, "qp": CLOCK_CM - CLOCK_SWING / 2, "qn": CLOCK_CM + CLOCK_SWING / 2}
    lines = bench.deck_head("LEPSA interpolator, output noise at a code-0 crossing", env) + [
        "",
        *STEADY_SUPPLIES,
        "xbias vbn vddb 0 bias",
        *[f"v{name} {name}_src 0 dc {level}" + (" ac 1" if name == "ip" else "") for name, level in held.items()],
        *[f"r{name} {name}_src {name} {CLOCK_OHMS}" for name in held],
        *[f"vs{wire} s{wire} 0 {{{level}*vdd}}" for wire, level in enumerate(pi_bits(0))],
        "xpii ip in qp qn pip pin " + " ".join(f"s{i}" for i in range(32)) + " vbn vddpi 0 pi",
        f"cbufp pip 0 {CLKBUF_INPUT:.3e}",
        f"cbufn pin 0 {CLKBUF_INPUT:.3e}",
        *[bench.route_load(net) for net in ("ip", "in", "qp", "qn", "vbn", "pip", "pin")],
        "",
        # .noise runs without KLU, which breaks it in this ngspice.
        f".noise v(pip,pin) vip dec {NOISE_POINTS_PER_DECADE} {NOISE_BAND[0]:.3e} {NOISE_BAND[1]:.3e}",
    ]
    _, spectrum = bench.run(env.folder, "clock_noise", lines, plot="Noise Spectral")
    return jitter_from_noise(spectrum.scale, spectrum["onoise_spectrum"], spectrum["inoise_spectrum"]) * 1e12


def clock_fundamental():
    """Amplitude of the bench clock's differential fundamental, in V."""
    ratio = np.pi * CLOCK_EDGE / PERIOD
    return CLOCK_SWING * 4 / np.pi * np.sin(ratio) / ratio


def jitter_from_noise(frequency, output_density, input_density):
    """Edge jitter in s from an output noise density and the same noise referred to the clock source."""
    frequency = np.asarray(frequency, dtype=float)
    output_density = np.asarray(output_density, dtype=float)
    input_density = np.asarray(input_density, dtype=float)
    if len(input_density) != len(frequency) or not np.all(np.isfinite(input_density)) or np.any(input_density <= 0):
        raise bench.BenchError("the input-referred noise is missing, zero or not finite")
    spread = integrated_noise(frequency, output_density)
    gain = np.abs(output_density / input_density)
    carrier = 1 / PERIOD
    if not frequency[0] <= carrier <= frequency[-1]:
        raise bench.BenchError("the noise band does not hold the clock frequency")
    slope = np.interp(carrier, frequency, gain) * 2 * np.pi * carrier * clock_fundamental()
    return spread / slope


def nominal_holds():
    """One period a code, two where the steps are largest and at the wrap, to read the settling."""
    holds = [1] * (PI_CODES + 1)
    for code in SETTLE_CODES:
        holds[code] = 2
    return holds


def code_run(env, name, holds, devices=None, seed=None):
    codes = full_sequence()
    windows = code_windows(holds, PI_DELAY)
    lines, stop = interpolator_deck(env, codes, windows, devices, seed)
    result = simulate(env, name, lines, stop)
    run = measure(result.scale, result["v(ip)"] - result["v(in)"], result["v(outp)"] - result["v(outn)"],
                  -result["i(vdd)"], windows, holds)
    check_full_turn(run)
    return run


def main():
    env = bench.environment()
    nominal = code_run(env, "pi_nominal", nominal_holds())
    devices = transistors(Path(env.netlist).read_text(), "pi", "xpi")
    runs = [nominal] + [code_run(env, f"pi_seed{seed}", [1] * (PI_CODES + 1), devices, seed)
                        for seed in MISMATCH_SEEDS]

    for label, run in zip(["nominal"] + [f"seed {seed}" for seed in MISMATCH_SEEDS], runs):
        print(f"# {label}: step {run['steps'].min() * 1e12:.3f} to {run['steps'].max() * 1e12:.3f} ps, "
              f"swing {run['swing'] * 1e3:.1f} mV")
    bench.report({
        "step_max_ps": max(run["steps"].max() for run in runs) * 1e12,
        "step_min_ps": min(run["steps"].min() for run in runs) * 1e12,
        "reversals": max(int((run["steps"] <= 0).sum()) for run in runs),
        "swing_mv": min(run["swing"] for run in runs) * 1e3,
        "power_mw": nominal["supply_current"] * env.vdd * 1e3,
        "settle_ps": nominal["drift"] * 1e12,
        "seeds": len(MISMATCH_SEEDS),
    })

    with open(env.folder / "pi_phase.csv", "w") as handle:
        handle.write("code,phase_ps,step_ps\n")
        for code in range(PI_CODES):
            handle.write(f"{code},{nominal['phase'][code] * 1e12:.4f},{nominal['steps'][code] * 1e12:.4f}\n")


if __name__ == "__main__":
    bench.main_guard(main, "pi")
