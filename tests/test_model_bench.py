"""Model bench: its own measurements and searches, with the block benches and the logic harness faked."""

import json
import sys
from pathlib import Path

import numpy as np
import pytest

from benchlib import load
from lepsa import bench
from lepsa.model.parameters import BlockParameters, ParameterError

sys.path.insert(0, str(Path(__file__).parent / "cases" / "model"))
import synthetic  # noqa: E402

model = load("model")


@pytest.fixture(autouse=True)
def no_logic_build(monkeypatch):
    # The harness is faked here, so the bench's Verilator build (about 25 CPU-s) would go unused.
    monkeypatch.setattr(model, "logic_build", lambda: None)


def test_static_compression_of_known_points():
    # small-signal gain 0.45, full-swing secant gain 0.36
    points = {0: (-0.01, -0.0045), 1: (0.01, 0.0045), 2: (-0.4, -0.144), 3: (0.4, 0.144)}
    level, ratio = model.static_compression(points)
    assert level == pytest.approx(0.4, rel=1e-12, abs=0)
    assert ratio == pytest.approx(0.8, rel=1e-12, abs=0)
    swapped = {0: points[1], 1: points[0], 2: points[2], 3: points[3]}
    assert model.static_compression(swapped)[1] == pytest.approx(0.8, rel=1e-12, abs=0)
    with pytest.raises(bench.BenchError):
        model.static_compression({0: (-0.01, 0.0045), 1: (0.01, -0.0045), 2: points[2], 3: points[3]})


def test_static_points_from_the_log():
    log = "\n".join(f"static {code} {index} {0.1 * index:.3f} {0.05 * index:.3f}"
                    for code in model.STATIC_CODES for index in range(4))
    points = model.static_points("ngspice says hello\n" + log)
    assert points[15][3] == (0.3, 0.15)
    with pytest.raises(bench.BenchError, match="code 15"):
        model.static_points(log.rsplit("\n", 1)[0])
    with pytest.raises(bench.BenchError, match="cannot read"):
        model.static_points(log + "\nstatic 0 1 0.1 garbled")


def test_calibration_figures_of_both_benches():
    term = list(np.linspace(90, 110, 16))
    rcal = {"term_ohm": term, "replica_ohm": term, "target_ohm": 100.0, "external_ohm": 100.0,
            "margin_mv": [100 - value for value in term], "offset_mv": 0.2}
    assert model.calibration(rcal, "rcal").settled_code() == 7
    tau = list(np.linspace(900, 1100, 16))
    taucal = {"tau_ps": tau, "target_ps": 1000.0, "margin_mv": [(1000 - value) / 10 for value in tau],
              "offset_mv": 0.0}
    assert model.calibration(taucal, "taucal").quantity[0] == 900.0
    with pytest.raises(bench.BenchError, match="offset_mv"):
        model.calibration({key: value for key, value in rcal.items() if key != "offset_mv"}, "rcal")
    with pytest.raises(bench.BenchError):
        model.calibration({**rcal, "margin_mv": rcal["margin_mv"][:15]}, "rcal")


def test_missing_bench_function_fails(tmp_path):
    with pytest.raises(bench.BenchError, match="no function"):
        model.function("benches", "ctle", "no_such_function")
    with pytest.raises(bench.BenchError, match="is not there"):
        model.function("benches", "nokit_bench", "anything")


def result(holds=True, settle=6.0, boost=9, pi_code=20):
    trace = {"time_us": [0.0, 1.0, 2.0], "boost": [0, 4, boost], "pi": [0, 10, pi_code]}
    return {"settle_us": settle, "ready_us": settle, "boost_code": boost, "pi_code": pi_code, "prbs_errors": 0 if holds else 3,
            "prbs_bits": 4096, "flags": {"state": "ready"}, "trace": trace, "term_trim": 8, "lpf_trim": 8}


def harness(holding, settle=None, boost=None, log=None):
    """A stand-in for run_cases_on_model that honours stop_if_failing; holding(case) says whether a case holds."""
    def run_cases(params, cases):
        results = []
        for case in cases:
            if log is not None:
                log.append(case)
            channel = case["channel"]
            results.append(result(holds=holding(case), settle=(settle or {}).get(channel, 6.0),
                                  boost=(boost or {}).get(channel, 9)))
            if case.get("stop_if_failing") and not holding(case):
                break
        return results
    return run_cases


