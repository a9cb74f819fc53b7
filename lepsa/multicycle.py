"""Check of the two-cycle sets of flow/constraints.sdc on a gate-level bring-up in Icarus."""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
TESTBENCH = ROOT / "tb" / "multicycle" / "multicycle_tb.sv"
SETS_SCRIPT = ROOT / "flow" / "multicycle_sets.tcl"
SDC = ROOT / "flow" / "constraints.sdc"
SETS = ("tick", "between")
CELL_FILES = ("asap7sc7p5t_AO_RVT_TT_201020.v", "asap7sc7p5t_INVBUF_RVT_TT_201020.v",
              "asap7sc7p5t_OA_RVT_TT_201020.v", "asap7sc7p5t_SEQ_RVT_TT_220101.v",
              "asap7sc7p5t_SIMPLE_RVT_TT_201020.v")
DONE = "multicycle run done"
# Guards against a hung tool only
WALL_LIMIT = 900

# Flip-flops that the bring-up cannot move, with the reason. Three never leave their reset value,
# and the upper bits of the counters and of the state timer need more ticks than a short run has.
STILL = (
    (r"u_cdr/activity\[8\]_reg", "a lock window of 256 ticks adds at most 255 votes"),
    (r"u_prbs\.clean_words\[2\]_reg", "the checker locks when the count reaches 3"),
    (r"u_sequencer\.holdoff\[1\]_reg", "the hold-off is only ever loaded with 1"),
    (r"u_prbs\.u_(words|errors)\.(high|high_plus_one)\[\d+\]_reg",
     "high half of a 32-bit counter, which first steps after 65536 words or errors"),
    (r"u_prbs\.u_words\.low\[1[2-5]\]_reg", "word counter bit 12 or above, 4096 words after a clear"),
    (r"u_prbs\.u_errors\.low\[1[45]\]_reg", "error counter bit 14 or 15, 16384 errors after a clear"),
    (r"u_sequencer\.(elapsed|elapsed_plus_one)\[([89]|1[0-5])\]_reg",
     "state timer bit 8 or above, 4096 ticks in one state"),
)


class CheckError(Exception):
    """A check that could not decide: a missing tool or file, a failed run or an unreadable log."""


