"""Floorplan estimate of the slice: block areas from their devices, placement, and the routes' loads."""

import math
import re
from dataclasses import dataclass, field
from pathlib import Path

from lepsa.rst import list_table

ROOT = Path(__file__).resolve().parents[1]
CIRCUITS = ROOT / "circuits"

# area rules
# One fin takes 27 nm of fin pitch by two 54 nm gate pitches, and we allow ten times that for
# dummies, diffusion breaks, guard rings, well ties and the cell's own routing.
FIN_AREA_UM2 = 10 * 0.027 * 0.108
# The kit has no capacitor or resistor device, so both are assumed: MOM combs at 4 fF/um2
# (if about half of a line's capacitance in the layer table below is to its neighbours, a
# minimum-pitch comb on M2 to M5 gives about twice that), and a high-resistance layer at
# 1 kohm/square, 0.1 um wide on a 0.2 um pitch.
CAP_DENSITY_F_UM2 = 4e-15
# the pads' own capacitance sits in the pad ring
PADS_EXCLUDED = ("cpadp", "cpadn")
RES_AREA_UM2_PER_OHM = 0.02e-3

# Capacitance and resistance per micron of a minimum-width line, F/um and ohm/um, from the ASAP7
# platform of the OpenROAD flow scripts, layer RC table (set_layer_rc), which was correlated on
# routed designs; minimum widths in um from the kit's technology LEF.
LAYER_CAP_F_UM = {"M2": 0.1845e-15, "M3": 0.1540e-15, "M4": 0.1894e-15, "M5": 0.1716e-15,
                  "M6": 0.1761e-15, "M7": 0.1470e-15}
LAYER_RES_OHM_UM = {"M2": 46.23, "M3": 36.33, "M4": 20.31, "M5": 19.30, "M6": 11.86, "M7": 12.53}
LAYER_MIN_WIDTH_UM = {"M2": 0.018, "M3": 0.018, "M4": 0.024, "M5": 0.024, "M6": 0.032, "M7": 0.032}

SUFFIXES = {"meg": 1e6, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "g": 1e9}
NUMBER = re.compile(r"(?<![\w.])(\d+\.?\d*(?:e[+-]?\d+)?)(meg|f|p|n|u|m|k|g)?(?![\w])", re.IGNORECASE)


class FloorplanError(Exception):
    """A netlist that the estimate cannot read, or a placement that does not fit."""


@dataclass
class Subcircuit:
    name: str
    ports: list
    params: dict
    lines: list = field(default_factory=list)


@dataclass(frozen=True)
class Contents:
    fins: float = 0.0
    capacitance: float = 0.0
    resistance: float = 0.0
    devices: int = 0

    def __add__(self, other):
        return Contents(self.fins + other.fins, self.capacitance + other.capacitance,
                        self.resistance + other.resistance, self.devices + other.devices)

    def area_um2(self):
        return (self.fins * FIN_AREA_UM2 + self.capacitance / CAP_DENSITY_F_UM2
                + self.resistance * RES_AREA_UM2_PER_OHM)