def test_harness_results_need_their_keys():
    cases = model.settle_cases()
    with pytest.raises(bench.BenchError, match="pi_code"):
        model.checked_results([{"settle_us": 5.0, "boost_code": 3}] * 2, cases)
    with pytest.raises(bench.BenchError, match="3 results for 2"):
        model.checked_results([result()] * 3, cases)
    with pytest.raises(bench.BenchError, match="no results"):
        model.checked_results({"short": result()}, cases)


def test_harness_may_stop_only_on_a_failing_case():
    cases = model.jitter_cases(0.3)
    assert len(model.checked_results([result(holds=False)], cases)) == 1
    with pytest.raises(bench.BenchError, match="stopped after 1 of 4"):
        model.checked_results([result()], cases)
    with pytest.raises(bench.BenchError, match="stopped after 1 of 2"):
        model.checked_results([result(holds=False)], model.settle_cases())


def limit_judge(limit, log=None, seed_limits=None):
    """A stand-in for the Python CDR's judgement: it holds below limit, or below seed_limits[seed] for the seeds
    named there, and fails on the long channel at -200 ppm."""
    def judge(amplitude, seeds):
        for seed in seeds:
            if log is not None:
                log.append((amplitude, seed))
            judge.bits[amplitude] = judge.bits.get(amplitude, 0) + 1000
            judge.seeds.setdefault(amplitude, set()).add(seed)
            if amplitude >= (seed_limits or {}).get(seed, limit):
                return amplitude, "long", -200.0
        return None
    judge.bits, judge.seeds = {}, {}
    return judge


@pytest.mark.parametrize("reference, logic, expected, failing, source",
                         [(0.85, 0.85, 0.8, 0.9, "logic"), (0.85, 0.65, 0.6, 0.7, "logic"),
                          (0.65, 0.95, 0.6, 0.7, "reference"), (1.55, 1.55, 1.5, 1.6, "logic"),
                          (0.05, 0.05, 0.0, 0.1, "logic"), (0.05, 0.35, 0.0, 0.1, "reference"),
                          (9.0, 9.0, 2.0, None, None), (9.0, 1.25, 1.2, 1.3, "logic")])
def test_jitter_tolerance_search(reference, logic, expected, failing, source):
    log, judged = [], []
    # the short channel at +200 ppm always holds, so the logic's failure is found on another of the four runs
    run_cases = harness(lambda case: case["sj_uipp"] < logic or (case["channel"] == "short" and case["ppm"] > 0),
                        log=log)
    settled, jitter, made = model.closed_loops(run_cases, None, judge=limit_judge(reference, judged))
    assert jitter["held"] == pytest.approx(expected, abs=1e-9)
    assert jitter["reference"] == pytest.approx(min(2.0, max(0.0, round(reference - 0.05, 6))), abs=1e-9)
    assert jitter["source"] == source
    if failing is None:
        assert jitter["failed"] is None
    else:
        amplitude, channel, ppm = jitter["failed"]
        assert amplitude == pytest.approx(failing, abs=1e-9) and (channel, ppm) != ("short", 200.0)
    # bisection over 20 steps on one seed, the other seeds at the candidate only
    assert len({amplitude for amplitude, _ in judged}) <= 6
    amplitudes = {case["sj_uipp"] for case in log if case["sj_uipp"] > 0}
    low, high = sorted((jitter["reference"], expected))
    assert all(low - 1e-9 <= amplitude <= high + 0.1 + 1e-9 for amplitude in amplitudes)
    assert made == len(log) and set(settled) == {"short", "long"}
    if expected > 0:
        assert jitter["bits"] == 4 * 4096
    if jitter["reference"] > 0:
        assert jitter["reference_seeds"] == len(model.REFERENCE_SEEDS)
    assert all(case["hold_us"] == model.HOLD_US for case in log if case["sj_uipp"] == 0)


def test_reference_limit_needs_every_seed():
    # the first seed holds to 1.2 UIpp, the third only to 0.9
    log = []
    judge = limit_judge(1.25, log, seed_limits={model.REFERENCE_SEEDS[-1]: 0.95})
    index, failed = model.reference_limit(judge, model.jitter_amplitudes())
    assert model.jitter_amplitudes()[index] == pytest.approx(0.9, abs=1e-9)
    assert failed == (pytest.approx(1.0), "long", -200.0)
    assert judge.seeds[model.jitter_amplitudes()[index]] == set(model.REFERENCE_SEEDS)


def test_jitter_search_reaches_the_review_top():
    assert model.jitter_amplitudes()[-1] >= 1.5
    assert np.all(np.diff(model.jitter_amplitudes()) <= 0.1 + 1e-9)


