#!/usr/bin/env python3
"""Termination calibration testbench: the logic's search on seeded copies of rcal."""

import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from lepsa import bench  # noqa: E402
from lepsa.bench import BenchError  # noqa: E402

SEEDS = tuple(range(1, 7))
SIGMA_UNIT = 7.5e-3  # threshold sigma of a one-fin device, falls as 1/sqrt(nfin)
BITS = 4
CODES = 1 << BITS
EXTERNAL = 50.0  # board resistor on rext, one leg of the 100 ohm termination
TARGET = 100.0
CLOCK = 1e-9
EDGE = 20e-12
DRIVE = 200  # output resistance of the logic's drivers
STEP = "5p"
MAX_STEP = "20p"

# One trial: the operating point is the settled auto-zero state, then az stays high for
# AUTOZERO, one clk1g cycle follows (tau_charge for taucal) and strobe is high for 4 cycles.
AUTOZERO = 1e-9
STROBE_CYCLES = 4

# comparator offset: ascending input steps, one trial each
# No step is zero: the nominal copy is exactly symmetric and its latch would hang there.
OFFSET_LEVELS = (-1.5e-3, -0.9e-3, -0.3e-3, 0.3e-3, 0.9e-3, 1.5e-3)
OFFSET_AUTOZERO = 2e-9
# Read where the logic reads: near its offset the latch took over 1 ns to decide at slow.
OFFSET_STROBE_CYCLES = STROBE_CYCLES
OFFSET_INPUT = 0.24  # common mode of the bridge at vdd = 0.7 V, scaled with vdd



# seeded copies

def subckt_bodies(text, names):
    """Port lists and body lines of the named subcircuits in a netlist."""
    found = {}
    for match in re.finditer(r"^\.subckt\s+(\S+)\s+(.*?)$(.*?)^\.ends", text, re.MULTILINE | re.DOTALL | re.IGNORECASE):
        if match.group(1).lower() in names:
            body = [line for line in match.group(3).splitlines() if line.strip() and not line.startswith("*")]
            found[match.group(1).lower()] = (match.group(2).split(), body)
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"no .subckt {', '.join(missing)} in the netlist")
    return found


def seeded_copies(text, names, seed):
    """Subcircuits NAME_sSEED with every transistor's delvtrand drawn from its fin count.

    names lists children before parents; a parent's instance of a child is renamed too.
    seed None gives copies without mismatch.
    """
    bodies = subckt_bodies(text, names)
    rng = np.random.default_rng(seed)
    tag = suffix(seed)
    lines = []
    for name in names:
        ports, body = bodies[name]
        lines.append(f".subckt {name}_{tag} {' '.join(ports)}")
        for line in body:
            kind = line[0].lower()
            if kind == "+":
                raise BenchError(f"continuation lines are not handled: {line}")
            if kind == "n":
                fins = re.search(r"\bnfin\s*=\s*(\d+)\b", line, re.IGNORECASE)
                if not fins or re.search(r"delvtrand", line, re.IGNORECASE):
                    raise BenchError(f"cannot set mismatch on: {line}")
                if seed is not None:
                    line = f"{line} delvtrand={rng.normal(0.0, SIGMA_UNIT / np.sqrt(int(fins.group(1)))):.6e}"
            elif kind == "x":
                words = line.split()
                last = max(index for index, word in enumerate(words) if "=" not in word)
                if words[last].lower() in names:
                    words[last] = f"{words[last].lower()}_{tag}"
                line = " ".join(words)
            lines.append(line)
        lines.append(f".ends {name}_{tag}")
    return lines


def variants(seeds=SEEDS):
    """Nominal copy first, then the seeds."""
    return [None] + list(seeds)


def suffix(seed):
    return "nom" if seed is None else f"s{seed}"


# protocol

def logic_source(name, node, times, levels):
    """A logic output with real edges behind its driver resistance."""
    points = [f"0 {levels[0]}"]
    for time, before, after in zip(times, levels, levels[1:]):
        points += [f"{time:.6e} {before}", f"{time + EDGE:.6e} {after}"]
    return [f"V{name} {node}_drv 0 pwl({' '.join(points)})", f"R{name} {node}_drv {node} {DRIVE}"]


