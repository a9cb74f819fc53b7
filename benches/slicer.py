#!/usr/bin/env python3
"""Slicer testbench: offset over seeded mismatch, delay at 1 mV, input capacitance and power, and the link model's figures."""

import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from lepsa import bench
from lepsa.mismatch import mismatch_lines, transistors  # noqa: E402
from lepsa.bench import BenchError  # noqa: E402

SAMPLES = 40
PERIOD = 125e-12
CLOCK_EDGE = 15e-12  # 0 to 100 %, 12 ps from 10 to 90 %
CLOCK_DELAY = 25e-12  # the operating point already holds the reset state, so the first edge comes early
CLOCK_RESISTANCE = 100
SOURCE_RESISTANCE = 300
COMMON_MODE = 0.45
LOAD = "1f"
STEP = "1p"
READ = 0.88 * PERIOD  # decisions are read this long after their clock edge

# offset search: seven ascending levels a stage, each stage within the bracket of the last
LEVELS = 7
FIRST_SPAN = 30e-3
STAGES = 3
MARGIN = 0.3e-3
MEMORY = 1e-3
NOMINAL_LIMIT = 0.5e-3
RESOLUTION = 0.5e-3

# figures for the link model
MODEL_SEEDS = 8
APERTURE_STEP = 5e-3             # input step, -a to +a
APERTURE_BIAS = 0.8              # held offset as a fraction of the step: 10 % and 90 % of the window
APERTURE_TIMES = np.arange(-6e-12, 12.1e-12, 0.5e-12)
APERTURE_COARSE = 6              # every sixth step time first, then the steps between two of them
# The window's place after the clock's midpoint depends on the clock's edge, so the window is taken on
# an edge like clkbuf's in the lane (about 15 ps from 20 to 80 %).
APERTURE_CLOCK_EDGE = 25e-12
NOISE_BAND = (1e9, 1e12)
PAIR_LOAD = "1k"                 # holds dn and dp near 0.55 V with the tail fully on


def run_deck(env, name, lines, data_file, stop):
    """Runs a deck whose control section writes data_file with wrdata; returns its table."""
    bench.run(env.folder, name, lines, raw_file=False)
    path = Path(env.folder) / data_file
    if not path.exists():
        raise BenchError(f"{name}: no data written, see {name}.log")
    data = np.loadtxt(path, ndmin=2)
    if stop is not None and data[-1, 0] < stop * (1 - 1e-6):
        raise BenchError(f"{name}: simulation ended at {data[-1, 0]:.4g} s, not {stop:.4g} s")
    return data


def seeded_instances(env, seeds):
    """Instance names and alter lines of one unmismatched slicer and one per seed."""
    text = Path(env.netlist).read_text()
    names = ["slicer"] + [f"seed{seed}" for seed in seeds]
    alters = []
    for seed in seeds:
        alters += mismatch_lines(transistors(text, "slicer", f"x_seed{seed}"), seed)
    return names, alters


# offset search

def clock_source(edge=CLOCK_EDGE):
    """The trapezoid of a pulse source from 0 to vdd, rising from CLOCK_DELAY on.

    B sources set no breakpoints. As a pulse and V sources, every corner of the clock and the inputs
    cut the step to a tenth, and a search deck at tt took 1097 time points instead of 981.
    """
    level = bench.trapezoid_level(CLOCK_DELAY, PERIOD, edge)
    return f"Bclk clksrc 0 v={{vdd}}*u(time - {CLOCK_DELAY:.6e})*{level}"


def pwl_source(name, node, points):
    """B source of a PWL given as "time value" pairs."""
    return f"{name} {node} 0 v=pwl(time, {', '.join(points.split())})"


def edge_time(cycle, edge=CLOCK_EDGE):
    return CLOCK_DELAY + edge / 2 + cycle * PERIOD


