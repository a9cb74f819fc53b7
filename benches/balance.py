#!/usr/bin/env python3
"""Spectral balancing on transistors: comparator votes at the lowest and highest boost, 16 dB channel."""

import concurrent.futures
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from lepsa import codes, prbs  # noqa: E402

UI = 62.5e-12
EDGE = 25e-12  # 0 to 100 %, so 15 ps from 20 to 80 %
SWING = 0.8  # per side peak to peak, open circuit: 0.8 Vppd into a matched load
SEED = 0x5A
TERM_CODE = 8
LPF_CODE = 8
RATIO_CODE = 68
SLICER_LOAD = "3f"  # four slicer inputs on each of xp and xn

# Two PRBS7 periods a window keep the run to minutes; the integration runs from the
# fall of az to the fall of strobe, so it spans exactly those 254 UI. The auto-zero
# lasts 8 ns as in the powcmp bench, because the current memories were still moving
# at the end of a 4 ns one and carried part of the previous window into the next.
AUTOZERO = 8e-9
WINDOW = 2 * 127 * UI
GAP = 1e-9
PERIOD = AUTOZERO + WINDOW + GAP
CONTROL_EDGE = 20e-12
CONTROL_RESISTANCE = 200
WARMUP = 2  # windows while the channel, filters and coupling nodes settle
VOTES = 3
MAX_STEP = "5p"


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


def transmitter(bits, cm):
    """Thevenin voltages of both sides, linear edges centred on the bit boundaries."""
    level = np.where(bits > 0, 1.0, -1.0)
    times, values = [0.0], [level[0]]
    for index in range(1, len(bits)):
        if level[index] != level[index - 1]:
            boundary = index * UI
            times += [boundary - EDGE / 2, boundary + EDGE / 2]
            values += [level[index - 1], level[index]]
    times.append(len(bits) * UI)
    values.append(level[-1])

    def pwl(sign):
        return "pwl(" + " ".join(f"{t:.5e} {cm + sign * SWING / 2 * v:.5f}" for t, v in zip(times, values)) + ")"

    return pwl(1), pwl(-1)


