"""Import of a bench script as a module, without running its main."""

import importlib.util
import sys
from pathlib import Path

import numpy as np

BENCHES = Path(__file__).resolve().parents[1] / "benches"


def load(name, fresh=False):
    key = f"bench_{name}"
    if key in sys.modules and not fresh:
        return sys.modules[key]
    spec = importlib.util.spec_from_file_location(key, BENCHES / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    sys.modules[key] = module
    spec.loader.exec_module(module)
    return module


class FakeResult:
    """Stands in for a raw plot: a scale and vectors looked up by name."""

    def __init__(self, time, vectors):
        self.scale = np.asarray(time, dtype=float)
        self.vectors = {name.lower(): np.asarray(wave, dtype=float) for name, wave in vectors.items()}

    def __getitem__(self, name):
        return self.vectors[name.lower()]


def square(time, period, first_rise, low=0.0, high=0.7, edge=10e-12, duty=0.5):
    """Trapezoidal clock whose rising edges cross the mid level at first_rise + k period."""
    phase = np.mod(np.asarray(time) - first_rise + edge / 2, period)
    high_time = duty * period
    rise = np.clip(phase / edge, 0.0, 1.0)
    fall = np.clip((phase - high_time) / edge, 0.0, 1.0)
    return low + (high - low) * (rise - fall)


def assert_import_is_quiet(name, monkeypatch, capsys):
    """Importing a bench neither simulates nor prints."""
    def refuse(*args, **kwargs):
        raise AssertionError("a bench ran a process on import")

    monkeypatch.setattr("subprocess.run", refuse)
    for variable in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        monkeypatch.delenv(variable, raising=False)
    module = load(name, fresh=True)
    captured = capsys.readouterr()
    assert captured.out == "" and captured.err == ""
    return module


# An ngspice log with the initial transient solution that a deck prints before its transient
LOG = """Initial Transient Solution
--------------------------

Node                                   Voltage
----                                   -------
vdd                                        0.7
xbias.vref                            0.172843
xrcal_s1.n.xm1#dint                    0.31
up                                 8.0118e-08
vdd#branch                        -8.28612e-05


No. of Data Rows : 92
"""