def staircase(levels, sign):
    """PWL of one input, levels change half a period before each sampling edge."""
    points = []
    for cycle, level in enumerate(levels):
        value = COMMON_MODE + sign * level / 2
        start = 0.0 if cycle == 0 else edge_time(cycle) - PERIOD / 2 + 2.5e-12
        points.append((start, value))
        points.append((edge_time(cycle) + PERIOD / 2 - 2.5e-12, value))
    return " ".join(f"{t:.5e} {v:.6f}" for t, v in points)


def slicer_under_test(name, plus, minus):
    return [
        pwl_source(f"Bp_{name}", f"sp_{name}", plus),
        pwl_source(f"Bn_{name}", f"sn_{name}", minus),
        f"Rp_{name} sp_{name} inp_{name} {SOURCE_RESISTANCE}",
        f"Rn_{name} sn_{name} inn_{name} {SOURCE_RESISTANCE}",
        f"Rc_{name} clksrc clk_{name} {CLOCK_RESISTANCE}",
        f"X_{name} inp_{name} inn_{name} clk_{name} outp_{name} outn_{name} vdd 0 slicer",
        f"Cp_{name} outp_{name} 0 {LOAD}",
        f"Cn_{name} outn_{name} 0 {LOAD}",
        f".ic v(outp_{name})=0 v(outn_{name})={{vdd}}",
    ]


def transient(name, stop, probes, alters=()):
    saved = sorted({vector for probe in probes for vector in re.findall(r"\w+", probe[2:-1])})
    return [f".save {' '.join(f'v({net})' for net in saved)}",
            f".tran {STEP} {stop:.5e} 0 {STEP}", ".control", *alters, "run",
            f"wrdata {name}.dat {' '.join(probes)}", ".endc"]


def search_stage(env, stage, names, spans, alters=()):
    """Applies the levels of each instance in ascending order; the outputs start low.

    After the first stage the top level of a span lies MARGIN above a level that read high, so it is
    not simulated again and reads high. Read low, it would either fail the search or leave the
    bracket where it is. The lowest level stays, so every flip is still read after low decisions.
    """
    lines = bench.deck_head(f"slicer offset search, stage {stage}", env)
    lines += [".option klu", "Vsupply vdd 0 {vdd}", clock_source()]
    simulated = slice(0, LEVELS) if stage == 1 else slice(0, LEVELS - 1)
    levels = {}
    probes = []
    for index, name in enumerate(names):
        steps = np.linspace(*spans[index], LEVELS)
        levels[name] = steps
        lines += slicer_under_test(name, staircase(steps[simulated], +1), staircase(steps[simulated], -1))
        probes.append(f"v(outp_{name},outn_{name})")
    trials = len(range(LEVELS)[simulated])
    stop = edge_time(trials - 1) + READ + 5e-12
    lines += transient(f"search{stage}", stop, probes, alters)
    data = run_deck(env, f"search{stage}", lines, f"search{stage}.dat", stop)
    if data.shape[1] != 2 * len(names):
        raise BenchError(f"stage {stage}: {data.shape[1]} data columns for {len(names)} instances")
    time = data[:, 0]
    reads = np.array([edge_time(cycle) + READ for cycle in range(trials)])
    decisions = {}
    for index, name in enumerate(names):
        difference = np.interp(reads, time, data[:, 2 * index + 1])
        if not np.all(np.isfinite(difference)):
            raise BenchError(f"stage {stage}, {name}: an output reads NaN or infinite")
        if np.any(np.abs(difference) < 0.8 * env.vdd):
            raise BenchError(f"stage {stage}, {name}: an output did not settle to a full level")
        bits = np.zeros(LEVELS, dtype=int) if stage == 1 else np.array([0] * (LEVELS - 1) + [1])
        bits[simulated] = difference > 0
        decisions[name] = bits
    return levels, decisions


