"""The balancing filters' load values, copied into the lane, the benches and the comparator's replica, agree."""

import re
from pathlib import Path

import pytest

from benchlib import load

ROOT = Path(__file__).resolve().parents[1]
lpf = load("lpf")
powcmp = load("powcmp")

SUFFIX = {"f": 1e-15, "k": 1e3, "meg": 1e6}


def exactly(value):
    """Equal to a part in 1e9; pytest's default absolute tolerance would pass any two femtofarads."""
    return pytest.approx(value, rel=1e-9, abs=0)


def number(text):
    match = re.fullmatch(r"([\d.]+)(meg|f|k)?", text.strip().lower())
    assert match, f"unreadable value {text}"
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def instance_values(text, name):
    line = next(line for line in text.splitlines() if re.match(rf"\s*f?\"?{name}\b", line.strip()))
    return {key: number(value.strip('",')) for key, value in re.findall(r"(rload|cload|cext|scale)=([\w.]+)", line)}


def netlist_value(text, element):
    match = re.search(rf"^{element}\s+\S+\s+\S+\s+\{{([\d.]+(?:meg|f|k)?)\*[rc]scale\}}", text, re.MULTILINE)
    assert match, f"{element} not found"
    return number(match.group(1))


@pytest.mark.parametrize("name, bench", [("xlpf1", lpf.LOW), ("xlpf2", lpf.HIGH)])
def test_lane_balance_and_lpf_bench_use_the_same_filters(name, bench):
    expected = {key: number(value) for key, value in bench.items() if key in ("rload", "cload", "cext", "scale")}
    assert instance_values((ROOT / "circuits" / "lane.sp").read_text(), name) == exactly(expected)
    assert instance_values((ROOT / "benches" / "balance.py").read_text(), name) == exactly(expected)


def test_powcmp_bench_sources_are_the_filters():
    for source, own, bench in ((powcmp.LOW_SOURCE, powcmp.LOW_OWN, lpf.LOW), (powcmp.HIGH_SOURCE, powcmp.HIGH_OWN, lpf.HIGH)):
        assert source[0] == exactly(number(bench["rload"]))
        assert source[1] == exactly(number(bench["cload"]))
        assert own == exactly(number(bench["cload"]) - number(bench["cext"]))


def test_fixed_capacitor_of_each_filter_is_positive():
    for bench in (lpf.LOW, lpf.HIGH):
        assert 0.56 * number(bench["cload"]) - number(bench["cext"]) > 0


@pytest.mark.parametrize("path, load, coupling, shunt, bias", [
    ("l", lpf.LOW_LOAD, "Cclp", "Calp", "Rblp"),
    ("h", lpf.HIGH_LOAD, "Cchp", "Cahp", "Rbhp"),
])
def test_lpf_bench_replica_matches_the_comparator_inputs(path, load, coupling, shunt, bias):
    text = (ROOT / "circuits" / "powcmp.sp").read_text()
    assert number(load["coupling"]) == exactly(netlist_value(text, coupling))
    assert number(load["shunt"]) == exactly(netlist_value(text, shunt))
    assert number(load["bias"]) == exactly(netlist_value(text, bias))
    pickoff = {"l": ("Calc", "Rblc"), "h": ("Cahc", "Rbhc")}[path]
    assert netlist_value(text, pickoff[0]) == exactly(2 * number(load["shunt"]))
    assert netlist_value(text, pickoff[1]) == exactly(number(load["bias"]) / 2)
