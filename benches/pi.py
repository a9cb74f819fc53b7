#!/usr/bin/env python3
"""Phase interpolator testbench: output phase against the I clock for every code."""

import os
import pathlib
import re
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from lepsa.codes import PI_CODES, pi_bits  # noqa: E402

PERIOD = 125e-12
CLOCK_CM = 0.5
CLOCK_SWING = 0.4
CLOCK_EDGE = 25e-12
CLOCK_SOURCE_OHMS = 50
CLOCK_START = 20e-12
CLKBUF_INPUT = 3e-15
SELECT_EDGE = 20e-12
SELECT_SOURCE_OHMS = 1000
START_PERIODS = 4
HOLD_PERIODS = 3
TIME_STEP = 2e-12
SIGMA_VT = 7.5e-3
MISMATCH_SEEDS = (1, 2)
SETTLE_LIMIT = 0.25e-12
REPEAT_LIMIT = 0.5e-12


def code_sequence():
    """Every code once, then code 0 again so that the wrap is stepped for real."""
    return list(range(PI_CODES)) + [0]


def code_windows(codes):
    """Start and end time of each code's hold, in order."""
    windows = []
    start = 0.0
    for index, _ in enumerate(codes):
        periods = START_PERIODS if index == 0 else HOLD_PERIODS
        windows.append((start, start + periods * PERIOD))
        start += periods * PERIOD
    return windows


def select_sources(codes, windows):
    lines = []
    levels = np.array([pi_bits(code) for code in codes])
    for wire in range(levels.shape[1]):
        points = [f"0 {{{levels[0, wire]}*vdd}}"]
        for index in range(1, len(codes)):
            if levels[index, wire] != levels[index - 1, wire]:
                t = windows[index][0]
                points.append(f"{t:.6e} {{{levels[index - 1, wire]}*vdd}}")
                points.append(f"{t + SELECT_EDGE:.6e} {{{levels[index, wire]}*vdd}}")
        lines.append(f"Vsel{wire} sel{wire}_src 0 pwl({' '.join(points)})")
        lines.append(f"Rsel{wire} sel{wire}_src s{wire} {SELECT_SOURCE_OHMS}")
    return lines


def clock_source(name, node, delay, inverted):
    low, high = CLOCK_CM - CLOCK_SWING / 2, CLOCK_CM + CLOCK_SWING / 2
    if inverted:
        low, high = high, low
    width = PERIOD / 2 - CLOCK_EDGE
    return [
        f"V{name} {node}_src 0 pulse({low} {high} {delay:.6e} {CLOCK_EDGE:.6e} "
        f"{CLOCK_EDGE:.6e} {width:.6e} {PERIOD:.6e})",
        f"R{name} {node}_src {node} {CLOCK_SOURCE_OHMS}",
    ]


def netlist_devices(netlist_text, top="pi", path="xpi"):
    """Hierarchical names and fin counts of every device under the top subcircuit."""
    subckts = {}
    current = None
    logical = []
    for line in netlist_text.splitlines():
        line = line.split(" $ ")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and logical:
            logical[-1] += " " + line[1:]
        else:
            logical.append(line)
    for line in logical:
        words = line.split()
        if words[0].lower() == ".subckt":
            current = words[1].lower()
            subckts[current] = []
        elif words[0].lower() == ".ends":
            current = None
        elif current is not None:
            subckts[current].append(words)
    if top not in subckts:
        raise RuntimeError(f"subcircuit {top} is not in the netlist")

    devices = []

    def walk(name, prefix):
        for words in subckts[name]:
            first = words[0].lower()
            if first.startswith("x"):
                child = next(w.lower() for w in reversed(words) if "=" not in w)
                walk(child, f"{prefix}.{first}")
            elif first.startswith("n"):
                fins = [w.split("=", 1)[1] for w in words if w.lower().startswith("nfin=")]
                if len(fins) != 1 or not re.fullmatch(r"\d+", fins[0]):
                    raise RuntimeError(f"device {prefix}.{first} has no numeric nfin")
                devices.append((f"n.{prefix}.{first}", int(fins[0])))

    walk(top, path)
    return devices