def find_offsets(env, names, alters=()):
    """Threshold of each instance after a run of low decisions, bracketed by two adjacent levels.

    The slicer keeps a trace of its last decision, so a level just above the threshold can read
    low again once the first high decision is held. The first flip of the ascending sweep is taken,
    and a later low decision is accepted only within MEMORY of it.
    """
    spans = [(-FIRST_SPAN, FIRST_SPAN)] * len(names)
    brackets = [None] * len(names)
    for stage in range(1, STAGES + 1):
        levels, decisions = search_stage(env, stage, names, spans, alters)
        for index, name in enumerate(names):
            steps, bits = levels[name], decisions[name]
            pattern = "".join(map(str, bits))
            if bits[0] != 0 or not bits.any():
                raise BenchError(f"stage {stage}, {name}: offset outside {steps[0]*1e3:+.2f} to "
                                 f"{steps[-1]*1e3:+.2f} mV (decisions {pattern})")
            flip = int(np.argmax(bits))
            late_lows = steps[flip:][bits[flip:] == 0]
            if late_lows.size and late_lows.max() > steps[flip] + MEMORY:
                raise BenchError(f"stage {stage}, {name}: decisions not monotonic ({pattern})")
            brackets[index] = (steps[flip - 1], steps[flip])
            spans[index] = (steps[flip - 1] - MARGIN, steps[flip] + MARGIN)
    return {name: 0.5 * sum(brackets[index]) for index, name in enumerate(names)}, brackets


def seeded_offsets(env, seeds):
    """Offsets in volts of the seeded samples, after checking the search and the unmismatched slicer."""
    names, alters = seeded_instances(env, seeds)
    offsets, brackets = find_offsets(env, names, alters)
    width = max(high - low for low, high in brackets)
    if width > RESOLUTION:
        raise BenchError(f"search resolution {width*1e3:.3f} mV is coarser than {RESOLUTION*1e3:.1f} mV")
    if abs(offsets["slicer"]) > NOMINAL_LIMIT:
        raise BenchError(f"slicer without mismatch reads {offsets['slicer']*1e3:+.3f} mV")
    values = np.array([offsets[name] for name in names[1:]])
    if np.unique(np.round(values * 1e3, 3)).size < len(seeds) // 2:
        raise BenchError("seeded samples give too few distinct offsets, mismatch not applied")
    return values


# delay, power and input capacitance without mismatch

