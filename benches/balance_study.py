#!/usr/bin/env python3
"""Linear balance study: P2/P1 of ideal balancing filters against boost code, both channels, every corner.

Writes doc/runs/balance_study.rst and doc/plots/balance.png (make balance-study).
"""

import argparse
import os
import concurrent.futures
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from ctle import BOOST_CODES, front_end, run_deck  # noqa: E402
from lepsa import corners, prbs, raw  # noqa: E402

UI = 62.5e-12
EDGE = 25e-12                      # 0 to 100 %, 15 ps from 20 to 80 %
LINE_SPACING = 1 / (127 * UI)      # PRBS7 repeats every 127 UI
LINES = 254                        # up to 32 GHz
SAMPLES_PER_UI = 64
LOW = {"corner_hz": 192e6, "gain": 2.3}
HIGH = {"corner_hz": 3.84e9, "gain": 1.3}
TARGET = 6.8
CORNERS = ("tt", "slow", "fast")
LENGTHS = ("long", "short")
CELLS = ("term", "ctle_stage", "bias")


def prbs7_line_spectrum(lines=LINES):
    """Complex amplitudes of the transmitter's PRBS7 at k / (127 UI), k = 1 to lines, for a +-1 swing."""
    bits = np.asarray(prbs.prbs7(127))
    wave = np.repeat(np.where(bits > 0, 1.0, -1.0), SAMPLES_PER_UI)
    width = int(round(EDGE / UI * SAMPLES_PER_UI))
    box = np.ones(width) / width
    wave = np.real(np.fft.ifft(np.fft.fft(wave) * np.fft.fft(box, len(wave))))
    return np.fft.rfft(wave)[1:lines + 1] / len(wave)


def first_order_power(line_power, frequency, corner_hz, gain):
    """Power at a first-order low-pass output, from the power of each spectral line."""
    return float(np.sum(line_power * gain ** 2 / (1 + (np.asarray(frequency) / corner_hz) ** 2)))


def power_ratio(spectrum, frequency, low=LOW, high=HIGH):
    """P2/P1: the power behind the 3.84 GHz filter over the power behind the 192 MHz filter."""
    line_power = np.abs(np.asarray(spectrum)) ** 2
    if line_power.shape != np.shape(frequency) or not np.all(np.isfinite(line_power)):
        raise ValueError("the spectrum and its frequencies do not match, or hold NaN")
    p1 = first_order_power(line_power, frequency, low["corner_hz"], low["gain"])
    p2 = first_order_power(line_power, frequency, high["corner_hz"], high["gain"])
    if p1 <= 0:
        raise ValueError("no power behind the low filter")
    return p2 / p1


def balance_code(ratios, target=TARGET):
    """Fractional code where the ratio crosses the target, or None when it never does."""
    ratios = np.asarray(ratios, dtype=float)
    if ratios.ndim != 1 or len(ratios) < 2 or not np.all(np.isfinite(ratios)):
        raise ValueError("the ratios must be a finite list of two or more codes")
    if np.any(np.diff(ratios) <= 0):
        raise ValueError("the ratio does not rise with the boost code")
    if not ratios[0] <= target <= ratios[-1]:
        return None
    return float(np.interp(target, ratios, np.arange(len(ratios))))


def study_deck(header, cells, length):
    """AC deck from the transmitter through one board channel to xp/xn, one write per boost code."""
    lines = ["* balance study: transmitter to xp/xn", f".include {header}", f".include {ROOT}/benches/params.inc",
             f".include {cells}", f".include {ROOT}/channel/section.sp", f".include {ROOT}/channel/{length}.sp",
             ".param code=0 sig=1 inj1=0 inj2=0"]
    source = front_end()
    moved = [line.replace("Rtxp txp padp", "Rtxp txp chp").replace("Rtxn txn padn", "Rtxn txn chn") for line in source]
    if sum(old != new for old, new in zip(source, moved)) != 2:
        raise RuntimeError("the front end's transmitter resistors were not found, so the channel can't go in")
    lines += moved + [f"xch chp chn padp padn channel_{length}", ".control", "set filetype=binary"]
    for code in range(BOOST_CODES):
        lines += [f"alterparam code={code}", "reset", f"ac lin {LINES} {LINE_SPACING} {LINES * LINE_SPACING}",
                  f"write response_{code}.raw v(xp) v(xn)"]
    return lines + [".endc"]