def test_largest_holding_in_both_orders():
    amplitudes = model.jitter_amplitudes()
    for limit, index in ((0.05, -1), (0.15, 0), (1.05, 9), (5.0, len(amplitudes) - 1)):
        judge = limit_judge(limit)
        assert model.largest_holding(lambda amplitude: judge(amplitude, (1,)), amplitudes) == index


def test_longer_jitter_runs():
    cases = model.jitter_cases(0.7, length=5)
    assert all(case["hold_us"] == 5 * model.JTOL_HOLD_US for case in cases)
    assert all(case["duration_us"] >= model.RUN_US + case["hold_us"] for case in cases)
    assert {(case["channel"], case["ppm"]) for case in cases} == {("short", 200.0), ("long", 200.0),
                                                                  ("short", -200.0), ("long", -200.0)}


def test_jitter_figures_name_the_failure(capsys):
    jitter = {"held": 0.8, "failed": (0.9, "long", -200.0), "source": "logic", "bits": 130000, "seeds": 1,
              "reference": 0.8, "reference_bits": 2_000_000, "reference_seeds": 3, "hold_us": 2.0,
              "reference_us": 6.0}
    figures = model.jitter_figures(jitter)
    assert figures["jtol_uipp"] == 0.8 and figures["jtol_fail_uipp"] == 0.9
    assert figures["jtol_fail_channel_db"] == 16 and figures["jtol_fail_ppm"] == -200.0
    assert figures["jtol_bits"] == 130000 and figures["jtol_reference_seeds"] == 3 and figures["jtol_fail_logic"] == 1
    assert "0.9 UIpp fails in the logic on the long channel at -200 ppm" in capsys.readouterr().err
    figures = model.jitter_figures({**jitter, "failed": (0.9, "short", 200.0), "source": "reference"})
    assert figures["jtol_fail_logic"] == 0 and figures["jtol_fail_channel_db"] == 8 and figures["jtol_fail_ppm"] == 200
    assert "fails in the reference CDR" in capsys.readouterr().err
    figures = model.jitter_figures({**jitter, "failed": None, "held": 2.0})
    assert "jtol_fail_uipp" not in figures
    assert "no failure up to" in capsys.readouterr().err


def test_lane_runs_only_the_settling_cases():
    log = []
    settled, jitter, made = model.closed_loops(harness(lambda case: True, log=log), None, jitter_search=False)
    assert set(settled) == {"short", "long"} and made == 2 and len(log) == 2
    assert jitter is None
    assert all(case["sj_uipp"] == 0 for case in log)


def test_bench_prints_every_figure(tmp_path, monkeypatch, capsys):
    params = BlockParameters.from_dict(synthetic.figures("tt"))
    path = tmp_path / "params.json"
    params.to_json(path)

    run = harness(lambda case: case["sj_uipp"] < 0.45, settle={"long": 7.5, "short": 4.0},
                  boost={"long": 11, "short": 7})
    monkeypatch.setattr(model, "function", lambda folder, name, function_name: run)
    monkeypatch.setattr(model, "reference_judge", lambda params, settled, length: limit_judge(0.45))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    monkeypatch.setenv("SIGNOFF_VDD", "0.7")
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setenv("MODEL_PLOTS", str(tmp_path))
    monkeypatch.setattr(sys, "argv", ["model.py", "--params", str(path)])
    model.main()
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.strip().splitlines())
    assert float(figures["settle_us"]) == 7.5
    assert float(figures["jtol_uipp"]) == pytest.approx(0.4, abs=1e-9)
    assert float(figures["jtol_fail_uipp"]) == pytest.approx(0.5, abs=1e-9)
    assert figures["jtol_bits"] == "16384" and figures["jtol_seeds"] == "1"
    assert figures["adapted_boost_long"] == "11" and figures["adapted_boost_short"] == "7"
    # two settling runs, four at 0.4 UIpp and the first at 0.5 UIpp, which fails
    assert figures["pi_code_long"] == "20" and figures["logic_runs"] == "7"
    assert float(figures["eye_width_ui"]) >= 0
    for name in ("best_eye_boost_long", "balance_margin_codes", "balance_best_eye_distance", "eye_height_mv",
                 "balance_nominal_long", "balance_low_short", "balance_high_short", "estimate_bits",
                 "estimate_rj_ps", "estimate_noise_mv", "cpu_total_s"):
        assert name in figures
    assert float(figures["balance_low_long"]) < float(figures["balance_nominal_long"]) < float(
        figures["balance_high_long"])
    assert (tmp_path / "training.png").stat().st_size < 200_000
    assert (tmp_path / "bathtub.png").is_file()
    assert json.loads((tmp_path / "block_parameters.json").read_text())["corner"] == "tt"


