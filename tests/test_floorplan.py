"""Floorplan estimate: device counts, pins, route lengths and the committed route loads."""

import re

import pytest

from lepsa import floorplan
from lepsa.floorplan import Block, FloorplanError, Route

NESTED = """* two levels
.subckt leaf a b vss w=1
N1 a b vss vss nmos_lvt l=20n nfin={2*w}
C1 a vss {10f*cscale}
Cw_a a vss {cwire}
.ends leaf
.subckt top a b vss
+ extra
R1 a b {2k*rscale}
X1 a b vss leaf w=3
X2 a b vss leaf
.ends top
"""


def test_evaluate_reads_suffixes_and_functions():
    assert floorplan.evaluate("{16f*cscale}", {"cscale": 1.0}) == pytest.approx(16e-15)
    assert floorplan.evaluate("1meg", {}) == pytest.approx(1e6)
    expression = "{max(1, floor(384*(1 - 3.05k/rload) + 0.5))}"
    assert floorplan.evaluate(expression, {"rload": 5.81e3}) == 182
    assert floorplan.evaluate(expression, {"rload": 3.165e3}) == 14


def test_evaluate_garbled_raises():
    with pytest.raises(FloorplanError):
        floorplan.evaluate("{16f*unknown}", {})


def test_contents_count_nested_instances_without_wire_loads():
    found = floorplan.contents("top", floorplan.parse(NESTED))
    assert found.fins == 8
    assert found.devices == 2
    assert found.capacitance == pytest.approx(20e-15)
    assert found.resistance == pytest.approx(2e3)


def test_contents_of_the_filters_follow_their_instance_values():
    library = floorplan.library()
    low = floorplan.contents("lpf", library, {"rload": "5.81k", "cload": "153.5f"})
    high = floorplan.contents("lpf", library, {"rload": "3.165k", "cload": "12f"})
    assert low.fins > high.fins
    assert low.capacitance > 10 * high.capacitance


@pytest.mark.parametrize("text", [".subckt a x\nN1 x x x x nmos_lvt l=20n\n.ends a\n",
                                  ".subckt a x\nX1 x missing\n.ends a\n"])
def test_unreadable_netlist_raises(text):
    with pytest.raises(FloorplanError):
        floorplan.contents("a", floorplan.parse(text))


def placed(*blocks):
    subcircuits = floorplan.parse(".subckt unit a\nN1 a a a a nmos_lvt l=20n nfin=1\n.ends unit\n")
    return floorplan.place(blocks, subcircuits)


def test_pin_sits_halfway_between_centre_and_facing_edge():
    width = 10.0
    blocks = placed(Block("a", "unit", 0.0, 0.0, width))
    height = blocks["a"].height
    point = floorplan.pin("a", ["far"], blocks, {"far": (40.0, height / 2)})
    assert point == pytest.approx((7.5, height / 2))


def test_route_length_of_two_and_four_pins():
    pins = {"p": (0.0, 0.0), "q": (3.0, 4.0), "r": (3.0, 0.0), "s": (0.0, 4.0)}
    assert floorplan.route_length(("p", "q"), {}, pins) == pytest.approx(7.0)
    assert floorplan.route_length(("q", "p"), {}, pins) == pytest.approx(7.0)
    assert floorplan.route_length(("p", "q", "r", "s"), {}, pins) == pytest.approx(7.0 * 1.0828)


def test_route_with_one_end_raises():
    with pytest.raises(FloorplanError):
        floorplan.route_length(("p",), {}, {"p": (0.0, 0.0)})


def test_overlapping_blocks_raise():
    with pytest.raises(FloorplanError):
        placed(Block("a", "unit", 0.0, 0.0, 0.1), Block("b", "unit", 0.05, 0.0, 0.1))


PINS = {"p": (0.0, 0.0), "q": (10.0, 0.0), "r": (0.0, 20.0)}


def test_unknown_layer_raises():
    with pytest.raises(FloorplanError):
        floorplan.route_loads({}, (Route(("n",), "M99", ("p", "q")),), PINS, {}, ())


def test_route_load_resistance_delay_and_matching():
    routes = (Route(("a",), "M4", ("p", "q"), 5, 1.0), Route(("b",), "M4", ("p", "r"), 5, 1.0))
    loads = floorplan.route_loads({}, routes, PINS, {}, (("a", "b"),))
    assert loads["a"].length == loads["b"].length == pytest.approx(20.0)
    assert loads["a"].capacitance == pytest.approx(20.0 * 0.1894e-15)
    assert loads["a"].resistance == pytest.approx(20.0 * 20.31 / 5)
    expected = 20.0 * 20.31 / 5 * (20.0 * 0.1894e-15 / 2 + 10e-15)
    assert loads["b"].delay == pytest.approx(expected)


def test_route_over_its_delay_budget_raises():
    with pytest.raises(FloorplanError):
        floorplan.route_loads({}, (Route(("a",), "M4", ("p", "r"), 1, 1.0),), PINS, {}, ())


def test_lpf_blocks_take_the_lane_instance_values():
    assert floorplan.instance_values("xlpf2")["cload"] == "24.55f"
    with pytest.raises(FloorplanError):
        floorplan.instance_values("xmissing")


def test_every_lane_route_has_a_load_and_nothing_else_does():
    lane = (floorplan.ROOT / "circuits" / "lane.sp").read_text()
    used = set(re.findall(r"route_(\w+)", lane))
    loads = floorplan.route_loads(floorplan.place())
    assert used == set(loads)


def test_committed_route_loads_and_table_are_current():
    placed_blocks = floorplan.place()
    loads = floorplan.route_loads(placed_blocks)
    assert (floorplan.ROOT / "benches" / "routes.inc").read_text() == floorplan.routes_include(loads)
    assert (floorplan.ROOT / "doc" / "runs" / "floorplan.rst").read_text() == floorplan.floorplan_rst(placed_blocks, loads)
