"""Plumbing of the testbenches: signoff's environment, the deck's head, one ngspice run and its checks."""

import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from lepsa import raw

ROOT = Path(__file__).resolve().parents[1]
PARAMS = ROOT / "benches" / "params.inc"
ROUTES = ROOT / "benches" / "routes.inc"

# A word bit or clk2g at the logic: a flip-flop's D pin or the clock tree's root buffer, 0.56 fF
# and about 0.5 fF in the kit's standard cells. The routes come on top.
LOGIC_PIN = "0.6f"

# Gmin and source stepping print these while the operating point is searched; once an analysis runs,
# every one of them is fatal.
FATAL_ALWAYS = r"^\s*error\b|\babort|simulation\(s\) aborted|is not a valid|unknown subckt|unable to find definition"
FATAL_ONCE_RUNNING = r"timestep too small|singular matrix|no convergence|\bfailed\b"
RUNNING = ("Initial Transient Solution", "Doing analysis", "No. of Data Rows")


class BenchError(Exception):
    """A bench that could not measure: a missing input, a failed run or an unreadable result."""


@dataclass(frozen=True)
class Environment:
    folder: Path
    header: str
    netlist: str
    vdd: float
    corner: str


def environment(variables=None):
    """The run folder, corner header, cells' netlist and supply that signoff hands every bench."""
    variables = os.environ if variables is None else variables
    try:
        return Environment(folder=Path(variables["SIGNOFF_DIR"]), header=variables["SIGNOFF_HEADER"],
                           netlist=variables["SIGNOFF_NETLIST"], vdd=float(variables["SIGNOFF_VDD"]),
                           corner=variables.get("SIGNOFF_CORNER", ""))
    except KeyError as missing:
        raise BenchError(f"environment variable {missing} is not set")
    except ValueError:
        raise BenchError(f"SIGNOFF_VDD is not a number: {variables['SIGNOFF_VDD']!r}")


def deck_head(title, env, includes=()):
    """Title line and includes of a deck: shared parameters, route loads, corner header, cells, then the
    bench's own."""
    # ngspice keeps the last definition of a parameter, so the header goes after the shared
    # parameters: a wire value that a run sets (signoff sim --at wire=1) replaces the default.
    lines = [f"* {title}" if not title.startswith("*") else title, f".include {PARAMS}", f".include {ROUTES}",
             f".include {env.header}", f".include {env.netlist}"]
    return lines + [f".include {path}" for path in includes]


def route_load(net, tag=""):
    """The local-net estimate and the route of a lane net, on a bench's copy of that net."""
    return f"cw_{net}{tag} {net}{tag} 0 {{cwire+route_{net}}}"


def trapezoid_level(rise, period, edge):
    """Expression from 0 to 1 of a trapezoid that starts to rise at rise + k period, with linear edges
    and its top half a period long from the middle of one edge to the middle of the next."""
    shifted = f"(time - {rise:.6e})"
    phase = f"({shifted} - {period:.6e}*floor({shifted}/{period:.6e}))"
    return f"min(1, max(0, min({phase}/{edge:.6e}, ({period / 2 + edge:.6e} - {phase})/{edge:.6e})))"


def trapezoid_clock(crossing, period, edge, common_mode, swing, inverted=False):
    """B-source expression of a trapezoidal clock that rises through its middle at crossing + k period.

    A pulse source sets two breakpoints a period, and ngspice cuts the step to a tenth after each, so
    the bench clocks are B sources, which set none.
    """
    sign = -1 if inverted else 1
    level = trapezoid_level(crossing - edge / 2, period, edge)
    return f"v = {common_mode} + {sign * swing / 2:.4f}*(2*{level} - 1)"


def check_log(text, name="deck"):
    """Raises on an ngspice log that shows an error, an abort or an analysis that never ran."""
    running = False
    for line in text.splitlines():
        running = running or any(mark in line for mark in RUNNING)
        pattern = FATAL_ALWAYS + ("|" + FATAL_ONCE_RUNNING if running else "")
        if re.search(pattern, line, re.IGNORECASE):
            raise BenchError(f"{name}: '{line.strip()}'")
    if not running:
        raise BenchError(f"{name}: no analysis ran")


def run(folder, name, lines, raw_file=True, plot=None, stop=None):
    """Writes NAME.sp into folder, runs ngspice in batch and returns (log text, raw plot or None).

    With stop given, the transient must reach it: ngspice can stop early and still exit with 0.
    """
    # ngspice runs in folder, so every path it is given must be absolute
    folder = Path(folder).resolve()
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    data = folder / f"{name}.raw"
    if data.exists():
        data.unlink()
    deck.write_text("\n".join(lines) + "\n.end\n")
    command = ["ngspice", "-b"] + (["-r", str(data)] if raw_file else []) + [str(deck)]
    with open(log, "w") as stream:
        done = subprocess.run(command, cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if done.returncode != 0:
        raise BenchError(f"{name}: ngspice exited with {done.returncode}, see {log}")
    try:
        check_log(text, name)
    except BenchError as problem:
        raise BenchError(f"{problem} in {log}")
    if not raw_file:
        return text, None
    try:
        result = raw.read(data, plot=plot)
    except raw.RawError as problem:
        raise BenchError(f"{name}: {problem}")
    if stop is not None and result.scale[-1] < stop * (1 - 1e-3):
        raise BenchError(f"{name}: the transient stopped at {result.scale[-1]:.4g} s, not {stop:.4g} s; see {log}")
    return text, result


def initial_solution(text):
    """{node: voltage} of the initial transient solution in an ngspice log, without branch currents."""
    if "Initial Transient Solution" not in text:
        raise BenchError("the log holds no initial transient solution")
    voltages = {}
    for line in text.split("Initial Transient Solution", 1)[1].splitlines():
        words = line.split()
        if not words:
            if voltages:
                break
            continue
        if len(words) != 2 or words[0] == "Node" or words[0].startswith("-") or "#" in words[0]:
            continue
        try:
            voltages[words[0]] = float(words[1])
        except ValueError:
            raise BenchError(f"cannot read the initial solution's line '{line.strip()}'")
    if not voltages:
        raise BenchError("the initial transient solution lists no node")
    return voltages


def nodeset_lines(voltages, per_line=8):
    """.nodeset lines that start the operating point from a neighbouring deck's solution."""
    # Only nodes inside the instances, since the code wires at the top change from deck to deck.
    names = sorted(name for name in voltages if "." in name)
    return [".nodeset " + " ".join(f"v({name})={voltages[name]:.6g}" for name in names[start:start + per_line])
            for start in range(0, len(names), per_line)]


def report(figures, stream=None):
    """Prints figures as 'name = value' lines, the form signoff reads from a command bench."""
    for key, value in figures.items():
        if value is None or (isinstance(value, float) and value != value):
            raise BenchError(f"figure {key} has no value")
        print(f"{key} = {value:.6g}" if isinstance(value, float) else f"{key} = {value}", file=stream or sys.stdout)


def main_guard(main, name):
    """Runs a bench's main and turns a BenchError into a message and exit code 1."""
    try:
        main()
    except BenchError as problem:
        print(f"{name} bench failed: {problem}", file=sys.stderr)
        sys.exit(1)
