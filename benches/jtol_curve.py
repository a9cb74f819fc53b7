#!/usr/bin/env python3
"""Jitter tolerance against the jitter's frequency at +200 and -200 ppm, from the block figures and codes of one
model bench run: the Python copy of the CDR filter finds each limit and the logic checks it."""

import argparse
import json
import math
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from lepsa.model.parameters import BlockParameters  # noqa: E402
from lepsa.rst import list_table  # noqa: E402
from lepsa.wire_loads import printed  # noqa: E402

import model  # noqa: E402

FREQUENCIES = (1e6, 2e6, 4e6, 10e6, 20e6, 40e6, 80e6)
PERIODS_LOCKING = 3
PERIODS_COUNTED = 10
MODULE = "jtol_on_model"


class CurveError(Exception):
    """A run folder without its figures, or a logic run that could not finish."""


def run_figures(folder):
    """Block figures and the settling codes per channel that the model bench printed in folder."""
    folder = Path(folder)
    log = folder / "command.log"
    if not log.is_file() or not (folder / "block_parameters.json").is_file():
        raise CurveError(f"{folder} holds no command.log and block_parameters.json of a model bench run")
    figures = printed(log.read_text(errors="replace"))
    settled = {}
    for channel in model.CHANNELS:
        try:
            settled[channel] = {"boost_code": int(figures[f"adapted_boost_{channel}"]),
                                "pi_code": int(figures[f"pi_code_{channel}"])}
        except KeyError as missing:
            raise CurveError(f"{log} printed no {missing}")
    return BlockParameters.from_json(folder / "block_parameters.json"), settled, figures


def run_cases_at(folder):
    """run_cases(params, cases) on the Verilator build in folder, through this directory's cocotb module, which
    takes each case's sj_hz."""
    from tb import simulate
    folder = Path(folder).resolve()

    def run_cases(params, cases):
        tag = f"{cases[0]['sj_hz'] / 1e6:g}MHz_{cases[0]['sj_uipp']:g}ui_{len(cases)}"
        params_path, config_path = folder / f"params_{tag}.json", folder / f"config_{tag}.json"
        result_path = folder / f"result_{tag}.json"
        params.to_json(params_path)
        config_path.write_text(json.dumps({"cases": list(cases), "result": str(result_path)}))
        result_path.unlink(missing_ok=True)
        runner = simulate.build(folder)
        results_xml = folder / f"run_{tag}.xml"
        results_xml.unlink(missing_ok=True)
        try:
            runner.test(test_module=MODULE, hdl_toplevel=simulate.TOP, hdl_toplevel_lang="verilog",
                        build_dir=folder, test_dir=folder, results_xml=str(results_xml), seed=1,
                        extra_env={**simulate.REWRITE, "LEPSA_LINK": "model", "LEPSA_LINK_PARAMS": str(params_path),
                                   "LEPSA_LOOP_CONFIG": str(config_path)},
                        log_file=folder / f"run_{tag}.log")
        except SystemExit:
            raise CurveError(f"the logic's runs {tag} stopped, see {folder / f'run_{tag}.log'}")
        try:
            tests, failures = simulate.cocotb_runner.get_results(results_xml)
        except RuntimeError as problem:
            raise CurveError(f"the logic's runs {tag}: {problem}")
        if tests != 1 or failures or not result_path.is_file():
            raise CurveError(f"the logic's runs {tag} failed, see {folder / f'run_{tag}.log'}")
        return json.loads(result_path.read_text())

    return run_cases


def point(params, settled, frequency, run_cases):
    """The limit at one frequency: the reference's, the logic's check of it, and what failed first."""
    periods = 1e6 / frequency
    lock_us = max(model.REFERENCE_LOCK_US, PERIODS_LOCKING * periods)
    count_us = max(model.REFERENCE_COUNT_US, PERIODS_COUNTED * periods)
    hold_us = max(model.JTOL_HOLD_US, PERIODS_COUNTED * periods)
    amplitudes = model.jitter_amplitudes(top=max(model.JTOL_TOP, model.JTOL_TOP * 10e6 / frequency))
    judge = model.reference_judge(params, settled, frequency=frequency, lock_us=lock_us, count_us=count_us)
    candidate, reference_failure = model.reference_limit(judge, amplitudes)
    changes = {"sj_hz": frequency, "hold_us": hold_us, "duration_us": model.RUN_US + hold_us}
    index, logic_failure, bits, runs = model.logic_limit(run_cases, params, amplitudes, candidate,
                                                         case_changes=changes)
    held = amplitudes[index] if index >= 0 else 0.0
    if logic_failure is not None:
        failed, source = logic_failure, "logic"
    elif index == candidate and index + 1 < len(amplitudes):
        failed, source = reference_failure, "reference CDR"
    else:
        failed, source = None, ""
    reference = amplitudes[candidate] if candidate >= 0 else 0.0
    return {"frequency_mhz": frequency / 1e6, "held": held, "reference": reference, "failed": failed,
            "source": source, "bits": bits.get(held, 0), "reference_bits": judge.bits.get(reference, 0),
            "reference_seeds": len(judge.seeds.get(reference, ())), "hold_us": hold_us, "count_us": count_us,
            "runs": runs}


