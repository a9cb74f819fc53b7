#!/usr/bin/env python3
"""CTLE testbench: pad to xp/xn response of term and two stages for every boost code."""

import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from lepsa import raw  # noqa: E402
from lepsa.bench import BenchError, deck_head, environment, main_guard, report, run  # noqa: E402,F401

BOOST_CODES = 16
TERM_CODE = 8
SOURCE_RESISTANCE = 50.0
DC_FREQUENCY = 1e6
PEAK_FREQUENCY = 8e9

# static transfer: open-circuit differential steps of the transmitter, -/+ each value;
# 0.8 V gives 0.8 Vppd at a matched pad
SMALL_SWING = 0.02
FULL_SWING = 0.8

# replica of the xp/xn load: 4 slicer inputs and 2 filter inputs
SLICER_INPUT = "3f"
FILTER_INPUT = "2f"


def front_end(code="code", term_code=TERM_CODE, tail_shift=0.0):
    """Bench transmitter, term, two CTLE stages and the bias, each block on its own supply.

    code and term_code are numbers or names of deck parameters; every control wire is a
    source at the logic supply or at 0. tail_shift adds a fraction of one unit current to vbn.
    """
    lines = [
        "* block supplies",
        "Vdd_term vdd_term 0 {vdd}",
        "Vdd_ctle1 vdd_ctle1 0 {vdd}",
        "Vdd_ctle2 vdd_ctle2 0 {vdd}",
        "Vdd_bias vdd_bias 0 {vdd}",
        "",
        "* transmitter, matched common mode",
        ".param vtxcm={0.45*vdd/0.7} vdm=0",
        "Vtxp txp 0 dc {vtxcm+vdm/2} ac {0.5*sig}",
        "Vtxn txn 0 dc {vtxcm-vdm/2} ac {0.5*sig} 180",
        f"Rtxp txp padp {SOURCE_RESISTANCE}",
        f"Rtxn txn padn {SOURCE_RESISTANCE}",
        "",
        "* termination code",
    ]
    for bit in range(4):
        weight = 1 << bit
        lines.append(f"Vt{bit} t{bit} 0 {{vdd*(floor({term_code}/{weight}) - 2*floor({term_code}/{2 * weight}))}}")
    lines += ["", "* boost code, same on both stages"]
    for wire in range(BOOST_CODES - 1):
        lines.append(f"Vb{wire} b{wire} 0 {{{code} > {wire} ? vdd : 0}}")
    boost = " ".join(f"b{wire}" for wire in range(BOOST_CODES - 1))
    lines += [
        "",
        "Xterm padp padn cm t0 t1 t2 t3 vdd_term 0 term",
        "Vsense_p padp ctle_inp 0",
        "Vsense_n padn ctle_inn 0",
        f"Xctle1 ctle_inp ctle_inn midp midn {boost} vbn vdd_ctle1 0 ctle_stage",
        f"Xctle2 midp midn xp xn {boost} vbn vdd_ctle2 0 ctle_stage",
        "Xbias vbn vdd_bias 0 bias",
    ]
    if tail_shift:
        lines.append(f"Itail_shift 0 vbn {{{tail_shift}*25u*vdd/0.7/rscale}}")
    lines += [
        "",
        "* routes between blocks",
        "Cw_padp padp 0 {cwire+route_padp}",
        "Cw_padn padn 0 {cwire+route_padn}",
        "Cw_midp midp 0 {cwire+route_c1p}",
        "Cw_midn midn 0 {cwire+route_c1n}",
        "Cw_xp xp 0 {cwire+route_xp}",
        "Cw_xn xn 0 {cwire+route_xn}",
        "",
        "* data and edge slicers, both balancing filters",
        f"Cslice_xp xp 0 {{4*{SLICER_INPUT}}}",
        f"Cslice_xn xn 0 {{4*{SLICER_INPUT}}}",
        f"Cfilter_xp xp 0 {{2*{FILTER_INPUT}}}",
        f"Cfilter_xn xn 0 {{2*{FILTER_INPUT}}}",
        "",
        "* differential current into each stage output, for its pole",
        "Iz1p 0 midp dc 0 ac {0.5*inj1}",
        "Iz1n 0 midn dc 0 ac {0.5*inj1} 180",
        "Iz2p 0 xp dc 0 ac {0.5*inj2}",
        "Iz2n 0 xn dc 0 ac {0.5*inj2} 180",
    ]
    return lines