def mismatch_lines(devices, seed):
    generator = np.random.default_rng(seed)
    lines = []
    for name, fins in devices:
        shift = generator.normal(0.0, SIGMA_VT / np.sqrt(fins))
        lines.append(f"alter @{name}[delvtrand] = {shift:.6e}")
    return lines


def write_deck(folder, name, devices=None, seed=None):
    codes = code_sequence()
    windows = code_windows(codes)
    stop = windows[-1][1]
    data = folder / f"{name}.txt"
    quarter = PERIOD / 4
    deck = [
        f"* LEPSA phase interpolator, all codes{'' if seed is None else f', mismatch seed {seed}'}",
        f".include {os.environ['SIGNOFF_HEADER']}",
        f".include {ROOT / 'benches' / 'params.inc'}",
        f".include {os.environ['SIGNOFF_NETLIST']}",
        "",
        "* supplies and bias",
        "Vdd vdd 0 {vdd}",
        "Vddb vddb 0 {vdd}",
        "Iref vddb vbn {25u*vdd/0.7/rscale}",
        "Nref vbn vbn 0 0 nmos_lvt l=20n nfin=4",
        "",
        "* quadrature clocks",
        *clock_source("ip", "ip", CLOCK_START, False),
        *clock_source("in", "in", CLOCK_START, True),
        *clock_source("qp", "qp", CLOCK_START + quarter, False),
        *clock_source("qn", "qn", CLOCK_START + quarter, True),
        "",
        "* select wires",
        *select_sources(codes, windows),
        "",
        "Xpi ip in qp qn outp outn " + " ".join(f"s{i}" for i in range(32)) + " vbn vdd 0 pi",
        "",
        "* clock buffer input replica",
        f"Cbufp outp 0 {CLKBUF_INPUT:.3e}",
        f"Cbufn outn 0 {CLKBUF_INPUT:.3e}",
        "",
        ".control",
        "set noaskquit",
        *(mismatch_lines(devices, seed) if seed is not None else []),
        f"tran {TIME_STEP:.3e} {stop:.6e}",
        "let clock = v(ip) - v(in)",
        "let output = v(outp) - v(outn)",
        "let supply = -i(Vdd)",
        "set wr_singlescale",
        f"wrdata {data} clock output supply",
        ".endc",
        ".end",
    ]
    path = folder / f"{name}.sp"
    path.write_text("\n".join(deck) + "\n")
    return path, data, codes, windows, stop


def run_deck(path, data, stop):
    log = path.with_suffix(".log")
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", str(path)], stdout=handle, stderr=subprocess.STDOUT)
    text = log.read_text()
    if result.returncode != 0:
        raise RuntimeError(f"ngspice exited with {result.returncode}, see {log}")
    for marker in ("Error", "aborted", "Timestep too small", "doAnalyses"):
        if marker in text:
            raise RuntimeError(f"'{marker}' in {log}")
    if not data.exists():
        raise RuntimeError(f"{data} was not written")
    table = np.loadtxt(data, ndmin=2)
    if table.shape[1] != 4 or table.shape[0] < 10:
        raise RuntimeError(f"{data} holds no waveform table")
    if table[-1, 0] < stop * (1 - 1e-6):
        raise RuntimeError(f"transient ended at {table[-1, 0]:.4e} s, not {stop:.4e} s")
    return table


