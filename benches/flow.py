#!/usr/bin/env python3
"""Layout of lepsa_logic through the kit's stock OpenROAD flow, and its routed figures."""

import hashlib
import json
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from lepsa.bench import BenchError, main_guard, report  # noqa: E402

FLOW = ROOT / "flow"
CONFIG = FLOW / "config.mk"
SDC = FLOW / "constraints.sdc"
TIMING_SCRIPT = FLOW / "corner_timing.tcl"
WORK = ROOT / "build" / "flow"
STAMP = WORK / "inputs.json"
STAGE_DIR = Path("asap7") / "lepsa_logic" / "base"

# Inputs up to global routing, and those that only detailed routing and the final stage read
# (flow/route.mk, included by config.mk, holds only variables of the detailed router).
FRONT_FILES = ("flow/config.mk", "flow/constraints.sdc", "flow/keep_modules.tcl", "flow/post_cts.tcl",
               "flow/grt_layers.tcl")
ROUTE_FILES = ("flow/route.mk",)
# What detailed routing starts from, and what the figures are read from
GRT_RESULTS = ("5_1_grt.odb", "5_1_grt.sdc")
FINAL_RESULTS = ("6_final.odb", "6_final.spef")
ROUTE_STEPS = ("do-5_2_route", "do-5_3_fillcell", "do-5_route", "do-5_route.sdc",
               "do-6_1_fill", "do-6_1_fill.sdc", "do-6_final.sdc", "do-6_report")
CORNERS = {"slow": "SLOW_LIB_FILES", "fast": "FAST_LIB_FILES"}
TIMING_DONE = "corner timing done"
# The flow takes every core at low priority, so that the spice benches running beside it in CI keep
# theirs and the router gets what they leave.
NICENESS = 10
# Guards against a hung tool only
FLOW_LIMIT = 3600
TIMING_LIMIT = 600


def folders(work=WORK):
    """Results, reports and logs of the flow under its WORK_HOME."""
    return {kind: Path(work) / kind / STAGE_DIR for kind in ("results", "reports", "logs")}


# Stamps of the inputs

def rtl_files(root=ROOT):
    listing = Path(root) / "rtl" / "files.f"
    if not listing.is_file():
        raise BenchError("rtl/files.f is missing")
    names = [line.strip() for line in listing.read_text().splitlines() if line.strip()]
    return ["rtl/files.f"] + [f"rtl/{name}" for name in names]


def digest(root, names, extra=""):
    """Hash of the named files' contents under root, and of extra; a missing file raises."""
    hasher = hashlib.sha256(extra.encode())
    for name in names:
        path = Path(root) / name
        if not path.is_file():
            raise BenchError(f"flow input {name} is missing")
        hasher.update(name.encode() + b"\0" + path.read_bytes() + b"\0")
    return hasher.hexdigest()


def tool_versions():
    lines = [os.environ.get("FLOW_HOME", "")]
    for command in (["openroad", "-version"], ["yosys", "-V"]):
        if shutil.which(command[0]) is None:
            raise BenchError(f"{command[0]} is not on PATH")
        run = subprocess.run(command, capture_output=True, text=True)
        lines.append(run.stdout.strip())
    return "\n".join(lines)


def input_stamps(root=ROOT, tools=""):
    front = digest(root, rtl_files(root) + list(FRONT_FILES), tools)
    return {"front": front, "route": digest(root, ROUTE_FILES, front)}


def plan(stamps, recorded, results):
    """What must run: 'all' when an input up to global routing changed or its results are gone,
    'route' when only an input of the detailed router changed or the final results are gone,
    else 'none'."""
    have = {name for name in GRT_RESULTS + FINAL_RESULTS if (Path(results) / name).is_file()}
    if recorded.get("front") != stamps["front"] or not set(GRT_RESULTS) <= have:
        return "all"
    if recorded.get("route") != stamps["route"] or not set(FINAL_RESULTS) <= have:
        return "route"
    return "none"


def read_stamp(path=STAMP):
    try:
        recorded = json.loads(Path(path).read_text())
    except (OSError, ValueError):
        return {}
    return recorded if isinstance(recorded, dict) else {}


# Flow runs

def flow_command(work, targets, cores):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise BenchError("FLOW_HOME does not name the stock flow")
    return ["make", "-C", flow_home, f"WORK_HOME={Path(work).resolve()}", f"DESIGN_CONFIG={CONFIG}",
            f"NUM_CORES={cores}", *targets]


def make_environment(variables=None):
    """The environment without the settings of a make that runs this bench (make test, make flow),
    and with OpenMP's idle threads asleep.

    The stock flow's makefile is not safe in parallel: under make -j 2 it stopped at once with no
    rule for 2_1_floorplan.sdc. OpenROAD's threads are OpenMP's, which spin while they wait: on
    8 cores with 8 other busy processes, global placement took 299 CPU-s with spinning threads and
    62 CPU-s with OMP_WAIT_POLICY=PASSIVE, on the same placement (doc/failures/flow-spinning-threads.rst).
    """
    variables = dict(os.environ if variables is None else variables)
    for name in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES"):
        variables.pop(name, None)
    variables["OMP_WAIT_POLICY"] = "PASSIVE"
    return variables


