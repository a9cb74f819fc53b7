#!/usr/bin/env python3
"""Spectral balancing on transistors: comparator votes at the lowest and highest boost, 16 dB channel."""

import concurrent.futures
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import lpf  # noqa: E402
import powcmp  # noqa: E402
from lepsa import bench, codes, prbs  # noqa: E402
from lepsa.bench import BenchError  # noqa: E402

UI = 62.5e-12
EDGE = 25e-12  # 0 to 100 %, so 15 ps from 20 to 80 %
SWING = 0.8  # per side peak to peak, open circuit: 0.8 Vppd into a matched load
SEED = 0x5A
TERM_CODE = 8
LPF_CODE = lpf.NOMINAL_CODE
RATIO_CODE = 68
SLICER_LOAD = "3f"  # four slicer inputs on each of xp and xn

# Two PRBS7 periods a window keep the run short; the comparator integrates from the fall of
# az to the fall of strobe, so it sees exactly those 254 UI. One vote a code after the first
# auto-zero: lip - lin in the first window at tt stood within 5 mV of the next two, against
# 41 mV of decision.
WINDOW = 2 * 127 * UI
WARMUP = 0
VOTES = 1

# The transmitter is a B source, so its edges set no breakpoints; as a V source every corner of
# its PWL cut the time step to a tenth, which cost a third of the deck's time points. Those fine
# steps also held the CTLE's edges at the highest boost, so the step limit comes down from 10 ps
# to keep the figures where they were.
MAX_STEP = "8p"

# last read of up at the end of the window's period
END_MARGIN = 0.1e-9


def transmitter(bits, cm):
    """B-source expressions of both sides' Thevenin voltages, linear edges centred on the bit boundaries."""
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
        pairs = ", ".join(f"{t:.5e}, {cm + sign * SWING / 2 * v:.5f}" for t, v in zip(times, values))
        return f"v = pwl(time, {pairs})"

    return pwl(1), pwl(-1)


def deck(env, boost):
    vdd = env.vdd
    count = WARMUP + VOTES
    stop = count * powcmp.period(WINDOW) + END_MARGIN
    bits = prbs.prbs7(int(stop / UI) + 2, seed=SEED)
    txp, txn = transmitter(bits, 0.45 * vdd / 0.7)

    def tie(level):
        return "hi" if level else "0"

    boost_wires = " ".join(tie(bit) for bit in codes.boost_bits(boost))
    term = " ".join(tie(bit) for bit in codes.binary_bits(TERM_CODE, 4))
    trim = " ".join(tie(bit) for bit in codes.binary_bits(LPF_CODE, 4))
    ratio = " ".join(tie(bit) for bit in codes.binary_bits(RATIO_CODE, 7))
    head = bench.deck_head("spectral balancing through the 16 dB channel", env,
                           [ROOT / "channel" / "section.sp", ROOT / "channel" / "long.sp"])
    lines = head + [
        "Vhi hi 0 {vdd}",
        *[f"Vdd_{name} vdd_{name} 0 {{vdd}}" for name in ("bias", "term", "ctle", "lpf", "pcmp")],
        "",
        "* transmitter and channel",
        f"Btxp txp 0 {txp}",
        f"Btxn txn 0 {txn}",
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
        f"xlpf1 xp xn l1p l1n {trim} vbn vdd_lpf 0 lpf rload=5.81k cload=153.5f cext=29.1f scale=1",
        f"xlpf2 xp xn l2p l2n {trim} vbn vdd_lpf 0 lpf rload=1.5825k cload=24.55f cext=6.71f scale=2",
        f"xpcmp l1p l1n l2p l2n strobe az {ratio} up vbn vdd_pcmp 0 powcmp",
        "Cup up 0 2f",
        "",
        "* routes between blocks",
        *[bench.route_load(net) for net in ("padp", "padn", "c1p", "c1n", "xp", "xn", "l1p", "l1n", "l2p", "l2n")],
    ]
    lines += powcmp.protocol_lines("xpcmp", vdd, count, WINDOW)
    lines += [".options klu", ".save v(up) v(xp) v(xn) v(l1p) v(l1n) v(l2p) v(l2n) v(xpcmp.lip) v(xpcmp.lin)",
              f".tran {MAX_STEP} {stop:.6e}"]
    return lines, stop


def measure(result, vdd):
    """Share of up votes after the warm-up, lip - lin before each of them, the CTLE output's
    swing and common mode, and the filters' output powers over the windows that vote."""
    count = WARMUP + VOTES
    votes = powcmp.votes(result, vdd, count, WINDOW)[WARMUP:]
    time = result.scale
    settled = (time >= WARMUP * powcmp.period(WINDOW) + powcmp.AUTOZERO) & (time <= count * powcmp.period(WINDOW))
    if np.count_nonzero(settled) < 2:
        raise BenchError("the transient holds no points in the voting windows")
    difference = result["v(xp)"][settled] - result["v(xn)"][settled]
    common = result["v(xp)"][settled]
    if not (np.all(np.isfinite(difference)) and np.all(np.isfinite(common))):
        raise BenchError("xp or xn holds NaN or infinite values")
    span = time[settled][-1] - time[settled][0]
    mean = np.trapezoid(common, time[settled]) / span
    powers = [np.trapezoid((result[f"v({name}p)"][settled] - result[f"v({name}n)"][settled]) ** 2, time[settled]) / span
              for name in ("l1", "l2")]
    if not np.all(np.isfinite(powers)) or powers[0] <= 0:
        raise BenchError(f"the filter outputs read powers of {powers}")
    falls = np.array(powcmp.strobe_falls(count, WINDOW))[WARMUP:]
    latch = np.interp(falls - 0.05e-9, time, result["v(xpcmp.lip)"] - result["v(xpcmp.lin)"])
    return {"share": sum(votes) / len(votes), "swing": float(np.ptp(difference)), "cm": float(mean),
            "latch": list(latch), "p1": float(powers[0]), "ratio": float(powers[1] / powers[0])}


def run(env, boost):
    lines, stop = deck(env, boost)
    _, result = bench.run(env.folder, f"balance_boost{boost}", lines, stop=stop)
    return measure(result, env.vdd)


def main():
    env = bench.environment()
    lowest, highest = 0, codes.BOOST_CODES - 1
    # the two codes are independent decks, one ngspice each, run side by side
    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        low, high = pool.submit(run, env, lowest), pool.submit(run, env, highest)
        low, high = low.result(), high.result()
    bench.report({
        "up_share_lowest": low["share"],
        "up_share_highest": high["share"],
        "latch_lowest_mv": min(low["latch"]) * 1e3,
        "latch_highest_mv": max(high["latch"]) * 1e3,
        "p2_over_p1_lowest": low["ratio"],
        "p2_over_p1_highest": high["ratio"],
        "lpf1_rms_lowest_mv": low["p1"] ** 0.5 * 1e3,
        "lpf1_rms_highest_mv": high["p1"] ** 0.5 * 1e3,
        "window_ns": WINDOW * 1e9,
        "ratio_code": RATIO_CODE,
        "votes": VOTES,
        "xp_swing_lowest_mv": low["swing"] * 1e3,
        "xp_swing_highest_mv": high["swing"] * 1e3,
        "xp_cm_mv": min(low["cm"], high["cm"]) * 1e3,
    })


if __name__ == "__main__":
    bench.main_guard(main, "balance")