def rising_crossings(time, wave):
    """Times where wave crosses zero going up, by linear interpolation."""
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(wave))):
        raise RuntimeError("a waveform holds NaN or infinite points")
    below = wave[:-1] < 0
    above = wave[1:] >= 0
    index = np.nonzero(below & above)[0]
    fraction = -wave[index] / (wave[index + 1] - wave[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def wrap(delay, period=PERIOD):
    """Delay folded into -period/2 to +period/2."""
    return (np.asarray(delay) + period / 2) % period - period / 2


def phases(time, clock, output, windows):
    """Phase of the output in the last period of each window, and its drift over the period before."""
    references = rising_crossings(time, clock)
    edges = rising_crossings(time, output)
    result, drift = [], []
    for start, end in windows:
        last = edges[(edges >= end - 2 * PERIOD) & (edges < end)]
        if len(last) != 2:
            raise RuntimeError(f"{len(last)} output edges in the last two periods before {end:.4e} s")
        pair = []
        for edge in last:
            earlier = references[references <= edge]
            if len(earlier) == 0:
                raise RuntimeError(f"no clock edge before the output edge at {edge:.4e} s")
            pair.append((edge - earlier[-1]) % PERIOD)
        result.append(pair[1])
        drift.append(abs(wrap(pair[1] - pair[0])))
    return np.array(result), np.array(drift)


def steps(phase):
    """Delay change for each code step, the wrap back to code 0 included."""
    return wrap(np.diff(phase))


def swing(time, output, windows):
    """Smallest differential peak (half the peak-to-peak) over the code windows."""
    peaks = []
    for start, end in windows:
        mask = (time >= end - PERIOD) & (time < end)
        if mask.sum() < 10:
            raise RuntimeError(f"too few points in the window ending at {end:.4e} s")
        if not np.all(np.isfinite(output[mask])):
            raise RuntimeError(f"the output holds NaN or infinite points in the window ending at {end:.4e} s")
        peaks.append((output[mask].max() - output[mask].min()) / 2)
    if not peaks:
        raise RuntimeError("no code windows to measure the swing in")
    return min(peaks)


def measure(table, windows):
    if not np.all(np.isfinite(table)):
        raise RuntimeError("the waveform table holds NaN or infinite points")
    time, clock, output, supply = table[:, 0], table[:, 1], table[:, 2], table[:, 3]
    phase, drift = phases(time, clock, output, windows)
    if drift.max() > SETTLE_LIMIT:
        raise RuntimeError(f"output not settled: phase moved {drift.max() * 1e12:.3f} ps over one period")
    delta = steps(phase)
    # The steps add to one period plus the difference between the two readings of code 0.
    if abs(delta.sum() - PERIOD) > REPEAT_LIMIT:
        raise RuntimeError(f"steps add to {delta.sum() * 1e12:.3f} ps, not one period")
    settled = time >= windows[0][1]
    power = np.trapezoid(supply[settled], time[settled]) / (time[-1] - windows[0][1])
    return {
        "phase": phase,
        "steps": delta,
        "drift": drift.max(),
        "repeat": abs(delta.sum() - PERIOD),
        "swing": swing(time, output, windows),
        "supply_current": power,
    }


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])

    path, data, codes, windows, stop = write_deck(folder, "pi_nominal")
    nominal = measure(run_deck(path, data, stop), windows)
    results = [nominal]

    devices = netlist_devices(pathlib.Path(os.environ["SIGNOFF_NETLIST"]).read_text()) if MISMATCH_SEEDS else []
    for seed in MISMATCH_SEEDS:
        path, data, codes, windows, stop = write_deck(folder, f"pi_seed{seed}", devices, seed)
        results.append(measure(run_deck(path, data, stop), windows))

    for index, result in enumerate(results):
        label = "nominal" if index == 0 else f"seed {MISMATCH_SEEDS[index - 1]}"
        print(f"# {label}: step {result['steps'].min() * 1e12:.3f} to {result['steps'].max() * 1e12:.3f} ps, "
              f"swing {result['swing'] * 1e3:.1f} mV")

    print(f"step_max_ps = {max(r['steps'].max() for r in results) * 1e12:.4f}")
    print(f"step_min_ps = {min(r['steps'].min() for r in results) * 1e12:.4f}")
    print(f"reversals = {max(int((r['steps'] <= 0).sum()) for r in results)}")
    print(f"swing_mv = {min(r['swing'] for r in results) * 1e3:.2f}")
    print(f"power_mw = {nominal['supply_current'] * vdd * 1e3:.4f}")
    print(f"settle_ps = {max(r['drift'] for r in results) * 1e12:.4f}")
    print(f"seeds = {len(MISMATCH_SEEDS)}")

    table = folder / "pi_phase.csv"
    with open(table, "w") as handle:
        handle.write("code,phase_ps,step_ps\n")
        for code in range(PI_CODES):
            handle.write(f"{code},{nominal['phase'][code] * 1e12:.4f},{nominal['steps'][code] * 1e12:.4f}\n")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, OSError, ValueError, KeyError) as error:
        print(f"pi bench failed: {error}", file=sys.stderr)
        sys.exit(1)