def logical_lines(text):
    """Netlist lines with comments dropped and continuations joined."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise FloorplanError(f"continuation without a line: {raw!r}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def split_assignments(words):
    """(positional words, {key: value}) with 'key=value' and 'key={expr}' words taken apart."""
    text = " ".join(words)
    assignments = dict(re.findall(r"(\w+)\s*=\s*(\{[^}]*\}+|'[^']*'|\S+)", text))
    positional = re.sub(r"\w+\s*=\s*(\{[^}]*\}+|'[^']*'|\S+)", " ", text).split()
    return positional, assignments


def parse(text):
    """Every .subckt in the text, by name."""
    found = {}
    current = None
    for line in logical_lines(text):
        lowered = line.lower()
        if lowered.startswith(".subckt"):
            positional, params = split_assignments(line.split()[1:])
            current = Subcircuit(positional[0], positional[1:], params)
            found[current.name] = current
        elif lowered.startswith(".ends"):
            current = None
        elif current is not None:
            current.lines.append(line)
    return found


def library(folder=CIRCUITS):
    subcircuits = {}
    for path in sorted(Path(folder).glob("*.sp")):
        subcircuits.update(parse(path.read_text()))
    return subcircuits


def evaluate(expression, scope):
    """Value of a netlist number or {expression}, with SPICE suffixes and the given parameters."""
    text = str(expression).strip().strip("{}'")
    python = NUMBER.sub(lambda match: repr(float(match.group(1)) * SUFFIXES.get((match.group(2) or "").lower(), 1)),
                        text)
    names = {"max": max, "min": min, "floor": math.floor, "ceil": math.ceil, "sqrt": math.sqrt, "abs": abs}
    try:
        return float(eval(python, {"__builtins__": {}}, {**names, **scope}))
    except Exception as problem:
        raise FloorplanError(f"cannot evaluate {expression!r}: {problem}")


def contents(name, subcircuits, overrides=None):
    """Fins, capacitance and resistance of one instance of a subcircuit, wire loads left out."""
    if name not in subcircuits:
        raise FloorplanError(f"subcircuit {name} is not defined")
    subcircuit = subcircuits[name]
    scope = {"rscale": 1.0, "cscale": 1.0, "cwire": 0.0, "wire": 1.0}
    for key, value in {**subcircuit.params, **(overrides or {})}.items():
        scope[key] = evaluate(value, scope)
    total = Contents()
    for line in subcircuit.lines:
        words = line.split()
        kind = words[0][0].upper()
        if line.lower().startswith(".param"):
            for key, value in split_assignments(words[1:])[1].items():
                scope[key] = evaluate(value, scope)
        elif kind == "N":
            fins = split_assignments(words)[1].get("nfin")
            if fins is None:
                raise FloorplanError(f"{name}: device without nfin: {line}")
            total += Contents(fins=evaluate(fins, scope), devices=1)
        elif kind == "C" and not words[0].lower().startswith(("cw_",) + PADS_EXCLUDED):
            total += Contents(capacitance=evaluate(words[3], scope))
        elif kind == "R":
            total += Contents(resistance=evaluate(words[3], scope))
        elif kind == "X":
            positional, assignments = split_assignments(words)
            values = {key: evaluate(value, scope) for key, value in assignments.items()}
            total += contents(positional[-1], subcircuits, values)
    return total


# Placement, lower-left corner and width in um; the height follows from the area. Pins of the
# pads, the bench's clocks and the logic are points on the slice's edge.
@dataclass(frozen=True)
class Block:
    name: str
    cell: str
    x: float
    y: float
    width: float
    instance: str = ""


BLOCKS = (
    Block("ctle1", "ctle_stage", 0.0, 0.0, 18.0),
    Block("ctle2", "ctle_stage", 18.0, 0.0, 18.0),
    Block("term", "term", 0.0, 18.5, 22.0),
    Block("d0", "slicer", 37.0, 11.0, 2.0),
    Block("e0", "slicer", 37.0, 9.0, 2.0),
    Block("d1", "slicer", 37.0, 7.0, 2.0),
    Block("e1", "slicer", 37.0, 5.0, 2.0),
    Block("deserd", "deser", 40.0, 9.5, 5.0),
    Block("desere", "deser", 40.0, 4.5, 5.0),
    Block("lpf1", "lpf", 25.0, -12.5, 11.0, "xlpf1"),
    Block("lpf2", "lpf", 37.0, -5.4, 6.0, "xlpf2"),
    Block("powcmp", "powcmp", 44.0, -42.5, 30.0),
    Block("bias", "bias", 18.0, -3.5, 3.0),
    Block("rcal", "rcal", 0.0, -13.5, 13.0),
    Block("taucal", "taucal", 25.0, -27.5, 14.0),
    Block("pii", "pi", 22.5, 18.5, 13.8),
    Block("clkbuf", "clkbuf", 36.5, 18.5, 3.6),
    Block("piq", "pi", 40.3, 18.5, 13.8),
)

# The logic is placed right of the deserialisers; its size comes from its own flow.
LOGIC_REGION = (47.0, 0.0, 72.0, 17.0)
PINS = {"padp": (0.0, 12.0), "padn": (0.0, 6.0), "clocks": (38.3, 43.4), "logic": (47.0, 9.0)}

# Pins placed by hand where a route must stay short. The termination legs sit at the pads and
# ctle1's input pair faces them, since every fF there costs return loss; the pads' route then
# reaches only ctle1's gates, so its resistance adds nothing to the termination. ctle2's outputs
# face the slicer column and both filters' inputs sit at their top edges. The filters' outputs and
# the comparator's input networks face each other, because a few fF on lpf2's 12 fF node would
# move its corner by several percent.
EDGE_PINS = {("padp", "ctle1"): (2.0, 12.0), ("padn", "ctle1"): (2.0, 6.0),
             ("xp", "ctle2"): (36.0, 8.0), ("xp", "lpf1"): (35.5, -0.9), ("xp", "lpf2"): (38.0, -0.3),
             ("l1p", "lpf1"): (36.0, -6.0), ("l1p", "powcmp"): (44.0, -6.0),
             ("l2p", "lpf2"): (43.0, -2.5), ("l2p", "powcmp"): (44.0, -2.5)}


@dataclass(frozen=True)
class Route:
    nets: tuple
    layer: str
    ends: tuple
    tracks: int = 1          # width in minimum widths, as the LEF width table allows (1, 5, 9, ...)
    budget_ps: float = None  # largest delay into the pin allowance, where the net is fast


# Routes of the lane, each with its layer and the blocks or pins that it joins. The nets of a
# differential pair run side by side, so the pair shares the first net's length.
ROUTES = (
    Route(("padp",), "M7", ("padp", "ctle1"), 5, 1.0),
    Route(("padn",), "M7", ("padn", "ctle1"), 5, 1.0),
    Route(("c1p", "c1n"), "M4", ("ctle1", "ctle2"), 5, 1.0),
    Route(("xp", "xn"), "M4", ("ctle2", "d0", "e0", "d1", "e1", "lpf1", "lpf2"), 5, 1.0),
    Route(("l1p", "l1n"), "M4", ("lpf1", "powcmp")),
    Route(("l2p", "l2n"), "M4", ("lpf2", "powcmp"), 5, 1.0),
    Route(("ip", "in", "qp", "qn"), "M7", ("clocks", "pii", "piq"), 5, 1.0),
    Route(("pip", "pin"), "M5", ("pii", "clkbuf"), 5, 1.0),
    Route(("pqp", "pqn"), "M5", ("piq", "clkbuf"), 5, 1.0),
    Route(("ck0",), "M6", ("clkbuf", "d0", "deserd", "desere"), 5, 1.0),
    Route(("ck90",), "M6", ("clkbuf", "e0", "deserd"), 5, 1.0),
    Route(("ck180",), "M6", ("clkbuf", "d1", "desere"), 5, 1.0),
    Route(("ck270",), "M6", ("clkbuf", "e1", "deserd"), 5, 1.0),
    Route(("ck4g",), "M6", ("clkbuf", "deserd", "desere"), 5, 4.0),
    Route(("clk2g",), "M6", ("clkbuf", "deserd", "desere", "logic"), 5, 4.0),
    Route(("d0p", "d0n"), "M3", ("d0", "deserd"), 5, 1.0),
    Route(("d1p", "d1n"), "M3", ("d1", "deserd"), 5, 1.0),
    Route(("e0p", "e0n"), "M3", ("e0", "desere"), 5, 1.0),
    Route(("e1p", "e1n"), "M3", ("e1", "desere"), 5, 1.0),
    Route(tuple(f"wd{bit}" for bit in range(8)), "M4", ("deserd", "logic"), 1, 8.0),
    Route(tuple(f"we{bit}" for bit in range(8)), "M4", ("desere", "logic"), 1, 8.0),
    Route(("vbn",), "M5", ("bias", "ctle1", "ctle2", "lpf1", "lpf2", "powcmp", "pii", "piq")),
)

# Nets routed to one length, the longest of the group: the pads' pair and the four sampling
# clocks, whose skew would otherwise eat the quadrature budget.
MATCHED = (("padp", "padn"), ("ck0", "ck90", "ck180", "ck270"))

# Delay budgets are checked into this load, more than any route's pins present (the four slicers
# and two filters on xp come to about 7 fF).
PIN_ALLOWANCE_F = 10e-15

# Rectilinear Steiner length over half-perimeter length by pin count: the net-size correction of
# Cheng, "RISA: accurate and efficient placement routability modeling" (ICCAD 1994), with the
# values of the crossing-count table in VPR's placer.
STEINER_FACTOR = {2: 1.0, 3: 1.0, 4: 1.0828, 5: 1.1536, 6: 1.2206, 7: 1.2823, 8: 1.3385, 9: 1.3991, 10: 1.4493}


@dataclass(frozen=True)
class Placed:
    block: Block
    contents: Contents
    height: float

    @property
    def box(self):
        return (self.block.x, self.block.y, self.block.x + self.block.width, self.block.y + self.height)

    @property
    def centre(self):
        left, bottom, right, top = self.box
        return ((left + right) / 2, (bottom + top) / 2)


@dataclass(frozen=True)
class Load:
    layer: str
    length: float
    capacitance: float
    resistance: float
    delay: float
    budget: float


def instance_values(name, lane=CIRCUITS / "lane.sp"):
    """Parameter values of one instance in the lane, such as xlpf1's rload, cload and cext."""
    for line in logical_lines(Path(lane).read_text()):
        words = line.split()
        if words[0].lower() == name:
            return split_assignments(words)[1]
    raise FloorplanError(f"instance {name} is not in {lane}")


