#!/usr/bin/env python3
"""Lane bench: PRBS7 through the 16 dB channel into the transistor slice, words compared with the bits sent."""

import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from lepsa import codes, eye, prbs, raw  # noqa: E402

UI = 62.5e-12
PERIOD = 2 * UI
EDGE = 25e-12            # 0 to 100 %, so 15 ps from 20 to 80 %
SWING = 0.8              # per side peak to peak, open circuit: 0.8 Vppd into a matched load
CLOCK_SWING = 0.4        # per side, peak to peak
CLOCK_CM = 0.5
CLOCK_START = 20e-12     # first rising crossing of the I clock
STOP = 13e-9
COUNT_FROM = 4e-9        # words sampled before this are start-up
RAMP = 200e-12           # supplies from 0 to vdd
SUPPLIES = ("term", "ctle", "lpf", "pcmp", "slicer", "pi", "clkbuf", "deser", "bias")


class LaneError(RuntimeError):
    pass


def settings():
    path = os.environ.get("LANE_CODES", str(ROOT / "benches" / "lane_codes.toml"))
    with open(path, "rb") as handle:
        return tomllib.load(handle)


def pwl(times, values):
    pairs = " ".join(f"{time:.4e} {value:.5f}" for time, value in zip(times, values))
    return f"pwl({pairs})"


def transmitter(bits):
    """Differential Thevenin voltages of both sides, with linear edges centred on the bit boundaries."""
    level = np.where(bits > 0, 1.0, -1.0)
    times, values = [0.0], [level[0]]
    for index in range(1, len(bits)):
        if level[index] != level[index - 1]:
            boundary = index * UI
            times += [boundary - EDGE / 2, boundary + EDGE / 2]
            values += [level[index - 1], level[index]]
    times.append(len(bits) * UI)
    values.append(level[-1])
    plus = [SWING / 2 * v for v in values]
    minus = [-SWING / 2 * v for v in values]
    return pwl(times, plus), pwl(times, minus)


def clock(delay, invert=False):
    low, high = CLOCK_CM - CLOCK_SWING / 2, CLOCK_CM + CLOCK_SWING / 2
    if invert:
        low, high = high, low
    start = delay - EDGE / 2
    while start < 0:
        start += PERIOD
    return f"pulse({low} {high} {start:.4e} {EDGE:.4e} {EDGE:.4e} {PERIOD / 2 - EDGE:.4e} {PERIOD:.4e})"


def behavioural(netlist, names):
    """The cells' text with the named blocks taken out, for a lane with behavioural stand-ins."""
    text = Path(netlist).read_text()
    for name in names:
        if not (ROOT / "benches" / "behavioural" / f"{name}.sp").is_file():
            raise LaneError(f"there is no behavioural {name}")
        text = re.sub(rf"(?ims)^\.subckt\s+{name}\s.*?^\.ends\b[^\n]*\n", "", text)
    return text


def deck(folder, setting, bits, vdd):
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    stand_ins = [name for name in os.environ.get("LANE_BEHAVIOURAL", "").split(",") if name]
    if stand_ins:
        cells = folder / "cells_mixed.spice"
        cells.write_text(behavioural(netlist, stand_ins))
        netlist = cells
    txp, txn = transmitter(bits)

    def tie(level):
        return "vdig" if level else "0"

    boost = " ".join(tie(bit) for bit in codes.boost_bits(setting["boost"]))
    term = " ".join(tie(bit) for bit in codes.binary_bits(setting["term_trim"], 4))
    lpf = " ".join(tie(bit) for bit in codes.binary_bits(setting["lpf_trim"], 4))
    pi_i = " ".join(tie(bit) for bit in codes.pi_bits(setting["pi"]))
    pi_q = " ".join(tie(bit) for bit in codes.pi_bits((setting["pi"] + 16) % 64))
    ratio = " ".join(tie(bit) for bit in codes.binary_bits(setting["ratio"], 7))
    words = " ".join(f"wd{i}" for i in range(8)) + " " + " ".join(f"we{i}" for i in range(8))
    supplies = " ".join(f"vdd_{name}" for name in SUPPLIES)
    lines = [
        "* LEPSA lane, PRBS7 through the 16 dB channel",
        f".include {header}",
        f".include {ROOT}/benches/params.inc",
        f".include {netlist}",
        *[f".include {ROOT}/benches/behavioural/{name}.sp" for name in stand_ins],
        f".include {ROOT}/channel/section.sp",
        f".include {ROOT}/channel/long.sp",
        f".include {ROOT}/circuits/lane.sp",
        "",
        "* Transmitter and channel",
        "* The common mode and the supplies ramp up together, since nothing holds the pads above a dead supply.",
        f"vtxcm txcm 0 pwl(0 0 {RAMP:.4e} {{0.45*vdd/0.7}})",
        f"vtxp txp txcm {txp}",
        f"vtxn txn txcm {txn}",
        "rtxp txp chp 50",
        "rtxn txn chn 50",
        "xch chp chn padp padn channel_long",
        "",
        "* Quadrature clocks through 50 ohm",
        f"vckip ckip 0 {clock(CLOCK_START)}",
        f"vckin ckin 0 {clock(CLOCK_START, invert=True)}",
        f"vckqp ckqp 0 {clock(CLOCK_START + PERIOD / 4)}",
        f"vckqn ckqn 0 {clock(CLOCK_START + PERIOD / 4, invert=True)}",
        "rckip ckip ip 50",
        "rckin ckin in 50",
        "rckqp ckqp qp 50",
        "rckqn ckqn qn 50",
        "",
        "* One supply source a block",
        *[f"vdd_{name} vdd_{name} 0 pwl(0 0 {RAMP:.4e} {{vdd}})" for name in SUPPLIES],
        f"vdig vdig 0 pwl(0 0 {RAMP:.4e} {{vdd}})",
        "",
        f"xlane padp padn ip in qp qn {boost} {term} {lpf} {pi_i} {pi_q} 0 0 {ratio} {words} clk2g up {supplies} 0 lane",
        "",
        "* Latches, slicers and the divider are bistable, so the run starts from zero and powers up.",
        "* KLU gave the same figures at tt as the default solver, side by side, for 11 % less CPU.",
        ".options klu",
        f".tran 1p {STOP:.4e} 0 2p uic",
        ".save v(padp) v(padn) v(xlane.xp) v(xlane.xn) v(clk2g) v(xlane.ck0) "
        + " ".join(f"v(wd{i})" for i in range(8)) + " " + " ".join(f"v(we{i})" for i in range(8)) + " "
        + " ".join(f"i(vdd_{name})" for name in SUPPLIES),
        ".end",
    ]
    path = folder / "lane.sp"
    path.write_text("\n".join(lines) + "\n")
    return path


