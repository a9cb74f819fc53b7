#!/usr/bin/env python3
"""Balance study: P2/P1 against boost code on both channels at every corner, and the compression of the front end and
the transistor filters.

Writes doc/runs/balance_study.rst and doc/plots/balance.png (make balance-study).
"""

import argparse
import datetime
import concurrent.futures
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import lpf  # noqa: E402
from ctle import BOOST_CODES, front_end, read_raws  # noqa: E402
from lepsa import bench, corners, prbs, rst  # noqa: E402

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
CELLS = ("term", "ctle_stage", "bias", "lpf", "calcmp", "taucal")

# transistor filters on the lane's signal: 16 dB channel at tt, 0.8 Vppd open-circuit swing
SWING = 0.8
LINEARITY_CORNER = "tt"
LINEARITY_CODES = (0, 9, 15)
WARMUP_UI = 160                    # channel, filters and comparator inputs settle
WINDOW_UI = 2 * 127
# A 1 ps step limit stopped every code at 7.925 ns on a transmitter edge ("timestep too small");
# 2 ps runs through, as the stored-waveform runs of the first lane did.
TIME_STEP = "1p"
MAX_STEP = "2p"

# the front end's compression at each corner's balance point, on the long channel
COMPRESSION_LENGTH = "long"


def prbs7_line_spectrum(lines=LINES):
    """Complex amplitudes of the transmitter's PRBS7 at k / (127 UI), k = 1 to lines, for a +-1 swing."""
    bits = np.asarray(prbs.prbs7(127))
    wave = np.repeat(np.where(bits > 0, 1.0, -1.0), SAMPLES_PER_UI)
    width = int(round(EDGE / UI * SAMPLES_PER_UI))
    box = np.ones(width) / width
    wave = np.real(np.fft.ifft(np.fft.fft(wave) * np.fft.fft(box, len(wave))))
    return np.fft.rfft(wave)[1:lines + 1] / len(wave)


def first_order(frequency, corner_hz, gain):
    return gain / (1 + 1j * np.asarray(frequency) / corner_hz)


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


def study_env(corner, folder):
    """Corner header, front-end cells and start-up file in folder, as signoff would hand them to a bench."""
    folder.mkdir(parents=True, exist_ok=True)
    header, vdd = corners.write_header(corner, folder)
    cells = folder / "cells.spice"
    cells.write_text("\n".join((ROOT / "circuits" / f"{cell}.sp").read_text() for cell in CELLS))
    return bench.Environment(folder=folder, header=str(header), netlist=str(cells), vdd=vdd, corner=corner)


def study_deck(env, length):
    """AC deck from the transmitter through one board channel to xp/xn, one write per boost code."""
    lines = bench.deck_head("balance study: transmitter to xp/xn", env,
                            [ROOT / "channel" / "section.sp", ROOT / "channel" / f"{length}.sp"])
    lines += [".param code=0 sig=1 inj1=0 inj2=0"]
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
    env = study_env(corner, folder)
    raws = [f"response_{code}.raw" for code in range(BOOST_CODES)]
    for name in raws:
        (folder / name).unlink(missing_ok=True)
    bench.run(folder, "study", study_deck(env, length), raw_file=False)
    plots = read_raws(folder, raws)
    responses = [plots[name]["v(xp)"] - plots[name]["v(xn)"] for name in raws]
    return np.real(plots[raws[0]].scale), np.array(responses)


def study(corner, length, out):
    frequency, responses = front_end_responses(corner, length, Path(out) / f"{corner}_{length}")
    return frequency, prbs7_line_spectrum()[None, :] * responses


def trimmed_filters(corner, out):
    """Small-signal gains and corners of the transistor filters at the code that would be trimmed in."""
    env = study_env(corner, Path(out) / f"{corner}_filters")
    picked = lpf.taucal_code(env)
    _, _, frequency, gains = lpf.sweep(env, range(lpf.TRIM_CODES))
    by_code = {code: lpf.pair_figures(frequency, gains, code) for code in range(lpf.TRIM_CODES)}
    trim = lpf.nearest_code(by_code) if picked is None else picked
    figures = by_code[trim]
    return trim, {"corner_hz": figures["corner1_hz"], "gain": figures["gain1"]}, \
        {"corner_hz": figures["corner2_hz"], "gain": figures["gain2"]}


