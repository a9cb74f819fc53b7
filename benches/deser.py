#!/usr/bin/env python3
"""Deserialiser testbench: four slicers, clkbuf and both deserialisers, every word bit checked."""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from lepsa import prbs, raw  # noqa: E402

PERIOD = 125e-12
QUARTER = PERIOD / 4
WORD = 4 * PERIOD
STOP = 10.8e-9
COUNT_FROM = 2e-9            # words read before this are start-up
MIN_WORDS = 16
RAMP = 200e-12

# interpolator stand-in, CML through its load resistance
CLOCK_START = 40e-12         # first rising crossing of iip
CLOCK_EDGE = 30e-12          # 0 to 100 %
CLOCK_HIGH = 0.05            # below vdd
CLOCK_SWING = 0.3            # per side, peak to peak
CLOCK_OHMS = 200

# slicer inputs, one source per slicer so that each bit sits 62.5 ps either side of its own sample
INPUT_CM = 0.45
INPUT_EDGE = 20e-12
INPUT_OHMS = 300
CLKBUF_DELAY = 25e-12        # starting guess, checked against the run by input_margin()
INPUT_MARGIN_MIN = 40e-12
RUNS = {"large": 100e-3, "1mv": 1e-3}

SLICERS = (("d0", "ck0"), ("e0", "ck90"), ("d1", "ck180"), ("e1", "ck270"))
PHASES = ("ck0", "ck90", "ck180", "ck270")
INSTANCES = ("xdesd", "xdese")

# Every clocked stage of a deserialiser: (data nets, clock net whose rising edge captures).
# A pair of data nets is a differential input.
STAGES = (
    (("ap", "an"), "cka"),
    (("bp", "bn"), "ckb"),
    (("a1",), "cab"),
    (("a2",), "cc"),
    (("b1d",), "cc"),
    (("a3",), "c4"),
    (("b3",), "c4"),
    (("a3",), "c4b"),
    (("b3",), "c4b"),
    (("oa",), "c4"),
    (("ob",), "c4"),
    *((((net,), "c2") for net in ("pa", "pb", "ea", "eb"))),
    *((((net,), "c2b") for net in ("pa", "pb", "ea", "eb"))),
    *((((net,), "c2") for net in ("na", "nb", "nc", "nd"))),
)
PORT_NETS = {"ap": "d0p", "an": "d0n", "bp": "d1p", "bn": "d1n", "cka": "ck270", "ckb": "ck90"}
EDGE_PORT_NETS = {"ap": "e0p", "an": "e0n", "bp": "e1p", "bn": "e1n", "cka": "ck0", "ckb": "ck180"}


class BenchError(RuntimeError):
    pass


def pwl(times, values):
    return "pwl(" + " ".join(f"{t:.5e} {v:.6f}" for t, v in zip(times, values)) + ")"


def slicer_input(symbols, phase, amplitude, cm):
    """Differential PWL pair: bit j is held from 62.5 ps before to 62.5 ps after sample j."""
    first_sample = CLOCK_START + CLKBUF_DELAY + phase * QUARTER
    levels = np.where(symbols > 0, 0.5, -0.5) * amplitude
    times, values = [0.0], [levels[0]]
    for index in range(1, len(levels)):
        boundary = first_sample + (index - 0.5) * PERIOD
        if boundary < INPUT_EDGE:
            continue
        times += [boundary - INPUT_EDGE / 2, boundary + INPUT_EDGE / 2]
        values += [levels[index - 1], levels[index]]
    plus = pwl(times, [cm + v for v in values])
    minus = pwl(times, [cm - v for v in values])
    return plus, minus


def clock_source(name, delay, invert, vdd):
    high, low = vdd - CLOCK_HIGH, vdd - CLOCK_HIGH - CLOCK_SWING
    if invert:
        high, low = low, high
    start = delay - CLOCK_EDGE / 2
    while start < 0:
        start += PERIOD
    width = PERIOD / 2 - CLOCK_EDGE
    return (f"v{name} {name}s 0 pulse({low:.4f} {high:.4f} {start:.5e} {CLOCK_EDGE:.5e} "
            f"{CLOCK_EDGE:.5e} {width:.5e} {PERIOD:.5e})\nr{name} {name}s {name} {CLOCK_OHMS}")