def deck(env, boost):
    vdd = env["vdd"]
    count = WARMUP + VOTES
    stop = count * PERIOD
    bits = prbs.prbs7(int(stop / UI) + 2, seed=SEED)
    txp, txn = transmitter(bits, 0.45 * vdd / 0.7)

    def tie(level):
        return "hi" if level else "0"

    boost_wires = " ".join(tie(bit) for bit in codes.boost_bits(boost))
    term = " ".join(tie(bit) for bit in codes.binary_bits(TERM_CODE, 4))
    trim = " ".join(tie(bit) for bit in codes.binary_bits(LPF_CODE, 4))
    ratio = " ".join(tie(bit) for bit in codes.binary_bits(RATIO_CODE, 7))
    lines = [
        "* spectral balancing through the 16 dB channel",
        f".include {env['header']}",
        f".include {ROOT}/benches/params.inc",
        f".include {env['netlist']}",
        f".include {ROOT}/channel/section.sp",
        f".include {ROOT}/channel/long.sp",
        "Vhi hi 0 {vdd}",
        *[f"Vdd_{name} vdd_{name} 0 {{vdd}}" for name in ("bias", "term", "ctle", "lpf", "pcmp")],
        "",
        "* transmitter and channel",
        f"Vtxp txp 0 {txp}",
        f"Vtxn txn 0 {txn}",
        "Rtxp txp chp 50",
        "Rtxn txn chn 50",
        "xch chp chn padp padn channel_long",
        "",
        "* front end",
        "xbias vbn vdd_bias 0 bias",
        f"xterm padp padn cm {term} vdd_term 0 term",
        f"xctle1 padp padn c1p c1n {boost_wires} vbn vdd_ctle 0 ctle_stage",
        f"xctle2 c1p c1n xp xn {boost_wires} vbn vdd_ctle 0 ctle_stage",
        f"Cslp xp 0 {{4*{SLICER_LOAD}}}",
        f"Csln xn 0 {{4*{SLICER_LOAD}}}",
        "",
        "* balancing filters and comparator",
        f"xlpf1 xp xn l1p l1n {trim} vbn vdd_lpf 0 lpf rload=8.95k cload=153.5f cext=26.6f",
        f"xlpf2 xp xn l2p l2n {trim} vbn vdd_lpf 0 lpf rload=4.845k cload=12f cext=6.2f",
        f"xpcmp l1p l1n l2p l2n strobe az {ratio} up vbn vdd_pcmp 0 powcmp",
        "Cup up 0 2f",
        f"Vaz azs 0 pulse({vdd} 0 {AUTOZERO} {CONTROL_EDGE} {CONTROL_EDGE} {WINDOW + GAP - CONTROL_EDGE} {PERIOD})",
        f"Vst sts 0 pulse(0 {vdd} {AUTOZERO} {CONTROL_EDGE} {CONTROL_EDGE} {WINDOW - CONTROL_EDGE} {PERIOD})",
        f"Raz azs az {CONTROL_RESISTANCE}",
        f"Rst sts strobe {CONTROL_RESISTANCE}",
    ]
    # Breakpoints every 2 ps around each decision, where the StrongARM needs a fine step.
    points = ["0 0"]
    for index in range(count):
        fall = (index + 1) * PERIOD - GAP
        for step in range(-30, 300, 2):
            points.append(f"{fall + step * 1e-12:.6e} {((step // 2) % 2) * 1e-6:.1e}")
    lines += [f"Vbp bp 0 pwl({' '.join(points)})", "Rbp bp 0 1k"]
    lines += [".options gmin=1e-15", ".ic v(xpcmp.q)=0 v(xpcmp.qb)={vdd}",
              f".tran {MAX_STEP} {stop:.6e}", ".control", "run",
              "let diff=v(xp)-v(xn)"]
    for index in range(count):
        end = (index + 1) * PERIOD
        lines.append(f"meas tran up{index} find v(up) at={end - 0.1e-9:.6e}")
    lines += [f"meas tran swing pp diff from={PERIOD:.6e} to={stop:.6e}",
              f"meas tran cm avg v(xp) from={PERIOD:.6e} to={stop:.6e}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run(env, boost):
    name = f"balance_boost{boost}"
    path = os.path.join(env["dir"], name + ".sp")
    log = os.path.join(env["dir"], name + ".log")
    with open(path, "w") as handle:
        handle.write(deck(env, boost))
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", path], stdout=handle, stderr=subprocess.STDOUT,
                                cwd=env["dir"])
    text = open(log, errors="replace").read()
    if result.returncode != 0:
        raise BenchError(f"{name}: ngspice exited with {result.returncode}, see {log}")
    for line in text.splitlines():
        if re.search(r"\berror\b|abort|too small|failed!", line, re.IGNORECASE):
            raise BenchError(f"{name}: '{line.strip()}' in {log}")
    values = {key: float(value) for key, value in re.findall(r"^(\w+)\s*=\s*(\S+)", text, re.MULTILINE)}
    votes = []
    for index in range(WARMUP, WARMUP + VOTES):
        if f"up{index}" not in values:
            raise BenchError(f"{name}: vote {index} was not measured, see {log}")
        if not np.isfinite(values[f"up{index}"]):
            raise BenchError(f"{name}: vote {index} reads {values[f'up{index}']}, see {log}")
        votes.append(values[f"up{index}"] > env["vdd"] / 2)
    for key in ("swing", "cm"):
        if key not in values or not np.isfinite(values[key]):
            raise BenchError(f"{name}: {key} was not measured")
    return sum(votes) / len(votes), values["swing"], values["cm"]


def main():
    env = environment()
    lowest, highest = 0, codes.BOOST_CODES - 1
    # the two codes are independent decks, one ngspice each, run side by side
    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        low, high = pool.submit(run, env, lowest), pool.submit(run, env, highest)
        (share_low, swing_low, cm_low), (share_high, swing_high, cm_high) = low.result(), high.result()
    print(f"up_share_lowest = {share_low:.4g}")
    print(f"up_share_highest = {share_high:.4g}")
    print(f"window_ns = {WINDOW * 1e9:.5g}")
    print(f"ratio_code = {RATIO_CODE}")
    print(f"votes = {VOTES}")
    print(f"xp_swing_lowest_mv = {swing_low * 1e3:.4g}")
    print(f"xp_swing_highest_mv = {swing_high * 1e3:.4g}")
    print(f"xp_cm_mv = {min(cm_low, cm_high) * 1e3:.4g}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as problem:
        print(f"balance bench failed: {problem}", file=sys.stderr)
        sys.exit(1)
