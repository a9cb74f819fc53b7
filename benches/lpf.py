#!/usr/bin/env python3
"""Balancing filters: gains, gain ratio, corners, trim code, input capacitance and power."""

import importlib.util
import math
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from lepsa import raw  # noqa: E402
from lepsa.bench import BenchError, deck_head, environment, main_guard, report, run  # noqa: E402

# instance values, the same as in the lane, and the route to the comparator
# cext counts the comparator's inputs and 1.5 times the route with its local estimate, so that
# the filters sit between the two wire loads; lpf2's cload was then centred on the corners.
LOW = {"rload": "5.81k", "cload": "153.5f", "cext": "29.1f", "scale": "1", "route": "l1p"}
HIGH = {"rload": "1.5825k", "cload": "24.55f", "cext": "6.71f", "scale": "2", "route": "l2p"}
TARGET_LOW = 192e6
TARGET_HIGH = 3.84e9
NOMINAL_CODE = 8
TRIM_CODES = 16
SOURCE_RESISTANCE = 320  # ctle output
COMMON_MODE = 0.45
CIN_FREQUENCY = 1e9

# replica of the comparator inputs: coupling, shunt and gate load, and the common-mode
# pickoff that hangs twice that network on the two outputs together
LOW_LOAD = {"coupling": "16f", "shunt": "24f", "fins": 127, "bias": "1meg"}
HIGH_LOAD = {"coupling": "3.3f", "shunt": "18.1f", "fins": 68, "bias": "470k"}
FILTERS = (("l", LOW, LOW_LOAD), ("h", HIGH, HIGH_LOAD))


def load_lines(tag, node, load):
    return [
        f"Cc{tag} {node} k{tag} {{{load['coupling']}*cscale}}",
        f"Ca{tag} k{tag} 0 {{{load['shunt']}*cscale}}",
        f"Rb{tag} k{tag} vq {{{load['bias']}*rscale}}",
        f"Ng{tag} qs k{tag} qs 0 nmos_lvt l=20n nfin={load['fins']}",
    ]


def pickoff_lines(tag, plus, minus, load):
    return [
        f"Ccp{tag} {plus} m{tag} {{{load['coupling']}*cscale}}",
        f"Ccn{tag} {minus} m{tag} {{{load['coupling']}*cscale}}",
        f"Ca{tag} m{tag} 0 {{2*{load['shunt']}*cscale}}",
        f"Rb{tag} m{tag} vq {{{load['bias']}*rscale/2}}",
        f"Ng{tag} qs m{tag} qs 0 nmos_lvt l=20n nfin={2 * load['fins']}",
    ]


def short_lines(tag, plus, minus):
    """The comparator's auto-zero switch across the outputs, off."""
    return [f"Nzn{tag} {plus} 0 {minus} 0 nmos_lvt l=20n nfin=16",
            f"Nzp{tag} {plus} vdd {minus} vdd pmos_lvt l=20n nfin=16"]


def trim_wires(code):
    if not 0 <= code < TRIM_CODES:
        raise BenchError(f"trim code {code} is outside 0 to {TRIM_CODES - 1}")
    return " ".join("hi" if (code >> bit) & 1 else "0" for bit in range(4))


def loaded_filter(name, inputs, code, values, load, supply="vdd"):
    """One filter instance with the comparator's inputs, pickoff and auto-zero switch on its outputs."""
    plus, minus = f"{name}p", f"{name}n"
    lines = [f"x{name} {inputs} {plus} {minus} {trim_wires(code)} vbn {supply} 0 lpf "
             f"rload={values['rload']} cload={values['cload']} cext={values['cext']} scale={values['scale']}"]
    lines += load_lines(plus, plus, load) + load_lines(minus, minus, load)
    lines += pickoff_lines(name + "m", plus, minus, load)
    lines += [f"Cw{node} {node} 0 {{cwire+route_{values['route']}}}" for node in (plus, minus)]
    return lines + short_lines(name, plus, minus)


