"""cocotb runs of lepsa_logic on the link with sinusoidal jitter at any frequency, as listed in $LEPSA_LOOP_CONFIG."""

import json
import os
import sys
from pathlib import Path

import cocotb

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tb"))

from loop import make_link, run_loops  # noqa: E402


def holds(result):
    return result["settle_us"] is not None and result["prbs_bits"] > 0 and result["prbs_errors"] == 0


@cocotb.test()
async def jtol_on_model(dut):
    with open(os.environ["LEPSA_LOOP_CONFIG"]) as stream:
        config = json.load(stream)
    results = []
    for case in config["cases"]:
        # tb/run_on_model.py runs every case at 10 MHz, so the frequency is passed here
        link = make_link(case["channel"], case["seed"], ppm=case["ppm"], sj_uipp=case["sj_uipp"],
                         sj_hz=case["sj_hz"])
        result = await run_loops(dut, link, case["duration_us"], seed=case["seed"], hold_us=case.get("hold_us"))
        del result["loops"]
        results.append(result)
        if case.get("stop_if_failing") and not holds(result):
            break
    with open(config["result"], "w") as stream:
        json.dump(results, stream)
