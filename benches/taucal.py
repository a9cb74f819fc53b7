#!/usr/bin/env python3
"""Time-constant calibration testbench: the logic's search on seeded copies of taucal."""

import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from lepsa import bench  # noqa: E402
from lepsa.bench import BenchError  # noqa: E402
from rcal import (CLOCK, CODES, MAX_STEP, STEP, code_sources, comparator_offsets, protocol_lines,  # noqa: E402
                  run_search, search_figures, suffix, trial_times, variants, write_cells)

# The target is the replica's time constant where both filters sit on their corners: 1.765, 1.823
# and 1.758 ns at tt, slow and fast (replica_figures against lpf.filter_figures per code,
# 2026-12-20), so 1.77 ns, 0.8 % below 2 x 5.81k x 153.5f.
TARGET = 1.770e-9
OFFSET_INPUT = 0.30  # charged replica at the threshold, V at vdd = 0.7 V

SETTLE = 0.3e-9  # the latch clock follows strobe by about this much
REPLICA_AUTOZERO = 0.3e-9  # the operating point is already the discharged replica

# The time constant is fitted between two points inside the window, clear of the switch's
# edges. The charge that the resistor's switch end carries on into y after the window is
# then left out of it, and only the comparator sees it.
FIT = (0.3e-9, 0.9e-9)


def time_constant(first, second, supply):
    """RC of a node charging towards supply, from two (time, voltage) points on the way."""
    (time1, level1), (time2, level2) = first, second
    if not time2 > time1:
        raise BenchError(f"the points at {time1:.4g} s and {time2:.4g} s are not in order")
    if not 0 <= level1 < level2 < supply:
        raise BenchError(f"the replica reads {level1:.4g} V then {level2:.4g} V of a {supply:.4g} V supply")
    return (time2 - time1) / math.log((supply - level1) / (supply - level2))


def trial_deck(env, cells, seed, code, start=None):
    strobe_fall = trial_times()[2]
    tag = suffix(seed)
    lines = protocol_lines(env, cells, f"taucal: one trial of the search, copy {tag}", charge=True)
    lines += code_sources(tag, code)
    lines += [f"Xtaucal_{tag} t0_{tag} t1_{tag} t2_{tag} t3_{tag} charge az strobe up vbn vdd 0 taucal_{tag}",
              "Cup up 0 2f"]
    stop = strobe_fall - CLOCK / 2
    lines += bench.nodeset_lines(start or {})
    lines += [".save v(up)", f".tran {STEP} {stop:.6e} 0 {MAX_STEP}"]
    return lines, stop


def replica_deck(env, cells, code, start=None):
    strobe_rise = trial_times(REPLICA_AUTOZERO)[1]
    tag = f"c{code}"
    lines = protocol_lines(env, cells, f"taucal: replica charge at code {code}", charge=True,
                           autozero=REPLICA_AUTOZERO)
    lines += code_sources(tag, code)
    lines += [f"Xtaucal t0_{tag} t1_{tag} t2_{tag} t3_{tag} charge az strobe up vbn vdd 0 taucal_nom", "Cup up 0 2f"]
    stop = strobe_rise + SETTLE
    lines += bench.nodeset_lines(start or {})
    lines += [".save v(xtaucal.y) v(xtaucal.th)", f".tran {STEP} {stop:.6e} 0 {MAX_STEP}"]
    return lines, stop


def replica_figures(env, cells, codes=tuple(range(CODES))):
    """Time constant and comparator input (y - th at the latch's decision, V) for each code."""
    fall, strobe_rise, _, _ = trial_times(REPLICA_AUTOZERO)
    taus, margins = [], []

    # operating point from the code before
    start = None
    for code in codes:
        lines, stop = replica_deck(env, cells, code, start)
        text, result = bench.run(env.folder, f"taucal_replica_c{code}", lines, stop=stop)
        start = bench.initial_solution(text)
        charged = result["v(xtaucal.y)"]
        points = [(fall + at, float(np.interp(fall + at, result.scale, charged))) for at in FIT]
        taus.append(time_constant(points[0], points[1], env.vdd))
        decided = strobe_rise + SETTLE
        margins.append(float(np.interp(decided, result.scale, charged - result["v(xtaucal.th)"])))
    if any(later <= earlier for earlier, later in zip(taus, taus[1:])):
        raise BenchError(f"the replica's time constant does not rise with the code: {taus}")
    return taus, margins


def taucal_figures(env):
    """Replica time constant per code against the target, the comparator's input per code and its offset.

    The comparator asks for a higher code (taucal_up = 1) where margin_mv exceeds offset_mv.
    """
    cells = write_cells(env, [None], ["calcmp", "taucal"])
    taus, margins = replica_figures(env, cells)
    offset = comparator_offsets(env, cells, [None], OFFSET_INPUT)[None]
    return {"tau_ps": [1e12 * tau for tau in taus], "target_ps": 1e12 * TARGET,
            "margin_mv": [1e3 * margin for margin in margins], "offset_mv": 1e3 * offset}


def main():
    env = bench.environment()
    seeds = variants()
    cells = write_cells(env, seeds, ["calcmp", "taucal"])
    # Each copy's trial starts its operating point from the copy's trial before, and each replica
    # deck from the code before. From scratch the solver fell back to gmin stepping, about 600
    # iterations against 5. rcal's trials do not carry it: their inverted code bits flip, and
    # most of them fell back to gmin stepping after the nodeset.
    codes = run_search(env, cells, seeds, deck=trial_deck, name="taucal", carry=True)

    # time constants of the codes picked and of the nominal pick's neighbours only, to save runs
    wanted = sorted(set(codes) | {code for code in (codes[0] - 1, codes[0] + 1) if 0 <= code < CODES})
    measured, _ = replica_figures(env, cells, wanted)
    taus = dict(zip(wanted, measured))
    residuals = [taus[code] / TARGET - 1 for code in codes]
    nearest = min(wanted, key=lambda code: abs(taus[code] / TARGET - 1))

    offsets = comparator_offsets(env, cells, seeds, OFFSET_INPUT)
    bench.report({**search_figures(seeds, codes, residuals, offsets), "nearest_code": nearest,
                  "nearest_residual_pct": 100 * (taus[nearest] / TARGET - 1)})


if __name__ == "__main__":
    bench.main_guard(main, "taucal")