def front_end_responses(corner, length, folder):
    """Transmitter to xp/xn response at the PRBS7 lines for every boost code, channel in the deck."""
    header, _ = corners.write_header(corner, folder)
    cells = folder / "cells.spice"
    cells.write_text("\n".join((ROOT / "circuits" / f"{cell}.sp").read_text() for cell in CELLS))
    os.environ["SPICE_USERINIT_DIR"] = str(folder)
    raws = [f"response_{code}.raw" for code in range(BOOST_CODES)]
    plots = run_deck({"dir": str(folder)}, "study", study_deck(header, cells, length), raws)
    responses = [plots[name]["v(xp)"] - plots[name]["v(xn)"] for name in raws]
    return np.real(plots[raws[0]].scale), np.array(responses)


def study(corner, length, out):
    frequency, responses = front_end_responses(corner, length, Path(out) / f"{corner}_{length}")
    spectrum = prbs7_line_spectrum()
    return [power_ratio(spectrum * response, frequency) for response in responses]


def write_table(results, path):
    codes = range(BOOST_CODES)
    lines = ["Balance point against boost code", "================================", "",
             "Generated by ``make balance-study`` (benches/balance_study.py); do not edit.", "",
             "The transmitter's PRBS7 line spectrum (15 ps edges) through each board channel into term and both CTLE stages",
             "on transistors, as an AC run per boost code at the PRBS7 line frequencies. The filters are ideal",
             "first-order low-passes (192 MHz with gain 2.3, 3.84 GHz with gain 1.3), so this is the balance",
             "that a trimmed, linear filter pair and an exact comparator would find. The balance code is where",
             "P2/P1 crosses 6.8.", "",
             ".. list-table::", "   :header-rows: 1", "",
             "   * - corner", "     - channel", "     - balance code"]
    lines += [f"     - {code}" for code in codes]
    for (corner, length), ratios in results.items():
        crossing = balance_code(ratios)
        lines += [f"   * - {corner}", f"     - {length}", f"     - {'none' if crossing is None else f'{crossing:.2f}'}"]
        lines += [f"     - {ratio:.2f}" for ratio in ratios]
    Path(path).write_text("\n".join(lines) + "\n")


def plot(results, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    styles = {"tt": "-", "slow": "--", "fast": ":"}
    colours = {"long": "tab:red", "short": "tab:blue"}
    for (corner, length), ratios in results.items():
        axes.semilogy(range(BOOST_CODES), ratios, styles[corner], color=colours[length], label=f"{length}, {corner}")
    axes.axhline(TARGET, color="grey", linewidth=0.8)
    axes.set_xlabel("boost code")
    axes.set_ylabel("P2/P1, ideal filters")
    axes.set_title("Spectral balance against boost code (target 6.8)", fontsize=10)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=str(ROOT / "runs" / "balance_study"))
    parser.add_argument("--jobs", type=int, default=6)
    parser.add_argument("--table", default=str(ROOT / "doc" / "runs" / "balance_study.rst"))
    parser.add_argument("--plot", default=str(ROOT / "doc" / "plots" / "balance.png"))
    arguments = parser.parse_args()
    cases = [(corner, length) for corner in CORNERS for length in LENGTHS]
    with concurrent.futures.ProcessPoolExecutor(arguments.jobs) as pool:
        jobs = {case: pool.submit(study, *case, arguments.out) for case in cases}
        results = {case: job.result() for case, job in jobs.items()}
    for (corner, length), ratios in results.items():
        crossing = balance_code(ratios)
        print(f"{corner:5s} {length:5s} balance {'none' if crossing is None else f'{crossing:5.2f}'}  "
              + " ".join(f"{ratio:.2f}" for ratio in ratios))
    write_table(results, arguments.table)
    plot(results, arguments.plot)


if __name__ == "__main__":
    main()