def place(blocks=BLOCKS, subcircuits=None):
    """Each block with its contents and height, checked for overlaps."""
    subcircuits = library() if subcircuits is None else subcircuits
    placed = {}
    for block in blocks:
        overrides = instance_values(block.instance) if block.instance else {}
        inside = contents(block.cell, subcircuits, overrides)
        placed[block.name] = Placed(block, inside, inside.area_um2() / block.width)
    names = list(placed)
    for index, first in enumerate(names):
        for second in names[index + 1:]:
            a, b = placed[first].box, placed[second].box
            if a[0] < b[2] and b[0] < a[2] and a[1] < b[3] and b[1] < a[3]:
                raise FloorplanError(f"{first} and {second} overlap")
    return placed


def pin(name, others, placed, pins=PINS):
    """A block's pin for a net: halfway from its centre to the point of its box nearest the
    centroid of the net's other ends, since the devices that the net reaches lie inside."""
    def centre(end):
        return pins[end] if end in pins else placed[end].centre
    if name in pins:
        return pins[name]
    if name not in placed:
        raise FloorplanError(f"route end {name} is neither a block nor a pin")
    x = sum(centre(end)[0] for end in others) / len(others)
    y = sum(centre(end)[1] for end in others) / len(others)
    left, bottom, right, top = placed[name].box
    middle = placed[name].centre
    edge = (min(max(x, left), right), min(max(y, bottom), top))
    return ((middle[0] + edge[0]) / 2, (middle[1] + edge[1]) / 2)


