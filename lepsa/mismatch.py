"""Seeded threshold mismatch: every transistor below an instance, and ngspice alter lines for it."""

import numpy as np

from lepsa.bench import BenchError

SIGMA_UNIT = 7.5e-3  # threshold sigma of a one-fin device, falls as 1/sqrt(nfin)


def transistors(netlist_text, top, path):
    """(hierarchical name, fins) of every transistor below an instance path of subcircuit top."""
    subckts, current, lines = {}, None, []
    for raw_line in netlist_text.splitlines():
        line = raw_line.split(" $ ")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = subckts.setdefault(words[1].lower(), [])
        elif keyword == ".ends":
            current = None
        elif current is not None:
            current.append(words)
    if top.lower() not in subckts:
        raise BenchError(f"no .subckt {top} in the netlist")

    found = []

    def visit(name, prefix):
        if name not in subckts:
            raise BenchError(f"no .subckt {name} in the netlist, used under {prefix}")
        for words in subckts[name]:
            instance = words[0].lower()
            if instance.startswith("x"):
                child = [word for word in words[1:] if "=" not in word][-1].lower()
                visit(child, f"{prefix}.{instance}")
            elif instance.startswith("n"):
                fins = [word.split("=", 1)[1] for word in words if word.lower().startswith("nfin=")]
                if len(fins) != 1 or not fins[0].isdigit():
                    raise BenchError(f"cannot set mismatch on {prefix}.{instance}: no plain nfin")
                if any(word.lower().startswith("delvtrand") for word in words):
                    raise BenchError(f"{prefix}.{instance} already sets delvtrand")
                found.append((f"n.{prefix}.{instance}", int(fins[0])))

    visit(top.lower(), path.lower())
    if not found:
        raise BenchError(f"no transistor below {path}")
    return found


def mismatch_lines(devices, seed):
    """ngspice alter commands giving each device a threshold shift drawn from its own sigma."""
    shifts = np.random.default_rng(seed).normal(0.0, 1.0, len(devices))
    return [f"alter @{name}[delvtrand] = {SIGMA_UNIT / np.sqrt(fins) * shift:.6e}"
            for (name, fins), shift in zip(devices, shifts)]
