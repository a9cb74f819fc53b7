"""Runs of lepsa_logic on the link, one after another, as listed in the JSON file in $LEPSA_LOOP_CONFIG."""

import json
import os

import cocotb

from loop import make_link, run_loops


def holds(result):
    return result["ready_us"] is not None and result["prbs_bits"] > 0 and result["prbs_errors"] == 0


@cocotb.test()
async def run_on_model(dut):
    with open(os.environ["LEPSA_LOOP_CONFIG"]) as stream:
        config = json.load(stream)
    results = []
    for case in config["cases"]:
        link = make_link(case["channel"], case["seed"], ppm=case["ppm"], sj_uipp=case["sj_uipp"],
                         sj_hz=case.get("sj_hz", 10e6), pattern=case.get("pattern", "prbs7"))
        result = await run_loops(dut, link, case["duration_us"], seed=case["seed"], hold_us=case.get("hold_us"),
                                 test_mode=case.get("test_mode", False))
        del result["loops"]
        results.append(result)
        if case.get("stop_if_failing") and not holds(result):
            break
    with open(config["result"], "w") as stream:
        json.dump(results, stream)
