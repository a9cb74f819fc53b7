#!/usr/bin/env python3
"""Operating-point testbench of term, both CTLE stages and the bias, with tails moved by +-10 %."""

import math
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from lepsa import raw  # noqa: E402
from lepsa.raw import RawError  # noqa: E402
from ctle import front_end  # noqa: E402
from lepsa.bench import BenchError, deck_head, environment, main_guard, report, run  # noqa: E402

TAIL_SHIFTS = (-0.1, 0.0, 0.1)
STAGES = {"ctle1": ("midp", "midn"), "ctle2": ("xp", "xn")}
START_RAMPS = (1e-9, 200e-9)
START_TOLERANCE = 2e-3
MAX_START_STEP = 0.2e-9

# signal run at the lane's largest pad swing and boost code
PAD_WAVE = ROOT / "benches" / "pad_wave.csv"
LANE_CODES = ROOT / "benches" / "lane_codes.toml"
SIGNAL_STEP = 2e-12
PAD_TOLERANCE = 0.05


def drain_source(stage, outp, outn):
    """Drain and source nodes of every pair and tail device of one stage, "0" for ground."""
    x = f"x{stage}"
    return {
        "nip": (outn, f"{x}.sp"), "nin": (outp, f"{x}.sn"),
        "nxp": (outp, f"{x}.sx"), "nxn": (outn, f"{x}.sx"),
        "ntp": (f"{x}.sp", "0"), "ntn": (f"{x}.sn", "0"), "ntx": (f"{x}.sx", "0"),
    }


def headroom_expressions(stage, outp, outn):
    """Vds - vdssat of every pair and tail device of one stage."""
    x = f"x{stage}"
    return {f"{stage}_{device}": (f"v({d})" if s == "0" else f"v({d})-v({s})") + f"-@n.{x}.{device}[vdssat]"
            for device, (d, s) in drain_source(stage, outp, outn).items()}


def pad_wave(path=PAD_WAVE):
    """(time in s, differential pad voltage) of the lane's pad table; an empty, short or garbled table fails."""
    try:
        text = Path(path).read_text()
    except OSError as problem:
        raise BenchError(f"cannot read the pad table {path}: {problem.strerror}")
    rows = [line for line in text.splitlines() if line.strip() and not line.startswith("#")]
    if not rows or rows[0].replace(" ", "") != "time_ps,vdiff_v":
        raise BenchError(f"{path} does not begin with the columns time_ps,vdiff_v")
    try:
        table = np.array([[float(word) for word in row.split(",")] for row in rows[1:]], dtype=float)
    except ValueError:
        raise BenchError(f"{path} holds a value that is not a number")
    if table.ndim != 2 or table.shape[1:] != (2,) or len(table) < 2:
        raise BenchError(f"{path} does not hold two columns of at least two rows")
    if not np.all(np.isfinite(table)) or np.any(np.diff(table[:, 0]) <= 0):
        raise BenchError(f"{path} holds a non-finite value or a time that does not rise")
    return 1e-12 * table[:, 0], table[:, 1]


def signal_vectors(stages):
    """{device: (drain, source or None, vdssat)} raw-file vector names of every pair and tail device."""
    vectors = {}
    for stage, (outp, outn) in stages.items():
        for device, (drain, source) in drain_source(stage, outp, outn).items():
            # ngspice writes a saved device quantity as v(@...)
            vectors[f"{stage}_{device}"] = (f"v({drain})", None if source == "0" else f"v({source})",
                                            f"v(@n.x{stage}.{device}[vdssat])")
    return vectors


def signal_headroom(result, vectors):
    """{device: smallest Vds - vdssat over the run}; a missing, short or non-finite vector fails."""
    length = len(result.scale)
    smallest = {}
    for device, names in vectors.items():
        waves = []
        for name in names:
            if name is None:
                waves.append(np.zeros(length))
                continue
            try:
                wave = np.asarray(result[name], dtype=float)
            except (KeyError, RawError):
                raise BenchError(f"the signal run has no vector {name}")
            if wave.shape != (length,) or not np.all(np.isfinite(wave)):
                raise BenchError(f"{name} of the signal run is short or not finite")
            waves.append(wave)
        drain, source, saturation = waves
        smallest[device] = float(np.min(drain - source - saturation))
    if not smallest:
        raise BenchError("the signal run names no device")
    return smallest


