#!/usr/bin/env python3
"""Power comparator: ratio at which the decision flips, against the code, nominal and with mismatch."""

import math
import os
import re
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PARAMS = os.path.join(ROOT, "benches", "params.inc")

AUTOZERO = 8e-9
WINDOW = 63.5e-9  # 127 clk2g cycles
GAP = 1e-9
PERIOD = AUTOZERO + WINDOW + GAP
EDGE = 20e-12
LOW_FREQUENCY = 4 / WINDOW
HIGH_FREQUENCY = 32 / WINDOW
LOW_AMPLITUDE = 0.1  # differential peak at lpf1's output
# the filters' output impedance: load resistor and the whole capacitance on the output at
# trim code 8, the comparator's inputs included, which sets the pole; the bench's own
# capacitor is the filter's share alone, since the comparator brings the rest
LOW_SOURCE = (8.95e3, 153.5e-15)
HIGH_SOURCE = (4.845e3, 12e-15)
LOW_OWN = 126.9e-15
HIGH_OWN = 5.8e-15
LOW_CM = 0.48
HIGH_CM = 0.55
CONTROL_RESISTANCE = 200
MAX_STEP = "50p"

CODES = (34, 68, 102)
RATIOS = (0.88, 0.96, 1.04, 1.12)  # measured over nominal, one window each
WARMUP = 1  # the first window after the operating point is not used
SEEDS = (1, 2, 3)
SEED_CODE = 68
SIGMA_UNIT = 7.5e-3


class BenchError(Exception):
    pass


def environment():
    try:
        return {
            "dir": os.environ["SIGNOFF_DIR"],
            "header": os.environ["SIGNOFF_HEADER"],
            "netlist": os.environ["SIGNOFF_NETLIST"],
            "vdd": float(os.environ["SIGNOFF_VDD"]),
            "rc": float(os.environ["SIGNOFF_RSCALE"]) * float(os.environ["SIGNOFF_CSCALE"]),
        }
    except KeyError as missing:
        raise BenchError(f"environment variable {missing} is not set")


def pole(source, frequency, rc):
    """Magnitude of the source's own low-pass at the test frequency."""
    resistance, capacitance = source
    return 1 / math.sqrt(1 + (2 * math.pi * frequency * resistance * capacitance * rc) ** 2)


def split_subckts(text):
    blocks, current = {}, None
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            current = words[1]
            blocks[current] = [line]
        elif current:
            blocks[current].append(line)
            if words and words[0].lower() == ".ends":
                current = None
    return blocks


def mismatched_netlist(text, seed):
    """powcmp and its helpers flattened one level, with a delvtrand drawn for every device."""
    blocks = split_subckts(text)
    if "powcmp" not in blocks:
        raise BenchError("powcmp is not in the netlist")
    generator = np.random.default_rng(seed)
    output, copies = [], []

    def vary(line, values):
        words = line.split()
        fins = None
        for word in words:
            if word.lower().startswith("nfin="):
                expression = word.split("=", 1)[1].strip("{}")
                fins = eval(expression, {}, dict(values))
        if fins is None:
            raise BenchError(f"no fin count in '{line}'")
        shift = generator.normal(0, SIGMA_UNIT / math.sqrt(fins))
        return f"{line} delvtrand={shift:.6e}"

    for line in blocks["powcmp"]:
        words = line.split()
        if words and words[0][0] in "Nn":
            output.append(vary(line, {}))
        elif words and words[0][0] in "Xx" and any(word.startswith("powcmp_") for word in words):
            model = next(word for word in words if word.startswith("powcmp_"))
            header = blocks[model][0].split()
            values = {}
            for word in header[2:] + words:
                if "=" in word:
                    key, value = word.split("=")
                    values[key] = float(value)
            name = f"{model}_{words[0]}"
            body = [f".subckt {name} " + " ".join(word for word in header[2:] if "=" not in word)]
            for inner in blocks[model][1:]:
                inner_words = inner.split()
                if inner_words and inner_words[0][0] in "Nn":
                    resolved = re.sub(r"nfin=\{([^}]*)\}",
                                      lambda match: f"nfin={int(round(eval(match.group(1), {}, values)))}",
                                      inner)
                    body.append(vary(resolved, values))
                else:
                    body.append(inner)
            copies += body
            output.append(" ".join(word for word in words if word != model and "=" not in word) + f" {name}")
        else:
            output.append(line)
    others, skipping = [], False
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt" and words[1].startswith("powcmp"):
            skipping = True
        if not skipping:
            others.append(line)
        if skipping and words and words[0].lower() == ".ends":
            skipping = False
    return "\n".join(others + output + copies) + "\n"