def saved_vectors():
    nets = ["iip", "ck0", "ck90", "ck180", "ck270", "ck4g", "ck2g"]
    nets += [f"{name}{side}" for name, _ in SLICERS for side in ("p", "n", "ips", "ins")]
    nets += [f"wd{bit}" for bit in range(8)] + [f"we{bit}" for bit in range(8)]
    internal = {net for data, clock in STAGES for net in data + (clock,)} - set(PORT_NETS)
    nets += [f"{instance}.{net}" for instance in INSTANCES for net in sorted(internal)]
    return " ".join(f"v({net})" for net in nets) + " i(vddclk) i(vdddes) i(vddsl)"


def deck(folder, name, symbols, amplitude, vdd):
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    cm = INPUT_CM * vdd / 0.7
    lines = [
        f"* LEPSA deserialiser bench, {name} slicer input",
        f".include {header}",
        f".include {ROOT}/benches/params.inc",
        f".include {netlist}",
        "",
        "* supplies ramp up from zero, so start-up is simulated from a real power-up state",
        *[f"{source} {source} 0 pwl(0 0 {RAMP:.3e} {{vdd}})" for source in ("vddclk", "vdddes", "vddsl")],
        "",
        "* interpolator outputs, I and Q in quadrature",
        clock_source("iip", CLOCK_START, False, vdd),
        clock_source("iin", CLOCK_START, True, vdd),
        clock_source("qip", CLOCK_START + QUARTER, False, vdd),
        clock_source("qin", CLOCK_START + QUARTER, True, vdd),
        "xclk iip iin qip qin ck0 ck90 ck180 ck270 ck4g ck2g vddclk 0 clkbuf",
        "",
        "* slicer inputs, one interleaved quarter of the pattern each",
    ]
    for phase, (slicer, clock) in enumerate(SLICERS):
        plus, minus = slicer_input(symbols[phase::4], phase, amplitude, cm)
        lines += [
            f"v{slicer}ip {slicer}ips 0 {plus}",
            f"v{slicer}in {slicer}ins 0 {minus}",
            f"r{slicer}ip {slicer}ips {slicer}ip {INPUT_OHMS}",
            f"r{slicer}in {slicer}ins {slicer}in {INPUT_OHMS}",
            f"x{slicer} {slicer}ip {slicer}in {clock} {slicer}p {slicer}n vddsl 0 slicer",
        ]
    words_d = " ".join(f"wd{bit}" for bit in range(8))
    words_e = " ".join(f"we{bit}" for bit in range(8))
    lines += [
        "",
        "* deserialisers, both on ck0 for the common phase",
        f"xdesd d0p d0n d1p d1n ck270 ck90 ck0 ck4g ck2g {words_d} vdddes 0 deser",
        f"xdese e0p e0n e1p e1n ck0 ck180 ck0 ck4g ck2g {words_e} vdddes 0 deser",
        "",
        "* logic clock and word inputs",
        "cck2g ck2g 0 {1f*cscale}",
        *[f"cwd{bit} wd{bit} 0 {{0.5f*cscale}}" for bit in range(8)],
        *[f"cwe{bit} we{bit} 0 {{0.5f*cscale}}" for bit in range(8)],
        "",
        "* lane wires between the blocks",
        *[f"cw_{net} {net} 0 {{cwire}}" for net in
          ("ck0", "ck90", "ck180", "ck270", "ck4g", "ck2g", "d0p", "d0n", "d1p", "d1n", "e0p", "e0n", "e1p", "e1n")],
        "",
        f".tran 0.5p {STOP:.4e} 0 2p uic",
        f".save {saved_vectors()}",
        ".end",
    ]
    path = folder / f"{name}.sp"
    path.write_text("\n".join(lines) + "\n")
    return path


