#!/usr/bin/env python3
"""Return-loss testbench: differential input match at the pads, ctle1 at its highest boost code."""

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import ctle  # noqa: E402
from ctle import BOOST_CODES, SOURCE_RESISTANCE, front_end  # noqa: E402
from lepsa import bench, raw  # noqa: E402
from lepsa.bench import BenchError  # noqa: E402
from lepsa.rl import worst_in_band  # noqa: E402

LOW = 100e6
HIGH = 8e9
POINTS = 80
TERM_CODES = 16
MID_CODE = 8
TARGET = 100.0

# rcal's residual row: every code within it is one that the calibration may leave in place
RESIDUAL_LIMIT = 0.02


def value_at(frequency, values, target):
    try:
        return ctle.value_at(frequency, values, target)
    except ctle.BenchError as problem:
        raise BenchError(str(problem)) from None


def differential_impedance(plot):
    """Pad-to-pad impedance from the voltages on both sides of the source resistors."""
    pad = plot["v(padp)"] - plot["v(padn)"]
    current = (plot["v(txp)"] - plot["v(padp)"]) / SOURCE_RESISTANCE
    return pad / current


def pin_capacitance(frequency, impedance, at=HIGH):
    """Shunt capacitance per pin from a differential impedance (F)."""
    admittance = 1 / value_at(frequency, impedance, at)
    return 2 * admittance.imag / (2 * np.pi * at)


def allowed_codes(resistance, limit=RESIDUAL_LIMIT, target=TARGET):
    """Codes whose resistance lies within the calibration's residual; the nearest code if none does."""
    if not resistance:
        raise BenchError("no resistance per code")
    if any(not value > 0 for value in resistance.values()):
        raise BenchError(f"a code reads a resistance that is not positive: {resistance}")
    inside = sorted(code for code, value in resistance.items() if abs(value / target - 1) <= limit)
    return inside or [min(resistance, key=lambda code: abs(resistance[code] / target - 1))]


def worst_code(losses, codes):
    """(code, dB) of the smallest return loss among the given codes."""
    if not codes:
        raise BenchError("no code to choose from")
    code = min(codes, key=lambda code: losses[code][1])
    return code, losses[code][1]


def main():
    env = bench.environment()
    lines = bench.deck_head("rl: differential return loss at the pads, every trim code", env)
    lines += [f".param code={BOOST_CODES - 1} tcode=0 sig=1 inj1=0 inj2=0"]
    lines += front_end(term_code="tcode")
    sweep = f"ac lin {POINTS} {LOW:g} {HIGH:g}"
    probes = "v(padp) v(padn) v(txp) v(txn) i(vsense_p)"
    control = [".control", "set filetype=binary"]
    for tcode in range(TERM_CODES):
        control += [f"alterparam tcode={tcode}", "reset", sweep, f"write rl_term{tcode}.raw {probes}"]
    control += [".endc"]
    for tcode in range(TERM_CODES):
        (env.folder / f"rl_term{tcode}.raw").unlink(missing_ok=True)
    bench.run(env.folder, "rl_ac", lines + control, raw_file=False)

    plots, resistance, losses = {}, {}, {}
    for tcode in range(TERM_CODES):
        try:
            plots[tcode] = raw.read(env.folder / f"rl_term{tcode}.raw")
        except raw.RawError as problem:
            raise BenchError(f"rl_ac: {problem}")
        frequency = plots[tcode].scale
        impedance = differential_impedance(plots[tcode])
        resistance[tcode] = value_at(frequency, impedance, LOW).real
        try:
            losses[tcode] = worst_in_band(frequency, impedance, LOW, HIGH)
        except ValueError as problem:
            raise BenchError(f"code {tcode}: {problem}")

    allowed = allowed_codes(resistance)
    code, loss = worst_code(losses, allowed)
    nearest = min(resistance, key=lambda tcode: abs(resistance[tcode] / TARGET - 1))
    plot = plots[code]
    frequency = plot.scale
    # ctle1's share of the pin, Miller included, from the current into its input
    ctle1 = value_at(frequency, plot["i(vsense_p)"] / plot["v(padp)"], HIGH).imag / (2 * np.pi * HIGH)
    steps = -np.diff([resistance[tcode] for tcode in range(TERM_CODES)])

    bench.report({
        "worst_db": loss,
        "worst_frequency_ghz": losses[code][0] / 1e9,
        "worst_code": code,
        "allowed_lowest_code": allowed[0],
        "allowed_highest_code": allowed[-1],
        "resistance_worst_code_ohm": resistance[code],
        "nearest_code": nearest,
        "nearest_db": losses[nearest][1],
        "mid_code_db": losses[MID_CODE][1],
        "pin_capacitance_ff": pin_capacitance(frequency, differential_impedance(plot)) * 1e15,
        "ctle1_input_ff": ctle1 * 1e15,
        "trim_step_pct": 100 * float(np.mean(steps)) / TARGET,
        "resistance_code0_ohm": resistance[0],
        "resistance_code15_ohm": resistance[TERM_CODES - 1],
    })


if __name__ == "__main__":
    bench.main_guard(main, "rl")