def signal_deck(env, time, wave, boost):
    """The front end driven so that its pads replay wave, pad ratio measured first at the corner."""
    lines = deck_head("op: front end under the lane's largest pad swing", env)
    lines += [f".param code={boost} tcode=8 sig=0 inj1=0 inj2=0 padscale=0"]
    pairs = ", ".join(f"{moment:.4e}, {value:.5f}" for moment, value in zip(time, wave))
    for line in front_end(term_code="tcode"):
        match = re.match(r"^Vtx([pn]) tx[pn] 0 dc \{vtxcm([+-])vdm/2\}", line)
        if match:
            side, sign = match.groups()
            line = f"Btx{side} tx{side} 0 v = vtxcm {sign} vdm/2 {sign} padscale/2*pwl(time, {pairs})"
        lines.append(line)
    if not any(line.startswith("Btxp") for line in lines) or not any(line.startswith("Btxn") for line in lines):
        raise BenchError("the front end's transmitter lines were not found")
    vectors = signal_vectors(STAGES)
    saved = sorted({name for names in vectors.values() for name in names if name} | {"v(padp)", "v(padn)"})
    # The raw file names a device quantity v(@...), and save and write take it bare.
    saved = [re.sub(r"^v\((@.*)\)$", r"\1", name) for name in saved]
    stop = float(time[-1])
    lines += [".control", "set filetype=binary",
              "alterparam vdm=1", "reset", "op", "let pad_ratio = v(padp)-v(padn)",
              "let pad_drive = 1/pad_ratio", "alterparam vdm=0", "alterparam padscale=$&pad_drive", "reset",
              "save " + " ".join(saved), f"tran 1p {stop:.4e} 0 {SIGNAL_STEP:.4e}",
              "write signal.raw " + " ".join(saved), ".endc"]
    return lines


def signal_headrooms(env):
    """(headroom per device, largest pad magnitude) of the front end under the lane's pad table."""
    time, wave = pad_wave()
    try:
        boost = tomllib.loads(LANE_CODES.read_text())["boost"]
    except (OSError, KeyError, tomllib.TOMLDecodeError) as problem:
        raise BenchError(f"no boost code in {LANE_CODES}: {problem}")
    (env.folder / "signal.raw").unlink(missing_ok=True)
    run(env.folder, "signal", signal_deck(env, time, wave, boost), raw_file=False)
    try:
        result = raw.read(env.folder / "signal.raw")
    except RawError as problem:
        raise BenchError(f"signal: {problem}")
    if result.scale[-1] < time[-1] * (1 - 1e-3):
        raise BenchError(f"signal: the transient stopped at {result.scale[-1]:.4g} s, not {time[-1]:.4g} s")
    pad = np.max(np.abs(result["v(padp)"] - result["v(padn)"]))
    target = np.max(np.abs(wave))
    if abs(pad / target - 1) > PAD_TOLERANCE:
        raise BenchError(f"signal: the pads reach {pad:.4f} V against the table's {target:.4f} V")
    return signal_headroom(result, signal_vectors(STAGES)), pad


def start_step(ramp):
    """Step limit of a start-up run.

    Steps are held to 0.2 ns. With 1 ns steps on the 200 ns ramp, ngspice stopped with
    "timestep too small" on padp near 0.4 V of supply at slow -40 C and at fast with R and
    C +15 %. Finer steps pass the same point smoothly and end at the same values.
    """
    return min(ramp / 200, MAX_START_STEP)


def op_values(log_text, names):
    values = {}
    for name in names:
        match = re.findall(rf"^opv {re.escape(name)} (\S+)\s*$", log_text, re.MULTILINE)
        if len(match) != 1:
            raise BenchError(f"no single value for {name} in the log")
        try:
            values[name] = float(match[0])
        except ValueError:
            raise BenchError(f"{name} reads {match[0]!r}")
        if not math.isfinite(values[name]):
            raise BenchError(f"{name} reads {match[0]!r}")
    return values


