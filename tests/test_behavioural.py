"""Behavioural stand-ins of benches/behavioural/: the transistor blocks' ports, and a back end that reads the bits sent."""

import os
import subprocess
from pathlib import Path

import pytest

from benchlib import load
from lepsa import prbs, raw

lane = load("lane")

ROOT = Path(__file__).resolve().parents[1]
BLOCKS = ("term", "ctle_stage", "bias", "lpf", "powcmp", "slicer", "pi", "clkbuf", "deser")
BACK_END = ("xclk", "xd0", "xe0", "xd1", "xe1", "xdesd", "xdese")
VDD = 0.7
STOP = 8e-9
SWING = 0.1


def joined(path):
    """Netlist lines with the continuation lines joined."""
    lines = []
    for line in Path(path).read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def ports(path, name):
    for line in joined(path):
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == name:
            return [word for word in words[2:] if "=" not in word]
    raise AssertionError(f"{path} has no subcircuit {name}")


@pytest.mark.parametrize("name", BLOCKS)
def test_stand_in_keeps_the_ports(name):
    assert ports(ROOT / "benches" / "behavioural" / f"{name}.sp", name) == ports(ROOT / "circuits" / f"{name}.sp", name)


# behavioural back end, wired as in the lane

def pwl(times, values):
    return "pwl(" + " ".join(f"{time:.4e} {value:.5f}" for time, value in zip(times, values)) + ")"


def data(bits):
    """xp/xn with the centre of bit k on the k-th rising edge of ck0 or ck180."""
    times, values = [0.0], [bits[0]]
    for index in range(1, len(bits)):
        if bits[index] != bits[index - 1]:
            boundary = lane.CLOCK_START + (index - 0.5) * lane.UI
            times += [boundary - 5e-12, boundary + 5e-12]
            values += [bits[index - 1], bits[index]]
    levels = [0.5 + SWING / 2 * (1 if value else -1) for value in values]
    return pwl(times, levels), pwl(times, [1.0 - level for level in levels])


def deck(folder, bits):
    instances = [line for line in joined(ROOT / "circuits" / "lane.sp") if line.split()[:1] and line.split()[0] in BACK_END]
    assert len(instances) == len(BACK_END)
    xp, xn = data(bits)
    lines = [
        "* behavioural back end",
        *[f".include {ROOT}/benches/behavioural/{name}.sp" for name in ("slicer", "clkbuf", "deser")],
        f"bpip pip 0 {lane.clock(lane.CLOCK_START)}",
        f"bpin pin 0 {lane.clock(lane.CLOCK_START, invert=True)}",
        f"bpqp pqp 0 {lane.clock(lane.CLOCK_START + lane.PERIOD / 4)}",
        f"bpqn pqn 0 {lane.clock(lane.CLOCK_START + lane.PERIOD / 4, invert=True)}",
        f"vxp xp 0 {xp}",
        f"vxn xn 0 {xn}",
        *[f"vdd_{name} vdd_{name} 0 {VDD}" for name in ("slicer", "clkbuf", "deser")],
        "vvss vss 0 0",
        *instances,
        f".tran 1p {STOP:.4e} 0 2p uic",
        ".save v(clk2g) " + " ".join(f"v(wd{i})" for i in range(8)),
        ".end",
    ]
    path = folder / "back_end.sp"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_back_end_reads_the_bits_in_order(tmp_path):
    bits = prbs.prbs7(int(STOP / lane.UI) + 8)
    path = deck(tmp_path, bits)
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    done = subprocess.run(["ngspice", "-b", "-r", str(tmp_path / "back_end.raw"), str(path)], cwd=tmp_path,
                          capture_output=True, text=True, env=os.environ | {"SPICE_USERINIT_DIR": str(tmp_path)})
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    result = raw.read(tmp_path / "back_end.raw")

    # a swapped pair in the word reads as errors on every other bit pair that differs
    reads, words = lane.received_words(result, VDD, "wd")
    stream = words[reads >= 2e-9].reshape(-1)
    assert stream.size >= 80
    offset, errors = lane.align(bits, stream)
    assert errors == 0
