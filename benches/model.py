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
from concurrent.futures import ThreadPoolExecutor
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
CHANNEL_LOSS_DB = {"short": 8, "long": 16}
PPM = 200.0
JTOL_FREQUENCY = 10e6
JTOL_STEP = 0.1
JTOL_TOP = 2.0               # the search must reach 1.5 UIpp at least
JTOL_HOLD_US = 2.0           # the logic's runs, after ready
REFERENCE_SEEDS = (1, 2, 3)  # the Python CDR's runs, each REFERENCE_COUNT_US after REFERENCE_LOCK_US
REFERENCE_LOCK_US = 2.0
REFERENCE_COUNT_US = 6.0
RUN_US = 21.0                # a channel that has not settled by then fails the 20 us row anyway
HOLD_US = 2.0                # after ready: 20 periods of 10 MHz
SEED = 1
BALANCE_LOW, BALANCE_HIGH = 1, 14

# what the logic harness returns for every case
RESULT_KEYS = ("settle_us", "ready_us", "boost_code", "pi_code", "term_trim", "lpf_trim", "prbs_errors", "prbs_bits", "flags",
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
    """Every block figure measured at this corner: calibrations, front end, filters, comparator and
    slicer one after another, and beside them the interpolator, whose phase table is the longest part
    and needs none of the others. Two ngspice runs at most are under way, each on one thread, each in
    its block's folder. Their CPU seconds are counted together, as block_figures."""
    with ThreadPoolExecutor(max_workers=1) as beside:
        interpolator = beside.submit(interpolator_figures, block_env(env, "pi"))
        rcal = calibration(function("benches", "rcal", "rcal_figures")(block_env(env, "rcal")), "rcal")
        taucal = calibration(function("benches", "taucal", "taucal_figures")(block_env(env, "taucal")), "taucal")
        term_trim, lpf_trim = rcal.settled_code(), taucal.settled_code()
        frequency, gains, impedances, full_swing, compression = frontend_figures(block_env(env, "frontend"),
                                                                                 term_trim)
        filters = function("benches", "lpf", "filter_figures")(block_env(env, "lpf"), lpf_trim)
        ratio_errors = ratio_error(function("benches", "powcmp", "code_run"), block_env(env, "powcmp"))
        slicer = function("benches", "slicer", "slicer_figures")(block_env(env, "slicer"))
        phases, jitter = interpolator.result()
    meter.lap("block_figures")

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


def logic_build():
    """The logic built where the runs on the model look for it."""
    from tb import simulate
    try:
        simulate.build(simulate.model_build_folder())
    except simulate.SimulationError as problem:
        raise bench.BenchError(str(problem))


def interpolator_figures(pi_env):
    """The slice clock's phase table and the clock's jitter."""
    return (function("benches", "pi", "phase_table")(pi_env), function("benches", "pi", "clock_jitter_ps")(pi_env))


# the logic on the model

def settle_cases():
    return [{"channel": channel, "ppm": 0.0, "sj_uipp": 0.0, "duration_us": RUN_US, "seed": SEED, "hold_us": HOLD_US}
            for channel in CHANNELS]


def jitter_cases(amplitude, length=1):
    hold = JTOL_HOLD_US * length
    return [{"channel": channel, "ppm": ppm, "sj_uipp": amplitude, "duration_us": RUN_US + hold, "seed": SEED,
             "hold_us": hold, "stop_if_failing": True} for ppm in (PPM, -PPM) for channel in CHANNELS]


def jitter_amplitudes(top=JTOL_TOP):
    steps = int(round(top / JTOL_STEP))
    return [round(step * JTOL_STEP, 6) for step in range(1, steps + 1)]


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
    """Settling time in us, inf when the run did not end with the boost settled and the CDR locked."""
    return math.inf if result["settle_us"] is None else float(result["settle_us"])


def holds(result):
    """A jitter run holds when the logic reached ready and counted bits with no error. The lock flag at the
    run's end is not asked for: under large jitter below 5 MHz the lock detector's window sees unbalanced
    votes and drops it while every bit is still right."""
    return result["prbs_bits"] > 0 and result["prbs_errors"] == 0 and result["ready_us"] is not None


def first_failure(cases, results):
    """(amplitude, channel, ppm) of the first case that did not hold, or None."""
    for case, result in zip(cases, results):
        if not holds(result):
            return case["sj_uipp"], case["channel"], case["ppm"]
    return None


def largest_holding(judge, amplitudes):
    """Index of the largest amplitude that judge(amplitude) holds (None for a hold), -1 when none does, by
    bisection, since the tolerance falls with the amplitude."""
    low, high = -1, len(amplitudes)
    while high - low > 1:
        middle = (low + high) // 2
        if judge(amplitudes[middle]) is None:
            low = middle
        else:
            high = middle
    return low


def reference_judge(params, settled, length=1, frequency=JTOL_FREQUENCY, lock_us=REFERENCE_LOCK_US,
                    count_us=REFERENCE_COUNT_US):
    """judge(amplitude, seeds) on the Python copy of the CDR filter from each channel's codes of its settling run:
    every channel and offset on every seed, None when all hold, else the first failure. The bits and seeds
    behind each amplitude add up in judge.bits and judge.seeds."""
    def judge(amplitude, seeds):
        for seed in seeds:
            judge.seeds.setdefault(amplitude, set()).add(seed)
            for ppm in (PPM, -PPM):
                for channel in CHANNELS:
                    result = settled[channel]
                    errors, bits = analysis.reference_jitter_run(
                        params, channel, int(result["boost_code"]), int(result["pi_code"]), ppm, amplitude,
                        frequency, seed, lock_us=lock_us, count_us=count_us * length,
                        responses=judge.responses.setdefault(channel, {}))
                    judge.bits[amplitude] = judge.bits.get(amplitude, 0) + bits
                    if errors:
                        return amplitude, channel, ppm
        return None

    judge.bits, judge.seeds, judge.responses = {}, {}, {}
    return judge


def reference_limit(judge, amplitudes):
    """(index of the reference CDR's limit or -1, its failure one step above or None).

    Bisection on the first seed finds the candidate, and every seed must then hold there; where one fails, the
    candidate steps down.
    """
    failures, screened = {}, set()

    def screen(amplitude):
        screened.add(amplitude)
        failures[amplitude] = judge(amplitude, REFERENCE_SEEDS[:1])
        return failures[amplitude]

    index = largest_holding(screen, amplitudes)
    while index >= 0:
        amplitude = amplitudes[index]
        failed = judge(amplitude, REFERENCE_SEEDS[1:] if amplitude in screened else REFERENCE_SEEDS)
        if failed is None:
            break
        failures[amplitude] = failed
        index -= 1
    above = amplitudes[index + 1] if index + 1 < len(amplitudes) else None
    return index, failures.get(above)


def logic_limit(run_cases, params, amplitudes, index, length=1, case_changes=None):
    """The logic's own runs at amplitudes[index] and the step above, moving down while the lower fails. Returns
    (index held or -1, the logic's failure one step above or None, {amplitude: bits}, runs)."""
    failures, bits, runs = {}, {}, 0
    while True:
        wanted = [step for step in (index, index + 1) if 0 <= step < len(amplitudes) and step not in failures]
        if wanted:
            cases = [{**case, **(case_changes or {})} for step in wanted
                     for case in jitter_cases(amplitudes[step], length)]
            results = checked_results(run_cases(params, cases), cases)
            runs += len(results)
            per = len(cases) // len(wanted)
            for position, step in enumerate(wanted):
                part = results[per * position:per * (position + 1)]
                if part:
                    failures[step] = first_failure(cases[per * position:], part)
                    bits[amplitudes[step]] = sum(int(result["prbs_bits"]) for result in part)
        if index >= 0 and failures[index] is not None:
            index -= 1
            continue
        return index, failures.get(index + 1), bits, runs


def closed_loops(run_cases, params, jitter_search=True, judge=None, length=1, meter=None):
    """Settling on both channels and, with jitter_search, the jitter tolerance at JTOL_FREQUENCY with +PPM and
    -PPM on both channels.

    Every run starts from reset and ends a while after ready. The Python copy of the CDR filter (judge, by
    default reference_judge on the settling runs' codes) finds the candidate limit on JTOL_STEP, 2 JTOL_STEP, ...
    JTOL_TOP, and the logic runs at the candidate and the step above. The tolerance is the largest amplitude
    that both hold, since the logic's runs are shorter and see fewer seeds. Returns ({channel: result}, jitter
    search or None, runs made).
    """
    cases = settle_cases()
    results = checked_results(run_cases(params, cases), cases)
    if len(results) < len(CHANNELS):
        raise bench.BenchError("the logic harness returned no settling run for every channel")
    settled = dict(zip(CHANNELS, results))
    runs = len(results)
    if not jitter_search:
        return settled, None, runs

    lap = meter.lap if meter else (lambda name: None)
    lap("logic")
    amplitudes = jitter_amplitudes()
    judge = judge or reference_judge(params, settled, length)
    candidate, reference_failure = reference_limit(judge, amplitudes)
    lap("reference_cdr")
    index, logic_failure, bits, made = logic_limit(run_cases, params, amplitudes, candidate, length)
    held = amplitudes[index] if index >= 0 else 0.0
    above = amplitudes[index + 1] if index + 1 < len(amplitudes) else None
    if logic_failure is not None:
        failed, source = logic_failure, "logic"
    elif above is not None and index == candidate:
        failed, source = reference_failure, "reference"
    else:
        failed, source = None, None
    reference = amplitudes[candidate] if candidate >= 0 else 0.0
    jitter = {"held": held, "failed": failed, "source": source, "bits": bits.get(held, 0), "seeds": 1,
              "reference": reference, "reference_bits": judge.bits.get(reference, 0),
              "reference_seeds": len(judge.seeds.get(reference, ())), "hold_us": JTOL_HOLD_US * length,
              "reference_us": REFERENCE_COUNT_US * length}
    return settled, jitter, runs + made


def jitter_figures(jitter):
    """Figures of the jitter search; the first failure also goes to stderr."""
    figures = {"jtol_uipp": float(jitter["held"]), "jtol_bits": int(jitter["bits"]), "jtol_seeds": jitter["seeds"],
               "jtol_hold_us": float(jitter["hold_us"]), "jtol_reference_uipp": float(jitter["reference"]),
               "jtol_reference_bits": int(jitter["reference_bits"]),
               "jtol_reference_seeds": int(jitter["reference_seeds"]), "jtol_reference_us": float(jitter["reference_us"])}
    failed = jitter["failed"]
    if failed is None:
        print(f"jitter tolerance: {jitter['held']} UIpp holds, no failure up to {JTOL_TOP} UIpp, the top of the "
              "search", file=sys.stderr)
        return figures
    amplitude, channel, ppm = failed
    figures.update(jtol_fail_uipp=float(amplitude), jtol_fail_channel_db=CHANNEL_LOSS_DB[channel],
                   jtol_fail_ppm=float(ppm), jtol_fail_logic=int(jitter["source"] == "logic"))
    where = "the logic" if jitter["source"] == "logic" else "the reference CDR (the logic held it on its shorter runs)"
    print(f"jitter tolerance: {jitter['held']} UIpp holds, {amplitude} UIpp fails in {where} on the {channel} "
          f"channel at {ppm:+.0f} ppm (reference CDR's limit {jitter['reference']} UIpp)", file=sys.stderr)
    return figures


def stage(text):
    """A line in the bench's log as each stage starts, where a long run can be followed."""
    print(f"stage: {text}", file=sys.stderr, flush=True)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--lane", action="store_true", help="go on to the transistor lane at the codes found")
    parser.add_argument("--params", help="block figures (JSON) instead of measuring them, while developing")
    parser.add_argument("--jtol-length", type=int, default=1,
                        help="runs of the jitter search this many times longer, to check that its figure holds")
    arguments = parser.parse_args()
    env = bench.environment()
    meter = Meter()

    # The logic's build needs no block figure, so it is made beside them (its CPU lands in block_figures)
    builder = ThreadPoolExecutor(max_workers=1)
    build = builder.submit(logic_build)

    if arguments.params:
        try:
            params = BlockParameters.from_json(arguments.params)
        except ParameterError as problem:
            raise bench.BenchError(str(problem))
    else:
        stage(f"block figures at {env.corner}")
        params = block_parameters(env, meter)
    params.to_json(env.folder / "block_parameters.json")

    # loops closed around the model
    stage("the logic's loops on the link model")
    build.result()
    builder.shutdown()
    run_cases = function("tb", "loop", "run_cases_on_model")
    # The lane bench needs only the codes; the model bench holds the jitter tolerance.
    if arguments.jtol_length < 1:
        raise bench.BenchError(f"--jtol-length {arguments.jtol_length} is not a whole number from 1")
    settled, jitter, runs = closed_loops(run_cases, params, jitter_search=not arguments.lane,
                                         length=arguments.jtol_length, meter=meter)
    meter.lap("logic")
    for channel, result in settled.items():
        if result["settle_us"] is None:
            print(f"the {channel} channel did not settle within {RUN_US} us (ready at {result.get('ready_us')} us, "
                  f"flags {result['flags']})", file=sys.stderr)
    settle = max(settle_time(result) for result in settled.values())
    if not math.isfinite(settle):
        # printed as the run's length, which fails the 20 us row as it must
        settle = RUN_US

    # the model on its own at the codes that the logic found
    figures = {"settle_us": float(settle), "logic_runs": runs}
    if jitter is not None:
        figures.update(jitter_figures(jitter))
    models = {channel: Link(params, channel, seed=SEED) for channel in CHANNELS}
    margins, distances = [], []
    for channel, link in models.items():
        best, _ = analysis.best_eye_code(link)
        try:
            nominal, low, high = analysis.balance_codes(link, RESET_RATIO_CODE, int(settled[channel]["lpf_trim"]))
        except ParameterError as problem:
            raise bench.BenchError(str(problem))
        figures[f"adapted_boost_{channel}"] = int(settled[channel]["boost_code"])
        figures[f"best_eye_boost_{channel}"] = int(best)
        figures[f"pi_code_{channel}"] = int(settled[channel]["pi_code"])
        figures[f"balance_nominal_{channel}"] = float(nominal)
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
    # The lane prints its own eye under the same names, so the model's figures take a prefix there.
    bench.report({f"model_{name}": value for name, value in figures.items()} if arguments.lane else figures)

    if arguments.lane:
        stage(f"transistor lane at boost {boost}, PI {pi_code}")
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
