#!/usr/bin/env python3
"""Slicer testbench: offset over seeded mismatch, delay at 1 mV, input capacitance and power."""

import os
import re
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PARAMS = os.path.join(ROOT, "benches", "params.inc")

SAMPLES = 40
SIGMA_UNIT = 7.5e-3  # threshold sigma of a one-fin device, falls as 1/sqrt(nfin)
PERIOD = 125e-12
CLOCK_EDGE = 15e-12  # 0 to 100 %, 12 ps from 10 to 90 %
CLOCK_DELAY = 100e-12
CLOCK_RESISTANCE = 100
SOURCE_RESISTANCE = 300
COMMON_MODE = 0.45
LOAD = "1f"
STEP = "1p"
MAX_STEP = "1p"

# offset search: nine ascending levels a stage, each stage within the bracket of the last
LEVELS = 9
FIRST_SPAN = 60e-3
STAGES = 3
MARGIN = 0.3e-3
MEMORY = 1e-3
NOMINAL_LIMIT = 0.5e-3


class BenchError(Exception):
    pass


def environment():
    try:
        return {
            "dir": os.environ["SIGNOFF_DIR"],
            "header": os.environ["SIGNOFF_HEADER"],
            "netlist": os.environ["SIGNOFF_NETLIST"],
            "vdd": float(os.environ["SIGNOFF_VDD"]),
        }
    except KeyError as missing:
        raise BenchError(f"environment variable {missing} is not set")


def deck_start(title, env, extra_includes=()):
    lines = [title, f".include {env['header']}", f".include {PARAMS}", f".include {env['netlist']}"]
    lines += [f".include {path}" for path in extra_includes]
    return lines


def run_deck(env, name, lines, data_file, stop):
    deck = os.path.join(env["dir"], name + ".sp")
    log = os.path.join(env["dir"], name + ".log")
    with open(deck, "w") as handle:
        handle.write("\n".join(lines) + "\n.end\n")
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck], stdout=handle, stderr=subprocess.STDOUT,
                                cwd=env["dir"])
    text = open(log, errors="replace").read()
    if result.returncode != 0:
        raise BenchError(f"{name}: ngspice exited with {result.returncode}, see {log}")
    # warnings while the operating point is being stepped are harmless when one of the steps converges
    settled = False
    for line in text.splitlines():
        settled = settled or "Initial Transient Solution" in line or "Doing analysis" in line
        fatal = r"\berror\b|abort" + ("|too small|fail|singular|no convergence" if settled else "")
        if re.search(fatal, line, re.IGNORECASE):
            raise BenchError(f"{name}: '{line.strip()}' in {log}")
    if not settled:
        raise BenchError(f"{name}: no analysis ran, see {log}")
    path = os.path.join(env["dir"], data_file)
    if not os.path.exists(path):
        raise BenchError(f"{name}: no data written, see {log}")
    data = np.loadtxt(path, ndmin=2)
    if stop is not None and data[-1, 0] < stop * (1 - 1e-6):
        raise BenchError(f"{name}: simulation ended at {data[-1, 0]:.4g} s, not {stop:.4g} s")
    return data


# seeded mismatch copies of the slicer