def trial_times(autozero=AUTOZERO, cycles=STROBE_CYCLES):
    """(az fall, strobe rise, strobe fall, read time) of one trial."""
    strobe_rise = autozero + CLOCK
    strobe_fall = strobe_rise + cycles * CLOCK
    return autozero, strobe_rise, strobe_fall, strobe_fall - CLOCK


def code_sources(tag, code, prefix="t"):
    return [f"V{prefix}{bit}_{tag} {prefix}{bit}_{tag} 0 {{{'vdd' if code >> bit & 1 else 0}}}" for bit in range(BITS)]


def successive_approximation(decide, count):
    """MSB first; decide(trial codes) gives one up decision per instance."""
    codes = [0] * count
    for bit in reversed(range(BITS)):
        trial = [code | 1 << bit for code in codes]
        ups = decide(trial)
        if len(ups) != count:
            raise BenchError(f"{len(ups)} decisions for {count} instances")
        codes = [code if up else code & ~(1 << bit) for code, up in zip(trial, ups)]
    return codes


def decision(wave_time, wave, at, vdd):
    """Logic level of up at one time; a level between 20 and 80 % of vdd is no decision."""
    value = float(np.interp(at, wave_time, wave))
    if not np.isfinite(value) or 0.2 * vdd < value < 0.8 * vdd:
        raise BenchError(f"up sits at {value:.3f} V at {at * 1e9:.2f} ns, not a logic level")
    return value > 0.5 * vdd


def worst(values):
    """The value of largest magnitude, sign kept."""
    values = list(values)
    if not values:
        raise BenchError("no values to pick the worst from")
    return max(values, key=abs)


def offset_from_steps(levels, ups):
    """Input offset from ascending steps: midway between the last 0 and the first 1."""
    if len(levels) != len(ups) or len(levels) < 2:
        raise BenchError("levels and decisions do not match")
    if list(levels) != sorted(levels):
        raise BenchError("offset levels must ascend")
    flips = [index for index in range(1, len(ups)) if ups[index] != ups[index - 1]]
    if len(flips) != 1 or ups[0] or not ups[-1]:
        raise BenchError(f"decisions {ups} over {levels} do not flip once from 0 to 1")
    return (levels[flips[0] - 1] + levels[flips[0]]) / 2


# decks

def bias_lines():
    return ["Vdd vdd 0 {vdd}", "Vdd_bias vdd_bias 0 {vdd}", "Xbias vbn vdd_bias 0 bias"]


def protocol_lines(env, cells, title, charge=False, autozero=AUTOZERO):
    """Deck head, bias and one trial's az, tau_charge (one clk1g period after az) and strobe."""
    fall, strobe_rise, strobe_fall, _ = trial_times(autozero)
    lines = bench.deck_head(title, env, [cells]) + bias_lines()
    lines += logic_source("az", "az", [fall], ["{vdd}", "0"])
    if charge:
        lines += logic_source("charge", "charge", [fall, fall + CLOCK], ["0", "{vdd}", "0"])
    lines += logic_source("strobe", "strobe", [strobe_rise, strobe_fall], ["0", "{vdd}", "0"])
    return lines


def trial_deck(env, cells, seed, code):
    strobe_fall = trial_times()[2]
    tag = suffix(seed)
    lines = protocol_lines(env, cells, f"rcal: one trial of the search, copy {tag}")
    lines += code_sources(tag, code)
    lines += [f"Xrcal_{tag} rext_{tag} t0_{tag} t1_{tag} t2_{tag} t3_{tag} az strobe up vbn vdd 0 rcal_{tag}",
              f"Rext_{tag} rext_{tag} 0 {EXTERNAL}", "Cup up 0 2f"]
    stop = strobe_fall - CLOCK / 2
    lines += [".save v(up)", f".tran {STEP} {stop:.6e} 0 {MAX_STEP}"]
    return lines, stop


def run_search(env, cells, seeds, deck=trial_deck, name="rcal", carry=False):
    """Codes picked by the search for every copy. With carry, deck takes the copy's last operating
    point as a fifth argument."""
    _, _, _, read = trial_times()
    round_number = [0]
    starts = {}

    def decide(codes):
        ups = []
        for seed, code in zip(seeds, codes):
            if carry:
                lines, stop = deck(env, cells, seed, code, starts.get(seed))
            else:
                lines, stop = deck(env, cells, seed, code)
            text, result = bench.run(env.folder, f"{name}_trial{round_number[0]}_{suffix(seed)}", lines, stop=stop)
            if carry:
                starts[seed] = bench.initial_solution(text)
            ups.append(decision(result.scale, result["v(up)"], read, env.vdd))
        round_number[0] += 1
        return ups

    return successive_approximation(decide, len(seeds))