def parse_sets(text):
    """Register names of each set from the listing of flow/multicycle_sets.tcl."""
    if "registers done" not in text:
        raise CheckError("the register listing did not finish")
    sets = {}
    for name in SETS:
        found = re.findall(rf"^set {name} (\d+)\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise CheckError(f"the register listing gave the size of set {name} {len(found)} times")
        members = re.findall(rf"^register {name} (\S+) \S+\s*$", text, re.MULTILINE)
        if len(members) != int(found[0]):
            raise CheckError(f"set {name} lists {len(members)} registers but counts {found[0]}")
        if not members:
            raise CheckError(f"set {name} is empty")
        if len(set(members)) != len(members):
            raise CheckError(f"set {name} names a register twice")
        sets[name] = members
    both = set(sets["tick"]) & set(sets["between"])
    if both:
        raise CheckError(f"{len(both)} registers are in both sets, for example {sorted(both)[0]}")
    return sets


def verilog_reference(name, pin="QN"):
    """Hierarchical reference to a flip-flop's output pin under the testbench's dut."""
    parts = []
    for part in name.split("/"):
        parts.append(part if re.fullmatch(r"[A-Za-z_][A-Za-z0-9_$]*", part) else f"\\{part} ")
    return "dut." + ".".join(parts) + "." + pin


def output_pins(text):
    """Output pin of each listed register by its cell: QN on the kit's DFF*QN* cells, else Q."""
    return {name: "QN" if "QN" in cell else "Q"
            for name, cell in re.findall(r"^register \S+ (\S+) (\S+)\s*$", text, re.MULTILINE)}


def watch_source(names, pins=None):
    """Verilog text that packs the watched outputs, names[0] in bit 0."""
    pins = pins or {}
    lines = [f"localparam int WATCHED = {len(names)};", "wire [WATCHED-1:0] watched;"]
    for index, name in enumerate(names):
        lines.append(f"assign watched[{index}] = {verilog_reference(name, pins.get(name, 'QN'))};")
    return "\n".join(lines) + "\n"


def parse_changes(text, count):
    """Edges at which each watched bit changed: {bit: {"tick": [...], "between": [...], "falling": [...]}}.

    A falling change is one seen after the falling edge that follows the rising edge given."""
    changes = {index: {"tick": [], "between": [], "falling": []} for index in range(count)}
    last_place = 0
    for number, line in enumerate(text.splitlines(), 1):
        rising = re.fullmatch(r"edge (\d+) tick ([01]) ([0-9a-f]+)", line.strip())
        falling = re.fullmatch(r"fall (\d+) ([0-9a-f]+)", line.strip())
        if rising:
            edge, bits = int(rising[1]), int(rising[3], 16)
            kind = "tick" if rising[2] == "1" else "between"
            place = 2 * edge
        elif falling:
            edge, bits = int(falling[1]), int(falling[2], 16)
            kind = "falling"
            place = 2 * edge + 1
        else:
            raise CheckError(f"line {number} of the change log is not a change: {line!r}")
        if place <= last_place:
            raise CheckError(f"line {number} of the change log goes back to edge {edge}")
        if bits == 0 or bits >> count:
            raise CheckError(f"line {number} of the change log has no change or more than {count} bits")
        last_place = place
        while bits:
            low = bits & -bits
            changes[low.bit_length() - 1][kind].append(edge)
            bits ^= low
    return changes


def parse_run(text):
    """Figures of the testbench's own log; a run that did not finish or lacks a figure raises."""
    if DONE not in text:
        raise CheckError("the testbench did not finish")
    figures = {}
    for name in ("edges", "logged_edges", "unknown_samples"):
        found = re.findall(rf"^{name} = (\d+)\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise CheckError(f"the testbench printed {name} {len(found)} times")
        figures[name] = int(found[0])
    figures["runs"] = re.findall(r"^run .*$", text, re.MULTILINE)
    return figures


def still_reason(name):
    for pattern, reason in STILL:
        if re.fullmatch(pattern, name):
            return reason
    return None


def judge(sets, changes):
    """Findings per set: registers on wrong edges, registers that never moved, expected still ones."""
    findings = {}
    offset = 0
    for set_name in SETS:
        wrong_side = "between" if set_name == "tick" else "tick"
        result = {"checked": 0, "wrong": [], "falling": [], "never": [], "still": []}
        for index, name in enumerate(sets[set_name]):
            record = changes[offset + index]
            if record[wrong_side]:
                result["wrong"].append((name, record[wrong_side]))
            if record["falling"]:
                result["falling"].append((name, record["falling"]))
            if record["tick"] or record["between"] or record["falling"]:
                result["checked"] += 1
            elif still_reason(name):
                result["still"].append((name, still_reason(name)))
            else:
                result["never"].append(name)
        findings[set_name] = result
        offset += len(sets[set_name])
    return findings


def report(findings):
    """Lines of the verdict and whether the check passed."""
    lines = []
    passed = True
    for set_name in SETS:
        result = findings[set_name]
        total = result["checked"] + len(result["never"]) + len(result["still"])
        lines.append(f"set {set_name}: {total} registers, {result['checked']} moved, "
                     f"{len(result['wrong'])} on wrong edges, {len(result['falling'])} on falling edges, "
                     f"{len(result['never'])} never moved, "
                     f"{len(result['still'])} still by design")
        for name, edges in result["wrong"]:
            shown = " ".join(str(edge) for edge in edges[:8])
            lines.append(f"  wrong edges {name}: {len(edges)} changes, at edges {shown}")
        for name, edges in result["falling"]:
            shown = " ".join(str(edge) for edge in edges[:8])
            lines.append(f"  falling edges {name}: {len(edges)} changes, after edges {shown}")
        for name in result["never"]:
            lines.append(f"  never moved {name}")
        reasons = {}
        for name, reason in result["still"]:
            reasons.setdefault(reason, []).append(name)
        for reason, names in reasons.items():
            lines.append(f"  still by design, {len(names)} registers ({reason}): {' '.join(names)}")
        if result["wrong"] or result["falling"] or result["never"] or total == 0:
            passed = False
    lines.append("multicycle check " + ("passed" if passed else "FAILED"))
    return lines, passed


def run(command, log, cwd=None, environment=None):
    try:
        done = subprocess.run(command, capture_output=True, text=True, timeout=WALL_LIMIT, cwd=cwd,
                              env=environment)
    except subprocess.TimeoutExpired:
        raise CheckError(f"{command[0]} did not finish within {WALL_LIMIT} s")
    Path(log).write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise CheckError(f"{command[0]} exited with {done.returncode}, see {log}")
    return done.stdout


def check(netlist, folder, sdc=SDC):
    """Lists the sets, simulates the bring-up and returns the report lines and the verdict."""
    netlist = Path(netlist).resolve()
    sdc = Path(sdc).resolve()
    folder = Path(folder).resolve()
    for tool in ("sta", "iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise CheckError(f"{tool} is not on PATH")
    if "FLOW_HOME" not in os.environ:
        raise CheckError("FLOW_HOME is not set")
    cells = [Path(os.environ["FLOW_HOME"]) / "platforms" / "asap7" / "verilog" / "stdcell" / name
             for name in CELL_FILES]
    for path in (netlist, sdc, TESTBENCH, SETS_SCRIPT, *cells):
        if not path.is_file():
            raise CheckError(f"{path} is missing")
    folder.mkdir(parents=True, exist_ok=True)

    # Sets, from the SDC sourced on the netlist
    listing = run(["sta", "-no_init", "-exit", str(SETS_SCRIPT)], folder / "sets.log", cwd=ROOT,
                  environment=dict(os.environ, NETLIST=str(netlist), SDC=str(sdc)))
    sets = parse_sets(listing)
    names = sets["tick"] + sets["between"]
    (folder / "watch.svh").write_text(watch_source(names, output_pins(listing)))

    # Bring-up
    image = folder / "multicycle_tb.vvp"
    run(["iverilog", "-g2012", "-o", str(image), "-I", str(folder), *map(str, cells), str(netlist),
         str(TESTBENCH)], folder / "build.log")
    (folder / "changes.log").unlink(missing_ok=True)
    output = run(["vvp", "-n", str(image)], folder / "run.log", cwd=folder)
    figures = parse_run(output)
    if figures["unknown_samples"]:
        raise CheckError(f"the watched flip-flops were unknown at {figures['unknown_samples']} samples")
    changes_log = folder / "changes.log"
    if not changes_log.is_file():
        raise CheckError("the testbench wrote no change log")
    changes = parse_changes(changes_log.read_text(), len(names))

    lines = [f"netlist {netlist}", f"constraints {sdc}", *figures["runs"],
             f"clk2g edges {figures['edges']}, {figures['logged_edges']} out of reset"]
    verdict, passed = report(judge(sets, changes))
    return lines + verdict, passed


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="synthesised netlist, build/timing/lepsa_logic.v")
    parser.add_argument("folder", help="run folder under build/")
    parser.add_argument("--sdc", default=SDC, help="constraints that build the sets, flow/constraints.sdc")
    arguments = parser.parse_args(argv)
    try:
        lines, passed = check(arguments.netlist, arguments.folder, arguments.sdc)
    except CheckError as problem:
        print(f"multicycle check FAILED: {problem}")
        return 1
    print("\n".join(lines))
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