def deck(env, netlist, windows, name):
    """windows: list of (code, high amplitude); returns the deck text."""
    vdd = env["vdd"]
    count = len(windows)
    stop = count * PERIOD
    # source amplitudes are raised by the source pole, so the pins see the stated powers
    low_gain = pole(LOW_SOURCE, LOW_FREQUENCY, env["rc"])
    high_gain = pole(HIGH_SOURCE, HIGH_FREQUENCY, env["rc"])

    def pwl(values):
        points = [f"0 {values[0]:.6g}"]
        for index in range(1, count):
            start = index * PERIOD
            points.append(f"{start:.6e} {values[index - 1]:.6g}")
            points.append(f"{start + 0.1e-9:.6e} {values[index]:.6g}")
        return "pwl(" + " ".join(points) + ")"

    lines = [
        "* power comparator, flip ratio",
        f".include {env['header']}",
        f".include {PARAMS}",
        f".include {netlist}",
        "Vdd vdd 0 {vdd}",
        "Vddb vddb 0 {vdd}",
        "Vlog hi 0 {vdd}",
        "xbias vbn vddb 0 bias",
        f"Vah ah 0 {pwl([amplitude / high_gain for _, amplitude in windows])}",
        f"Bhp shp 0 V={HIGH_CM}*{vdd}/0.7+0.5*v(ah)*sin(2*pi*{HIGH_FREQUENCY}*time)",
        f"Bhn shn 0 V={HIGH_CM}*{vdd}/0.7-0.5*v(ah)*sin(2*pi*{HIGH_FREQUENCY}*time)",
        f"Vlp slp 0 sin({LOW_CM * vdd / 0.7} {LOW_AMPLITUDE / 2 / low_gain} {LOW_FREQUENCY})",
        f"Vln sln 0 sin({LOW_CM * vdd / 0.7} {-LOW_AMPLITUDE / 2 / low_gain} {LOW_FREQUENCY})",
        f"Rhp shp hp {{{HIGH_SOURCE[0]}*rscale}}",
        f"Rhn shn hn {{{HIGH_SOURCE[0]}*rscale}}",
        f"Rlp slp lp {{{LOW_SOURCE[0]}*rscale}}",
        f"Rln sln ln {{{LOW_SOURCE[0]}*rscale}}",
        f"Chp hp 0 {{{HIGH_OWN}*cscale}}",
        f"Chn hn 0 {{{HIGH_OWN}*cscale}}",
        f"Clp lp 0 {{{LOW_OWN}*cscale}}",
        f"Cln ln 0 {{{LOW_OWN}*cscale}}",
        f"Vaz azs 0 pulse({vdd} 0 {AUTOZERO} {EDGE} {EDGE} {WINDOW + GAP - EDGE} {PERIOD})",
        f"Vst sts 0 pulse(0 {vdd} {AUTOZERO} {EDGE} {EDGE} {WINDOW - EDGE} {PERIOD})",
        f"Raz azs az {CONTROL_RESISTANCE}",
        f"Rst sts strobe {CONTROL_RESISTANCE}",
    ]
    for bit in range(7):
        levels = [vdd if (code >> bit) & 1 else 0.0 for code, _ in windows]
        lines.append(f"Vr{bit} sr{bit} 0 {pwl(levels)}")
        lines.append(f"Rr{bit} sr{bit} r{bit} {CONTROL_RESISTANCE}")
    lines += [
        "xdut lp ln hp hn strobe az r0 r1 r2 r3 r4 r5 r6 up vbn vdd 0 powcmp",
        "Cup up 0 2f",
    ]
    # Breakpoints every 2 ps around each decision: the StrongARM stalls the solver after a
    # 50 ps step, and a fine step over the whole run would cost ten times the time.
    points = ["0 0"]
    for index in range(count):
        fall = (index + 1) * PERIOD - GAP
        for step in range(-30, 300, 2):
            points.append(f"{fall + step * 1e-12:.6e} {((step // 2) % 2) * 1e-6:.1e}")
    lines += [f"Vbp bp 0 pwl({' '.join(points)})", "Rbp bp 0 1k"]
    # The set-reset latch has a metastable dc solution, so the operating point is given a state.
    lines += [".options gmin=1e-15", ".ic v(xdut.q)=0 v(xdut.qb)={vdd}",
              f".tran {MAX_STEP} {stop:.6e}", ".control", "run",
              "let difference=v(xdut.lip)-v(xdut.lin)"]
    for index in range(count):
        end = (index + 1) * PERIOD
        lines.append(f"meas tran up{index} find v(up) at={end - 0.1e-9:.6e}")
        lines.append(f"meas tran dl{index} find difference at={end - GAP - 0.05e-9:.6e}")
    lines += [f"meas tran supply avg i(vdd) from={AUTOZERO:.6e} to={stop:.6e}", ".endc"]
    return "\n".join(lines) + "\n.end\n"