def delay_and_power(env, common_modes=(COMMON_MODE - 0.03, COMMON_MODE, COMMON_MODE + 0.03)):
    """Largest clock to output delay at 1 mV over the common modes, and the power at the middle one."""
    cycles = 12
    signs = np.array([1 if cycle % 2 == 0 else -1 for cycle in range(cycles)])
    lines = bench.deck_head("slicer delay at 1 mV and power", env)
    lines += [clock_source()]
    probes = []
    for index, common in enumerate(common_modes):
        name = f"cm{index}"
        stair_p = staircase(signs * 1e-3, +1).split()
        stair_n = staircase(signs * 1e-3, -1).split()
        shift = common - COMMON_MODE
        for stair in (stair_p, stair_n):
            stair[1::2] = [f"{float(v) + shift:.6f}" for v in stair[1::2]]
        lines += [
            f"Vsupply_{name} vdd_{name} 0 {{vdd}}",
            pwl_source(f"Bp_{name}", f"sp_{name}", " ".join(stair_p)),
            pwl_source(f"Bn_{name}", f"sn_{name}", " ".join(stair_n)),
            f"Rp_{name} sp_{name} inp_{name} {SOURCE_RESISTANCE}",
            f"Rn_{name} sn_{name} inn_{name} {SOURCE_RESISTANCE}",
            f"Rc_{name} clksrc clk_{name} {CLOCK_RESISTANCE}",
            f"X{name} inp_{name} inn_{name} clk_{name} outp_{name} outn_{name} vdd_{name} 0 slicer",
            f"Cp_{name} outp_{name} 0 {LOAD}",
            f"Cn_{name} outn_{name} 0 {LOAD}",
        ]
        probes += [f"v(clk_{name})", f"v(outp_{name})", f"v(outn_{name})", f"i(Vsupply_{name})"]
    stop = edge_time(cycles - 1) + PERIOD
    lines += [".save " + " ".join(probes), f".tran {STEP} {stop:.5e} 0 {STEP}", ".control", "run",
              f"wrdata delay.dat {' '.join(probes)}", ".endc"]
    data = run_deck(env, "delay", lines, "delay.dat", stop)
    if data.shape[1] != 2 * len(probes) or not np.all(np.isfinite(data)):
        raise BenchError("delay: the data holds missing, NaN or infinite columns")
    time = data[:, 0]
    half = env.vdd / 2

    def crossings(wave):
        above = wave > half
        index = np.nonzero(above[1:] != above[:-1])[0]
        return time[index] + (half - wave[index]) * (time[index + 1] - time[index]) / (wave[index + 1] - wave[index])

    delays = []
    powers = []
    for index in range(len(common_modes)):
        clock, outp, outn, current = (data[:, 2 * (4 * index + k) + 1] for k in range(4))
        edges = crossings(clock)
        edges = edges[np.interp(edges + 1e-12, time, clock) > half]
        if len(edges) < cycles:
            raise BenchError("delay: missing clock edges")
        p_cross, n_cross = crossings(outp), crossings(outn)
        for cycle in range(2, cycles):
            edge = edges[cycle]
            window = lambda c: c[(c > edge) & (c < edge + PERIOD)]
            p, n = window(p_cross), window(n_cross)
            read = edge + READ
            expected = signs[cycle] > 0
            if len(p) != 1 or len(n) != 1 or (np.interp(read, time, outp) > half) != expected:
                raise BenchError(f"delay: wrong or missing decision at {common_modes[index]:.2f} V, cycle {cycle}")
            delays.append(max(p[0], n[0]) - edge)
        span = (time >= edges[2]) & (time <= edges[2] + 8 * PERIOD)
        powers.append(-np.trapezoid(current[span], time[span]) / (time[span][-1] - time[span][0]) * env.vdd)
    return max(delays), powers[len(common_modes) // 2]


def input_capacitance(env):
    frequency = 8e9
    lines = bench.deck_head("slicer input capacitance", env)
    lines += ["Vsupply vdd 0 {vdd}", "Vhigh ckhigh 0 {vdd}"]
    cases = []
    for clock in ("0", "ckhigh"):
        for driven in ("p", "n"):
            name = f"{'eval' if clock != '0' else 'reset'}_{driven}"
            ac_p = " ac 1" if driven == "p" else ""
            ac_n = " ac 1" if driven == "n" else ""
            lines += [
                f"Vp_{name} inp_{name} 0 dc {COMMON_MODE + 0.01}{ac_p}",
                f"Vn_{name} inn_{name} 0 dc {COMMON_MODE - 0.01}{ac_n}",
                f"X{name} inp_{name} inn_{name} {clock} op_{name} on_{name} vdd 0 slicer",
                f"Cp_{name} op_{name} 0 {LOAD}",
                f"Cn_{name} on_{name} 0 {LOAD}",
            ]
            cases.append(f"i(V{driven}_{name})")
    lines += [f".ac lin 1 {frequency:.4g} {frequency:.4g}", ".control", "run",
              f"wrdata cin.dat {' '.join(f'imag({c})' for c in cases)}", ".endc"]
    data = run_deck(env, "cin", lines, "cin.dat", None)
    values = np.abs(data[0, 1::2]) / (2 * np.pi * frequency)
    if len(values) != len(cases) or not np.all(np.isfinite(values)):
        raise BenchError(f"input capacitance reads {values} for {len(cases)} cases")
    return max(values)


# sampling window and noise for the link model

def aperture_levels(bias, offsets=APERTURE_TIMES):
    """Input of one cycle per step time: bias - 1 before the step and bias + 1 after it, in units of
    the step amplitude, back to bias - 1 after the decision."""
    times, values = [0.0], [bias - 1]
    for cycle, offset in enumerate(offsets, start=1):
        edge = edge_time(cycle, APERTURE_CLOCK_EDGE)
        times += [edge + offset - 1e-12, edge + offset + 1e-12, edge + 55e-12, edge + 57e-12]
        values += [bias - 1, bias + 1, bias + 1, bias - 1]
    return np.array(times), np.array(values)


def aperture_sweep(env, name, offsets):
    """Decisions of the early and late instances, each swept over its own ascending step times."""
    lines = bench.deck_head("slicer sampling window", env)
    lines += ["Vsupply vdd 0 {vdd}", clock_source(APERTURE_CLOCK_EDGE)]
    probes = []
    for instance, bias in (("early", -APERTURE_BIAS), ("late", APERTURE_BIAS)):
        times, values = aperture_levels(bias, offsets[instance])
        volts = values * APERTURE_STEP / 2
        plus = " ".join(f"{t:.5e} {COMMON_MODE + v:.6f}" for t, v in zip(times, volts))
        minus = " ".join(f"{t:.5e} {COMMON_MODE - v:.6f}" for t, v in zip(times, volts))
        lines += slicer_under_test(instance, plus, minus)
        probes.append(f"v(outp_{instance},outn_{instance})")
    cycles = len(offsets["early"])
    stop = edge_time(cycles, APERTURE_CLOCK_EDGE) + PERIOD
    lines += transient(name, stop, probes)
    data = run_deck(env, name, lines, f"{name}.dat", stop)
    if data.shape[1] != 2 * len(probes):
        raise BenchError(f"{name}: {data.shape[1]} data columns for {len(probes)} instances")
    reads = np.array([edge_time(cycle, APERTURE_CLOCK_EDGE) + READ for cycle in range(1, cycles + 1)])
    return {instance: np.interp(reads, data[:, 0], data[:, 2 * index + 1])
            for index, instance in enumerate(("early", "late"))}


def aperture(env):
    """Width of the sampling window from 10 % to 90 % of its weight, and the window's centre after
    the clock edge, both in seconds.

    A step from -a to +a on a held input of -0.8 a turns the decision over where 10 % of the window
    lies before the step, and on +0.8 a where 90 % does. Every sixth step time is swept first, then
    the steps from the last high to the first low of that sweep, so each turn is still read after a
    run of high decisions.
    """
    coarse = APERTURE_TIMES[::APERTURE_COARSE]
    first = aperture_sweep(env, "aperture", {"early": coarse, "late": coarse})
    spans = {}
    for instance, difference in first.items():
        low = APERTURE_COARSE * turn(difference, env.vdd, instance)
        spans[instance] = APERTURE_TIMES[low - APERTURE_COARSE:low + 1]
    second = aperture_sweep(env, "aperture_fine", spans)
    flips = [window_flip(second[instance], env.vdd, instance, spans[instance]) for instance in ("early", "late")]
    return flips[1] - flips[0], 0.5 * (flips[0] + flips[1])


def turn(difference, vdd, name):
    """Index of the first low decision of an ascending sweep that turns over once from high to low."""
    if not np.all(np.isfinite(difference)) or np.any(np.abs(difference) < 0.8 * vdd):
        raise BenchError(f"aperture, {name}: an output is NaN or did not settle to a full level")
    high = difference > 0
    pattern = "".join("1" if bit else "0" for bit in high)
    if not re.fullmatch(r"1+0+", pattern):
        raise BenchError(f"aperture, {name}: decisions do not turn over once ({pattern})")
    return int(np.argmin(high))


def window_flip(difference, vdd, name, offsets=APERTURE_TIMES):
    """Step time between the last high and the first low decision of an ascending sweep."""
    flip = turn(difference, vdd, name)
    return 0.5 * (offsets[flip - 1] + offsets[flip])


def pair_lines(netlist_text):
    """The slicer's tail and input pair as top-level devices, on nodes tail, dn, dp, inp, inn."""
    body = re.search(r"^\.subckt\s+slicer\s.*?$(.*?)^\.ends", netlist_text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not body:
        raise BenchError("no .subckt slicer in the netlist")
    found = {}
    for line in body.group(1).splitlines():
        words = line.split(" $ ")[0].split()
        if words and words[0].lower() in ("ntail", "ninp", "ninn"):
            found[words[0].lower()] = words
    if len(found) != 3:
        raise BenchError(f"the slicer has no Ntail, Ninp and Ninn to take the noise of (found {sorted(found)})")
    ports = {"ntail": "tail vdd 0 0", "ninp": "dn inp tail 0", "ninn": "dp inn tail 0"}
    return [f"{found[name][0]}_pair {ports[name]} {' '.join(found[name][5:])}" for name in ("ntail", "ninp", "ninn")]


def input_noise(env, window):
    """Input-referred rms noise of the slicer's input pair, weighted by a rectangular sampling window
    of the given width.

    The StrongARM has no linear operating point while it evaluates: held at DC with the clock high,
    the latch pulls dn and dp to 50 mV and leaves the pair in triode. The pair and its tail are
    therefore run alone with the clock high and noiseless loads that hold dn and dp in saturation,
    as they are at the start of the evaluation, where the pair's noise is integrated.
    """
    lines = bench.deck_head("slicer input pair noise", env)
    lines += [
        "Vsupply vdd 0 {vdd}",
        f"Vcm inn 0 {COMMON_MODE}",
        "Vdiff inp inn dc 0 ac 1",
        *pair_lines(Path(env.netlist).read_text()),
        f"Rdn vdd dn {PAIR_LOAD} noisy=0",
        f"Rdp vdd dp {PAIR_LOAD} noisy=0",
        f".noise v(dn,dp) Vdiff dec 20 {NOISE_BAND[0]:.3g} {NOISE_BAND[1]:.3g}",
        ".control", "run", "setplot noise1", "wrdata noise.dat inoise_spectrum", ".endc",
    ]
    data = run_deck(env, "noise", lines, "noise.dat", None)
    frequency, density = data[:, 0], data[:, 1]
    if len(frequency) < 10 or not (np.all(np.isfinite(density)) and np.all(density > 0)):
        raise BenchError("noise: the input-referred spectrum is missing, NaN or not positive")
    weight = np.sinc(frequency * window) ** 2
    return float(np.sqrt(np.trapezoid(density ** 2 * weight, frequency)))


def slicer_figures(env):
    """Offset, noise, sampling window and its centre after the clock's midpoint, and delay of the slicer
    for the link model, at env's corner.

    The offset comes from MODEL_SEEDS seeds (not the 40 of the offset row), and the noise from a .noise
    run of the input pair weighted by the measured window (10 to 90 % width over 0.8).
    """
    offsets = seeded_offsets(env, range(1, MODEL_SEEDS + 1)) * 1e3
    width, centre = aperture(env)
    delay, _ = delay_and_power(env, common_modes=(COMMON_MODE,))
    noise = input_noise(env, width / 0.8)
    return dict(offset_mean_mv=float(offsets.mean()), offset_sigma_mv=float(offsets.std(ddof=1)),
                noise_rms_mv=float(noise * 1e3), aperture_ps=float(width * 1e12), sampling_ps=float(centre * 1e12),
                delay_ps=float(delay * 1e12))


def main():
    env = bench.environment()
    values = seeded_offsets(env, range(1, SAMPLES + 1)) * 1e3
    (Path(env.folder) / "offsets.csv").write_text(
        "seed,offset_mv\n" + "".join(f"{seed},{value:.3f}\n" for seed, value in enumerate(values, start=1)))
    delay, power = delay_and_power(env)
    capacitance = input_capacitance(env)
    mean = values.mean()
    sigma = values.std(ddof=1)
    bench.report({
        "samples": len(values),
        "offset_mean_mv": float(mean),
        "offset_sigma_mv": float(sigma),
        "offset_3sigma_mv": float(abs(mean) + 3 * sigma),
        "offset_max_mv": float(np.max(np.abs(values))),
        "delay_1mv_ps": delay * 1e12,
        "power_uw": power * 1e6,
        "cin_ff": capacitance * 1e15,
    })


if __name__ == "__main__":
    bench.main_guard(main, "slicer")