def simulate(folder, path):
    log = path.with_suffix(".log")
    data = path.with_suffix(".raw")
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", "-r", str(data), str(path)], cwd=folder,
                              stdout=stream, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if done.returncode != 0 or re.search(r"(?mi)^\s*error\b|aborted|timestep too small", text):
        raise BenchError(f"ngspice failed, see {log}")
    result = raw.read(data, plot="Transient")
    if result.scale[-1] < STOP * 0.999:
        raise BenchError(f"the transient stopped at {result.scale[-1]:.4g} s, not {STOP:.4g} s; see {log}")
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
    time = result.scale
    window = time >= start
    worst_setup, worst_hold = np.inf, np.inf
    for instance in INSTANCES:
        ports = PORT_NETS if instance == "xdesd" else EDGE_PORT_NETS

        def wave(net):
            name = ports.get(net, f"{instance}.{net}")
            return result[f"v({name})"][window]

        for data, clock in STAGES:
            edges = crossings(time[window], wave(clock), vdd / 2, +1)
            if len(data) == 2:
                transitions = crossings(time[window], wave(data[0]) - wave(data[1]), 0.0)
            else:
                transitions = crossings(time[window], wave(data[0]), vdd / 2)
            setup, hold = margins(transitions, edges)
            worst_setup, worst_hold = min(worst_setup, setup), min(worst_hold, hold)
    return worst_setup, worst_hold


def input_margin(result, vdd, symbols_time_start):
    """Smallest distance from a slicer clock edge to a transition of its own input source.

    The sources are timed rather than the slicer pins, because at 1 mV the slicer's kickback crosses zero.
    """
    time = result.scale
    window = time >= symbols_time_start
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


def read_words(result, vdd, prefix):
    """Word bits, oldest first, read 100 ps before each rising edge of ck2g."""
    time = result.scale
    edges = crossings(time, result["v(ck2g)"], vdd / 2, +1)
    if len(edges) < MIN_WORDS + 4:
        raise BenchError(f"ck2g has {len(edges)} rising edges in {STOP * 1e9:.1f} ns")
    period = np.median(np.diff(edges))
    if abs(period - WORD) > 0.02 * WORD:
        raise BenchError(f"ck2g period is {period * 1e12:.1f} ps, not {WORD * 1e12:.0f} ps")
    if np.max(np.abs(np.diff(edges[edges > COUNT_FROM]) - WORD)) > 0.02 * WORD:
        raise BenchError("ck2g dropped or added an edge after start-up")
    reads = edges[edges > COUNT_FROM] - 100e-12
    waves = [result[f"v({prefix}{bit})"] for bit in range(8)]
    for bit, wave in enumerate(waves):
        if not np.all(np.isfinite(wave)):
            raise BenchError(f"{prefix}{bit} holds NaN or infinite points")
    bits = np.array([np.interp(reads, time, wave) > vdd / 2 for wave in waves]).T
    return bits.astype(np.uint8)


def check_words(symbols, data_words, edge_words):
    """Errors in both words, aligned once by searching the data stream against the even symbols."""
    data = data_words.reshape(-1)
    edge = edge_words.reshape(-1)
    if data.size == 0 or data.size != edge.size:
        raise BenchError(f"{data.size} data bits and {edge.size} edge bits to check")
    even, odd = symbols[0::2], symbols[1::2]
    best = None
    for offset in range(0, len(even) - len(data) + 1):
        wrong = int(np.count_nonzero(even[offset:offset + len(data)] != data))
        if best is None or wrong < best[1]:
            best = (offset, wrong)
    if best is None:
        raise BenchError("fewer bits were sent than received")
    offset, data_errors = best
    sent = odd[offset:offset + len(edge)]
    if len(sent) != len(edge):
        raise BenchError("fewer odd bits were sent than received")
    edge_errors = int(np.count_nonzero(sent != edge))
    return data_errors + edge_errors, data.size + edge.size, offset