def run(env, name, netlist, windows):
    path = os.path.join(env["dir"], name + ".sp")
    log = os.path.join(env["dir"], name + ".log")
    with open(path, "w") as handle:
        handle.write(deck(env, netlist, windows, name))
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", path], stdout=handle, stderr=subprocess.STDOUT,
                                cwd=env["dir"])
    text = open(log, errors="replace").read()
    if result.returncode != 0:
        raise BenchError(f"{name}: ngspice exited with {result.returncode}, see {log}")
    for line in text.splitlines():
        if re.search(r"\berror\b|abort|too small|failed!", line, re.IGNORECASE):
            raise BenchError(f"{name}: '{line.strip()}' in {log}")
    values = {}
    for key, value in re.findall(r"^(\w+)\s*=\s*(\S+)", text, re.MULTILINE):
        values[key] = float(value)
    decisions, differences = [], []
    for index in range(len(windows)):
        if f"up{index}" not in values or f"dl{index}" not in values:
            raise BenchError(f"{name}: window {index} was not measured, see {log}")
        if not (math.isfinite(values[f"up{index}"]) and math.isfinite(values[f"dl{index}"])):
            raise BenchError(f"{name}: window {index} measures NaN or infinite, see {log}")
        decisions.append(values[f"up{index}"] > env["vdd"] / 2)
        differences.append(values[f"dl{index}"])
    if "supply" not in values or not math.isfinite(values["supply"]):
        raise BenchError(f"{name}: supply current was not measured")
    return decisions, differences, -values["supply"] * env["vdd"]


def flip(ratios, decisions, differences):
    """Ratio (over nominal) where up turns from 1 to 0, refined by the latch-input difference."""
    if not len(ratios) == len(decisions) == len(differences) or len(ratios) < 2:
        raise BenchError(f"{len(decisions)} decisions and {len(differences)} differences for {len(ratios)} ratios")
    if not np.all(np.isfinite(differences)):
        raise BenchError(f"latch differences hold NaN or infinite values: {differences}")
    if any(not earlier and later for earlier, later in zip(decisions, decisions[1:])):
        raise BenchError(f"decisions are not monotonic: {decisions}")
    if not decisions[0]:
        return ratios[0], False
    if decisions[-1]:
        return ratios[-1], False
    index = list(map(bool, decisions)).index(False) - 1
    low, high = ratios[index], ratios[index + 1]
    first, second = differences[index], differences[index + 1]
    if first > 0 > second:
        return low + (high - low) * first / (first - second), True
    return (low + high) / 2, True


def windows_for(code):
    """One run a code: the code is a static register, and a change of it takes several
    windows to settle, so codes are never changed inside a run."""
    nominal = code / 10
    warm = [(code, LOW_AMPLITUDE * math.sqrt(nominal))] * WARMUP
    return warm + [(code, LOW_AMPLITUDE * math.sqrt(nominal * ratio)) for ratio in RATIOS]


def main():
    env = environment()
    errors, power = [], []
    for code in CODES:
        decisions, differences, watts = run(env, f"code{code}", env["netlist"], windows_for(code))
        power.append(watts)
        ratio, bracketed = flip(RATIOS, decisions[WARMUP:], differences[WARMUP:])
        print(f"flip_code{code} = {ratio:.5g}")
        errors.append(abs(ratio - 1) * 100)
        if not bracketed:
            print(f"powcmp: code {code} does not flip inside {RATIOS[0]}..{RATIOS[-1]}", file=sys.stderr)
    print(f"ratio_error_pct = {max(errors):.4g}")
    print(f"power_uw = {power[CODES.index(68)] * 1e6:.4g}")

    text = open(env["netlist"]).read()
    worst = 0.0
    for seed in SEEDS:
        netlist = os.path.join(env["dir"], f"mismatch{seed}.spice")
        with open(netlist, "w") as handle:
            handle.write(mismatched_netlist(text, seed))
        decisions, differences, _ = run(env, f"mismatch{seed}", netlist, windows_for(SEED_CODE))
        ratio, _ = flip(RATIOS, decisions[WARMUP:], differences[WARMUP:])
        print(f"flip_seed{seed} = {ratio:.5g}")
        worst = max(worst, abs(ratio - 1) * 100)
    print(f"ratio_error_mismatch_pct = {worst:.4g}")
    print(f"mismatch_seeds = {len(SEEDS)}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as problem:
        print(f"powcmp bench failed: {problem}", file=sys.stderr)
        sys.exit(1)
