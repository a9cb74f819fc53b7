"""Board channel as S-parameters, computed from the netlists in channel/.

The section is solved by nodal analysis of its own elements, and each length is the cascade of its
sections and connector pads, so the netlists stay the one source of values.
"""

import re
from pathlib import Path

import numpy as np
import skrf

CHANNEL_DIR = Path(__file__).resolve().parents[1] / "channel"
SECTION_FILE = "section.sp"
LENGTH_FILES = {"long": "long.sp", "short": "short.sp"}
PORTS = ("inp", "inn", "outp", "outn")
Z0_SIDE = 50.0

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
            "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?$", re.IGNORECASE)


class ChannelNetlistError(ValueError):
    """A channel netlist that can't be read or isn't a chain of sections."""


class Subcircuit:
    def __init__(self, name, ports, where):
        self.name = name
        self.ports = ports
        self.where = where
        self.params = {}
        self.elements = []
        self.instances = []


def parse_number(text, where):
    match = NUMBER.match(text)
    if not match:
        raise ChannelNetlistError(f"{where}: '{text}' is not a number")
    scale = SUFFIXES[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


def parse_value(text, params, where):
    if text.startswith("{") and text.endswith("}"):
        name = text[1:-1].strip().lower()
        if name not in params:
            raise ChannelNetlistError(f"{where}: parameter '{name}' is not defined")
        return params[name]
    return parse_number(text, where)


def read_netlist(paths):
    """Subcircuits of the given files by name: .param, R, L, C and X lines only."""
    subcircuits = {}
    for path in map(Path, paths):
        if not path.is_file():
            raise ChannelNetlistError(f"{path}: channel netlist not found")
        current = None
        for number, raw in enumerate(path.read_text().splitlines(), start=1):
            where = f"{path}:{number}"
            line = raw.split(" $ ")[0].strip()
            if not line or line.startswith("*"):
                continue
            words = line.split()
            keyword = words[0].lower()

            if keyword == ".subckt":
                if current is not None or len(words) < 3:
                    raise ChannelNetlistError(f"{where}: misplaced or empty .subckt")
                current = Subcircuit(words[1].lower(), [w.lower() for w in words[2:]], where)
                continue
            if current is None:
                raise ChannelNetlistError(f"{where}: '{line}' outside a subcircuit")
            if keyword == ".ends":
                if current.name in subcircuits:
                    raise ChannelNetlistError(f"{where}: subcircuit {current.name} defined twice")
                subcircuits[current.name] = current
                current = None
            elif keyword == ".param":
                assignments = " ".join(words[1:]).replace(" =", "=").replace("= ", "=").split()
                if not assignments:
                    raise ChannelNetlistError(f"{where}: empty .param")
                for assignment in assignments:
                    name, _, value = assignment.partition("=")
                    if not name or not value:
                        raise ChannelNetlistError(f"{where}: cannot read '{assignment}'")
                    current.params[name.lower()] = parse_number(value, where)
            elif keyword[0] in "rlc" and len(words) == 4:
                value = parse_value(words[3], current.params, where)
                if not np.isfinite(value) or value <= 0:
                    raise ChannelNetlistError(f"{where}: {words[0]} must be positive")
                current.elements.append((keyword[0], words[1].lower(), words[2].lower(), value))
            elif keyword[0] == "x" and len(words) == 6:
                current.instances.append(([w.lower() for w in words[1:5]], words[5].lower(), where))
            else:
                raise ChannelNetlistError(f"{where}: cannot read '{line}'")
        if current is not None:
            raise ChannelNetlistError(f"{path}: subcircuit {current.name} has no .ends")
    return subcircuits


def element_admittance(kind, value, omega):
    if kind == "r":
        return np.full_like(omega, 1.0 / value, dtype=complex)
    if kind == "c":
        return 1j * omega * value
    return 1.0 / (1j * omega * value)


def leaf_abcd(subcircuit, omega):
    """ABCD of a subcircuit of R, L and C only, by nodal analysis reduced to its four ports."""
    nodes = list(PORTS)
    for _, a, b, _ in subcircuit.elements:
        nodes += [n for n in (a, b) if n != "0" and n not in nodes]
    index = {node: k for k, node in enumerate(nodes)}
    size = len(nodes)
    matrix = np.zeros((omega.size, size, size), dtype=complex)
    for kind, a, b, value in subcircuit.elements:
        y = element_admittance(kind, value, omega)
        for node in (a, b):
            if node != "0":
                matrix[:, index[node], index[node]] += y
        if a != "0" and b != "0":
            matrix[:, index[a], index[b]] -= y
            matrix[:, index[b], index[a]] -= y

    # Kron reduction to the ports
    ports = matrix[:, :4, :4]
    if size > 4:
        inner = matrix[:, 4:, 4:]
        coupling = matrix[:, 4:, :4]
        ports = ports - matrix[:, :4, 4:] @ np.linalg.solve(inner, coupling)

    y11, y12 = ports[:, :2, :2], ports[:, :2, 2:]
    y21, y22 = ports[:, 2:, :2], ports[:, 2:, 2:]
    y21_inverse = np.linalg.inv(y21)
    abcd = np.empty_like(ports)
    abcd[:, :2, :2] = -y21_inverse @ y22
    abcd[:, :2, 2:] = -y21_inverse
    abcd[:, 2:, :2] = y12 - y11 @ y21_inverse @ y22
    abcd[:, 2:, 2:] = -y11 @ y21_inverse
    return abcd


def abcd_to_s(matrix, z0=Z0_SIDE):
    """4-port S of a 4x4 ABCD, every port referred to z0."""
    a, b = matrix[:, :2, :2], matrix[:, :2, 2:]
    c, d = matrix[:, 2:, :2], matrix[:, 2:, 2:]
    b_inverse = np.linalg.inv(b)
    y = np.empty_like(matrix)
    y[:, :2, :2] = d @ b_inverse
    y[:, :2, 2:] = c - d @ b_inverse @ a
    y[:, 2:, :2] = -b_inverse
    y[:, 2:, 2:] = b_inverse @ a
    identity = np.eye(4)
    return (identity - z0 * y) @ np.linalg.inv(identity + z0 * y)


def shunt_s(admittance, z0=Z0_SIDE):
    """4-port S of shunt admittances (frequency, 2, 2) across the pair that joins two blocks."""
    identity = np.eye(2)
    through = np.linalg.inv(2 * identity + z0 * admittance)
    s = np.empty((admittance.shape[0], 4, 4), dtype=complex)
    s[:, :2, :2] = s[:, 2:, 2:] = -z0 * admittance @ through
    s[:, :2, 2:] = s[:, 2:, :2] = 2 * through
    return s


def cascade(first, second):
    """Star product of two 4-port S matrices, right pair of the first to left pair of the second.

    We cascade S rather than ABCD because a long ladder's ABCD overflows far above its cutoff.
    """
    identity = np.eye(2)
    a11, a12, a21, a22 = first[:, :2, :2], first[:, :2, 2:], first[:, 2:, :2], first[:, 2:, 2:]
    b11, b12, b21, b22 = second[:, :2, :2], second[:, :2, 2:], second[:, 2:, :2], second[:, 2:, 2:]
    left = np.linalg.inv(identity - b11 @ a22)
    right = np.linalg.inv(identity - a22 @ b11)
    s = np.empty_like(first)
    s[:, :2, :2] = a11 + a12 @ left @ b11 @ a21
    s[:, :2, 2:] = a12 @ left @ b12
    s[:, 2:, :2] = b21 @ right @ a21
    s[:, 2:, 2:] = b22 + b21 @ right @ a22 @ b12
    return s


def chain_s(subcircuit, subcircuits, omega, cache):
    """S of a subcircuit that chains others from (inp, inn) to (outp, outn) with shunts between."""
    if subcircuit.ports != list(PORTS):
        raise ChannelNetlistError(f"{subcircuit.where}: ports must be {' '.join(PORTS)}")
    if subcircuit.name in cache:
        return cache[subcircuit.name]
    if not subcircuit.instances:
        cache[subcircuit.name] = abcd_to_s(leaf_abcd(subcircuit, omega))
        return cache[subcircuit.name]

    shunts = {}
    for kind, a, b, value in subcircuit.elements:
        if b != "0" or a == "0":
            raise ChannelNetlistError(
                f"{subcircuit.where}: {subcircuit.name} may hold only shunts to node 0 beside its sections")
        shunts.setdefault(a, []).append(element_admittance(kind, value, omega))

    def shunt_at(pair):
        admittance = np.zeros((omega.size, 2, 2), dtype=complex)
        for side, node in enumerate(pair):
            for y in shunts.pop(node, []):
                admittance[:, side, side] += y
        return shunt_s(admittance)

    by_input = {}
    for nodes, name, where in subcircuit.instances:
        if (nodes[0], nodes[1]) in by_input:
            raise ChannelNetlistError(f"{where}: two sections start at {nodes[0]} {nodes[1]}")
        by_input[(nodes[0], nodes[1])] = (nodes, name, where)

    pair = ("inp", "inn")
    total = shunt_at(pair)
    while pair != ("outp", "outn"):
        if pair not in by_input:
            raise ChannelNetlistError(f"{subcircuit.where}: the chain breaks at {pair[0]} {pair[1]}")
        nodes, name, where = by_input.pop(pair)
        if name not in subcircuits:
            raise ChannelNetlistError(f"{where}: subcircuit {name} is not defined")
        total = cascade(total, chain_s(subcircuits[name], subcircuits, omega, cache))
        pair = (nodes[2], nodes[3])
        total = cascade(total, shunt_at(pair))
    if by_input or shunts:
        raise ChannelNetlistError(f"{subcircuit.where}: {subcircuit.name} has parts off its chain")
    cache[subcircuit.name] = total
    return total


def frequencies(frequency_hz):
    frequency_hz = np.atleast_1d(np.asarray(frequency_hz, dtype=float))
    if np.any(frequency_hz <= 0):
        raise ValueError("channel frequencies must be positive")
    return frequency_hz


def section_abcd(frequency_hz, directory=CHANNEL_DIR):
    """4x4 ABCD of one section, node order inp inn outp outn, I2 flowing out of outp and outn."""
    subcircuits = read_netlist([Path(directory) / SECTION_FILE])
    if "channel_section" not in subcircuits:
        raise ChannelNetlistError(f"{Path(directory) / SECTION_FILE}: no subcircuit channel_section")
    section = subcircuits["channel_section"]
    if section.instances or section.ports != list(PORTS):
        raise ChannelNetlistError(f"{section.where}: channel_section must hold R, L and C only, ports "
                                  f"{' '.join(PORTS)}")
    return leaf_abcd(section, 2 * np.pi * frequencies(frequency_hz))


def single_ended(length, frequency_hz, directory=CHANNEL_DIR):
    """4-port network of one length ("long" or "short"), ports inp inn outp outn, 50 ohm each."""
    if length not in LENGTH_FILES:
        raise ValueError(f"channel length '{length}' is not one of {', '.join(LENGTH_FILES)}")
    directory = Path(directory)
    files = [directory / SECTION_FILE, directory / LENGTH_FILES[length]]
    frequency_hz = frequencies(frequency_hz)
    subcircuits = read_netlist(files)
    name = f"channel_{length}"
    if name not in subcircuits:
        raise ChannelNetlistError(f"{files[1]}: no subcircuit {name}")
    s = chain_s(subcircuits[name], subcircuits, 2 * np.pi * frequency_hz, {})
    return skrf.Network(frequency=skrf.Frequency.from_f(frequency_hz, unit="hz"), s=s, z0=Z0_SIDE,
                        name=name)


def differential(network):
    """Differential 2-port (SDD, 100 ohm) of a 4-port ordered inp inn outp outn."""
    half = np.sqrt(0.5)
    modes = np.array([[half, -half, 0, 0], [0, 0, half, -half],
                      [half, half, 0, 0], [0, 0, half, half]])
    mixed = modes @ network.s @ modes.T
    return skrf.Network(frequency=network.frequency, s=mixed[:, :2, :2], z0=2 * Z0_SIDE,
                        name=f"{network.name}_differential")


def channel(length, frequency_hz, directory=CHANNEL_DIR):
    """Differential network of one length, the form the link model uses."""
    return differential(single_ended(length, frequency_hz, directory))


def loss_db(length, frequency_hz=8e9, directory=CHANNEL_DIR):
    """Differential insertion loss, positive dB."""
    sdd21 = channel(length, frequency_hz, directory).s[:, 1, 0]
    return -20 * np.log10(np.abs(sdd21))