def run_make(command, log):
    try:
        with open(log, "w") as stream:
            run = subprocess.run(["nice", "-n", str(NICENESS), *command], stdout=stream, stderr=subprocess.STDOUT,
                                 env=make_environment(), timeout=FLOW_LIMIT)
    except subprocess.TimeoutExpired:
        raise BenchError(f"the flow did not finish within {FLOW_LIMIT} s, see {log}")
    if run.returncode != 0:
        raise BenchError(f"the flow stopped with exit code {run.returncode}, see {log}")


def build(work=WORK, cores=1, root=ROOT):
    """Runs what is stale and records the inputs once the final stage is through."""
    work = Path(work)
    stamps = input_stamps(root, tool_versions())
    places = folders(work)
    step = plan(stamps, read_stamp(work / STAMP.name), places["results"])
    print(f"flow: {step} stages run", file=sys.stderr)
    if step == "none":
        return step

    # No stamp while anything runs, so a stopped run is never taken as finished
    (work / STAMP.name).unlink(missing_ok=True)
    if step == "all":
        shutil.rmtree(work, ignore_errors=True)
        work.mkdir(parents=True)
        targets = [str(places["logs"].resolve() / "6_report.log")]
    else:
        for place in places.values():
            for path in place.glob("[56]_*"):
                if not path.name.startswith("5_1_"):
                    path.unlink()
        for name in ("5_route_drc.rpt", "drt_antennas.log"):
            (places["reports"] / name).unlink(missing_ok=True)
        targets = list(ROUTE_STEPS)
    run_make(flow_command(work, targets, cores), work / f"make_{step}.log")
    (work / STAMP.name).write_text(json.dumps(stamps, indent=1) + "\n")
    return step


def liberty_files(work=WORK):
    """Each corner's Liberty as the flow's configuration lists it."""
    files = {}
    for corner, variable in CORNERS.items():
        command = flow_command(work, [f"print-{variable}"], 1)
        run = subprocess.run(command[:1] + ["-s"] + command[1:], capture_output=True, text=True,
                             env=make_environment())
        found = re.findall(rf"^{variable}: (.+)$", run.stdout, re.MULTILINE)
        if run.returncode != 0 or len(found) != 1 or not found[0].split():
            raise BenchError(f"the flow did not print {variable}")
        for path in found[0].split():
            if not Path(path).is_file():
                raise BenchError(f"Liberty file {path} of corner {corner} is missing")
        files[corner] = found[0].split()
    return files


def time_corners(folder, work=WORK):
    """One OpenROAD session for each corner, side by side, on the routed layout."""
    results = folders(work)["results"]
    for name in FINAL_RESULTS:
        if not (results / name).is_file():
            raise BenchError(f"the flow left no {name}")
    runs = {}
    for corner, files in liberty_files(work).items():
        out = Path(folder) / f"timing_{corner}"
        out.mkdir(parents=True, exist_ok=True)
        env = dict(os.environ, LEPSA_LIBERTY=" ".join(files), LEPSA_RESULTS=str(results.resolve()),
                   LEPSA_SDC=str(SDC), LEPSA_OUT=str(out.resolve()))
        log = open(out / "timing.log", "w")
        runs[corner] = (subprocess.Popen(["openroad", "-no_init", "-threads", "1", "-exit", str(TIMING_SCRIPT)],
                                         cwd=ROOT, env=env, stdout=log, stderr=subprocess.STDOUT), log, out)
    timing = {}
    for corner, (process, log, out) in runs.items():
        try:
            code = process.wait(timeout=TIMING_LIMIT)
        except subprocess.TimeoutExpired:
            process.kill()
            raise BenchError(f"timing at {corner} did not finish within {TIMING_LIMIT} s")
        finally:
            log.close()
        if code != 0:
            raise BenchError(f"timing at {corner} exited with {code}, see {out / 'timing.log'}")
        timing[corner] = parse_timing((out / "timing.log").read_text())
    return timing


# Reports

def parse_drc(text):
    """Violations of the detailed router's report; an empty report has none."""
    count = len(re.findall(r"^\s*violation type:", text, re.MULTILINE))
    if count == 0 and text.strip():
        raise BenchError("the router's DRC report lists no violation type but is not empty")
    return count


def parse_antennas(text):
    """Net and pin violations of the router's antenna check, from its log."""
    counts = {}
    for kind, code in (("net", "0002"), ("pin", "0001")):
        found = re.findall(rf"\[INFO ANT-{code}\] Found (\d+) {kind} violations", text)
        if len(found) == 0:
            raise BenchError(f"the route log has no count of antenna {kind} violations")
        counts[kind] = int(found[-1])
    return counts["net"] + counts["pin"]