def bench_environment(monkeypatch, tmp_path, *arguments):
    params = BlockParameters.from_dict(synthetic.figures("tt"))
    path = tmp_path / "params.json"
    params.to_json(path)
    for name, value in (("SIGNOFF_DIR", str(tmp_path)), ("SIGNOFF_HEADER", "h"), ("SIGNOFF_NETLIST", "n"),
                        ("SIGNOFF_VDD", "0.7"), ("SIGNOFF_CORNER", "tt")):
        monkeypatch.setenv(name, value)
    monkeypatch.delenv("MODEL_PLOTS", raising=False)
    monkeypatch.setattr(model, "reference_judge", lambda params, settled, length: limit_judge(0.45))
    monkeypatch.setattr(sys, "argv", ["model.py", "--params", str(path), *arguments])


def test_unsettled_channel_fails_the_settling_row(tmp_path, monkeypatch, capsys):
    # The harness gives settle_us None for a run that ends without the boost settled and the CDR locked, or
    # with a time-out or pin flag, and keeps the raw time of ready in ready_us.
    flags = {"state": "ready", "boost_settled": False, "boost_pinned_high": True, "cdr_locked": True,
             "timeout_adapt": True}
    plain = harness(lambda case: True, settle={"long": 4.0, "short": 4.0})

    def run_cases(params, cases):
        results = plain(params, cases)
        for case, result in zip(cases, results):
            if case["channel"] == "long" and case["sj_uipp"] == 0:
                result.update(settle_us=None, ready_us=9.6, flags=flags)
        return results

    monkeypatch.setattr(model, "function", lambda folder, name, function_name: run_cases)
    bench_environment(monkeypatch, tmp_path)
    model.main()
    printed = capsys.readouterr()
    figures = dict(line.split(" = ") for line in printed.out.strip().splitlines())
    assert float(figures["settle_us"]) == model.RUN_US > 20
    assert "long channel did not settle" in printed.err and "ready at 9.6 us" in printed.err
    assert "boost_pinned_high': True" in printed.err and "short channel" not in printed.err
    # the model's own figures follow as before
    assert figures["adapted_boost_long"] == "9" and "eye_height_mv" in figures and "jtol_uipp" in figures


def test_settled_channels_give_the_worst_time(tmp_path, monkeypatch, capsys):
    for settle in ({"long": 7.5, "short": 4.0}, {"long": 4.0, "short": 7.5}):
        run = harness(lambda case: True, settle=settle)
        monkeypatch.setattr(model, "function", lambda folder, name, function_name: run)
        bench_environment(monkeypatch, tmp_path)
        model.main()
        printed = capsys.readouterr()
        assert "settle_us = 7.5\n" in printed.out and "did not settle" not in printed.err


def test_lane_figures_and_model_error(tmp_path, monkeypatch, capsys):
    params = BlockParameters.from_dict(synthetic.figures("tt"))
    path = tmp_path / "params.json"
    params.to_json(path)
    asked = []

    run = harness(lambda case: case["sj_uipp"] < 0.35, boost={"long": 11, "short": 11})

    def run_lane(env, boost, pi_code, term_trim, lpf_trim):
        asked.append((boost, pi_code, term_trim, lpf_trim))
        return {"errors": 0, "bits": 144, "eye_height_mv": 50.0, "eye_width_ui": 0.6, "note": "text"}

    monkeypatch.setattr(model, "function",
                        lambda folder, name, function_name: run_lane if name == "lane" else run)
    for name, value in (("SIGNOFF_DIR", str(tmp_path)), ("SIGNOFF_HEADER", "h"), ("SIGNOFF_NETLIST", "n"),
                        ("SIGNOFF_VDD", "0.7"), ("SIGNOFF_CORNER", "tt")):
        monkeypatch.setenv(name, value)
    monkeypatch.delenv("MODEL_PLOTS", raising=False)
    monkeypatch.setattr(sys, "argv", ["model.py", "--params", str(path), "--lane"])
    model.main()
    printed = [line.split(" = ") for line in capsys.readouterr().out.strip().splitlines()]
    figures = dict(printed)
    assert len(figures) == len(printed), "a figure was printed twice"
    assert asked == [(11, 20, 8, 8)]
    assert figures["adapted"] == "1" and figures["bits"] == "144" and "note" not in figures
    assert figures["eye_height_mv"] == "50" and figures["model_settle_us"] == "6"
    assert "settle_us" not in figures
    best = float(figures["model_eye_best_height_mv"])
    assert float(figures["eye_error_pct"]) == pytest.approx(100 * abs(best - 50.0) / 50.0, rel=1e-4, abs=0)


