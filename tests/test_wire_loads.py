"""Report of every row at both wire loads: limits, margins, and unreadable or missing figures."""

import pytest

from lepsa import wire_loads
from lepsa.limits import Row
from lepsa.wire_loads import ReportError

LIMITS = """
[[spec]]
name = "eye_height"
figure = "lane.eye_height_mv"
min = 90
unit = "mV"

[[spec]]
name = "energy"
figure = "lane.energy_pj_bit"
max = 1.1
corners = ["tt"]

[[spec]]
name = "channel_long"
figure = "channel.long_loss_db"
min = 16.0
max = 16.4
"""

VALUES = """row,where,value,unit,netlist
eye_height,tt wire=1.0,180,mV,schematic
eye_height,tt wire=2.0,170,mV,schematic
eye_height,slow wire=1.0,95,mV,schematic
eye_height,slow wire=2.0,85,mV,schematic
eye_height,fast wire=1.0,200,mV,schematic
energy,tt wire=1.0,0.5,pJ/bit,schematic
energy,tt wire=2.0,0.52,pJ/bit,schematic
"""


@pytest.mark.parametrize("row, value, expected", [
    (Row("a", "b.c", minimum=10), 12.0, 2.0), (Row("a", "b.c", minimum=10), 8.0, -2.0),
    (Row("a", "b.c", maximum=4), 3.0, 1.0), (Row("a", "b.c", maximum=4), 5.0, -1.0),
    (Row("a", "b.c", minimum=16.0, maximum=16.4), 16.3, pytest.approx(0.1)),
    (Row("a", "b.c", minimum=16.0, maximum=16.4), 16.1, pytest.approx(0.1))])
def test_margin_to_the_nearer_limit(row, value, expected):
    assert row.margin(value) == expected


def test_place_reads_corner_and_wire():
    assert wire_loads.place("slow wire=2.0") == ("slow", 2.0)
    assert wire_loads.place("wire=1.0") == (None, 1.0)


@pytest.mark.parametrize("where", ["slow", "tt wire=two"])
def test_place_without_a_wire_value_raises(where):
    with pytest.raises(ReportError):
        wire_loads.place(where)


def project(tmp_path, values=VALUES):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "limits.toml").write_text(LIMITS)
    config = tmp_path / "signoff" / "x.toml"
    config.write_text('include = ["signoff/limits.toml"]\n')
    run = tmp_path / "run"
    (run / "spec").mkdir(parents=True)
    (run / "spec" / "values.csv").write_text(values)
    return config, run


def test_report_lists_moves_margins_misses_and_gaps(tmp_path):
    config, run = project(tmp_path)
    text, missing, unmet = wire_loads.report(run, config)
    assert missing[0] == "eye_height (fast)"
    assert "ctle.pole2_ghz (slow)" in missing
    assert unmet == ["eye_height (slow) at wire = 2"]
    assert "not wire-dependent (board channel)" in text
    lines = text.splitlines()
    slow = lines.index("   * - eye_height (slow)")
    assert lines[slow + 1:slow + 8] == ["     - >= 90", "     - 95", "     - 85", "     - -10", "     - 5", "     - -5",
                                        "     - mV"]
    assert "     - run failed" in lines[lines.index("   * - eye_height (fast)"):][:5]


def test_garbled_value_raises(tmp_path):
    config, run = project(tmp_path, VALUES.replace("0.52", "n/a"))
    with pytest.raises(ReportError):
        wire_loads.report(run, config)


def test_values_without_their_columns_raise(tmp_path):
    config, run = project(tmp_path, "row,value\neye_height,1\n")
    with pytest.raises(ReportError):
        wire_loads.report(run, config)


def test_missing_values_file_raises(tmp_path):
    config, run = project(tmp_path)
    (run / "spec" / "values.csv").unlink()
    with pytest.raises(ReportError):
        wire_loads.report(run, config)


def test_other_figures_come_from_the_benches_logs(tmp_path):
    folder = tmp_path / "spec" / "lane" / "slow_wire_2.0"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("errors = 0\nmodel_adapted_boost_long = 8\nenergy_ctle_pj_bit = 0.2\n")
    found = wire_loads.bench_figures(tmp_path, {"lane": ("model_adapted_boost_long", "energy_ctle_pj_bit", "absent")})
    assert found == {("lane", "model_adapted_boost_long", "slow", 2.0): 8.0,
                     ("lane", "energy_ctle_pj_bit", "slow", 2.0): 0.2}



def test_garbled_figure_in_a_benchs_log_raises(tmp_path):
    folder = tmp_path / "spec" / "lane" / "tt_wire_1.0"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("eye_height_mv = 15x.2\n")
    with pytest.raises(ReportError, match="unreadable value '15x.2' of eye_height_mv"):
        wire_loads.bench_figures(tmp_path, {"lane": ("eye_height_mv",)})


def test_list_table_lines():
    from lepsa.rst import list_table
    assert list_table(("a", "b"), [(1, 2)]) == [".. list-table::", "   :header-rows: 1", "", "   * - a", "     - b",
                                               "   * - 1", "     - 2"]