def parse_derate(lines):
    """Smallest derate in percent, early and late, of the set_timing_derate lines as applied."""
    margins = {"early": [], "late": []}
    for line in lines:
        words = line.split()
        if not words or words[0] != "set_timing_derate":
            raise BenchError(f"not a derate: {line!r}")
        sides = [side for side in margins if f"-{side}" in words]
        try:
            value = float(words[-1])
        except ValueError:
            raise BenchError(f"derate without a value: {line!r}")
        if len(sides) != 1:
            raise BenchError(f"derate neither early nor late: {line!r}")
        margins[sides[0]].append((1 - value) * 100 if sides[0] == "early" else (value - 1) * 100)
    for side, values in margins.items():
        if not values:
            raise BenchError(f"no {side} derate was applied")
    # Rounded, because 1.05 - 1 is not exactly 0.05 in binary
    return round(min(min(values) for values in margins.values()), 6)


TIMING_FIGURES = {"tick_registers": int, "between_registers": int, "setup_slack": float,
                  "hold_slack": float, "max_slew_violations": int, "max_capacitance_violations": int,
                  "core_area": float, "cells": int, "cell_area": float}


def parse_timing(text):
    """Figures of one corner's session of flow/corner_timing.tcl; slacks in ns."""
    if TIMING_DONE not in text:
        raise BenchError("the timing session did not finish")
    figures = {}
    for name, kind in TIMING_FIGURES.items():
        found = re.findall(rf"^{name} (\S+)\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise BenchError(f"the timing session printed {name} {len(found)} times")
        try:
            figures[name] = kind(found[0])
        except ValueError:
            raise BenchError(f"{name} is not a number: {found[0]!r}")
        if not math.isfinite(figures[name]):
            raise BenchError(f"{name} is {found[0]}")
    for name in ("setup_slack", "hold_slack"):
        # OpenSTA gives seconds, and a huge value where nothing is constrained
        if abs(figures[name]) > 1e-6:
            raise BenchError(f"{name} of {figures[name]} s: no path was timed")
        figures[name] *= 1e9
    figures["derate_pct"] = parse_derate(re.findall(r"^applied (.*\S)\s*$", text, re.MULTILINE))
    return figures


def figures(timing, drc_text, route_log):
    """Row and datasheet figures of the routed layout, the worst of every corner."""
    if set(timing) != set(CORNERS):
        raise BenchError(f"timing of corners {sorted(timing)}, not {sorted(CORNERS)}")
    routing = parse_drc(drc_text)
    antennas = parse_antennas(route_log)
    electrical = sum(corner["max_slew_violations"] + corner["max_capacitance_violations"]
                     for corner in timing.values())
    layout = {(corner["cells"], corner["core_area"], corner["cell_area"], corner["tick_registers"],
               corner["between_registers"]) for corner in timing.values()}
    if len(layout) != 1:
        raise BenchError("the corners' sessions read different layouts")
    cells, core_area, cell_area, tick, between = layout.pop()
    result = {"violations": routing + antennas + electrical, "routing_violations": routing,
              "antenna_violations": antennas, "electrical_violations": electrical,
              "setup_slack_ns": min(corner["setup_slack"] for corner in timing.values()),
              "hold_slack_ns": min(corner["hold_slack"] for corner in timing.values()),
              "derate_pct": min(corner["derate_pct"] for corner in timing.values())}
    for corner, values in timing.items():
        result[f"setup_slack_{corner}_ns"] = values["setup_slack"]
        result[f"hold_slack_{corner}_ns"] = values["hold_slack"]
    result.update({"core_area_um2": core_area, "cells": cells,
                   "utilisation_pct": 100 * cell_area / core_area,
                   "tick_registers": tick, "between_registers": between})
    return result


def read_report(path):
    if not Path(path).is_file():
        raise BenchError(f"the flow left no {Path(path).name}")
    return Path(path).read_text()


def measure(folder, work=WORK, cores=1):
    build(work, cores)
    places = folders(work)
    read_report(places["logs"] / "6_report.log")
    timing = time_corners(folder, work)
    return figures(timing, read_report(places["reports"] / "5_route_drc.rpt"),
                   read_report(places["logs"] / "5_2_route.log"))


def main():
    # The cores this process may run on, which taskset and the CI runner can hold below the machine's
    cores = int(os.environ.get("LEPSA_FLOW_CORES", len(os.sched_getaffinity(0))))
    folder = os.environ.get("SIGNOFF_DIR")
    if folder:
        report(measure(folder, cores=cores))
    else:
        with tempfile.TemporaryDirectory() as scratch:
            report(measure(scratch, cores=cores))


if __name__ == "__main__":
    main_guard(main, "flow")