def slicer_body(netlist_path):
    text = open(netlist_path).read()
    match = re.search(r"^\.subckt\s+slicer\s+(.*?)$(.*?)^\.ends", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not match:
        raise BenchError("no .subckt slicer in the netlist")
    ports = match.group(1).split()
    body = [line for line in match.group(2).splitlines() if line.strip() and not line.startswith("*")]
    for line in body:
        if line[0] in "xX+":
            raise BenchError(f"unsupported line in slicer for mismatch: {line}")
    return ports, body


def mismatched_copy(ports, body, seed):
    rng = np.random.default_rng(seed)
    lines = [f".subckt slicer_seed{seed} {' '.join(ports)}"]
    devices = 0
    for line in body:
        if line[0] in "nN":
            fins = re.search(r"\bnfin\s*=\s*(\d+)\b", line, re.IGNORECASE)
            if not fins or re.search(r"delvtrand", line, re.IGNORECASE):
                raise BenchError(f"cannot set mismatch on: {line}")
            shift = rng.normal(0.0, SIGMA_UNIT / np.sqrt(int(fins.group(1))))
            line = f"{line} delvtrand={shift:.6e}"
            devices += 1
        lines.append(line)
    lines.append(f".ends slicer_seed{seed}")
    if devices == 0:
        raise BenchError("no transistor found in the slicer")
    return lines, devices


# offset search

def clock_source():
    width = PERIOD / 2 - CLOCK_EDGE
    return (f"Vclk clksrc 0 pulse(0 {{vdd}} {CLOCK_DELAY:.4g} {CLOCK_EDGE:.4g} {CLOCK_EDGE:.4g} "
            f"{width:.4g} {PERIOD:.4g})")


def edge_time(cycle):
    return CLOCK_DELAY + CLOCK_EDGE / 2 + cycle * PERIOD


def staircase(levels, sign):
    """PWL of one input, levels change half a period before each sampling edge."""
    points = []
    for cycle, level in enumerate(levels):
        value = COMMON_MODE + sign * level / 2
        start = 0.0 if cycle == 0 else edge_time(cycle) - PERIOD / 2 + 2.5e-12
        points.append((start, value))
        points.append((edge_time(cycle) + PERIOD / 2 - 2.5e-12, value))
    return " ".join(f"{t:.5e} {v:.6f}" for t, v in points)


def search_stage(env, stage, names, spans):
    """Applies the levels of each instance in ascending order, after one warm-up cycle."""
    lines = deck_start(f"slicer offset search, stage {stage}", env,
                       [os.path.join(env["dir"], "slicer_seeds.sp")])
    lines += [".option klu", "Vsupply vdd 0 {vdd}", clock_source()]
    levels = {}
    probes = []
    for index, name in enumerate(names):
        steps = np.linspace(*spans[index], LEVELS)
        levels[name] = steps
        applied = np.concatenate(([steps[0]], steps))
        lines += [
            f"Vp_{name} sp_{name} 0 pwl({staircase(applied, +1)})",
            f"Vn_{name} sn_{name} 0 pwl({staircase(applied, -1)})",
            f"Rp_{name} sp_{name} inp_{name} {SOURCE_RESISTANCE}",
            f"Rn_{name} sn_{name} inn_{name} {SOURCE_RESISTANCE}",
            f"Rc_{name} clksrc clk_{name} {CLOCK_RESISTANCE}",
            f"X{name} inp_{name} inn_{name} clk_{name} outp_{name} outn_{name} vdd 0 {name}",
            f"Cp_{name} outp_{name} 0 {LOAD}",
            f"Cn_{name} outn_{name} 0 {LOAD}",
            f".ic v(outp_{name})=0 v(outn_{name})={{vdd}}",
        ]
        probes.append(f"v(outp_{name},outn_{name})")
    stop = edge_time(LEVELS) + PERIOD
    data_file = f"search{stage}.dat"
    lines += [f".tran {STEP} {stop:.5e} 0 {MAX_STEP}", ".control", "run",
              f"wrdata {data_file} {' '.join(probes)}", ".endc"]
    data = run_deck(env, f"search{stage}", lines, data_file, stop)
    time = data[:, 0]
    reads = np.array([edge_time(cycle) + 0.88 * PERIOD for cycle in range(1, LEVELS + 1)])
    decisions = {}
    for index, name in enumerate(names):
        difference = np.interp(reads, time, data[:, 2 * index + 1])
        if not np.all(np.isfinite(difference)):
            raise BenchError(f"stage {stage}, {name}: an output reads NaN or infinite")
        if np.any(np.abs(difference) < 0.8 * env["vdd"]):
            raise BenchError(f"stage {stage}, {name}: an output did not settle to a full level")
        decisions[name] = (difference > 0).astype(int)
    return levels, decisions


def find_offsets(env, names):
    """Threshold of each instance after a run of low decisions, bracketed by two adjacent levels.

    The slicer keeps a trace of its last decision, so a level just above the threshold can read
    low again once the first high decision is held. The first flip of the ascending sweep is taken,
    and a later low decision is accepted only within MEMORY of it.
    """
    spans = [(-FIRST_SPAN, FIRST_SPAN)] * len(names)
    brackets = [None] * len(names)
    for stage in range(1, STAGES + 1):
        levels, decisions = search_stage(env, stage, names, spans)
        for index, name in enumerate(names):
            steps, bits = levels[name], decisions[name]
            pattern = "".join(map(str, bits))
            if bits[0] != 0 or bits[-1] != 1:
                raise BenchError(f"stage {stage}, {name}: offset outside {steps[0]*1e3:+.2f} to "
                                 f"{steps[-1]*1e3:+.2f} mV (decisions {pattern})")
            flip = int(np.argmax(bits))
            late_lows = steps[flip:][bits[flip:] == 0]
            if late_lows.size and late_lows.max() > steps[flip] + MEMORY:
                raise BenchError(f"stage {stage}, {name}: decisions not monotonic ({pattern})")
            brackets[index] = (steps[flip - 1], steps[flip])
            spans[index] = (steps[flip - 1] - MARGIN, steps[flip] + MARGIN)
    return {name: 0.5 * sum(brackets[index]) for index, name in enumerate(names)}, brackets


# delay, power and input capacitance without mismatch

def delay_and_power(env):
    cycles = 12
    common_modes = (COMMON_MODE - 0.03, COMMON_MODE, COMMON_MODE + 0.03)
    signs = np.array([1 if cycle % 2 == 0 else -1 for cycle in range(cycles)])
    lines = deck_start("slicer delay at 1 mV and power", env)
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
            f"Vp_{name} sp_{name} 0 pwl({' '.join(stair_p)})",
            f"Vn_{name} sn_{name} 0 pwl({' '.join(stair_n)})",
            f"Rp_{name} sp_{name} inp_{name} {SOURCE_RESISTANCE}",
            f"Rn_{name} sn_{name} inn_{name} {SOURCE_RESISTANCE}",
            f"Rc_{name} clksrc clk_{name} {CLOCK_RESISTANCE}",
            f"X{name} inp_{name} inn_{name} clk_{name} outp_{name} outn_{name} vdd_{name} 0 slicer",
            f"Cp_{name} outp_{name} 0 {LOAD}",
            f"Cn_{name} outn_{name} 0 {LOAD}",
        ]
        probes += [f"v(clk_{name})", f"v(outp_{name})", f"v(outn_{name})", f"i(Vsupply_{name})"]
    stop = edge_time(cycles - 1) + PERIOD
    lines += [f".tran 0.5p {stop:.5e}", ".control", "run", f"wrdata delay.dat {' '.join(probes)}", ".endc"]
    data = run_deck(env, "delay", lines, "delay.dat", stop)
    if data.shape[1] != 2 * len(probes) or not np.all(np.isfinite(data)):
        raise BenchError("delay: the data holds missing, NaN or infinite columns")
    time = data[:, 0]
    half = env["vdd"] / 2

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
            read = edge + 0.88 * PERIOD
            expected = signs[cycle] > 0
            if len(p) != 1 or len(n) != 1 or (np.interp(read, time, outp) > half) != expected:
                raise BenchError(f"delay: wrong or missing decision at {common_modes[index]:.2f} V, cycle {cycle}")
            delays.append(max(p[0], n[0]) - edge)
        span = (time >= edges[2]) & (time <= edges[2] + 8 * PERIOD)
        powers.append(-np.trapezoid(current[span], time[span]) / (time[span][-1] - time[span][0]) * env["vdd"])
    return max(delays), powers[1]


