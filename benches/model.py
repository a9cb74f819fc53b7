#!/usr/bin/env python3
"""Model bench: every block's figures at this corner, the logic's loops closed on the link model, and with
--lane the transistor lane at the codes that the logic found."""

import argparse
import dataclasses
import importlib.util
import math
import numbers
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from lepsa import bench, raw  # noqa: E402
from lepsa.model import analysis  # noqa: E402
from lepsa.model.link import Link  # noqa: E402
from lepsa.model.parameters import (BOOST_CODES, RESET_RATIO_CODE, BlockParameters, Calibration,  # noqa: E402
                                   ParameterError)

FRONTEND_POINTS = 320        # 125 MHz to 40 GHz in 125 MHz steps
FRONTEND_STEP = 125e6
STATIC_SWINGS = (-0.02, 0.02, -0.8, 0.8)   # open-circuit differential steps of the transmitter
STATIC_CODES = (0, 15)
CHANNELS = ("short", "long")
PPM = 200.0
JTOL_START = 0.3
JTOL_STEP = 0.1
JTOL_TOP = 0.5               # the stretch row; every step above costs four more runs of the logic
RUN_US = 21.0                # a channel that has not settled by then fails the 20 us row anyway
HOLD_US = 2.0                # after ready: 20 periods of 10 MHz
SEED = 1
BALANCE_LOW, BALANCE_HIGH = 1, 14

# what the logic harness returns for every case
RESULT_KEYS = ("settle_us", "boost_code", "pi_code", "term_trim", "lpf_trim", "prbs_errors", "prbs_bits", "flags",
               "trace")