def cpu_seconds():
    times = os.times()
    return times.user + times.system + times.children_user + times.children_system


def page(points, command, date, run, seconds):
    lines = [".. Generated by benches/jtol_curve.py (make jtol-curve); do not edit.", "",
             f"Jitter tolerance at typical from ``{command}``, run on {date}, with the block figures and codes of "
             f"the model bench run in ``{run}``. Each limit was found by the Python copy of the CDR filter on "
             f"{len(model.REFERENCE_SEEDS)} seeds and checked by the logic in Verilator at the limit and "
             f"{model.JTOL_STEP} UIpp above it, at +200 and -200 ppm on both channels. The limit is the largest "
             f"amplitude that both held. The run took {seconds:.0f} CPU seconds.", ""]
    body = []
    for entry in points:
        failed = entry["failed"]
        where = "none below the top" if failed is None else \
            f"{failed[0]:g} UIpp, {failed[1]} channel, {failed[2]:+.0f} ppm ({entry['source']})"
        body.append((f"{entry['frequency_mhz']:g}", f"{entry['held']:g}", f"{entry['reference']:g}", where,
                     f"{entry['bits']}", f"{entry['hold_us']:g}", f"{entry['reference_bits']}",
                     f"{entry['reference_seeds']}", f"{entry['count_us']:g}"))
    lines += list_table(("MHz", "limit (UIpp)", "reference CDR (UIpp)", "first failure", "logic's bits at the limit",
                         "logic's hold (us)", "reference bits", "reference seeds", "reference count (us)"), body)
    return "\n".join(lines) + "\n"


def plot(points, path, note):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6.4, 4.2), dpi=100)
    frequency = [entry["frequency_mhz"] for entry in points]
    axes.loglog(frequency, [entry["held"] for entry in points], "o-", label="tolerated (logic and reference)")
    failing = [(entry["frequency_mhz"], entry["failed"][0]) for entry in points if entry["failed"]]
    if failing:
        axes.loglog(*zip(*failing), "x", color="tab:red", label="first failure")
    axes.loglog([10], [0.3], "s", color="black", label="specification, 10 MHz")
    axes.set_xlabel("sinusoidal jitter frequency (MHz)")
    axes.set_ylabel("amplitude (UIpp)")
    axes.set_title("Jitter tolerance on the model, typical, +-200 ppm")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend()
    figure.text(0.99, 0.01, note, ha="right", va="bottom", fontsize=7, color="gray")
    figure.tight_layout()
    figure.savefig(path, metadata={"Description": note})
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="spec/model/tt folder of a model bench run under signoff sim")
    parser.add_argument("--folder", default=str(ROOT / "build" / "jtol_curve"), help="work folder")
    parser.add_argument("--plot", default=str(ROOT / "doc" / "plots" / "jtol.png"))
    parser.add_argument("--table", default=str(ROOT / "doc" / "runs" / "jtol.rst"))
    parser.add_argument("--command", required=True, help="the command that ran this script, for the page")
    parser.add_argument("--date", required=True)
    parser.add_argument("--frequencies", help="MHz, comma-separated, instead of the default list")
    arguments = parser.parse_args()
    frequencies = FREQUENCIES if not arguments.frequencies else \
        tuple(float(value) * 1e6 for value in arguments.frequencies.split(","))
    try:
        params, settled, _ = run_figures(arguments.run)
        folder = Path(arguments.folder)
        folder.mkdir(parents=True, exist_ok=True)
        run_cases = run_cases_at(folder)
        points = []
        for frequency in frequencies:
            entry = point(params, settled, frequency, run_cases)
            print(f"{entry['frequency_mhz']:g} MHz: {entry['held']:g} UIpp (reference {entry['reference']:g}), "
                  f"first failure {entry['failed']} ({entry['source']})", flush=True)
            points.append(entry)
    except (CurveError, model.bench.BenchError) as problem:
        print(f"jtol curve: {problem}", file=sys.stderr)
        return 1
    if not all(math.isfinite(entry["held"]) for entry in points):
        print("jtol curve: a limit is not a number", file=sys.stderr)
        return 1
    plot(points, arguments.plot, f"generated by benches/jtol_curve.py ({arguments.command}), {arguments.date}")
    Path(arguments.table).write_text(page(points, arguments.command, arguments.date, arguments.run, cpu_seconds()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