def route_length(ends, placed, pins=PINS, fixed=None):
    """Estimated length in um: half perimeter of the pins' box times the Steiner factor."""
    fixed = fixed or {}
    if len(ends) < 2:
        raise FloorplanError(f"a route needs two ends, not {ends}")
    if len(ends) not in STEINER_FACTOR:
        raise FloorplanError(f"no Steiner factor for {len(ends)} pins")
    points = [fixed[end] if end in fixed else pin(end, [other for other in ends if other != end], placed, pins)
              for end in ends]
    xs, ys = [point[0] for point in points], [point[1] for point in points]
    return (max(xs) - min(xs) + max(ys) - min(ys)) * STEINER_FACTOR[len(ends)]


def route_loads(placed, routes=ROUTES, pins=PINS, edge_pins=EDGE_PINS, matched=MATCHED):
    """net -> Load at wire = 1, with matched nets at their group's longest length. Raises where a
    route's delay into the pin allowance exceeds its budget."""
    lengths = {}
    for route in routes:
        fixed = {end: point for (net, end), point in edge_pins.items() if net == route.nets[0]}
        length = route_length(route.ends, placed, pins, fixed)
        for net in route.nets:
            lengths[net] = (route, length)
    for group in matched:
        longest = max(lengths[net][1] for net in group)
        for net in group:
            lengths[net] = (lengths[net][0], longest)
    loads = {}
    for net, (route, length) in lengths.items():
        if route.layer not in LAYER_CAP_F_UM:
            raise FloorplanError(f"layer {route.layer} has no capacitance per micron")
        capacitance = length * LAYER_CAP_F_UM[route.layer]
        resistance = length * LAYER_RES_OHM_UM[route.layer] / route.tracks
        delay = resistance * (capacitance / 2 + PIN_ALLOWANCE_F)
        if route.budget_ps is not None and delay > route.budget_ps * 1e-12:
            raise FloorplanError(f"route {net}: {delay * 1e12:.2f} ps into {PIN_ALLOWANCE_F * 1e15:.0f} fF, "
                                 f"over its {route.budget_ps} ps")
        loads[net] = Load(route.layer, length, capacitance, resistance, delay, route.budget_ps)
    return loads


def routes_include(loads):
    """benches/routes.inc: one parameter a net, its load at wire = 1 scaled by wire and cscale."""
    lines = ["* Route loads between the lane's blocks, written by lepsa/floorplan.py (make floorplan); do not edit"]
    for net, load in loads.items():
        lines.append(f".param route_{net}='{load.capacitance * 1e15:.3f}f*wire*cscale' $ {load.layer}, "
                     f"{load.length:.1f} um")
    return "\n".join(lines) + "\n"


