"""The locked corners, written as ngspice headers for runs made outside signoff (sweeps and studies)."""

import os
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "lepsa.limits.toml"
MODEL_FILES = {"tt": "7nm_TT.pm", "ss": "7nm_SS.pm", "ff": "7nm_FF.pm"}


def corner(name, limits=LIMITS):
    """The corner entry of the locked limits file."""
    entries = tomllib.loads(Path(limits).read_text()).get("corner", [])
    for entry in entries:
        if entry["name"] == name:
            return entry
    raise KeyError(f"corner '{name}' is not in {limits}")


def write_header(name, folder, limits=LIMITS):
    """Writes the corner's header and ngspice start-up file into folder; returns (header path, vdd)."""
    entry = corner(name, limits)
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KeyError("PDK_ROOT is not set")
    if entry["process"] not in MODEL_FILES:
        raise KeyError(f"process '{entry['process']}' has no model card")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    lines = [f"* {name}", f".include {root}/asap7/models/ngspice/{MODEL_FILES[entry['process']]}", ".option seed=1",
             f".temp {entry['temp']}", f".param vdd={entry['vdd']}"]
    lines += [f".param {key}={value}" for key, value in entry.get("params", {}).items()]
    path = folder / "header.spice"
    path.write_text("\n".join(lines) + "\n")
    (folder / ".spiceinit").write_text(f"set num_threads=1\nosdi {root}/asap7/models/osdi/bsimcmg.osdi\n")
    return path, entry["vdd"]
