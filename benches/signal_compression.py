#!/usr/bin/env python3
"""Front-end compression under the lane's pad table: transistors against the model's tanh at the pad."""

import argparse
import concurrent.futures
import re
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import model  # noqa: E402
import op  # noqa: E402
from lepsa import bench, corners, raw  # noqa: E402
from lepsa.model import equations  # noqa: E402
from lepsa.model.link import Response  # noqa: E402

CELLS = ("term", "ctle_stage", "bias")
SMALL = 0.1
SMALL_PAD = 0.02
# pad level of the model bench's static points, the transmitter's full swing into a matched pad
FULL_PAD = 0.4


def crossings(time, wave):
    index = np.flatnonzero(np.sign(wave[:-1]) != np.sign(wave[1:]))
    return time[index] - wave[index] * (time[index + 1] - time[index]) / (wave[index + 1] - wave[index])


def head(env, time, wave, boost):
    lines = op.signal_deck(env, time, wave, boost)
    return lines[:lines.index(".control")]


def compare(corner, folder, boost):
    """Static and transient figures of one corner, every transient resampled on the large run's time points."""
    folder = Path(folder) / corner
    header, vdd = corners.write_header(corner, folder)
    netlist = folder / "cells.spice"
    netlist.write_text("\n".join((ROOT / "circuits" / f"{cell}.sp").read_text() for cell in CELLS))
    env = bench.Environment(folder, str(header), str(netlist), vdd, corner)
    time, wave = op.pad_wave()
    peak = float(np.max(np.abs(wave)))

    # pad over open-circuit drive at DC
    text, _ = bench.run(folder, "ratio", head(env, time, wave, boost) + [
        ".control", "alterparam vdm=1", "reset", "op", "let pad_ratio = v(padp)-v(padn)", "echo ratio $&pad_ratio",
        ".endc"], raw_file=False)
    drive = 1 / float(re.search(r"^ratio (\S+)", text, re.MULTILINE).group(1))

    # static points, then the table at full and small scale
    control = [".control", "set filetype=binary"]
    levels = (-SMALL_PAD, SMALL_PAD, -peak, peak, -FULL_PAD, FULL_PAD)
    for index, level in enumerate(levels):
        control += [f"alterparam vdm={drive * level:.6g}", "reset", "op", "let pad = v(padp)-v(padn)",
                    "let out = v(xp)-v(xn)", f"echo static {index} $&pad $&out"]
    control += ["alterparam vdm=0"]
    for tag, factor in (("large", 1), ("small", SMALL)):
        control += [f"alterparam padscale={drive * factor:.6g}", "reset", "save v(padp) v(padn) v(xp) v(xn)",
                    f"tran 1p {time[-1]:.4e} 0 {op.SIGNAL_STEP:.4e}", f"write {tag}.raw v(padp) v(padn) v(xp) v(xn)"]
    text, _ = bench.run(folder, "compare", head(env, time, wave, boost) + control + [".endc"], raw_file=False)
    static = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) == 4 and words[0] == "static":
            static[int(words[1])] = (float(words[2]), float(words[3]))
    if len(static) != len(levels):
        raise bench.BenchError(f"{corner}: {len(static)} of {len(levels)} static points")

    def secant(low, high):
        return (static[high][1] - static[low][1]) / (static[high][0] - static[low][0])

    small_gain = secant(0, 1)
    limit = equations.compression_limit((static[5][0] - static[4][0]) / 2, secant(4, 5) / small_gain)
    pad_peak = (static[3][0] - static[2][0]) / 2

    # the model's tanh at the pad, then the front end's small-signal response
    model_wave = limit * np.tanh(wave / limit)
    bench.run(folder, "model", head(env, time, model_wave, boost) + [
        ".control", "set filetype=binary", f"alterparam padscale={drive * SMALL:.6g}", "reset",
        "save v(padp) v(padn) v(xp) v(xn)", f"tran 1p {time[-1]:.4e} 0 {op.SIGNAL_STEP:.4e}",
        "write model.raw v(padp) v(padn) v(xp) v(xn)", ".endc"], raw_file=False)

    large = raw.read(folder / "large.raw")
    grid = large.scale
    outputs = {"transistor": large["v(xp)"] - large["v(xn)"]}
    for tag in ("small", "model"):
        run = raw.read(folder / f"{tag}.raw")
        outputs["linear" if tag == "small" else tag] = np.interp(grid, run.scale, run["v(xp)"] - run["v(xn)"]) / SMALL
    linear_span = np.ptp(outputs["linear"])
    late = {name: 1e12 * np.max(np.abs(crossings(grid, wave) - crossings(grid, outputs["linear"])))
            for name, wave in outputs.items() if len(crossings(grid, wave)) == len(crossings(grid, outputs["linear"]))}
    return {
        "static_at_peak": secant(2, 3) / small_gain,
        "model_at_peak": limit * np.tanh(pad_peak / limit) / pad_peak,
        "pad_peak": pad_peak,
        "spans": {name: np.ptp(wave) / linear_span for name, wave in outputs.items()},
        "peaks": {name: float(np.max(np.abs(wave))) for name, wave in outputs.items()},
        "late_ps": late,
    }