def simulate(folder, path):
    log = folder / "lane.log"
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", "-r", str(folder / "lane.raw"), str(path)], cwd=folder,
                              stdout=stream, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if done.returncode != 0 or re.search(r"(?m)^\s*(Error|ERROR)\b|simulation\(s\) aborted|Timestep too small", text):
        raise LaneError(f"ngspice failed, see {log}")
    result = raw.read(folder / "lane.raw")
    if result.scale[-1] < STOP * 0.999:
        raise LaneError(f"the transient stopped at {result.scale[-1]:.4g} s, not {STOP:.4g} s; see {log}")
    return result


def crossings(time, wave, level, rising=True):
    above = wave > level
    index = np.nonzero(~above[:-1] & above[1:] if rising else above[:-1] & ~above[1:])[0]
    fraction = (level - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def received_words(result, vdd, prefix):
    """Bits of the words, oldest first, with the time each word was read."""
    time = result.scale
    edges = crossings(time, result[f"v(clk2g)"], vdd / 2)
    if len(edges) < 4:
        raise LaneError("clk2g has fewer than four rising edges")
    period = np.median(np.diff(edges))
    if abs(period - 4 * PERIOD) > 0.05 * 4 * PERIOD:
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


def sample_offset(clocks, opening):
    """Mean time of the sampling edges after the eye centre, folded into one UI (negative: early)."""
    if len(clocks) == 0 or not np.all(np.isfinite(clocks)):
        raise LaneError("no sampling edge to place against the eye")
    centre = opening.latency + opening.phase
    return float(np.mean((clocks - centre + UI / 2) % UI - UI / 2))


def energy(result, vdd, start, stop):
    time = result.scale
    window = (time >= start) & (time <= stop)
    shares = {}
    for name in SUPPLIES:
        current = -result[f"i(vdd_{name})"]
        if not np.all(np.isfinite(current[window])):
            raise LaneError(f"the current of vdd_{name} is not a number")
        average = np.trapezoid(current[window], time[window]) / (time[window][-1] - time[window][0])
        shares[name] = vdd * average / 16e9 * 1e12
    return shares


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    setting = settings()
    count = int(STOP / UI) + 8
    bits = prbs.prbs7(count)
    result = simulate(folder, deck(folder, setting, bits, vdd))

    reads, words = received_words(result, vdd, "wd")
    counted = reads >= COUNT_FROM
    if not counted.any():
        raise LaneError("no word was read after the lane settled")
    stream = words[counted].reshape(-1)
    offset, errors = align(bits, stream)
    print(f"errors = {errors}")
    print(f"bits = {stream.size}")
    print(f"latency_ui = {offset}")

    time, diff = result.scale, result["v(xlane.xp)"] - result["v(xlane.xn)"]
    start = COUNT_FROM
    first = int(np.ceil(start / UI))
    opening = eye.measure(time, diff, bits, UI, start=first * UI, count=int((STOP - start) / UI) - 24)
    print(f"eye_height_mv = {opening.height * 1e3:.2f}")
    print(f"eye_width_ui = {opening.width:.4f}")

    # data slicers sample on rising ck0 and ck180; where that falls against the eye centre
    clocks = crossings(time, result["v(xlane.ck0)"], vdd / 2)
    clocks = clocks[clocks >= start]
    if not len(clocks):
        raise LaneError("ck0 has no rising edge in the counted window")
    print(f"sample_offset_ps = {sample_offset(clocks, opening) * 1e12:.2f}")

    shares = energy(result, vdd, reads[counted][0] - 4 * PERIOD, reads[counted][-1])
    for name, share in shares.items():
        print(f"energy_{name}_pj_bit = {share:.4f}")
    print(f"energy_pj_bit = {sum(shares.values()):.4f}")
    print("adapted = 0")
    print(f"boost_code = {setting['boost']}")
    print(f"pi_code = {setting['pi']}")

    if plot := os.environ.get("LANE_PLOT"):
        from lepsa import plots
        plots.eye(time, diff, UI, opening, first * UI, plot, f"Lane eye at xp/xn, {os.environ.get('SIGNOFF_CORNER', '')}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (LaneError, raw.RawError, eye.EyeError) as error:
        print(f"lane: {error}", file=sys.stderr)
        sys.exit(1)