def input_capacitance(env):
    frequency = 8e9
    lines = deck_start("slicer input capacitance", env)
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


def main():
    env = environment()
    ports, body = slicer_body(env["netlist"])
    copies = []
    for seed in range(1, SAMPLES + 1):
        lines, devices = mismatched_copy(ports, body, seed)
        copies += lines
    with open(os.path.join(env["dir"], "slicer_seeds.sp"), "w") as handle:
        handle.write(f"* written by benches/slicer.py: {SAMPLES} seeded copies of the slicer\n")
        handle.write("\n".join(copies) + "\n")

    names = ["slicer"] + [f"slicer_seed{seed}" for seed in range(1, SAMPLES + 1)]
    offsets, brackets = find_offsets(env, names)
    width = max(high - low for low, high in brackets)
    if width > 0.5e-3:
        raise BenchError(f"search resolution {width*1e3:.3f} mV is coarser than 0.5 mV")
    if abs(offsets["slicer"]) > NOMINAL_LIMIT:
        raise BenchError(f"slicer without mismatch reads {offsets['slicer']*1e3:+.3f} mV")
    values = np.array([offsets[name] for name in names[1:]]) * 1e3
    if np.unique(np.round(values, 3)).size < SAMPLES // 2:
        raise BenchError("seeded samples give too few distinct offsets, mismatch not applied")
    with open(os.path.join(env["dir"], "offsets.csv"), "w") as handle:
        handle.write("seed,offset_mv\n")
        for seed, value in enumerate(values, start=1):
            handle.write(f"{seed},{value:.3f}\n")

    delay, power = delay_and_power(env)
    capacitance = input_capacitance(env)

    mean = values.mean()
    sigma = values.std(ddof=1)
    print(f"offsets from {devices} devices a sample, no mismatch reads {offsets['slicer']*1e3:+.3f} mV, "
          f"resolution {width*1e3:.3f} mV")
    print(f"samples = {SAMPLES}")
    print(f"offset_mean_mv = {mean:.3f}")
    print(f"offset_sigma_mv = {sigma:.3f}")
    print(f"offset_3sigma_mv = {abs(mean) + 3 * sigma:.3f}")
    print(f"offset_max_mv = {np.max(np.abs(values)):.3f}")
    print(f"delay_1mv_ps = {delay * 1e12:.2f}")
    print(f"power_uw = {power * 1e6:.2f}")
    print(f"cin_ff = {capacitance * 1e15:.3f}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as problem:
        print(f"slicer bench failed: {problem}")
        sys.exit(1)