def offset_deck(env, cells, seed, common, name="calcmp"):
    cycle = OFFSET_AUTOZERO + (1 + OFFSET_STROBE_CYCLES) * CLOCK
    az_times, az_levels, strobe_times, strobe_levels = [], ["{vdd}"], [], ["0"]
    for index in range(len(OFFSET_LEVELS)):
        start = index * cycle
        fall, rise, drop, _ = (start + value for value in trial_times(OFFSET_AUTOZERO, OFFSET_STROBE_CYCLES))
        if index:
            az_times.append(start)
            az_levels.append("{vdd}")
        az_times.append(fall)
        az_levels.append("0")
        strobe_times += [rise, drop]
        strobe_levels += ["{vdd}", "0"]
    points = [f"0 {OFFSET_LEVELS[0]}"]
    for index, (before, after) in enumerate(zip(OFFSET_LEVELS, OFFSET_LEVELS[1:]), start=1):
        points += [f"{index * cycle + 0.2e-9:.6e} {before}", f"{index * cycle + 0.3e-9:.6e} {after}"]
    tag = suffix(seed)
    lines = bench.deck_head(f"{name}: input offset by ascending steps, copy {tag}", env, [cells])
    lines += bias_lines()
    lines += logic_source("az", "az", az_times, az_levels)
    lines += logic_source("strobe", "strobe", strobe_times, strobe_levels)
    lines += [f"Vcommon inn_src 0 {{{common}*vdd/0.7}}", "Rcommon inn_src inn 1k",
              f"Vstep inp_src inn_src pwl({' '.join(points)})", "Rstep inp_src inp 1k",
              "Cinp inp 0 20f", "Cinn inn 0 20f",
              f"Xcmp_{tag} inp inn az strobe up en vbn vdd 0 {name}_{tag}", "Cup up 0 2f"]
    stop = len(OFFSET_LEVELS) * cycle
    lines += [".save v(up)", f".tran {STEP} {stop:.6e} 0 {MAX_STEP}"]
    reads = [index * cycle + trial_times(OFFSET_AUTOZERO, OFFSET_STROBE_CYCLES)[3] for index in range(len(OFFSET_LEVELS))]
    return lines, stop, reads


def comparator_offsets(env, cells, seeds, common=OFFSET_INPUT):
    """Input offset of each copy of calcmp at the given common mode (V at vdd = 0.7 V), in volts."""
    offsets = {}
    for seed in seeds:
        lines, stop, reads = offset_deck(env, cells, seed, common)
        _, result = bench.run(env.folder, f"calcmp_offset_{suffix(seed)}", lines, stop=stop)
        ups = [decision(result.scale, result["v(up)"], at, env.vdd) for at in reads]
        offsets[seed] = offset_from_steps(OFFSET_LEVELS, ups)
    return offsets


def term_deck(env):
    """Every trim code of term side by side, 10 mV across the pads."""
    lines = bench.deck_head("rcal: term resistance per trim code", env)
    lines += ["Vdd vdd 0 {vdd}"]
    for code in range(CODES):
        lines += code_sources(f"c{code}", code)
        lines += [f"Xterm_c{code} padp_c{code} padn_c{code} cm_c{code} t0_c{code} t1_c{code} t2_c{code} t3_c{code} vdd 0 term",
                  f"Vtest_c{code} padp_c{code} padn_c{code} 10m"]
    lines += [".op"]
    return lines


def term_resistances(env):
    """Differential DC resistance of term for each code, in ohms."""
    _, result = bench.run(env.folder, "rcal_term", term_deck(env), plot="Operating")
    resistances = []
    for code in range(CODES):
        current = float(np.ravel(result[f"i(vtest_c{code})"])[0])
        if not current < 0:
            raise BenchError(f"term at code {code} draws {current:.4g} A from the test source")
        resistances.append(-0.01 / current)
    return resistances


