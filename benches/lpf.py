#!/usr/bin/env python3
"""Balancing filters: gains, gain ratio, corners, trim code, input capacitance and power."""

import math
import os
import re
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PARAMS = os.path.join(ROOT, "benches", "params.inc")

# instance values, the same as in the lane
LOW = {"rload": "8.95k", "cload": "153.5f", "cext": "26.6f"}
HIGH = {"rload": "4.845k", "cload": "12f", "cext": "6.2f"}
TARGET_LOW = 192e6
TARGET_HIGH = 3.84e9
NOMINAL_CODE = 8
SOURCE_RESISTANCE = 320  # ctle output
COMMON_MODE = 0.45

# replica of the comparator inputs: coupling, shunt and gate load, and the common-mode
# pickoff that hangs twice that network on the two outputs together
LOW_LOAD = {"coupling": "16f", "shunt": "24f", "fins": 127, "bias": "1meg"}
HIGH_LOAD = {"coupling": "3.3f", "shunt": "19.2f", "fins": 68, "bias": "470k"}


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


def run_deck(env, name, lines):
    deck = os.path.join(env["dir"], name + ".sp")
    log = os.path.join(env["dir"], name + ".log")
    with open(deck, "w") as handle:
        handle.write("\n".join(lines) + "\n.end\n")
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck], stdout=handle, stderr=subprocess.STDOUT,
                                cwd=env["dir"])
    text = open(log, errors="replace").read()
    if result.returncode != 0:
        raise BenchError(f"{name}: ngspice exited with {result.returncode}, see {log}")
    for line in text.splitlines():
        if re.search(r"\berror\b|abort|too small|singular", line, re.IGNORECASE):
            raise BenchError(f"{name}: '{line.strip()}' in {log}")
    if "Doing analysis" not in text:
        raise BenchError(f"{name}: no analysis ran, see {log}")
    return text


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


def build(env):
    vdd = env["vdd"]
    lines = [
        "* balancing filters, every trim code",
        f".include {env['header']}",
        f".include {PARAMS}",
        f".include {env['netlist']}",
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
        # input capacitance probe: one low filter on its own ideal source
        "Vcin cp cm dc 0 ac 0.5",
        "Ecin cn cm cp cm -1",
    ]
    probes = []
    for code in range(16):
        bits = " ".join("hi" if (code >> bit) & 1 else "0" for bit in range(4))
        for tag, values, load, supply in (("l", LOW, LOW_LOAD, "vddl"), ("h", HIGH, HIGH_LOAD, "vddh")):
            name = f"{tag}{code}"
            rail = supply if code == NOMINAL_CODE else "vdd"
            lines.append(f"x{name} ip in {name}p {name}n {bits} vbn {rail} 0 lpf "
                         f"rload={values['rload']} cload={values['cload']} cext={values['cext']}")
            lines += load_lines(name + "p", f"{name}p", load)
            lines += load_lines(name + "n", f"{name}n", load)
            lines += pickoff_lines(name + "m", f"{name}p", f"{name}n", load)
            lines += short_lines(name, f"{name}p", f"{name}n")
            probes.append(f"mag(v({name}p)-v({name}n))")
    nominal = " ".join("hi" if (NOMINAL_CODE >> bit) & 1 else "0" for bit in range(4))
    lines.append(f"xcin cp cn cop con {nominal} vbn vdd 0 lpf rload={LOW['rload']} cload={LOW['cload']} cext={LOW['cext']}")
    lines += load_lines("cinp", "cop", LOW_LOAD) + load_lines("cinn", "con", LOW_LOAD)
    lines += pickoff_lines("cinm", "cop", "con", LOW_LOAD)
    lines += short_lines("cin", "cop", "con")
    lines += [
        ".control",
        "op",
        "print i(vddl) i(vddh)",
        "ac dec 40 1e6 1e11",
        "let input=mag(v(ip)-v(in))",
        "let cin=abs(imag(i(vcin)))/(2*pi*frequency)",
        f"wrdata lpf_ac.dat input {' '.join(probes)}",
        "wrdata lpf_cin.dat cin",
        ".endc",
    ]
    return lines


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


def main():
    env = environment()
    text = run_deck(env, "lpf", build(env))
    currents = [float(value) for value in re.findall(r"i\(vddh?l?\)\s*=\s*(\S+)", text)]
    if len(currents) != 2 or not all(math.isfinite(value) for value in currents):
        raise BenchError("supply currents not found in the log, or not finite")
    paths = [os.path.join(env["dir"], name) for name in ("lpf_ac.dat", "lpf_cin.dat")]
    for path in paths:
        if not os.path.exists(path):
            raise BenchError(f"{path} was not written")
    data = np.loadtxt(paths[0], ndmin=2)
    if data.shape[1] != 2 * 33 or data.shape[0] < 100:
        raise BenchError(f"ac data has shape {data.shape}")
    frequency = data[:, 0]
    input_gain = data[:, 1]
    cin = np.loadtxt(paths[1], ndmin=2)[:, 1]
    if len(cin) != len(frequency):
        raise BenchError("input capacitance data does not match the sweep")
    if not (np.all(np.isfinite(data)) and np.all(np.isfinite(cin))):
        raise BenchError("ac data holds NaN or infinite points")
    results = {}
    for index in range(32):
        code, tag = divmod(index, 2)
        gain = data[:, 3 + 2 * index] / input_gain
        results[(tag, code)] = (gain[0], corner(frequency, gain))

    def error(code):
        low = results[(0, code)][1] / TARGET_LOW - 1
        high = results[(1, code)][1] / TARGET_HIGH - 1
        return max(abs(low), abs(high)), low, high

    # the calibration picks one code for both filters; we search all 16 for the one nearest nominal
    trim = min(range(16), key=lambda code: error(code)[0])
    figures = {}
    for suffix, code in (("", trim), ("_code8", NOMINAL_CODE)):
        gain1, corner1 = results[(0, code)]
        gain2, corner2 = results[(1, code)]
        worst, low, high = error(code)
        figures[f"gain1{suffix}"] = gain1
        figures[f"gain2{suffix}"] = gain2
        figures[f"gain_ratio{suffix}"] = gain1 / gain2
        figures[f"corner1_mhz{suffix}"] = corner1 / 1e6
        figures[f"corner2_mhz{suffix}"] = corner2 / 1e6
        figures[f"corner_error_pct{suffix}"] = 100 * worst
    figures["trim_code"] = trim
    at = int(np.argmin(abs(frequency - 1e9)))
    figures["cin_ff"] = abs(cin[at]) * 1e15
    figures["power_uw"] = -sum(currents) * env["vdd"] * 1e6
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as problem:
        print(f"lpf bench failed: {problem}", file=sys.stderr)
        sys.exit(1)