def read_raws(folder, names):
    """Raw files that a deck's control block wrote, read; a missing or cut one fails."""
    plots = {}
    for name in names:
        try:
            plots[name] = raw.read(Path(folder) / name)
        except raw.RawError as problem:
            raise BenchError(str(problem))
    return plots


def value_at(frequency, values, target):
    """Value at exactly one of the swept frequencies."""
    frequency = np.asarray(frequency, dtype=float)
    values = np.asarray(values)
    if values.shape != frequency.shape:
        raise BenchError(f"{values.shape} values for a sweep of {frequency.shape} frequencies")
    index = np.flatnonzero(np.isclose(frequency, target, rtol=1e-6))
    if len(index) != 1:
        raise BenchError(f"{target:.4g} Hz is not a point of the sweep")
    value = values[index[0]]
    if not np.isfinite(value):
        raise BenchError(f"the value at {target:.4g} Hz is {value}")
    return value


def peaking(frequency, response, low=DC_FREQUENCY, high=PEAK_FREQUENCY):
    """(dc gain dB, peaking dB) of a complex response: |H(high)| over |H(low)|."""
    magnitude = np.abs(np.asarray(response, dtype=complex))
    if np.any(~np.isfinite(magnitude)) or np.any(magnitude == 0):
        raise BenchError("response holds zero, NaN or infinite points")
    dc = 20 * np.log10(value_at(frequency, magnitude, low))
    return dc, 20 * np.log10(value_at(frequency, magnitude, high)) - dc


def pole_frequency(impedance, frequency=PEAK_FREQUENCY):
    """G / (2 pi C) of the output admittance at one frequency, in Hz.

    The admittance seen at a stage output holds the load, the Miller feedback through
    the previous stage and the pair's drain conductance, so we read G and C at 8 GHz
    rather than take a -3 dB point of |Z|.
    """
    admittance = 1 / complex(impedance)
    if not np.isfinite(admittance) or admittance.imag <= 0 or admittance.real <= 0:
        raise BenchError(f"output admittance {admittance:.4g} S is not a positive RC")
    return frequency * admittance.real / admittance.imag


def compression_db(points):
    """Secant gain at full swing over the small-signal gain, in dB, from four static points.

    points maps 0, 1 to (pad, out) at -/+ small swing and 2, 3 to the same at full swing.
    """
    small = (points[1][1] - points[0][1]) / (points[1][0] - points[0][0])
    full = (points[3][1] - points[2][1]) / (points[3][0] - points[2][0])
    if not small > 0 or not full > 0:
        raise BenchError(f"static gains {small:.4g} and {full:.4g} are not both positive")
    return 20 * np.log10(full / small)


