#!/usr/bin/env python3
"""Operating-point testbench of term, both CTLE stages and the bias, with tails moved by +-10 %."""

import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from ctle import front_end  # noqa: E402
from lepsa.bench import BenchError, deck_head, environment, main_guard, report, run  # noqa: E402

TAIL_SHIFTS = (-0.1, 0.0, 0.1)
STAGES = {"ctle1": ("midp", "midn"), "ctle2": ("xp", "xn")}
START_RAMPS = (1e-9, 200e-9)
START_TOLERANCE = 2e-3
MAX_START_STEP = 0.2e-9


def headroom_expressions(stage, outp, outn):
    """Vds - vdssat of every pair and tail device of one stage."""
    x = f"x{stage}"
    drain_source = {
        "nip": (outn, f"{x}.sp"), "nin": (outp, f"{x}.sn"),
        "nxp": (outp, f"{x}.sx"), "nxn": (outn, f"{x}.sx"),
        "ntp": (f"{x}.sp", "0"), "ntn": (f"{x}.sn", "0"), "ntx": (f"{x}.sx", "0"),
    }
    return {f"{stage}_{device}": (f"v({d})" if s == "0" else f"v({d})-v({s})") + f"-@n.{x}.{device}[vdssat]"
            for device, (d, s) in drain_source.items()}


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
    })
    print(f"worst headroom: {worst_name}", file=sys.stderr)
    if max(errors) > START_TOLERANCE:
        raise BenchError(f"start-up settles {1e3 * max(errors):.1f} mV away from the operating point")


if __name__ == "__main__":
    main_guard(main, "op")
