#!/usr/bin/env python3
"""Interpolator code steps through clkbuf: ck0 edge movement and divider edges across every quadrant boundary."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from lepsa import raw  # noqa: E402
from lepsa.codes import PI_CODES, pi_bits  # noqa: E402

PERIOD = 125e-12
HOLD = 500e-12               # one code step per 500 ps
SETTLE = 2.5e-9              # power-up and first code before the first step
RAMP = 200e-12
Q_AHEAD = 16

# bench quadrature clocks into both interpolators
CLOCK_CM = 0.5
CLOCK_SWING = 0.4
CLOCK_EDGE = 25e-12
CLOCK_OHMS = 50
CLOCK_START = 20e-12

SELECT_EDGE = 20e-12
SELECT_OHMS = 1000

# Each run starts two codes below a quadrant boundary (the wrap is the one at 0), steps up to two codes
# above it and back down again.
BOUNDARIES = (16, 32, 48, 0)
REACH = 2

# an edge pair further than this from 4 periods apart is a dropped or added divider edge
DIVIDER_TOLERANCE = PERIOD / 4
PHASES = ("ck0", "ck90", "ck180", "ck270")


class BenchError(RuntimeError):
    pass


def code_sequence(boundary):
    up = [(boundary + step) % PI_CODES for step in range(-REACH, REACH + 1)]
    return up + up[-2::-1]


def select_sources(prefix, codes):
    """PWL select wires of one interpolator, switched through a resistor at each code step."""
    levels = np.array([pi_bits(code) for code in codes])
    lines = []
    for wire in range(levels.shape[1]):
        points = [f"0 {{{levels[0, wire]}*vdd}}"]
        for index in range(1, len(codes)):
            if levels[index, wire] != levels[index - 1, wire]:
                start = SETTLE + (index - 1) * HOLD
                points.append(f"{start:.6e} {{{levels[index - 1, wire]}*vdd}}")
                points.append(f"{start + SELECT_EDGE:.6e} {{{levels[index, wire]}*vdd}}")
        lines.append(f"v{prefix}{wire} {prefix}{wire}s 0 pwl({' '.join(points)})")
        lines.append(f"r{prefix}{wire} {prefix}{wire}s {prefix}{wire} {SELECT_OHMS}")
    return lines


def clock_source(name, delay, invert):
    low, high = CLOCK_CM - CLOCK_SWING / 2, CLOCK_CM + CLOCK_SWING / 2
    if invert:
        low, high = high, low
    start = delay - CLOCK_EDGE / 2
    while start < 0:
        start += PERIOD
    width = PERIOD / 2 - CLOCK_EDGE
    return [f"v{name} {name}s 0 pulse({low} {high} {start:.5e} {CLOCK_EDGE:.5e} {CLOCK_EDGE:.5e} "
            f"{width:.5e} {PERIOD:.5e})", f"r{name} {name}s {name} {CLOCK_OHMS}"]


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


def deck(folder, boundary):
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    codes = code_sequence(boundary)
    stop = SETTLE + (len(codes) - 1) * HOLD + HOLD
    quarter = PERIOD / 4
    lines = [
        f"* LEPSA interpolator steps across code {boundary}",
        f".include {header}",
        f".include {ROOT}/benches/params.inc",
        f".include {netlist}",
        "",
        "* supplies ramp up from zero, with the slice's own bias",
        *[f"{source} {source} 0 pwl(0 0 {RAMP:.3e} {{vdd}})" for source in ("vddpi", "vddclk", "vddl")],
        f"vddb vddb 0 pwl(0 0 {RAMP:.4e} {{vdd}})",
        "xbias vbn vddb 0 bias",
        "",
        "* quadrature clocks",
        *clock_source("ip", CLOCK_START, False),
        *clock_source("in", CLOCK_START, True),
        *clock_source("qp", CLOCK_START + quarter, False),
        *clock_source("qn", CLOCK_START + quarter, True),
        "",
        "* select wires, Q runs 16 codes ahead of I",
        *select_sources("si", codes),
        *select_sources("sq", [(code + Q_AHEAD) % PI_CODES for code in codes]),
        "",
        "xpii ip in qp qn pip pin " + " ".join(f"si{i}" for i in range(32)) + " vbn vddpi 0 pi",
        "xpiq ip in qp qn pqp pqn " + " ".join(f"sq{i}" for i in range(32)) + " vbn vddpi 0 pi",
        "xclk pip pin pqp pqn ck0 ck90 ck180 ck270 ck4g ck2g vddclk 0 clkbuf",
        "",
        "* next stages: one slicer a phase and the deserialisers' clock ports",
        *[f"xs{name} sin sin {name} s{name}p s{name}n vddl 0 slicer" for name in PHASES],
        "vsin sin 0 {0.45*vdd/0.7}",
        *deser_port_loads(),
        "cck2g ck2g 0 {1f*cscale}",
        "",
        "* lane wires",
        *[f"cw_{net} {net} 0 {{cwire}}" for net in ("pip", "pin", "pqp", "pqn", *PHASES, "ck4g", "ck2g")],
        "",
        f".tran 0.5p {stop:.4e} 0 2p uic",
        ".save v(ck0) v(ck4g) v(ck2g) v(ip) v(in)",
        ".end",
    ]
    path = folder / f"steps_{boundary}.sp"
    path.write_text("\n".join(lines) + "\n")
    return path, stop


def simulate(folder, path, stop):
    log = path.with_suffix(".log")
    data = path.with_suffix(".raw")
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", "-r", str(data), str(path)], cwd=folder,
                              stdout=stream, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if done.returncode != 0 or re.search(r"(?mi)^\s*error\b|aborted|timestep too small", text):
        raise BenchError(f"ngspice failed, see {log}")
    result = raw.read(data, plot="Transient")
    if result.scale[-1] < stop * 0.999:
        raise BenchError(f"the transient stopped at {result.scale[-1]:.4g} s, not {stop:.4g} s; see {log}")
    return result


def rising(time, wave, level):
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(wave))):
        raise BenchError("a waveform holds NaN or infinite points")
    above = wave > level
    index = np.nonzero(~above[:-1] & above[1:])[0]
    fraction = (level - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def edge_steps(edges):
    """Movement of each edge from the one before, against the bench clock period."""
    edges = np.asarray(edges, dtype=float)
    if len(edges) < 3:
        raise BenchError("fewer than three clock edges to compare")
    if not np.all(np.isfinite(edges)):
        raise BenchError("a clock edge time is NaN or infinite")
    return np.diff(edges) - PERIOD


def divider_faults(edges, divide, end):
    """Intervals between divider edges that are not divide periods, within the tolerance.

    Edges that are missing between the last edge and the end of the run count as well, one fault
    each, so that a divider that stops toggling is seen.
    """
    edges = np.asarray(edges, dtype=float)
    if len(edges) < 3:
        raise BenchError(f"the divide-by-{divide} output has fewer than three rising edges")
    if not (np.all(np.isfinite(edges)) and np.isfinite(end)):
        raise BenchError(f"a divide-by-{divide} edge time or the end of the run is NaN or infinite")
    if end < edges[-1]:
        raise BenchError(f"the divide-by-{divide} output has an edge after the end of the run")
    interval = divide * PERIOD
    faults = np.count_nonzero(np.abs(np.diff(edges) - interval) > DIVIDER_TOLERANCE)
    tail = end - edges[-1] - DIVIDER_TOLERANCE
    missing = max(0, math.ceil(tail / interval) - 1)
    return int(faults) + missing


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    worst_step = 0.0
    faults = 0
    for boundary in BOUNDARIES:
        path, stop = deck(folder, boundary)
        result = simulate(folder, path, stop)
        time = result.scale
        start = SETTLE - 2 * PERIOD
        ck0 = rising(time, result["v(ck0)"], vdd / 2)
        ck0 = ck0[ck0 > start]
        worst_step = max(worst_step, float(np.max(np.abs(edge_steps(ck0)))))
        for name, divide in (("ck4g", 2), ("ck2g", 4)):
            edges = rising(time, result[f"v({name})"], vdd / 2)
            faults += divider_faults(edges[edges > start], divide, time[-1])
    print(f"edge_step_max_ps = {worst_step * 1e12:.3f}")
    print(f"divider_faults = {faults}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, raw.RawError, KeyError) as error:
        print(f"pi_steps: {error}", file=sys.stderr)
        sys.exit(1)
