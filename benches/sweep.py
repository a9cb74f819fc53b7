#!/usr/bin/env python3
"""Boost sweep of the lane at typical: eye at xp/xn and errors for every boost code."""

import argparse
import concurrent.futures
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from lepsa import corners  # noqa: E402

CELLS = ("term", "ctle_stage", "bias", "lpf", "powcmp", "slicer", "pi", "clkbuf", "deser")


def run(code, base, stand_ins, folder):
    path, vdd = corners.write_header("tt", folder)
    codes = dict(base, boost=code)
    (folder / "codes.toml").write_text("".join(f"{key} = {value}\n" for key, value in codes.items()))
    netlist = folder / "cells.spice"
    netlist.write_text("\n".join((ROOT / "circuits" / f"{cell}.sp").read_text() for cell in CELLS))
    environment = os.environ | {"SIGNOFF_DIR": str(folder), "SIGNOFF_HEADER": str(path), "SIGNOFF_NETLIST": str(netlist),
                                "SIGNOFF_VDD": str(vdd), "SIGNOFF_CORNER": "tt", "SPICE_USERINIT_DIR": str(folder),
                                "LANE_CODES": str(folder / "codes.toml"), "LANE_BEHAVIOURAL": ",".join(stand_ins)}
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "lane.py")], env=environment, capture_output=True, text=True)
    figures = dict(re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout))
    if done.returncode:
        figures["failed"] = done.stderr.strip().splitlines()[-1] if done.stderr.strip() else f"exit {done.returncode}"
    return code, figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--codes", default="0-15", help="boost codes, as 0-15 or 4,8,12")
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--behavioural", default="", help="blocks run behavioural, comma separated")
    parser.add_argument("--out", default=str(ROOT / "runs" / "sweep"))
    arguments = parser.parse_args()
    if "-" in arguments.codes:
        low, high = map(int, arguments.codes.split("-"))
        codes = list(range(low, high + 1))
    else:
        codes = [int(code) for code in arguments.codes.split(",")]
    base = tomllib.loads((ROOT / "benches" / "lane_codes.toml").read_text())
    stand_ins = [name for name in arguments.behavioural.split(",") if name]
    with concurrent.futures.ProcessPoolExecutor(arguments.jobs) as pool:
        jobs = [pool.submit(run, code, base, stand_ins, Path(arguments.out) / f"boost{code}") for code in codes]
        results = sorted(job.result() for job in jobs)
    print("boost  errors  bits  eye_mv  eye_ui  offset_ps  note")
    for code, figures in results:
        print(f"{code:5d}  {figures.get('errors', '-'):>6}  {figures.get('bits', '-'):>4}  {figures.get('eye_height_mv', '-'):>6}  "
              f"{figures.get('eye_width_ui', '-'):>6}  {figures.get('sample_offset_ps', '-'):>9}  {figures.get('failed', '')}")


if __name__ == "__main__":
    main()
