#!/usr/bin/env python3
"""Return-loss testbench: differential input match at the pads, ctle1 at its highest boost code."""

import os
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))

from ctle import (BOOST_CODES, SOURCE_RESISTANCE, TERM_CODE, BenchError, deck_start,  # noqa: E402
                  environment, front_end, run_deck, value_at)
from lepsa.rl import worst_in_band  # noqa: E402

LOW = 100e6
HIGH = 8e9
POINTS = 80
TERM_CODES = 16


def differential_impedance(plot):
    """Pad-to-pad impedance from the voltages on both sides of the source resistors."""
    pad = plot["v(padp)"] - plot["v(padn)"]
    current = (plot["v(txp)"] - plot["v(padp)"]) / SOURCE_RESISTANCE
    return pad / current


def pin_capacitance(frequency, impedance, at=HIGH):
    """Shunt capacitance per pin from a differential impedance (F)."""
    admittance = 1 / value_at(frequency, impedance, at)
    return 2 * admittance.imag / (2 * np.pi * at)


def main():
    env = environment()
    lines = deck_start("rl: differential return loss at the pads", env)
    lines += [f".param code={BOOST_CODES - 1} tcode={TERM_CODE} sig=1 inj1=0 inj2=0"]
    lines += front_end(term_code="tcode")
    sweep = f"ac lin {POINTS} {LOW:g} {HIGH:g}"
    probes = "v(padp) v(padn) v(txp) v(txn) i(vsense_p)"
    control = [".control", "set filetype=binary", sweep, f"write rl_code{TERM_CODE}.raw {probes}"]
    for tcode in range(TERM_CODES):
        control += [f"alterparam tcode={tcode}", "reset", sweep, f"write rl_term{tcode}.raw {probes}"]
    control += [".endc"]
    raws = [f"rl_code{TERM_CODE}.raw"] + [f"rl_term{tcode}.raw" for tcode in range(TERM_CODES)]
    plots = run_deck(env, "rl_ac", lines + control, raws)

    plot = plots[f"rl_code{TERM_CODE}.raw"]
    frequency = plot.scale
    impedance = differential_impedance(plot)
    # ctle1 share of the pin, Miller included, from the current into its input
    ctle1 = value_at(frequency, plot["i(vsense_p)"] / plot["v(padp)"], HIGH).imag / (2 * np.pi * HIGH)
    worst_frequency, worst_db = worst_in_band(frequency, impedance, LOW, HIGH)

    # the code a calibration to 100 ohm would pick, from the impedance at 100 MHz
    resistance = {}
    for tcode in range(TERM_CODES):
        trial = plots[f"rl_term{tcode}.raw"]
        resistance[tcode] = value_at(trial.scale, differential_impedance(trial), LOW).real
    calibrated = min(resistance, key=lambda tcode: abs(resistance[tcode] - 100.0))
    trial = plots[f"rl_term{calibrated}.raw"]
    _, calibrated_db = worst_in_band(trial.scale, differential_impedance(trial), LOW, HIGH)

    print(f"worst_db = {worst_db:.3f}")
    print(f"worst_frequency_ghz = {worst_frequency / 1e9:.2f}")
    print(f"resistance_code{TERM_CODE}_ohm = {resistance[TERM_CODE]:.2f}")
    print(f"pin_capacitance_ff = {pin_capacitance(frequency, impedance) * 1e15:.2f}")
    print(f"ctle1_input_ff = {ctle1 * 1e15:.2f}")
    print(f"trim_step_pct = {100 * np.mean(-np.diff([resistance[t] for t in range(TERM_CODES)]) / 100.0):.2f}")
    print(f"resistance_code0_ohm = {resistance[0]:.2f}")
    print(f"resistance_code15_ohm = {resistance[TERM_CODES - 1]:.2f}")
    print(f"calibrated_code = {calibrated}")
    print(f"worst_calibrated_db = {calibrated_db:.3f}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"rl bench failed: {error}", file=sys.stderr)
        sys.exit(1)
