"""Rows of a configuration and its includes, their margins, and the figures of a bench's log."""

import pytest

from lepsa.limits import LimitsError, Row, printed, rows

BAND = """
[[spec]]
name = "lane_edge_balance"
figure = "lane.edge_early_pct"
min = 30
max = 70
unit = "%"
about = "transistors: early edge samples"
"""

SETTLE = """
[[spec]]
name = "settle"
figure = "model.settle_us"
max = 20
unit = "us"
corners = ["tt", "slow"]
stretch = true
"""


def project(tmp_path, included, top=""):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "case.limits.toml").write_text(included)
    config = tmp_path / "signoff" / "case.toml"
    config.write_text('include = ["signoff/case.limits.toml"]\n' + top)
    return config


def test_rows_of_a_configuration_and_its_include(tmp_path):
    found = rows(project(tmp_path, BAND, top=SETTLE))
    assert [row.name for row in found] == ["settle", "lane_edge_balance"]
    settle, band = found
    assert (settle.bench, settle.printed_name, settle.minimum, settle.maximum) == ("model", "settle_us", None, 20)
    assert settle.corners == ("tt", "slow") and settle.stretch and not settle.specification
    assert (band.minimum, band.maximum, band.unit, band.corners) == (30, 70, "%", ("tt", "slow", "fast"))
    assert band.specification and not band.stretch


@pytest.mark.parametrize("value, expected", [(60.0, 10.0), (35.0, 5.0), (25.0, -5.0), (75.0, -5.0)])
def test_margin_of_a_row_with_min_and_max(tmp_path, value, expected):
    band, = rows(project(tmp_path, BAND))
    assert band.margin(value) == pytest.approx(expected)


def test_row_without_a_limit_fails(tmp_path):
    config = project(tmp_path, BAND.replace("min = 30\nmax = 70\n", ""))
    with pytest.raises(LimitsError, match="lane_edge_balance has no limit"):
        rows(config)
    with pytest.raises(LimitsError, match="has no limit"):
        Row("a", "b.c").margin(1.0)


@pytest.mark.parametrize("text, match", [
    (BAND.replace('figure = "lane.edge_early_pct"\n', ""), "has no 'figure'"),
    (BAND.replace("lane.edge_early_pct", "edge_early_pct"), "no bench"),
    (BAND.replace("max = 70", "max = "), "case.limits.toml"),
    ("", "holds no"),
])
def test_unreadable_configuration_fails(tmp_path, text, match):
    with pytest.raises(LimitsError, match=match):
        rows(project(tmp_path, text))


def test_missing_include_fails(tmp_path):
    config = project(tmp_path, BAND)
    (tmp_path / "signoff" / "case.limits.toml").unlink()
    with pytest.raises(LimitsError, match="case.limits.toml"):
        rows(config)


def test_printed_reads_figures_and_skips_other_lines(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("stage: lane\neye_height_mv = 158.3\nerrors = 0  \nmodel estimate: 0 errors\neye_height_mv = 158.3\n")
    assert printed(log) == {"eye_height_mv": 158.3, "errors": 0.0}


@pytest.mark.parametrize("line, match", [
    ("eye_height_mv = 199.8.03", "line 2: unreadable value '199.8.03' of eye_height_mv"),
    ("eye_height_mv = 3 mV", "unreadable value '3 mV'"),
    ("eye_height_mv = ", "unreadable value ''"),
    ("errors = 1", "errors printed twice with different values"),
])
def test_garbled_printed_value_fails(tmp_path, line, match):
    log = tmp_path / "command.log"
    log.write_text(f"errors = 0\n{line}\n")
    with pytest.raises(LimitsError, match=match):
        printed(log)


def test_missing_log_fails(tmp_path):
    with pytest.raises(LimitsError):
        printed(tmp_path / "command.log")
