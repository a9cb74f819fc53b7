#!/usr/bin/env python3
"""Lane bench: PRBS7 through the 16 dB channel into the transistor slice, words compared with the bits sent."""

import os
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from lepsa import bench, codes, corners, eye, prbs, raw  # noqa: E402

UI = 62.5e-12
PERIOD = 2 * UI
WORD = 4 * PERIOD        # clk2g period, eight bits
EDGE = 25e-12            # 0 to 100 %, so 15 ps from 20 to 80 %
SWING = 0.8              # per side peak to peak, open circuit: 0.8 Vppd into a matched load
CLOCK_SWING = 0.4        # per side, peak to peak
CLOCK_CM = 0.5
CLOCK_START = 20e-12     # first rising crossing of the I clock
RAMP = 200e-12           # supplies from 0 to vdd
RATIO = 68

# Counted window
# A bit reaches its word about 2.2 ns after it is sent. Bits sent in the first 0.4 ns, while the
# pads' common mode and the bias still settle, can come out wrong (one did at fast), so counting
# starts with the words read from 2.75 ns on, whose bits left the transmitter after 0.55 ns.
COUNT_FROM = 2.75e-9
WORDS = 16
STOP = COUNT_FROM + WORDS * WORD + 50e-12

# Eye window
# The eye at xp/xn takes exactly one PRBS7 period, the bits of the model's eye, from the first bit
# slot after EYE_FROM. Its two-UI scan then ends about 0.15 ns before the run does.
EYE_FROM = 2.6e-9
EYE_BITS = prbs.PERIOD

# Comparator control, as the logic drives it, with the window cut to fit the run
CONTROL_EDGE = 20e-12
CONTROL_RESISTANCE = 200
AUTOZERO_END = 8e-9
UP_DELAY = 1e-9
STROBE_END = STOP - UP_DELAY - 50e-12
PRODUCT_AUTOZERO = 8e-9
PRODUCT_WINDOW = 1016 * UI
PRODUCT_HOLD = UP_DELAY

# Solver
# The clocks and the transmitter are B sources, so their corners set no breakpoints: ngspice
# cuts the step to a tenth after every breakpoint, and the quadrature clocks alone put eight in
# each 125 ps.
# At fast the clock buffers' inverter chains switch in about 5 ps. A 2 ps step there lets the first
# Newton iterate run far past the rails and the model returns NaN, and ngspice never recovers
# because OSDI devices start every retry from that iterate.
MAX_STEP = 2e-12
MAX_STEP_AT = {"fast": 1.5e-12}

# Newton accepts a point when its last two iterates differ by less than reltol 0.1 and vntol 1 mV.
# The step limit sets every step, so the iterations converge quadratically and the accepted point
# is far closer than that. Each point then takes three iterations instead of four, and ck0's edges
# moved by 0.43 ps at most. reltol also loosens the truncation-error check, which never sets the
# step here.
OPTIONS = "klu reltol=0.1 vntol=1e-3"

SUPPLIES = ("term", "ctle", "lpf", "pcmp", "slicer", "pi", "clkbuf", "deser", "bias")


class LaneError(bench.BenchError):
    pass


def settings():
    path = os.environ.get("LANE_CODES", str(ROOT / "benches" / "lane_codes.toml"))
    with open(path, "rb") as handle:
        return tomllib.load(handle)


def transmitter(bits):
    """B-source expressions of both sides' Thevenin voltages, linear edges centred on the bit boundaries."""
    level = np.where(np.asarray(bits) > 0, 1.0, -1.0)
    times, values = [0.0], [level[0]]
    for index in range(1, len(level)):
        if level[index] != level[index - 1]:
            boundary = index * UI
            times += [boundary - EDGE / 2, boundary + EDGE / 2]
            values += [level[index - 1], level[index]]
    times.append(len(level) * UI)
    values.append(level[-1])

    def side(sign):
        pairs = ", ".join(f"{time:.5e}, {sign * SWING / 2 * value:.5f}" for time, value in zip(times, values))
        return f"v = pwl(time, {pairs})"

    return side(1), side(-1)


def clock(delay, invert=False):
    """B-source expression of a bench clock that rises through its middle at delay + k PERIOD."""
    return bench.trapezoid_clock(delay, PERIOD, EDGE, CLOCK_CM, CLOCK_SWING, invert)