def load(folder, name):
    """A bench or harness script as a module, so that its functions can be called."""
    path = ROOT / folder / f"{name}.py"
    if not path.is_file():
        raise bench.BenchError(f"{folder}/{name}.py is not there")
    if str(path.parent) not in sys.path:
        sys.path.insert(0, str(path.parent))
    spec = importlib.util.spec_from_file_location(f"model_bench_{folder}_{name}", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def function(folder, name, function_name):
    found = getattr(load(folder, name), function_name, None)
    if not callable(found):
        raise bench.BenchError(f"{folder}/{name}.py has no function {function_name}()")
    return found


def block_env(env, name):
    folder = env.folder / name
    folder.mkdir(parents=True, exist_ok=True)
    return dataclasses.replace(env, folder=folder)


class Meter:
    """CPU seconds of this process and its finished children, part by part."""

    def __init__(self):
        self.parts = {}
        self.mark = self.now()

    @staticmethod
    def now():
        times = os.times()
        return times.user + times.system + times.children_user + times.children_system

    def lap(self, name):
        now = self.now()
        self.parts[name] = self.parts.get(name, 0.0) + now - self.mark
        self.mark = now


# block figures

def frontend_figures(env, term_trim):
    """Pad to xp/xn gain and differential input impedance of the front end, every boost code, from one AC deck."""
    ctle = load("benches", "ctle")
    lines = bench.deck_head("model: front end from pad to xp/xn for every boost code", env)
    lines += [".param code=0 sig=1 inj1=0 inj2=0"]
    lines += ctle.front_end(code="code", term_code=term_trim)
    stop = FRONTEND_POINTS * FRONTEND_STEP
    control = [".control", "set filetype=binary"]
    for code in range(BOOST_CODES):
        control += [f"alterparam code={code}", "reset", f"ac lin {FRONTEND_POINTS} {FRONTEND_STEP:g} {stop:g}",
                    f"write frontend_{code}.raw v(padp) v(padn) v(xp) v(xn)"]
    for code in STATIC_CODES:
        for index, swing in enumerate(STATIC_SWINGS):
            control += [f"alterparam code={code}", f"alterparam vdm={swing}", "reset", "op",
                        "let pad_static = v(padp)-v(padn)", "let out_static = v(xp)-v(xn)",
                        f"echo static {code} {index} $&pad_static $&out_static"]
    control += [".endc"]
    for code in range(BOOST_CODES):
        (env.folder / f"frontend_{code}.raw").unlink(missing_ok=True)
    log, _ = bench.run(env.folder, "frontend", lines + control, raw_file=False)
    static = static_points(log)

    gains, impedances, frequency = [], [], None
    for code in range(BOOST_CODES):
        try:
            plot = raw.read(env.folder / f"frontend_{code}.raw")
        except raw.RawError as problem:
            raise bench.BenchError(f"front end, code {code}: {problem}")
        if frequency is None:
            frequency = plot.scale
        elif len(plot.scale) != len(frequency) or not np.allclose(plot.scale, frequency):
            raise bench.BenchError(f"front end, code {code}: its frequencies differ from code 0's")
        pad = plot["v(padp)"] - plot["v(padn)"]
        out = plot["v(xp)"] - plot["v(xn)"]
        if not (np.all(np.isfinite(pad)) and np.all(np.isfinite(out))) or np.any(pad == 0):
            raise bench.BenchError(f"front end, code {code}: the response holds zero or NaN points")
        gains.append(out / pad)
        # 1 V differential behind 100 ohm
        impedances.append(100 * pad / (1 - pad))
    # the static transfer barely moves with the boost, so the codes between the ends are interpolated
    ends = np.array([static_compression(static[code]) for code in STATIC_CODES])
    codes = np.arange(BOOST_CODES)
    full_swing = np.interp(codes, STATIC_CODES, ends[:, 0])
    compression = np.interp(codes, STATIC_CODES, ends[:, 1])
    return np.asarray(frequency, dtype=float), gains, impedances, full_swing.tolist(), compression.tolist()


def static_points(log):
    """{code: {index: (pad, out)}} from the deck's echo lines; every code needs all four points."""
    points = {}
    for line in log.splitlines():
        words = line.split()
        if len(words) == 5 and words[0] == "static":
            try:
                points.setdefault(int(words[1]), {})[int(words[2])] = (float(words[3]), float(words[4]))
            except ValueError:
                raise bench.BenchError(f"front end: cannot read '{line.strip()}'")
    for code in STATIC_CODES:
        if len(points.get(code, {})) != len(STATIC_SWINGS):
            raise bench.BenchError(f"front end: the static points of code {code} are missing")
    return points


def static_compression(points):
    """(pad level at full swing, secant gain at full swing over the small-signal gain)."""
    small = (points[1][1] - points[0][1]) / (points[1][0] - points[0][0])
    full = (points[3][1] - points[2][1]) / (points[3][0] - points[2][0])
    if not small > 0 or not full > 0:
        raise bench.BenchError(f"front end: static gains {small:.4g} and {full:.4g} are not both positive")
    return (points[3][0] - points[2][0]) / 2, full / small


CALIBRATION_KEYS = {"rcal": ("term_ohm", "target_ohm"), "taucal": ("tau_ps", "target_ps")}


def calibration(figures, name):
    """The comparator's input and offset per code, and the trimmed quantity against its target."""
    quantity, target = CALIBRATION_KEYS[name]
    try:
        return Calibration(margin_mv=figures["margin_mv"], offset_mv=figures["offset_mv"], quantity=figures[quantity],
                           target=figures[target])
    except KeyError as missing:
        raise bench.BenchError(f"{name} figures lack {missing}")
    except (TypeError, ParameterError) as problem:
        raise bench.BenchError(f"{name} figures: {problem}")


def ratio_error(code_run, env):
    """{RESET_RATIO_CODE: the comparator's fractional error of its flip ratio}.

    This is the first run of powcmp's ratio_errors, which measures its own slope. The logic's loops use
    only the ratio it resets to, so the runs at the other codes (about 18 CPU-s) are left out.
    """
    run = code_run(env, RESET_RATIO_CODE)
    try:
        error = float(run["flip"]) - 1
    except (KeyError, TypeError, ValueError):
        raise bench.BenchError(f"the comparator's run at code {RESET_RATIO_CODE} gave no flip ratio")
    if not math.isfinite(error):
        raise bench.BenchError(f"the comparator's flip ratio at code {RESET_RATIO_CODE} is not a number")
    return {RESET_RATIO_CODE: error}


def block_parameters(env, meter):
    """Every block figure measured at this corner, in order: calibrations, front end, filters, comparator,
    slicer, interpolator."""
    rcal = calibration(function("benches", "rcal", "rcal_figures")(block_env(env, "rcal")), "rcal")
    taucal = calibration(function("benches", "taucal", "taucal_figures")(block_env(env, "taucal")), "taucal")
    meter.lap("calibrations")
    term_trim, lpf_trim = rcal.settled_code(), taucal.settled_code()

    frequency, gains, impedances, full_swing, compression = frontend_figures(block_env(env, "frontend"), term_trim)
    meter.lap("front_end")

    filters = function("benches", "lpf", "filter_figures")(block_env(env, "lpf"), lpf_trim)
    meter.lap("filters")
    ratio_errors = ratio_error(function("benches", "powcmp", "code_run"), block_env(env, "powcmp"))
    meter.lap("comparator")
    slicer = function("benches", "slicer", "slicer_figures")(block_env(env, "slicer"))
    meter.lap("slicer")
    pi_env = block_env(env, "pi")
    phases = function("benches", "pi", "phase_table")(pi_env)
    jitter = function("benches", "pi", "clock_jitter_ps")(pi_env)
    meter.lap("interpolator")

    try:
        return BlockParameters(
            corner=env.corner, term_trim=term_trim, frontend_frequency_hz=frequency, frontend_gain=gains,
            frontend_impedance_ohm=impedances, frontend_full_swing_v=full_swing,
            frontend_compression=compression, lpf_trim=lpf_trim, filter_gain1=filters["gain1"],
            filter_gain2=filters["gain2"], filter_corner1_hz=filters["corner1_hz"],
            filter_corner2_hz=filters["corner2_hz"], ratio_errors=ratio_errors,
            slicer_offset_mean_mv=slicer["offset_mean_mv"], slicer_offset_sigma_mv=slicer["offset_sigma_mv"],
            slicer_noise_mv=slicer["noise_rms_mv"], slicer_aperture_ps=slicer["aperture_ps"],
            slicer_sampling_ps=slicer["sampling_ps"], slicer_delay_ps=slicer["delay_ps"], pi_phase_ps=phases,
            clock_jitter_ps=jitter, rcal=rcal, taucal=taucal)
    except KeyError as missing:
        raise bench.BenchError(f"block figure {missing} was not returned by its bench")
    except ParameterError as problem:
        raise bench.BenchError(str(problem))


# the logic on the model

def settle_cases():
    return [{"channel": channel, "ppm": 0.0, "sj_uipp": 0.0, "duration_us": RUN_US, "seed": SEED, "hold_us": HOLD_US}
            for channel in CHANNELS]


def jitter_cases(amplitude):
    return [{"channel": channel, "ppm": ppm, "sj_uipp": amplitude, "duration_us": RUN_US, "seed": SEED,
             "hold_us": HOLD_US, "stop_if_failing": True} for ppm in (PPM, -PPM) for channel in CHANNELS]


def jitter_amplitudes():
    steps = int(round((JTOL_TOP - JTOL_START) / JTOL_STEP))
    return [round(JTOL_START + step * JTOL_STEP, 6) for step in range(steps + 1)]


def checked_results(results, cases):
    """The harness's results, each with its keys; a list cut short must end on a failing case."""
    if not isinstance(results, list) or not 1 <= len(results) <= len(cases):
        raise bench.BenchError(f"the logic harness returned {len(results) if isinstance(results, list) else 'no'} "
                               f"results for {len(cases)} cases")
    for case, result in zip(cases, results):
        missing = [key for key in RESULT_KEYS if key not in result]
        if missing:
            raise bench.BenchError(f"the logic harness returned no {', '.join(missing)} for {case['channel']}")
    if len(results) < len(cases) and (not cases[len(results) - 1].get("stop_if_failing") or holds(results[-1])):
        raise bench.BenchError(f"the logic harness stopped after {len(results)} of {len(cases)} cases")
    return results


def settle_time(result):
    """Settling time in us, inf when the logic never reached ready."""
    return math.inf if result["settle_us"] is None else float(result["settle_us"])


def holds(result):
    return result["prbs_bits"] > 0 and result["prbs_errors"] == 0 and math.isfinite(settle_time(result))


def first_failure(cases, results):
    """(amplitude, channel, ppm) of the first case that did not hold, or None."""
    for case, result in zip(cases, results):
        if not holds(result):
            return case["sj_uipp"], case["channel"], case["ppm"]
    return None


def closed_loops(run_cases, params, jitter_search=True):
    """Settling on both channels and, with jitter_search, the jitter tolerance, in one simulator process where
    the search allows.

    Every run starts from reset and ends HOLD_US after ready. The tolerance is the largest amplitude of
    JTOL_START, JTOL_START + JTOL_STEP, ... JTOL_TOP that holds at +PPM and -PPM on both channels, 0 when
    JTOL_START fails. JTOL_START and JTOL_TOP run right after the settling runs, and the steps between only
    when JTOL_TOP fails, which gives the figure of a plain upward search for a tolerance that falls with the
    amplitude in fewer runs. Returns ({channel: result}, tolerance, first failure or None, runs made).
    """
    amplitudes = jitter_amplitudes()
    ends = amplitudes[:1] + amplitudes[-1:] if len(amplitudes) > 1 else amplitudes
    jitter = [case for amplitude in ends for case in jitter_cases(amplitude)] if jitter_search else []
    cases = settle_cases() + jitter
    results = checked_results(run_cases(params, cases), cases)
    if len(results) < len(CHANNELS):
        raise bench.BenchError("the logic harness returned no settling run for every channel")
    settled = dict(zip(CHANNELS, results))
    runs = len(results)
    if not jitter_search:
        return settled, None, None, runs

    failed = first_failure(jitter, results[len(CHANNELS):])
    if failed is None:
        return settled, ends[-1], None, runs
    if failed[0] == amplitudes[0]:
        return settled, 0.0, failed, runs
    tolerated = amplitudes[0]
    between = [case for amplitude in amplitudes[1:-1] for case in jitter_cases(amplitude)]
    if between:
        results = checked_results(run_cases(params, between), between)
        runs += len(results)
        inner = first_failure(between, results)
        if inner is not None:
            return settled, round(inner[0] - JTOL_STEP, 6), inner, runs
        tolerated = amplitudes[-2]
    return settled, tolerated, failed, runs


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--lane", action="store_true", help="go on to the transistor lane at the codes found")
    parser.add_argument("--params", help="block figures (JSON) instead of measuring them, while developing")
    arguments = parser.parse_args()
    env = bench.environment()
    meter = Meter()

    if arguments.params:
        try:
            params = BlockParameters.from_json(arguments.params)
        except ParameterError as problem:
            raise bench.BenchError(str(problem))
    else:
        params = block_parameters(env, meter)
    params.to_json(env.folder / "block_parameters.json")

    # loops closed around the model; the Verilator build lands in this part too
    run_cases = function("tb", "loop", "run_cases_on_model")
    # The lane bench needs only the codes; the model bench holds the jitter tolerance.
    settled, tolerated, failed, runs = closed_loops(run_cases, params, jitter_search=not arguments.lane)
    meter.lap("logic")
    settle = max(settle_time(result) for result in settled.values())
    if not math.isfinite(settle):
        # printed as the run's length, which fails the 20 us row as it must
        print(f"the logic did not reach ready within {RUN_US} us on every channel", file=sys.stderr)
        settle = RUN_US

    # the model on its own at the codes that the logic found
    figures = {"settle_us": float(settle), "logic_runs": runs}
    if tolerated is not None:
        figures["jtol_uipp"] = float(tolerated)
    models = {channel: Link(params, channel, seed=SEED) for channel in CHANNELS}
    margins, distances = [], []
    for channel, link in models.items():
        best, _ = analysis.best_eye_code(link)
        nominal, low, high = analysis.balance_codes(link, RESET_RATIO_CODE)
        figures[f"adapted_boost_{channel}"] = int(settled[channel]["boost_code"])
        figures[f"best_eye_boost_{channel}"] = int(best)
        figures[f"pi_code_{channel}"] = int(settled[channel]["pi_code"])
        figures[f"balance_low_{channel}"] = float(low)
        figures[f"balance_high_{channel}"] = float(high)
        margins.append(min(low - BALANCE_LOW, BALANCE_HIGH - high))
        distances.append(max(abs(low - best), abs(high - best)))
    figures["balance_margin_codes"] = float(min(margins))
    figures["balance_best_eye_distance"] = float(max(distances))

    long = models["long"]
    boost, pi_code = figures["adapted_boost_long"], figures["pi_code_long"]
    eye = long.eye(pi_code, boost)
    figures["eye_height_mv"] = eye["height_mv"]
    figures["eye_width_ui"] = eye["width_ui"]
    figures["eye_best_height_mv"] = eye["best_height_mv"]
    estimate = analysis.error_rate_estimate(long, boost, pi_code, bits=1_000_000)
    figures["estimate_errors"] = int(estimate["errors"])
    figures["estimate_bits"] = int(estimate["bits"])
    figures["estimate_statistical_ber"] = float(estimate["statistical"])
    figures["estimate_rj_ps"] = float(estimate["rj_ps"])
    figures["estimate_noise_mv"] = float(estimate["noise_mv"])
    term_trim, lpf_trim = int(settled["long"]["term_trim"]), int(settled["long"]["lpf_trim"])
    figures["term_trim"] = term_trim
    figures["lpf_trim"] = lpf_trim
    if (term_trim, lpf_trim) != (params.term_trim, params.lpf_trim):
        print(f"the logic's trims {term_trim} and {lpf_trim} differ from the model's own successive approximation "
              f"({params.term_trim} and {params.lpf_trim}), at which the front end and filters were measured",
              file=sys.stderr)
    meter.lap("model")

    if plots := os.environ.get("MODEL_PLOTS"):
        from lepsa.model import plots as model_plots
        folder = Path(plots)
        model_plots.training({channel: result["trace"] for channel, result in settled.items()},
                             folder / "training.png", f"Training on the model, {env.corner}")
        model_plots.bathtub(analysis.bathtub(long, boost), folder / "bathtub.png",
                            f"Long channel, boost {boost}, {env.corner} (model)")
        meter.lap("plots")

    print(estimate["text"], file=sys.stderr)
    if failed is not None:
        print(f"jitter tolerance: {failed[0]} UIpp fails on the {failed[1]} channel at {failed[2]:+.0f} ppm",
              file=sys.stderr)
    # The lane prints its own eye under the same names, so the model's figures take a prefix there.
    bench.report({f"model_{name}": value for name, value in figures.items()} if arguments.lane else figures)

    if arguments.lane:
        run_lane = function("benches", "lane", "run_lane")
        plot = {"plot": os.environ["LANE_PLOT"]} if os.environ.get("LANE_PLOT") else {}
        lane = run_lane(block_env(env, "lane"), boost, pi_code, term_trim, lpf_trim, **plot)
        meter.lap("lane")
        if "eye_height_mv" not in lane or not lane["eye_height_mv"] > 0:
            raise bench.BenchError(f"the lane gave no positive eye height: {lane.get('eye_height_mv')!r}")
        bench.report({key: value for key, value in lane.items()
                      if key != "adapted" and isinstance(value, numbers.Real) and not isinstance(value, bool)})
        bench.report({"adapted": 1,
                      "eye_error_pct": 100 * abs(eye["best_height_mv"] - lane["eye_height_mv"]) / lane["eye_height_mv"]})

    bench.report({f"cpu_{name}_s": float(seconds) for name, seconds in meter.parts.items()})
    bench.report({"cpu_total_s": float(sum(meter.parts.values()))})


if __name__ == "__main__":
    bench.main_guard(main, "model")