def degeneration_headroom(corner, folder, ohms):
    """Headroom of every device in bench op's signal run with ctle_stage's Rdeg set to ohms."""
    folder = Path(folder) / f"{corner}_rdeg_{ohms:g}"
    header, vdd = corners.write_header(corner, folder)
    text = "\n".join((ROOT / "circuits" / f"{cell}.sp").read_text() for cell in CELLS)
    changed, count = re.subn(r"^(Rdeg sp sn) \{\S+\*rscale\}$", rf"\1 {{{ohms:g}*rscale}}", text, flags=re.MULTILINE)
    if count != 1:
        raise bench.BenchError("Rdeg was not found in ctle_stage")
    (folder / "cells.spice").write_text(changed)
    env = bench.Environment(folder, str(header), str(folder / "cells.spice"), vdd, corner)
    headroom, _ = op.signal_headrooms(env)
    return headroom


def model_ratios(corner, folder, codes, term_trim=8):
    """{code: (P2/P1 with the model's front-end limit, without it)} on the long channel, nominal filters."""
    folder = Path(folder) / f"{corner}_model"
    header, vdd = corners.write_header(corner, folder)
    netlist = folder / "cells.spice"
    netlist.write_text("\n".join((ROOT / "circuits" / f"{cell}.sp").read_text() for cell in CELLS))
    env = bench.Environment(folder, str(header), str(netlist), vdd, corner)
    frequency, gains, impedances, full_swing, compression = model.frontend_figures(env, term_trim)
    ratios = {}
    for code in codes:
        pair = []
        for limited in (compression, [1.0] * len(compression)):
            params = SimpleNamespace(frontend_frequency_hz=frequency, frontend_gain=gains,
                                     frontend_impedance_ohm=impedances, frontend_full_swing_v=full_swing,
                                     frontend_compression=limited, slicer_aperture_ps=0.0)
            response = Response(params, "long", code)
            pair.append(equations.squared_power_ratio(response.line_power, response.line_frequency,
                                                      2.3, 192e6, 1.3, 3.84e9))
        ratios[code] = tuple(pair)
    return ratios


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corners", default="slow,fast")
    parser.add_argument("--boost", type=int, default=9)
    parser.add_argument("--out", default=str(ROOT / "build" / "signal_compression"))
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--degeneration", help="Rdeg values in ohm, as 350,1400: bench op's signal run at each")
    parser.add_argument("--model-codes", help="boost codes, as 8,9: the model's P2/P1 with and without its limit")
    args = parser.parse_args()
    names = args.corners.split(",")
    if args.model_codes:
        codes = [int(code) for code in args.model_codes.split(",")]
        with concurrent.futures.ProcessPoolExecutor(args.jobs) as pool:
            runs = pool.map(model_ratios, names, [args.out] * len(names), [codes] * len(names))
            for name, ratios in zip(names, runs):
                for code, (limited, linear) in ratios.items():
                    print(f"{name}: boost {code}, model P2/P1 {limited:.3f} with its limit, {linear:.3f} without, "
                          f"{100 * (limited / linear - 1):+.1f} %")
        return
    if args.degeneration:
        cases = [(name, float(ohms)) for name in names for ohms in args.degeneration.split(",")]
        with concurrent.futures.ProcessPoolExecutor(args.jobs) as pool:
            runs = pool.map(degeneration_headroom, *zip(*[(name, args.out, ohms) for name, ohms in cases]))
            for (name, ohms), headroom in zip(cases, runs):
                worst = min(headroom, key=headroom.get)
                pair = min(headroom["ctle1_nip"], headroom["ctle1_nin"])
                print(f"{name}: Rdeg {ohms:g} ohm, worst {worst} {1e3 * headroom[worst]:.1f} mV, "
                      f"ctle1's input pair {1e3 * pair:.1f} mV")
        return
    with concurrent.futures.ProcessPoolExecutor(args.jobs) as pool:
        results = dict(zip(names, pool.map(compare, names, [args.out] * len(names), [args.boost] * len(names))))
    print(f"boost {args.boost}; static secant gain over small-signal gain at the table's peak pad level, "
          "then the transient's xp/xn against 10 times the run at a tenth of the table")
    for name, result in results.items():
        print(f"{name}: pad {result['pad_peak']:.4f} V, static {result['static_at_peak']:.4f}, "
              f"model's tanh {result['model_at_peak']:.4f}")
        for tag in ("linear", "model", "transistor"):
            late = result["late_ps"].get(tag)
            print(f"  {tag:10s} peak {1e3 * result['peaks'][tag]:6.1f} mV, span {result['spans'][tag]:.4f} of linear, "
                  f"largest crossing shift {'-' if late is None else f'{late:.1f}'} ps")


if __name__ == "__main__":
    main()
