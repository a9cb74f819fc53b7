#!/usr/bin/env python3
"""Interpolator code steps through clkbuf: ck0 edge movement and divider edges while both interpolators step across quadrant boundaries."""

import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import pi  # noqa: E402
from lepsa import bench  # noqa: E402
from lepsa.codes import PI_CODES  # noqa: E402

PERIOD = pi.PERIOD

# Each run starts two codes below a quadrant boundary, steps up to two codes above it and back down.
# Around boundary 16 the moved cells go I to Q and Q to Ib, around 48 Ib to Qb and Qb to I, so the two
# runs change every Gray bit of a cell in both directions in both branches of its bias tree. Runs of
# all four boundaries at slow read 2.15, 2.18, 1.78 and 2.12 ps at 16, 32, 48 and 0, so boundary 32 is
# 0.03 ps worse than the two run here.
BOUNDARIES = (16, 48)
REACH = 2

# A code holds for four periods, and every change comes at the same point of the clock cycle. Holding
# two periods and an eighth, so that the changes walked through the cycle, read only 3.74 ps at slow.
HOLD = 4 * PERIOD

# The bias starts at its operating point and runs free, so that each step sees the bias's own dip of
# vbn. Powered up from zero, it still moved ck0 by 3.2 ps in one period at slow at 1.4 ns, more
# than a code step. The power-up then only starts clkbuf's latches and dividers.
POWER_UP = 0.875e-9

# With no breakpoints from the sources, steps_16 at fast read 1.66 ps with a 2.5 ps limit and 1.68 ps
# with 1 ps. The pulse-clocked deck with a 2 ps limit read 1.49 ps against its own 1.65 ps at 1 ps.
STEP_LIMIT = 2.5e-12

# an edge pair further than this from 4 periods apart is a dropped or added divider edge
DIVIDER_TOLERANCE = PERIOD / 4


def code_sequence(boundary):
    up = [(boundary + step) % PI_CODES for step in range(-REACH, REACH + 1)]
    return up + up[-2::-1]


def step_windows(count):
    """The first code holds through the power-up, then each code for HOLD."""
    ends = POWER_UP + HOLD * np.arange(count)
    return list(zip(np.concatenate([[0.0], ends[:-1]]), ends))


def deck(env, boundary, bias):
    codes = code_sequence(boundary)
    windows = step_windows(len(codes))
    stop = windows[-1][1]
    supplies = [line for line in pi.RAMPED_SUPPLIES if not line.startswith("vddb ")] + ["vddb vddb 0 {vdd}"]
    lines = bench.deck_head(f"LEPSA interpolator steps across code {boundary}", env) + [
        "", *pi.clock_path(codes, windows, supplies), "",
        "* the bias from its operating point, its supply steady",
        *[f".ic {node}={level:.6f}" for node, level in bias.items()],
        "", *pi.power_up_transient(stop, STEP_LIMIT),
        ".save v(ck0) v(ck4g) v(ck2g)",
    ]
    return lines, stop


def bias_start(env):
    """Node voltages of the bias and vbn at their operating point, the devices' internal nodes left out."""
    result = pi.operating_point(env, "bias", pi.bias_deck(env))
    start = {name: float(np.asarray(result[name]).ravel()[0]) for name in result.names
             if name == "v(vbn)" or (name.startswith("v(xbias.") and "#" not in name)}
    if len(start) < 2 or not all(0 <= level <= env.vdd for level in start.values()):
        raise bench.BenchError(f"the bias's operating point is missing or outside the rails: {start}")
    return start


def edge_steps(edges):
    """Movement of each edge from the one before, against the bench clock period."""
    edges = np.asarray(edges, dtype=float)
    if len(edges) < 3:
        raise bench.BenchError("fewer than three clock edges to compare")
    if not np.all(np.isfinite(edges)):
        raise bench.BenchError("a clock edge time is NaN or infinite")
    return np.diff(edges) - PERIOD


def divider_faults(edges, divide, end):
    """Intervals between divider edges that are not divide periods, within the tolerance.

    Edges that are missing between the last edge and the end of the run count as well, one fault
    each, so that a divider that stops toggling is seen.
    """
    edges = np.asarray(edges, dtype=float)
    if len(edges) < 3:
        raise bench.BenchError(f"the divide-by-{divide} output has fewer than three rising edges")
    if not (np.all(np.isfinite(edges)) and np.isfinite(end)):
        raise bench.BenchError(f"a divide-by-{divide} edge time or the end of the run is NaN or infinite")
    if end < edges[-1]:
        raise bench.BenchError(f"the divide-by-{divide} output has an edge after the end of the run")
    interval = divide * PERIOD
    faults = np.count_nonzero(np.abs(np.diff(edges) - interval) > DIVIDER_TOLERANCE)
    tail = end - edges[-1] - DIVIDER_TOLERANCE
    missing = max(0, math.ceil(tail / interval) - 1)
    return int(faults) + missing


def main():
    env = bench.environment()
    worst_step = 0.0
    faults = 0
    bias = bias_start(env)
    for boundary in BOUNDARIES:
        lines, stop = deck(env, boundary, bias)
        result = bench.run(env.folder, f"steps_{boundary}", lines, plot="Transient", stop=stop)[1]
        time = result.scale
        start = POWER_UP - 2 * PERIOD
        ck0 = pi.rising_crossings(time, result["v(ck0)"], env.vdd / 2)
        worst_step = max(worst_step, float(np.max(np.abs(edge_steps(ck0[ck0 > start])))))
        for name, divide in (("ck4g", 2), ("ck2g", 4)):
            edges = pi.rising_crossings(time, result[f"v({name})"], env.vdd / 2)
            faults += divider_faults(edges[edges > start], divide, time[-1])
    bench.report({"edge_step_max_ps": worst_step * 1e12, "divider_faults": faults})


if __name__ == "__main__":
    bench.main_guard(main, "pi_steps")