def main():
    env = environment()
    lines = deck_head("ctle: pad to xp/xn per boost code, stage output poles", env)
    lines += [".param code=0 sig=1 inj1=0 inj2=0"]
    lines += front_end()
    control = [".control", "set filetype=binary"]
    for code in range(BOOST_CODES):
        control += [
            f"alterparam code={code}",
            "alterparam sig=1",
            "alterparam inj1=0",
            "alterparam inj2=0",
            "reset",
            "ac lin 1 1meg 1meg",
            f"write response_dc_{code}.raw v(padp) v(padn) v(midp) v(midn) v(xp) v(xn)",
            "ac lin 1 8g 8g",
            f"write response_8g_{code}.raw v(padp) v(padn) v(midp) v(midn) v(xp) v(xn)",
        ]
    for code in (0, BOOST_CODES - 1):
        for stage in (1, 2):
            control += [
                f"alterparam code={code}",
                "alterparam sig=0",
                f"alterparam inj1={1 if stage == 1 else 0}",
                f"alterparam inj2={1 if stage == 2 else 0}",
                "reset",
                "ac lin 1 8g 8g",
                f"write zout{stage}_{code}.raw v(midp) v(midn) v(xp) v(xn)",
            ]
    for index, swing in enumerate((-SMALL_SWING, SMALL_SWING, -FULL_SWING, FULL_SWING)):
        control += ["alterparam code=0", "alterparam sig=0", "alterparam inj1=0", "alterparam inj2=0",
                    f"alterparam vdm={swing}", "reset", "op",
                    f"let pad_{index} = v(padp)-v(padn)", f"let out_{index} = v(xp)-v(xn)",
                    f"echo swing {index} $&pad_{index} $&out_{index}"]
    control += [".endc"]
    raws = [f"response_{kind}_{code}.raw" for code in range(BOOST_CODES) for kind in ("dc", "8g")]
    raws += [f"zout{stage}_{code}.raw" for stage in (1, 2) for code in (0, BOOST_CODES - 1)]
    for name in raws:
        (env.folder / name).unlink(missing_ok=True)
    log, _ = run(env.folder, "ctle_ac", lines + control, raw_file=False)
    plots = read_raws(env.folder, raws)

    table = []
    stage1 = []
    for code in range(BOOST_CODES):
        gains = []
        gains1 = []
        for kind in ("dc", "8g"):
            plot = plots[f"response_{kind}_{code}.raw"]
            pad = plot["v(padp)"] - plot["v(padn)"]
            mid = plot["v(midp)"] - plot["v(midn)"]
            out = plot["v(xp)"] - plot["v(xn)"]
            frequency = plot.scale
            target = DC_FREQUENCY if kind == "dc" else PEAK_FREQUENCY
            gains.append(20 * np.log10(abs(value_at(frequency, out / pad, target))))
            gains1.append(20 * np.log10(abs(value_at(frequency, mid / pad, target))))
        table.append((code, gains[0], gains[1] - gains[0]))
        stage1.append(gains1[1] - gains1[0])

    poles = {}
    for stage, (p, n) in ((1, ("v(midp)", "v(midn)")), (2, ("v(xp)", "v(xn)"))):
        for code in (0, BOOST_CODES - 1):
            plot = plots[f"zout{stage}_{code}.raw"]
            impedance = value_at(plot.scale, plot[p] - plot[n], PEAK_FREQUENCY)
            poles[(stage, code)] = pole_frequency(impedance)

    swing = {}
    for index in range(4):
        match = re.findall(rf"^swing {index} (\S+) (\S+)\s*$", log, re.MULTILINE)
        if len(match) != 1:
            raise BenchError(f"no single static point {index} in ctle_ac.log")
        swing[index] = tuple(float(value) for value in match[0])

    steps = np.diff([peak for _, _, peak in table])
    figures = {f"peaking_code{code}_db": peak for code, _, peak in table}
    figures.update({f"dc_gain_code{code}_db": dc for code, dc, _ in table})
    figures.update({
        "peaking_lowest_db": table[0][2],
        "peaking_highest_db": table[-1][2],
        "stage1_peaking_lowest_db": stage1[0],
        "stage1_peaking_highest_db": stage1[-1],
        "peaking_step_min_db": steps.min(),
        "peaking_step_max_db": steps.max(),
        "compression_db": compression_db(swing),
        "full_swing_pad_vppd": swing[3][0] - swing[2][0],
    })
    for stage in (1, 2):
        figures[f"pole{stage}_ghz"] = min(poles[(stage, c)] for c in (0, BOOST_CODES - 1)) / 1e9
    report({name: float(value) for name, value in figures.items()})
    if np.any(steps <= 0):
        print("peaking is not monotonic in the boost code", file=sys.stderr)


if __name__ == "__main__":
    main_guard(main, "ctle")