def behavioural(netlist, names):
    """The cells' text with the named blocks taken out, for a lane with behavioural stand-ins."""
    text = Path(netlist).read_text()
    for name in names:
        if not (ROOT / "benches" / "behavioural" / f"{name}.sp").is_file():
            raise LaneError(f"there is no behavioural {name}")
        text = re.sub(rf"(?ims)^\.subckt\s+{name}\s.*?^\.ends\b[^\n]*\n", "", text)
    return text


def deck(env, boost, pi_code, term_trim, lpf_trim, ratio, bits, stand_ins=()):
    if stand_ins:
        cells = env.folder / "cells_mixed.spice"
        cells.write_text(behavioural(env.netlist, stand_ins))
        env = bench.Environment(env.folder, env.header, str(cells), env.vdd, env.corner)
    txp, txn = transmitter(bits)

    def wires(values):
        return " ".join("vdig" if value else "0" for value in values)

    controls = [wires(codes.boost_bits(boost)), wires(codes.binary_bits(term_trim, 4)),
                wires(codes.binary_bits(lpf_trim, 4)), wires(codes.pi_bits(pi_code)),
                wires(codes.pi_bits((pi_code + 16) % 64))]
    words = " ".join(f"wd{bit}" for bit in range(8)) + " " + " ".join(f"we{bit}" for bit in range(8))
    supplies = " ".join(f"vdd_{name}" for name in SUPPLIES)
    includes = [ROOT / "benches" / "behavioural" / f"{name}.sp" for name in stand_ins]
    includes += [ROOT / "channel" / "section.sp", ROOT / "channel" / "long.sp", ROOT / "circuits" / "lane.sp"]
    vdd = env.vdd
    return bench.deck_head("LEPSA lane, PRBS7 through the 16 dB channel", env, includes) + [
        "",
        "* Transmitter and channel",
        "* The common mode and the supplies ramp up together, since nothing holds the pads above a dead supply.",
        f"vtxcm txcm 0 pwl(0 0 {RAMP:.4e} {{0.45*vdd/0.7}})",
        f"btxp txp txcm {txp}",
        f"btxn txn txcm {txn}",
        "rtxp txp chp 50",
        "rtxn txn chn 50",
        "xch chp chn padp padn channel_long",
        "",
        "* Quadrature clocks through 50 ohm",
        f"bckip ckip 0 {clock(CLOCK_START)}",
        f"bckin ckin 0 {clock(CLOCK_START, invert=True)}",
        f"bckqp ckqp 0 {clock(CLOCK_START + PERIOD / 4)}",
        f"bckqn ckqn 0 {clock(CLOCK_START + PERIOD / 4, invert=True)}",
        "rckip ckip ip 50",
        "rckin ckin in 50",
        "rckqp ckqp qp 50",
        "rckqn ckqn qn 50",
        "",
        "* One supply source a block",
        *[f"vdd_{name} vdd_{name} 0 pwl(0 0 {RAMP:.4e} {{vdd}})" for name in SUPPLIES],
        f"vdig vdig 0 pwl(0 0 {RAMP:.4e} {{vdd}})",
        "",
        "* Comparator control: auto-zero from power-up, then one window",
        f"vaz azs 0 pwl(0 0 {RAMP:.4e} {vdd} {AUTOZERO_END - CONTROL_EDGE / 2:.4e} {vdd} "
        f"{AUTOZERO_END + CONTROL_EDGE / 2:.4e} 0)",
        f"vstrobe strobes 0 pwl(0 0 {AUTOZERO_END - CONTROL_EDGE / 2:.4e} 0 {AUTOZERO_END + CONTROL_EDGE / 2:.4e} {vdd} "
        f"{STROBE_END - CONTROL_EDGE / 2:.4e} {vdd} {STROBE_END + CONTROL_EDGE / 2:.4e} 0)",
        f"raz azs az {CONTROL_RESISTANCE}",
        f"rstrobe strobes strobe {CONTROL_RESISTANCE}",
        "",
        f"xlane padp padn ip in qp qn {' '.join(controls)} strobe az {wires(codes.binary_bits(ratio, 7))} "
        f"{words} clk2g up {supplies} 0 lane",
        "Cup up 0 2f",
        "",
        "* Logic input pins: a flip-flop's D pin or the clock tree's root buffer",
        *[f"cl_{net} {net} 0 {bench.LOGIC_PIN}" for net in words.split() + ["clk2g"]],
        "",
        "* Latches, slicers and the divider are bistable, so the run starts from zero and powers up.",
        f".options {OPTIONS}",
        f".tran 1p {STOP:.4e} 0 {MAX_STEP_AT.get(env.corner, MAX_STEP):.4e} uic",
        ".save v(padp) v(padn) v(xlane.xp) v(xlane.xn) v(clk2g) v(xlane.ck0) v(up) "
        + " ".join(f"v(wd{bit})" for bit in range(8)) + " " + " ".join(f"v(we{bit})" for bit in range(8)) + " "
        + " ".join(f"i(vdd_{name})" for name in SUPPLIES),
    ]