def transmitter_pwl(bits, common_mode, sign):
    """Thevenin voltage of one side, linear edges centred on the bit boundaries."""
    level = np.where(np.asarray(bits) > 0, 1.0, -1.0)
    times, values = [0.0], [level[0]]
    for index in np.flatnonzero(np.diff(level)) + 1:
        boundary = index * UI
        times += [boundary - EDGE / 2, boundary + EDGE / 2]
        values += [level[index - 1], level[index]]
    times.append(len(level) * UI)
    values.append(level[-1])
    return "pwl(" + " ".join(f"{t:.5e} {common_mode + sign * SWING / 2 * v:.5f}" for t, v in zip(times, values)) + ")"


def lane_signal_deck(env, code, trim, length="long"):
    """Transient from the transmitter through the channel, term and both CTLE stages into both filters,
    each with the comparator's input replica, over the warm-up and two PRBS7 periods."""
    stop = (WARMUP_UI + WINDOW_UI) * UI
    bits = prbs.prbs7(WARMUP_UI + WINDOW_UI + 2)
    lines = bench.deck_head("balance study: the lane's signal through the transistor filters", env,
                            [ROOT / "channel" / "section.sp", ROOT / "channel" / f"{length}.sp"])
    lines += [f".param code={code} sig=0 inj1=0 inj2=0"]
    replaced = {"Vtxp": f"Vtxp txp 0 {transmitter_pwl(bits, 0.45 * env.vdd / 0.7, 1)}",
                "Vtxn": f"Vtxn txn 0 {transmitter_pwl(bits, 0.45 * env.vdd / 0.7, -1)}",
                "Rtxp": "Rtxp txp chp 50", "Rtxn": "Rtxn txn chn 50"}
    source = front_end()
    body = [replaced.get(line.split(" ")[0], line) for line in source if not line.startswith("Cfilter_")]
    if sum(line.split(" ")[0] in replaced for line in source) != 4 or len(body) != len(source) - 2:
        raise RuntimeError("the front end's transmitter or filter load lines were not found")
    lines += body + [f"xch chp chn padp padn channel_{length}", "Vdd_lpf vdd_lpf 0 {vdd}", "Vdd vdd 0 {vdd}",
                     "Vlog hi 0 {vdd}", "Vq vq 0 {0.38*vdd/0.7}", "Vqs qs 0 {0.2*vdd/0.7}"]
    for tag, values, load in lpf.FILTERS:
        lines += lpf.loaded_filter(tag, "xp xn", trim, values, load, "vdd_lpf")
    lines += [".save v(xp) v(xn) v(lp) v(ln) v(hp) v(hn)", f".tran {TIME_STEP} {stop:.6e} 0 {MAX_STEP}"]
    return lines, stop


def window_spectrum(time, wave, start, span, points):
    """One-sided spectrum of a wave resampled over exactly one window; the window must be a pattern period."""
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if time.shape != wave.shape or len(time) < 2 or not np.all(np.isfinite(wave)):
        raise ValueError("the wave and its time points do not match, or hold NaN")
    if time[0] > start or time[-1] < start + span * (1 - 1e-9):
        raise ValueError("the window is not inside the simulated time")
    grid = start + np.arange(points) * span / points
    return np.fft.rfftfreq(points, span / points), np.fft.rfft(np.interp(grid, time, wave)) / points


def ac_power(spectrum):
    """Power without the mean: the comparator's inputs are AC coupled."""
    return 2 * float(np.sum(np.abs(np.asarray(spectrum)[1:]) ** 2))


def filter_ratios(time, drive, low, high, start, span, filters, points=WINDOW_UI * SAMPLES_PER_UI):
    """P2/P1 at the transistor filters' outputs, and of two first-order filters (low, high) applied to
    the drive, over one window."""
    frequency, source = window_spectrum(time, drive, start, span, points)
    _, out1 = window_spectrum(time, low, start, span, points)
    _, out2 = window_spectrum(time, high, start, span, points)
    ideal1 = ac_power(source * first_order(frequency, filters[0]["corner_hz"], filters[0]["gain"]))
    ideal2 = ac_power(source * first_order(frequency, filters[1]["corner_hz"], filters[1]["gain"]))
    if ideal1 <= 0 or ac_power(out1) <= 0:
        raise ValueError("no power behind the low filter")
    return ac_power(out2) / ac_power(out1), ideal2 / ideal1