def main():
    env = environment()
    lines = deck_head("op: operating point with tails at -10, 0 and +10 %", env)
    lines += [".param code=0 tcode=8 sig=1 inj1=0 inj2=0 tshift=0"]
    lines += front_end(term_code="tcode", tail_shift="tshift")
    expressions = {"cm_mid": "(v(midp)+v(midn))/2", "cm_x": "(v(xp)+v(xn))/2", "vbn": "v(vbn)",
                   "tail_ctle1": "@n.xctle1.ntp[ids]", "tail_cc_ctle1": "@n.xctle1.ntx[ids]",
                   "tail_ctle2": "@n.xctle2.ntp[ids]", "unit": "@n.xbias.nref[ids]",
                   "i_term": "-i(vdd_term)", "i_ctle1": "-i(vdd_ctle1)", "i_ctle2": "-i(vdd_ctle2)",
                   "i_bias": "-i(vdd_bias)"}
    for stage, (outp, outn) in STAGES.items():
        expressions.update(headroom_expressions(stage, outp, outn))
    control = [".control"]
    names = []
    for index, shift in enumerate(TAIL_SHIFTS):
        control += [f"alterparam tshift={shift}", "reset", "op"]
        for name, expression in expressions.items():
            control += [f"let {name}_{index} = {expression}", f"echo opv {name}_{index} $&{name}_{index}"]
            names.append(f"{name}_{index}")
    control += [".endc"]
    log, _ = run(env.folder, "op", lines + control, raw_file=False)
    values = op_values(log, names)

    # start-up from a supply ramp, every block at once
    start = {}
    for ramp in START_RAMPS:
        tag = f"{ramp * 1e9:g}ns".replace(".", "p")
        ramp_lines = deck_head(f"op: start-up on a {ramp * 1e9:g} ns supply ramp", env)
        ramp_lines += [".param code=0 tcode=8 sig=0 inj1=0 inj2=0"]
        body = front_end(term_code="tcode")
        body = [re.sub(r"^(Vdd_\w+ \w+ 0) \{vdd\}$", rf"\1 pwl(0 0 {ramp:g} {{vdd}})", line) for line in body]
        # the transmitter powers up with the slice, as the module's AC coupling would let it
        body = [re.sub(r"^(Vtx[pn] tx[pn] 0) dc \{vtxcm[+-]vdm/2\}.*$", rf"\1 pwl(0 0 {ramp:g} {{vtxcm}})", line)
                for line in body]
        ramp_lines += body
        stop = 3 * ramp + 20e-9
        ramp_lines += [".control", f"tran {start_step(ramp):g} {stop:g}",
                       f"meas tran vbn_end find v(vbn) at={stop:g}",
                       f"meas tran cm_end find v(xp) at={stop:g}",
                       "echo opv vbn_end $&vbn_end", "echo opv cm_end $&cm_end", ".endc"]
        text, _ = run(env.folder, f"start_{tag}", ramp_lines, raw_file=False)
        start[ramp] = op_values(text, ["vbn_end", "cm_end"])

    nominal = TAIL_SHIFTS.index(0.0)
    cms = [values[f"cm_{node}_{i}"] for node in ("mid", "x") for i in range(len(TAIL_SHIFTS))]
    headrooms = {name: value for name, value in values.items()
                 if re.match(r"ctle[12]_n", name)}
    worst_name = min(headrooms, key=headrooms.get)
    vdd = env.vdd
    errors = []
    for ramp, result in start.items():
        errors.append(abs(result["vbn_end"] - values[f"vbn_{nominal}"]))
        errors.append(abs(result["cm_end"] - values[f"cm_x_{nominal}"]))
    last = len(TAIL_SHIFTS) - 1

    # the lane's largest pad swing, nominal tails
    signal, signal_pad = signal_headrooms(env)
    signal_worst = min(signal, key=signal.get)

    report({
        "cm_min_v": min(cms),
        "cm_max_v": max(cms),
        "cm_nominal_v": values[f"cm_x_{nominal}"],
        "cm_stage1_nominal_v": values[f"cm_mid_{nominal}"],
        "headroom_min_mv": 1e3 * headrooms[worst_name],
        "headroom_nominal_min_mv": 1e3 * min(v for n, v in headrooms.items() if n.endswith(f"_{nominal}")),
        "tail_ctle_ua": 1e6 * values[f"tail_ctle1_{nominal}"],
        "tail_cc_ua": 1e6 * values[f"tail_cc_ctle1_{nominal}"],
        "unit_ua": 1e6 * values[f"unit_{nominal}"],
        "tail_low_ratio": values["tail_ctle1_0"] / values[f"tail_ctle1_{nominal}"],
        "tail_high_ratio": values[f"tail_ctle1_{last}"] / values[f"tail_ctle1_{nominal}"],
        "power_ctle_mw": 1e3 * vdd * (values[f"i_ctle1_{nominal}"] + values[f"i_ctle2_{nominal}"]),
        "power_term_mw": 1e3 * vdd * values[f"i_term_{nominal}"],
        "power_bias_mw": 1e3 * vdd * values[f"i_bias_{nominal}"],
        "startup_error_mv": 1e3 * max(errors),
        "signal_headroom_min_mv": 1e3 * signal[signal_worst],
        "signal_pad_peak_v": signal_pad,
    })
    print(f"worst headroom: {worst_name}", file=sys.stderr)
    print(f"worst headroom under signal: {signal_worst}", file=sys.stderr)
    if max(errors) > START_TOLERANCE:
        raise BenchError(f"start-up settles {1e3 * max(errors):.1f} mV away from the operating point")


if __name__ == "__main__":
    main_guard(main, "op")