def sweep_deck(env, codes, probe_input=False):
    """AC deck with both filters at each code; the pair at the first code has its own supplies."""
    lines = deck_head("balancing filters, AC at each trim code", env) + [
        "Vdd vdd 0 {vdd}",
        "Vddl vddl 0 {vdd}",
        "Vddh vddh 0 {vdd}",
        "Vlog hi 0 {vdd}",
        "Vddb vddb 0 {vdd}",
        "xbias vbn vddb 0 bias",
        "Vq vq 0 {0.38*vdd/0.7}",
        "Vqs qs 0 {0.2*vdd/0.7}",
        f"Vcm cm 0 {{{COMMON_MODE}*vdd/0.7}}",
        "Vin sp cm dc 0 ac 0.5",
        "Ein sn cm sp cm -1",
        f"Rsp sp ip {SOURCE_RESISTANCE}",
        f"Rsn sn in {SOURCE_RESISTANCE}",
    ]
    vectors = ["v(ip)", "v(in)"]
    for code in codes:
        for tag, values, load in FILTERS:
            supply = {"l": "vddl", "h": "vddh"}[tag] if code == codes[0] else "vdd"
            lines += loaded_filter(f"{tag}{code}", "ip in", code, values, load, supply)
            vectors += [f"v({tag}{code}p)", f"v({tag}{code}n)"]
    control = [".control", "set filetype=binary", "op",
               "echo supply vddl $&i(vddl)", "echo supply vddh $&i(vddh)"]
    if probe_input:
        # one low filter on its own ideal source, for the input capacitance
        lines += ["Vcin cp cm dc 0 ac 0.5", "Ecin cn cm cp cm -1"]
        lines += loaded_filter("cin", "cp cn", codes[0], LOW, LOW_LOAD)
        vectors.append("i(vcin)")
    control += ["ac dec 40 1e6 1e11", f"write lpf_ac.raw {' '.join(vectors)}", ".endc"]
    return lines + control


def supply_currents(log):
    currents = {}
    for name in ("vddl", "vddh"):
        found = re.findall(rf"^supply {name} (\S+)\s*$", log, re.MULTILINE)
        try:
            currents[name] = float(found[0]) if len(found) == 1 else math.nan
        except ValueError:
            currents[name] = math.nan
    if not all(math.isfinite(value) for value in currents.values()):
        raise BenchError(f"supply currents not found in the log, or not finite: {currents}")
    return currents


def responses(plot, codes):
    """(tag, code) -> |v(out)| / |v(in)| over the sweep, from the AC plot."""
    frequency = np.asarray(plot.scale, dtype=float)
    drive = np.abs(plot["v(ip)"] - plot["v(in)"])
    if drive.shape != frequency.shape or not (np.all(np.isfinite(drive)) and np.all(drive > 0)):
        raise BenchError("the filters' drive holds NaN, infinite or zero points")
    gains = {}
    for code in codes:
        for tag, _, _ in FILTERS:
            gains[(tag, code)] = np.abs(plot[f"v({tag}{code}p)"] - plot[f"v({tag}{code}n)"]) / drive
    for gain in gains.values():
        if gain.shape != frequency.shape or not np.all(np.isfinite(gain)):
            raise BenchError("ac data holds NaN or infinite points, or is cut short")
    return frequency, gains


def corner(frequency, gain):
    """-3 dB frequency by log interpolation; fails when the response never falls 3 dB."""
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=float)
    if len(gain) < 2 or gain.shape != frequency.shape:
        raise BenchError(f"{gain.shape} gain points for {frequency.shape} frequencies")
    if not (np.all(np.isfinite(gain)) and np.all(np.isfinite(frequency))):
        raise BenchError("the response holds NaN or infinite points")
    if not (gain[0] > 0 and np.all(frequency > 0) and np.all(np.diff(frequency) > 0)):
        raise BenchError("the sweep is not ascending in frequency from a positive gain")
    limit = gain[0] / math.sqrt(2)
    below = np.nonzero(gain < limit)[0]
    if len(below) == 0 or below[0] == 0:
        raise BenchError("response never falls 3 dB inside the sweep")
    k = below[0]
    x0, x1 = math.log(frequency[k - 1]), math.log(frequency[k])
    y0, y1 = gain[k - 1], gain[k]
    return math.exp(x0 + (limit - y0) * (x1 - x0) / (y1 - y0))