def linearity(code, trim, own, out, corner=LINEARITY_CORNER):
    """The lane's signal at one boost code through the transistor filters, against ideal filters."""
    env = study_env(corner, Path(out) / f"linearity_{corner}_{code}")
    lines, stop = lane_signal_deck(env, code, trim)
    _, result = bench.run(env.folder, "lane_signal", lines, stop=stop)
    time = result.scale
    drive = np.real(result["v(xp)"] - result["v(xn)"])
    low = np.real(result["v(lp)"] - result["v(ln)"])
    high = np.real(result["v(hp)"] - result["v(hn)"])
    start, span = WARMUP_UI * UI, WINDOW_UI * UI
    transistor, ideal = filter_ratios(time, drive, low, high, start, span, (LOW, HIGH))
    _, small_signal = filter_ratios(time, drive, low, high, start, span, own)
    inside = time >= start
    return {"swing": float(np.ptp(drive[inside])), "ideal": ideal, "small_signal": small_signal,
            "transistor": transistor}


def bracket(ratios, target=TARGET):
    """The two neighbouring codes whose linear ratios straddle the target."""
    code = balance_code(ratios, target)
    if code is None:
        raise ValueError("the linear ratios never cross the target")
    low = min(int(np.floor(code)), len(ratios) - 2)
    return low, low + 1


def compressed_balance(codes, ratios, target=TARGET):
    """Fractional code where the transient's ratios at two neighbouring codes cross the target, None outside them."""
    low, high = codes
    if high != low + 1 or len(ratios) != 2:
        raise ValueError("the compressed balance needs the ratios of two neighbouring codes")
    code = balance_code(ratios, target)
    return None if code is None else low + code


def ratios_of(spectra, frequency, low=LOW, high=HIGH):
    return [power_ratio(spectrum, frequency, low, high) for spectrum in spectra]


def code_text(ratios):
    crossing = balance_code(ratios)
    return "none" if crossing is None else f"{crossing:.2f}"


def write_table(results, filters, checks, path, today, compressed=None):
    codes = list(range(BOOST_CODES))
    lines = ["Balance point against boost code", "================================", "",
             f"Generated by ``make balance-study`` (benches/balance_study.py) on {today}; do not edit.", "",
             "The transmitter's PRBS7 line spectrum (15 ps edges) goes through each board channel into term and both",
             "CTLE stages on transistors, as an AC run per boost code at the PRBS7 line frequencies. The first",
             "balance code uses ideal first-order filters (192 MHz with gain 2.3, 3.84 GHz with gain 1.3). The",
             "second uses the transistor filters' small-signal gains and corners at the trim code that taucal",
             "settles at in that corner, so it carries their ratio and corner errors but not their compression.",
             "The balance code is where P2/P1 crosses 6.8, and the ratios per code are those of the ideal filters.", ""]
    rows = [[corner, length, code_text(ratios["ideal"]), code_text(ratios["trimmed"])]
            + [f"{ratio:.2f}" for ratio in ratios["ideal"]] for (corner, length), ratios in results.items()]
    lines += rst.list_table(["corner", "channel", "balance code", "trimmed filters"] + [str(code) for code in codes],
                            rows) + [""]
    lines += ["Transistor filters", "------------------", "",
              "Small-signal figures of the filters at the trim code used above, from the lpf bench's AC deck.", ""]
    rows = [[corner, str(trim), f"{low['gain']:.3f}", f"{high['gain']:.3f}", f"{low['gain'] / high['gain']:.3f}",
             f"{low['corner_hz'] / 1e6:.1f}", f"{high['corner_hz'] / 1e9:.3f}"]
            for corner, (trim, low, high) in filters.items()]
    lines += rst.list_table(["corner", "trim code", "gain1", "gain2", "ratio", "corner1 (MHz)", "corner2 (GHz)"],
                            rows) + [""]
    lines += ["Compression on the lane's signal", "--------------------------------", "",
              f"A transient at {LINEARITY_CORNER} from the transmitter (0.8 Vppd into a matched load, 50 ohm per side)",
              "through the 16 dB channel, term and both CTLE stages into both transistor filters, each loaded with the",
              f"comparator's input replica, at the trim code above. After {WARMUP_UI} UI of warm-up, P2/P1 of the",
              "filter outputs over two PRBS7 periods is compared with first-order filters applied to the same",
              "xp/xn waveform: nominal ones (2.3, 1.3, 192 MHz, 3.84 GHz), and ones with the transistor filters'",
              "own small-signal gains and corners, whose error is the compression alone.", ""]
    rows = [[str(code), f"{1e3 * check['swing']:.0f}", f"{check['ideal']:.3f}", f"{check['small_signal']:.3f}",
             f"{check['transistor']:.3f}", f"{100 * (check['transistor'] / check['ideal'] - 1):+.1f}",
             f"{100 * (check['transistor'] / check['small_signal'] - 1):+.1f}"] for code, check in checks.items()]
    lines += rst.list_table(["boost code", "xp/xn (mVpp)", "ideal", "small-signal", "transistor",
                             "error (%)", "compression (%)"], rows) + [""]
    if compressed:
        lines += ["Front end's compression at the balance point", "----------------------------------------------", "",
                  "The same transient on the 16 dB channel at every corner, at the two codes around the balance code",
                  "above. The ideal filters are applied to the transient's xp/xn waveform, so against the AC run of the",
                  "same code the ratio moves by the compression of term and both CTLE stages alone. At the lane's",
                  "largest pad swing every CTLE pair leaves saturation (row ctle_signal_headroom of bench op).", ""]
        rows = []
        for corner, (codes, runs, linear_code, code) in compressed.items():
            for index, boost in enumerate(codes):
                ac = results[(corner, COMPRESSION_LENGTH)]["ideal"][boost]
                rows.append([corner, str(boost), f"{1e3 * runs[index]['swing']:.0f}", f"{ac:.3f}",
                             f"{runs[index]['ideal']:.3f}", f"{100 * (runs[index]['ideal'] / ac - 1):+.1f}",
                             f"{linear_code:.2f}",
                             "outside" if code is None else f"{code:.2f}"])
        lines += rst.list_table(["corner", "boost code", "xp/xn (mVpp)", "AC", "transient", "change (%)",
                                 "balance code, AC", "balance code, transient"], rows) + [""]
    Path(path).write_text("\n".join(lines))