def test_plots_refuse_garbled_traces(tmp_path):
    from lepsa.model import plots
    with pytest.raises(ValueError):
        plots.training({"long": {"time_us": [0.0, 1.0], "boost": [1, 2, 3], "pi": [0, 1]}}, tmp_path / "t.png", "t")
    with pytest.raises(ValueError):
        plots.training({}, tmp_path / "t.png", "t")
    with pytest.raises(ValueError):
        plots.bathtub({"offset_ui": [0.0], "counted": [0.0], "statistical": [0.0], "bits": [1]}, tmp_path / "b.png", "b")


@pytest.fixture
def fake_simulator(monkeypatch):
    """tb.simulate with the simulator replaced: each run writes what `written` holds into the results file."""
    from tb import simulate
    written = {}

    def run(folder, test_module, testcase=None, environment=None, name="results"):
        config = json.loads(Path(environment["LEPSA_LOOP_CONFIG"]).read_text())
        written["cases"] = config["cases"]
        Path(config["result"]).write_text(written["text"])
        return 1, 0

    monkeypatch.setattr(simulate, "run", run)
    return simulate, written


def test_run_cases_returns_the_list_in_order(tmp_path, fake_simulator):
    simulate, written = fake_simulator
    params = BlockParameters.from_dict(synthetic.figures("tt"))
    results = [{"settle_us": 4.5, "boost_code": 6}, {"settle_us": None, "boost_code": 9}]
    written["text"] = json.dumps(results)
    assert simulate.run_cases_on_model(params, model.settle_cases(), tmp_path) == results
    assert [case["channel"] for case in written["cases"]] == ["short", "long"]
    written["text"] = json.dumps(results[:1])
    assert simulate.run_logic_on_model(params, "long", 200.0, 0.3, 6.0, 1, tmp_path) == results[0]
    assert written["cases"] == [{"channel": "long", "ppm": 200.0, "sj_uipp": 0.3, "duration_us": 6.0, "seed": 1}]


@pytest.mark.parametrize("text", ["[]", '{"settle_us": 4.5}', "[{}, {}, {}]", "[{\"settle_us\": 4."])
def test_run_cases_refuses_garbled_results(tmp_path, fake_simulator, text):
    simulate, written = fake_simulator
    written["text"] = text
    with pytest.raises(simulate.SimulationError):
        simulate.run_cases_on_model(BlockParameters.from_dict(synthetic.figures("tt")), model.settle_cases(), tmp_path)


def test_run_cases_needs_a_case(tmp_path, fake_simulator):
    simulate, written = fake_simulator
    with pytest.raises(simulate.SimulationError, match="no case"):
        simulate.run_cases_on_model(BlockParameters.from_dict(synthetic.figures("tt")), [], tmp_path)


def test_ratio_error_at_the_reset_code_only():
    asked = []

    def code_run(env, code):
        asked.append(code)
        return {"flip": 1.0125, "slope": 0.2}

    assert model.ratio_error(code_run, None) == {68: pytest.approx(0.0125, rel=1e-12, abs=0)}
    assert asked == [68]
    for garbled in ({"slope": 0.2}, {"flip": float("nan")}, {"flip": "wide"}, None):
        with pytest.raises(bench.BenchError, match="code 68"):
            model.ratio_error(lambda env, code: garbled, None)


def test_block_figures_need_the_reset_ratio_code_only():
    figures = synthetic.figures("tt")
    assert BlockParameters.from_dict({**figures, "ratio_errors": {"68": 0.004}}).ratio_errors == {68: 0.004}
    for errors in ({"67": 0.004}, {"68": 0.004, "20": 0.0}, {"68": float("nan")}):
        with pytest.raises(ParameterError):
            BlockParameters.from_dict({**figures, "ratio_errors": errors})


def test_jitter_run_holds_on_its_bits_not_on_the_lock_flag():
    # A run whose lock detector dropped under slow jitter has no settling time but right bits.
    unlocked = result(settle=None) | {"ready_us": 3.4}
    assert model.holds(unlocked)
    assert not model.holds(unlocked | {"prbs_errors": 1})
    assert not model.holds(unlocked | {"ready_us": None})
    assert not model.holds(unlocked | {"prbs_bits": 0})