def floorplan_rst(placed, loads, routes=ROUTES):
    """doc/runs/floorplan.rst: the blocks' sizes and places and the routes' lengths and loads."""
    blocks = []
    for name, item in placed.items():
        left, bottom, right, top = item.box
        blocks.append((name, item.block.cell, item.contents.devices, f"{item.contents.fins:.0f}",
                       f"{item.contents.capacitance * 1e15:.0f}", f"{item.contents.resistance / 1e3:.1f}",
                       f"{item.contents.area_um2():.1f}", f"{right - left:.1f} x {top - bottom:.1f}",
                       f"{left:.1f}, {bottom:.1f}"))
    width = max(item.box[2] for item in placed.values()) - min(item.box[0] for item in placed.values())
    height = max(item.box[3] for item in placed.values()) - min(item.box[1] for item in placed.values())
    rows = []
    for route in routes:
        label = ", ".join(route.nets) if len(route.nets) <= 4 else f"{route.nets[0]} to {route.nets[-1]}"
        load = loads[route.nets[0]]
        width_um = route.tracks * LAYER_MIN_WIDTH_UM[route.layer]
        rows.append((label, f"{route.layer}, {width_um:.3g}", ", ".join(route.ends), f"{load.length:.1f}",
                     f"{load.capacitance * 1e15:.2f}", f"{2 * load.capacitance * 1e15:.2f}", f"{load.resistance:.0f}",
                     f"{load.delay * 1e12:.2f}", "" if load.budget is None else f"{load.budget:g}"))
    lines = [".. Generated by lepsa/floorplan.py (make floorplan); do not edit.", "",
             "Blocks", "~~~~~~", "",
             f"The analog slice spans {width:.0f} um by {height:.0f} um without the pads and the logic. "
             "Positions are the lower-left corners in um.", ""]
    lines += list_table(("block", "cell", "devices", "fins", "C (fF)", "R (kohm)", "area (um2)", "size (um)",
                    "position"), blocks)
    lines += ["", "Routes", "~~~~~~", "",
              "Loads are per net, on top of the 0.15 fF local-net estimate, and exclude the pins' own gates. "
              "The pads' pair and the four sampling clocks are matched to their longest member. The delay is "
              f"the route's Elmore delay into {PIN_ALLOWANCE_F * 1e15:.0f} fF at its drawn width; the lane "
              "carries the capacitance only.", ""]
    lines += list_table(("nets", "layer, width (um)", "joins", "length (um)", "C at wire = 1 (fF)", "at wire = 2 (fF)",
                    "R (ohm)", "delay (ps)", "budget (ps)"), rows)
    return "\n".join(lines) + "\n"


def plot(placed, path):
    """The floorplan as boxes, with the logic's place and the pins of the pads and the clocks."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.patches import Rectangle

    figure, axes = plt.subplots(figsize=(6.4, 5.6), dpi=100)
    for name, item in placed.items():
        left, bottom, right, top = item.box
        axes.add_patch(Rectangle((left, bottom), right - left, top - bottom, fill=False, linewidth=0.8))
        axes.text((left + right) / 2, (bottom + top) / 2, name, ha="center", va="center",
                  fontsize=5 if right - left < 6 else 8)
    left, bottom, right, top = LOGIC_REGION
    axes.add_patch(Rectangle((left, bottom), right - left, top - bottom, fill=False, linestyle="--", linewidth=0.8))
    axes.text((left + right) / 2, (bottom + top) / 2, "logic", ha="center", va="center", fontsize=8)
    for name, (x, y) in PINS.items():
        if name != "logic":
            axes.plot(x, y, "o", markersize=3, color="black")
            axes.annotate(name, (x, y), xytext=(3, 3), textcoords="offset points", fontsize=7)
    axes.set_aspect("equal")
    axes.autoscale_view()
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title("Slice floorplan estimate")
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main(argv=None):
    import argparse
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--include", default=str(ROOT / "benches" / "routes.inc"))
    parser.add_argument("--table", default=str(ROOT / "doc" / "runs" / "floorplan.rst"))
    parser.add_argument("--plot", default=str(ROOT / "doc" / "plots" / "floorplan.png"))
    arguments = parser.parse_args(argv)
    placed = place()
    loads = route_loads(placed)
    Path(arguments.include).write_text(routes_include(loads))
    Path(arguments.table).write_text(floorplan_rst(placed, loads))
    if arguments.plot:
        plot(placed, arguments.plot)


if __name__ == "__main__":
    main()