def bridge_copy(text):
    """rcal without its comparator and with en held at vdd, for the bridge's operating point.

    The comparator draws no DC current from ref or rext, and sixteen whole copies in one
    operating point sat in gmin stepping for minutes at fast.
    """
    ports, body = subckt_bodies(text, ["rcal"])["rcal"]
    kept = [line for line in body if line[0].lower() != "x"]
    if len(kept) != len(body) - 1:
        raise BenchError("rcal should hold exactly one subcircuit instance, its comparator")
    return [f".subckt rcal_bridge {' '.join(ports)}", *kept, "Ven en vss {vdd}", ".ends rcal_bridge"]


def bridge_deck(env, bridge):
    lines = bench.deck_head("rcal: replica bridge per trim code", env, [bridge])
    lines += bias_lines() + ["Vaz az 0 0", "Vstrobe strobe 0 0"]
    for code in range(CODES):
        tag = f"c{code}"
        lines += code_sources(tag, code)
        lines += [f"Xrcal_{tag} rext_{tag} t0_{tag} t1_{tag} t2_{tag} t3_{tag} az strobe up_{tag} vbn vdd 0 rcal_bridge",
                  f"Rext_{tag} rext_{tag} 0 {EXTERNAL}"]
    lines += [".op"]
    return lines


def bridge_figures(env):
    """Replica resistance and comparator input (ref - rext, V) per code."""
    bridge = Path(env.folder) / "rcal_bridge_cell.sp"
    bridge.write_text("\n".join(bridge_copy(Path(env.netlist).read_text())) + "\n")
    _, result = bench.run(env.folder, "rcal_bridge", bridge_deck(env, bridge), plot="Operating")
    replica, margin = [], []
    for code in range(CODES):
        tag = f"c{code}"
        top = float(np.ravel(result[f"v(xrcal_{tag}.s)"])[0])
        pad = float(np.ravel(result[f"v(rext_{tag})"])[0])
        reference = float(np.ravel(result[f"v(xrcal_{tag}.ref)"])[0])
        if not 0 < pad < top:
            raise BenchError(f"bridge at code {code} reads s = {top:.4g} V and rext = {pad:.4g} V")
        replica.append(EXTERNAL * (top - pad) / pad)
        margin.append(reference - pad)
    return replica, margin


def write_cells(env, seeds, names):
    path = Path(env.folder) / f"{names[-1]}_seeds.sp"
    text = Path(env.netlist).read_text()
    lines = []
    for seed in seeds:
        lines += seeded_copies(text, names, seed)
    path.write_text("\n".join(lines) + "\n")
    return path


def rcal_figures(env):
    """Replica and term resistance per code, the comparator's input per code and its offset.

    The comparator asks for a higher code (rcal_up = 1) where margin_mv exceeds offset_mv.
    """
    cells = write_cells(env, [None], ["calcmp", "rcal"])
    replica, margin = bridge_figures(env)
    offset = comparator_offsets(env, cells, [None])[None]
    return {"term_ohm": term_resistances(env), "replica_ohm": replica, "target_ohm": TARGET,
            "external_ohm": EXTERNAL, "margin_mv": [1e3 * value for value in margin], "offset_mv": 1e3 * offset}


def search_figures(seeds, codes, residuals, offsets):
    """Figures common to both calibrations: residuals, codes and comparator offsets."""
    spread = np.array([offsets[seed] for seed in seeds if seed is not None])
    if len(spread) < 2:
        raise BenchError("the offset spread needs two seeds or more")
    return {
        "residual_worst_pct": 100 * worst(residuals),
        "residual_nominal_pct": 100 * residuals[0],
        "code_nominal": codes[0],
        "code_min": min(codes),
        "code_max": max(codes),
        "offset_worst_mv": 1e3 * worst(offsets.values()),
        "offset_sigma_mv": 1e3 * float(np.std(spread, ddof=1)),
        "seeds": len(spread),
        **{f"code_{suffix(seed)}": code for seed, code in zip(seeds, codes)},
    }


def main():
    env = bench.environment()
    seeds = variants()
    cells = write_cells(env, seeds, ["calcmp", "rcal"])
    codes = run_search(env, cells, seeds)
    resistance = term_resistances(env)
    residuals = [resistance[code] / TARGET - 1 for code in codes]
    offsets = comparator_offsets(env, cells, seeds)
    bench.report({**search_figures(seeds, codes, residuals, offsets),
                  "term_code0_ohm": resistance[0], "term_code15_ohm": resistance[-1]})


if __name__ == "__main__":
    bench.main_guard(main, "rcal")