def crossings(time, wave, level, rising=True):
    above = wave > level
    index = np.nonzero(~above[:-1] & above[1:] if rising else above[:-1] & ~above[1:])[0]
    fraction = (level - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def received_words(result, vdd, prefix):
    """Bits of the words, oldest first, with the time each word was read."""
    time = result.scale
    edges = crossings(time, result["v(clk2g)"], vdd / 2)
    if len(edges) < 4:
        raise LaneError("clk2g has fewer than four rising edges")
    period = np.median(np.diff(edges))
    if abs(period - WORD) > 0.05 * WORD:
        raise LaneError(f"clk2g runs at {1e-9 / period:.3f} GHz, not 2 GHz")
    reads = edges + period / 2
    reads = reads[reads < time[-1]]
    levels = np.array([np.interp(reads, time, result[f"v({prefix}{bit})"]) for bit in range(8)]).T
    if not np.all(np.isfinite(levels)):
        raise LaneError(f"a word bit of {prefix} is not a number")
    return reads, (levels > vdd / 2).astype(np.uint8)


def align(sent, stream):
    """Offset into sent that gives the fewest mismatches, and those mismatches."""
    if len(stream) == 0:
        raise LaneError("no bit was received")
    best = None
    for offset in range(0, len(sent) - len(stream) + 1):
        wrong = int(np.count_nonzero(sent[offset:offset + len(stream)] != stream))
        if best is None or wrong < best[1]:
            best = (offset, wrong)
    if best is None:
        raise LaneError("fewer bits were sent than received")
    return best


def edge_check(data, edges):
    """Edge bits against the data bits on either side: (errors, bits checked, early share in %).

    Edge bit n lies between data bits n and n+1. Between equal data bits it must equal them;
    across a transition either value is right, and the edge bit equal to the older data bit
    means the edge sample came before the crossing (early).
    """
    data, edges = np.asarray(data), np.asarray(edges)
    if data.shape != edges.shape or data.ndim != 1 or len(data) < 2:
        raise LaneError("the edge and data streams differ in length or are too short")
    older, newer, between = data[:-1], data[1:], edges[:-1]
    steady = older == newer
    errors = int(np.count_nonzero(steady & (between != older)))
    transitions = int(np.count_nonzero(~steady))
    if transitions == 0:
        raise LaneError("the data has no transition to place the edges against")
    early = 100.0 * np.count_nonzero(~steady & (between == older)) / transitions
    return errors, int(np.count_nonzero(steady)), float(early)


def sample_offset(clocks, opening):
    """Mean time of the sampling edges after the eye centre, folded into one UI (negative: early)."""
    if len(clocks) == 0 or not np.all(np.isfinite(clocks)):
        raise LaneError("no sampling edge to place against the eye")
    centre = opening.latency + opening.phase
    return float(np.mean((clocks - centre + UI / 2) % UI - UI / 2))


def average_power(result, name, vdd, start, stop):
    time = result.scale
    window = (time >= start) & (time <= stop)
    if np.count_nonzero(window) < 2:
        raise LaneError(f"no time points between {start:.4g} s and {stop:.4g} s")
    current = -result[f"i(vdd_{name})"][window]
    if not np.all(np.isfinite(current)):
        raise LaneError(f"the current of vdd_{name} is not a number")
    return vdd * np.trapezoid(current, time[window]) / (time[window][-1] - time[window][0])


def energy(result, vdd, start, stop):
    """Energy per bit of each supply in pJ, averaged from start to stop."""
    return {name: average_power(result, name, vdd, start, stop) / 16e9 * 1e12 for name in SUPPLIES}


def comparator_energy(result, vdd, start):
    """Comparator energy per bit in pJ over the product's cycle, from its phases in this run."""
    phases = [(start, AUTOZERO_END, PRODUCT_AUTOZERO), (AUTOZERO_END, STROBE_END, PRODUCT_WINDOW),
              (STROBE_END, STOP, PRODUCT_HOLD)]
    total = sum(average_power(result, "pcmp", vdd, begin, end) * weight for begin, end, weight in phases)
    return total / (PRODUCT_AUTOZERO + PRODUCT_WINDOW + PRODUCT_HOLD) / 16e9 * 1e12


def logic_level(time, wave, at, vdd, name):
    value = float(np.interp(at, time, wave))
    if not np.isfinite(value) or 0.2 * vdd < value < 0.8 * vdd:
        raise LaneError(f"{name} is {value:.3g} V at {at:.4g} s, not a logic level")
    return int(value > vdd / 2)


def cpu_seconds():
    times = os.times()
    return times.children_user + times.children_system


def measure(result, bits, vdd, plot=None, title="Lane eye at xp/xn"):
    """The lane's figures from its transient, bit 0 of bits sent from t = 0."""
    time = result.scale

    # data and edge words
    reads, data_words = received_words(result, vdd, "wd")
    _, edge_words = received_words(result, vdd, "we")
    counted = reads >= COUNT_FROM
    if np.count_nonzero(counted) < WORDS:
        raise LaneError(f"{np.count_nonzero(counted)} words were read after {COUNT_FROM:.3g} s, not {WORDS}")
    stream = data_words[counted].reshape(-1)
    offset, errors = align(bits, stream)
    edge_errors, edge_bits, early = edge_check(stream, edge_words[counted].reshape(-1))
    figures = {"errors": errors, "bits": int(stream.size), "latency_ui": offset,
               "edge_errors": edge_errors, "edge_bits": edge_bits, "edge_early_pct": early}

    # eye at the data-slicer input, one whole PRBS7 period
    diff = result["v(xlane.xp)"] - result["v(xlane.xn)"]
    first = int(np.ceil(EYE_FROM / UI))
    opening = eye.measure(time, diff, bits, UI, start=first * UI, count=EYE_BITS)
    figures["eye_height_mv"] = opening.height * 1e3
    figures["eye_width_ui"] = opening.width
    figures["eye_bits"] = EYE_BITS

    # data slicers sample on rising ck0 and ck180; where that falls against the eye centre
    clocks = crossings(time, result["v(xlane.ck0)"], vdd / 2)
    figures["sample_offset_ps"] = sample_offset(clocks[clocks >= COUNT_FROM], opening) * 1e12
    figures["comparator_up"] = logic_level(time, result["v(up)"], STROBE_END + UP_DELAY, vdd, "up")

    # energy
    start = reads[counted][0] - WORD
    shares = energy(result, vdd, start, reads[counted][-1])
    shares["pcmp"] = comparator_energy(result, vdd, start)
    figures |= {f"energy_{name}_pj_bit": share for name, share in shares.items()}
    figures["energy_pj_bit"] = sum(shares.values())

    if plot:
        from lepsa import plots
        plots.eye(time, diff, UI, opening, first * UI, plot, title)
    return figures


def run_lane(env, boost, pi_code, term_trim, lpf_trim, ratio=RATIO, stand_ins=(), plot=None):
    """The transistor lane's figures at env's corner with the given codes."""
    bits = prbs.prbs7(int(STOP / UI) + 8)
    lines = deck(env, boost, pi_code, term_trim, lpf_trim, ratio, bits, stand_ins)
    before = cpu_seconds()
    _, result = bench.run(env.folder, "lane", lines, stop=STOP)
    cpu = cpu_seconds() - before
    figures = measure(result, bits, env.vdd, plot, f"Lane eye at xp/xn, {env.corner}")
    return figures | {"cpu_s": cpu, "cpu_s_bit": cpu / figures["bits"]}


def replot(raw_file, corner, path):
    """Draws the eye of a finished lane run from its raw file."""
    try:
        result = raw.read(raw_file)
    except raw.RawError as problem:
        raise LaneError(str(problem))
    vdd = corners.corner(corner)["vdd"]
    return measure(result, prbs.prbs7(int(STOP / UI) + 8), vdd, path, f"Lane eye at xp/xn, {corner}")


def main():
    if len(sys.argv) == 5 and sys.argv[1] == "--replot":
        bench.report(replot(*sys.argv[2:]))
        return
    env = bench.environment()
    setting = settings()
    stand_ins = [name for name in os.environ.get("LANE_BEHAVIOURAL", "").split(",") if name]
    figures = run_lane(env, setting["boost"], setting["pi"], setting["term_trim"], setting["lpf_trim"],
                       ratio=setting["ratio"], stand_ins=stand_ins, plot=os.environ.get("LANE_PLOT"))
    bench.report(figures | {"adapted": 0, "boost_code": setting["boost"], "pi_code": setting["pi"]})


if __name__ == "__main__":
    bench.main_guard(main, "lane")