def plot(results, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    styles = {"tt": "-", "slow": "--", "fast": ":"}
    colours = {"long": "tab:red", "short": "tab:blue"}
    for (corner, length), ratios in results.items():
        axes.semilogy(range(BOOST_CODES), ratios["ideal"], styles[corner], color=colours[length], label=f"{length}, {corner}")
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
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--table", default=str(ROOT / "doc" / "runs" / "balance_study.rst"))
    parser.add_argument("--plot", default=str(ROOT / "doc" / "plots" / "balance.png"))
    arguments = parser.parse_args()
    cases = [(corner, length) for corner in CORNERS for length in LENGTHS]
    with concurrent.futures.ProcessPoolExecutor(arguments.jobs) as pool:
        fronts = {case: pool.submit(study, *case, arguments.out) for case in cases}
        trims = {corner: pool.submit(trimmed_filters, corner, arguments.out) for corner in CORNERS}
        filters = {corner: job.result() for corner, job in trims.items()}
        results = {}
        for (corner, length), job in fronts.items():
            frequency, spectra = job.result()
            _, low, high = filters[corner]
            results[(corner, length)] = {"ideal": ratios_of(spectra, frequency),
                                         "trimmed": ratios_of(spectra, frequency, low, high)}
        brackets = {corner: bracket(results[(corner, COMPRESSION_LENGTH)]["ideal"]) for corner in CORNERS}
        runs = {(LINEARITY_CORNER, code) for code in LINEARITY_CODES}
        runs |= {(corner, code) for corner, codes in brackets.items() for code in codes}
        jobs = {}
        for corner, code in sorted(runs):
            trim, low, high = filters[corner]
            jobs[(corner, code)] = pool.submit(linearity, code, trim, (low, high), arguments.out, corner)
        transients = {key: job.result() for key, job in jobs.items()}
    checks = {code: transients[(LINEARITY_CORNER, code)] for code in LINEARITY_CODES}
    compressed = {}
    for corner, codes in brackets.items():
        pair = [transients[(corner, code)] for code in codes]
        compressed[corner] = (codes, pair, balance_code(results[(corner, COMPRESSION_LENGTH)]["ideal"]),
                              compressed_balance(codes, [run["ideal"] for run in pair]))
    for (corner, length), ratios in results.items():
        print(f"{corner:5s} {length:5s} balance {code_text(ratios['ideal']):>5s} trimmed {code_text(ratios['trimmed']):>5s}  "
              + " ".join(f"{ratio:.2f}" for ratio in ratios["ideal"]))
    for code, check in checks.items():
        print(f"code {code:2d}: xp/xn {1e3 * check['swing']:.0f} mVpp, P2/P1 ideal {check['ideal']:.3f}, "
              f"small-signal {check['small_signal']:.3f}, transistor {check['transistor']:.3f}")
    for corner, (codes, pair, linear_code, code) in compressed.items():
        print(f"{corner:5s} codes {codes}: transient P2/P1 " + " ".join(f"{run['ideal']:.3f}" for run in pair)
              + f", balance {linear_code:.2f} linear, " + ("outside" if code is None else f"{code:.2f}") + " compressed")
    write_table(results, filters, checks, arguments.table, datetime.date.today().isoformat(), compressed)
    plot(results, arguments.plot)


if __name__ == "__main__":
    main()