def pair_figures(frequency, gains, code):
    """Gains and -3 dB corners of both filters at one code."""
    return {"gain1": float(gains[("l", code)][0]), "gain2": float(gains[("h", code)][0]),
            "corner1_hz": corner(frequency, gains[("l", code)]),
            "corner2_hz": corner(frequency, gains[("h", code)])}


def corner_error(figures):
    """Worst relative error of the two corners against their targets, with both signed errors."""
    low = figures["corner1_hz"] / TARGET_LOW - 1
    high = figures["corner2_hz"] / TARGET_HIGH - 1
    return max(abs(low), abs(high)), low, high


def nearest_code(by_code):
    """Code whose worst corner error is smallest."""
    if not by_code:
        raise BenchError("no trim code was measured")
    return min(sorted(by_code), key=lambda code: corner_error(by_code[code])[0])


def taucal_code(env):
    """Code the time-constant calibration settles at, or None while benches/taucal.py is not built."""
    path = ROOT / "benches" / "taucal.py"
    if not path.exists():
        return None
    spec = importlib.util.spec_from_file_location("taucal_bench", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    from lepsa.model.parameters import Calibration, ParameterError
    figures = module.taucal_figures(env)
    try:
        return Calibration(margin_mv=figures["margin_mv"], offset_mv=figures["offset_mv"], quantity=figures["tau_ps"],
                           target=figures["target_ps"]).settled_code()
    except (KeyError, TypeError, ParameterError) as problem:
        raise BenchError(f"taucal figures are not usable: {problem!r}")


def sweep(env, codes, probe_input=False):
    codes = list(codes)
    log, _ = run(env.folder, "lpf", sweep_deck(env, codes, probe_input), raw_file=False)
    try:
        plot = raw.read(env.folder / "lpf_ac.raw")
    except raw.RawError as problem:
        raise BenchError(f"lpf: {problem}")
    frequency, gains = responses(plot, codes)
    return log, plot, frequency, gains


def filter_figures(env, trim):
    """Gains and corners of both filters at one lpf_trim code, from one AC run."""
    _, _, frequency, gains = sweep(env, [trim])
    return pair_figures(frequency, gains, trim)


def input_capacitance(plot, at=CIN_FREQUENCY):
    frequency = np.asarray(plot.scale, dtype=float)
    index = int(np.argmin(abs(frequency - at)))
    current = plot["i(vcin)"][index]
    if not np.isfinite(current):
        raise BenchError("input current of the capacitance probe is not finite")
    return abs(current.imag) / (2 * math.pi * frequency[index])


def main():
    env = environment()
    codes = [NOMINAL_CODE] + [code for code in range(TRIM_CODES) if code != NOMINAL_CODE]
    log, plot, frequency, gains = sweep(env, codes, probe_input=True)
    currents = supply_currents(log)
    by_code = {code: pair_figures(frequency, gains, code) for code in codes}

    # The calibration's code when taucal exists, else the code nearest nominal.
    picked = taucal_code(env)
    trim = nearest_code(by_code) if picked is None else picked
    figures = {}
    for suffix, code in (("", trim), ("_code8", NOMINAL_CODE)):
        pair = by_code[code]
        figures[f"gain1{suffix}"] = pair["gain1"]
        figures[f"gain2{suffix}"] = pair["gain2"]
        figures[f"gain_ratio{suffix}"] = pair["gain1"] / pair["gain2"]
        figures[f"corner1_mhz{suffix}"] = pair["corner1_hz"] / 1e6
        figures[f"corner2_mhz{suffix}"] = pair["corner2_hz"] / 1e6
        figures[f"corner_error_pct{suffix}"] = 100 * corner_error(pair)[0]
    figures["trim_code"] = trim
    figures["trim_from_taucal"] = int(picked is not None)
    figures["cin_ff"] = input_capacitance(plot) * 1e15
    figures["power_uw"] = -sum(currents.values()) * env.vdd * 1e6
    report(figures)


if __name__ == "__main__":
    main_guard(main, "lpf")