def clock_figures(result, vdd, start):
    time = result.scale
    window = time >= start
    rising = {name: crossings(time[window], result[f"v({name})"][window], vdd / 2, +1) for name in PHASES}
    falling = {name: crossings(time[window], result[f"v({name})"][window], vdd / 2, -1) for name in PHASES}
    for name in PHASES:
        if len(rising[name]) < 3 or len(falling[name]) < 3:
            raise BenchError(f"{name} has too few edges to time")
    reference = rising["ck0"]
    quadrature = 0.0
    for index, name in enumerate(PHASES[1:], start=1):
        edges = rising[name]
        count = min(len(reference), len(edges)) - 2
        offsets = (edges[1:count + 1] - reference[:count]) % PERIOD - index * QUARTER
        quadrature = max(quadrature, float(np.max(np.abs(offsets))))
    duty = 0.0
    for name in PHASES:
        rise, fall = rising[name], falling[name]
        fall = fall[fall > rise[0]]
        count = min(len(rise), len(fall)) - 1
        high = (fall[:count] - rise[:count]) / PERIOD
        duty = max(duty, float(np.max(np.abs(high - 0.5))))
    iip = crossings(time[window], result["v(iip)"][window], vdd - CLOCK_HIGH - CLOCK_SWING / 2, +1)
    if len(iip) < 3:
        raise BenchError("iip has too few edges to time")
    following = np.searchsorted(reference, iip[:-2])
    delay = float(np.median(reference[following] - iip[:-2]))
    return quadrature, duty, delay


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
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    count = int(STOP / QUARTER) + 16
    symbols = prbs.prbs7(count)

    figures = {}
    setup, hold = np.inf, np.inf
    checked = None
    for name, amplitude in RUNS.items():
        result = simulate(folder, deck(folder, name, symbols, amplitude, vdd))
        margin = input_margin(result, vdd, COUNT_FROM - 1e-9)
        if margin < INPUT_MARGIN_MIN:
            raise BenchError(f"{name}: slicer input changes {margin * 1e12:.1f} ps from a sampling edge")
        data_words = read_words(result, vdd, "wd")
        edge_words = read_words(result, vdd, "we")
        errors, bits, _ = check_words(symbols, data_words, edge_words)
        if data_words.shape[0] < MIN_WORDS:
            raise BenchError(f"{name}: only {data_words.shape[0]} words after start-up")
        figures[f"errors_{name}"] = errors
        checked = bits if checked is None else min(checked, bits)
        stage_setup, stage_hold = stage_margins(result, vdd, COUNT_FROM - 1e-9)
        figures[f"setup_min_{name}_ps"] = stage_setup * 1e12
        figures[f"hold_min_{name}_ps"] = stage_hold * 1e12
        setup, hold = min(setup, stage_setup), min(hold, stage_hold)
        if name == "1mv":
            figures["slicer_delay_1mv_ps"] = slicer_delay(result, vdd, COUNT_FROM) * 1e12
        if name == "large":
            quadrature, duty, delay = clock_figures(result, vdd, COUNT_FROM)
            figures["quadrature_error_ps"] = quadrature * 1e12
            figures["duty_error_pct"] = duty * 100
            figures["clkbuf_delay_ps"] = delay * 1e12
            figures["clkbuf_power_mw"] = power(result, vdd, "vddclk", COUNT_FROM) * 1e3
            figures["deser_power_mw"] = power(result, vdd, "vdddes", COUNT_FROM) * 1e3

    figures["bits_checked"] = checked
    figures["setup_min_ps"] = setup * 1e12
    figures["hold_min_ps"] = hold * 1e12
    for key, value in figures.items():
        print(f"{key} = {value:.4g}" if isinstance(value, float) else f"{key} = {value}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, raw.RawError, KeyError) as error:
        print(f"deser: {error}", file=sys.stderr)
        sys.exit(1)
