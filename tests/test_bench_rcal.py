"""Measurement functions of the termination calibration bench."""

import numpy as np
import pytest

from benchlib import LOG, assert_import_is_quiet, load

rcal = load("rcal")

NETLIST = """* two cells
.subckt leaf a b vdd vss
Nx a b vss vss nmos_lvt l=20n nfin=4
Ny b a vdd vdd pmos_lvt l=20n nfin=16
Rz a b {1k*rscale}
.ends leaf
.subckt top a b vdd vss
Xleaf a b vdd vss leaf
Ntop a a vss vss nmos_lvt l=20n nfin=1
.ends top
"""


def test_import_runs_nothing(monkeypatch, capsys):
    assert_import_is_quiet("rcal", monkeypatch, capsys)


# seeded copies

def shifts(lines):
    return [float(line.split("delvtrand=")[1]) for line in lines if "delvtrand=" in line]


def test_seeded_copy_draws_sigma_from_fin_count():
    lines = rcal.seeded_copies(NETLIST, ["leaf", "top"], 7)
    rng = np.random.default_rng(7)
    expected = [rng.normal(0.0, 7.5e-3 / 2), rng.normal(0.0, 7.5e-3 / 4), rng.normal(0.0, 7.5e-3)]
    assert shifts(lines) == pytest.approx(expected, rel=1e-5, abs=0)
    assert ".subckt leaf_s7 a b vdd vss" in lines and ".ends top_s7" in lines
    assert "Xleaf a b vdd vss leaf_s7" in lines
    assert "Rz a b {1k*rscale}" in lines


def test_seeds_differ_and_nominal_has_no_mismatch():
    assert shifts(rcal.seeded_copies(NETLIST, ["leaf"], 1)) != shifts(rcal.seeded_copies(NETLIST, ["leaf"], 2))
    nominal = rcal.seeded_copies(NETLIST, ["leaf", "top"], None)
    assert shifts(nominal) == [] and "Xleaf a b vdd vss leaf_nom" in nominal


def test_seeded_copy_of_a_missing_cell_raises():
    with pytest.raises(rcal.BenchError, match="calcmp"):
        rcal.seeded_copies(NETLIST, ["calcmp"], 1)


@pytest.mark.parametrize("line", ["Nx a b vss vss nmos_lvt l=20n", "Nx a b vss vss nmos_lvt nfin=2 delvtrand=1m",
                                  "+ nfin=2"])
def test_seeded_copy_of_an_unreadable_device_raises(line):
    text = f".subckt leaf a b vdd vss\n{line}\n.ends leaf\n"
    with pytest.raises(rcal.BenchError):
        rcal.seeded_copies(text, ["leaf"], 1)


# the logic's search

def ideal(threshold):
    return lambda codes: [code <= threshold for code in codes]


@pytest.mark.parametrize("threshold, picked", [(5, 5), (11, 11), (15, 15), (-1, 0), (0, 0), (8, 8)])
def test_search_finds_the_last_code_that_asks_for_more(threshold, picked):
    assert rcal.successive_approximation(ideal(threshold), 1) == [picked]


def test_search_runs_msb_first_on_every_copy():
    trials = []

    def decide(codes):
        trials.append(list(codes))
        return [code <= limit for code, limit in zip(codes, (3, 12))]

    assert rcal.successive_approximation(decide, 2) == [3, 12]
    assert trials[0] == [8, 8] and trials[1] == [4, 12]


def test_search_with_missing_decisions_raises():
    with pytest.raises(rcal.BenchError):
        rcal.successive_approximation(lambda codes: [True], 2)


# reading up

def test_decision_reads_the_level_at_the_time():
    time = np.array([0.0, 1e-9, 1.02e-9, 3e-9])
    wave = np.array([0.0, 0.0, 0.7, 0.7])
    assert rcal.decision(time, wave, 2e-9, 0.7) is True
    assert rcal.decision(time, wave, 0.5e-9, 0.7) is False


@pytest.mark.parametrize("level", [0.35, np.nan])
def test_decision_between_levels_raises(level):
    with pytest.raises(rcal.BenchError):
        rcal.decision(np.array([0.0, 1e-9]), np.array([level, level]), 0.5e-9, 0.7)


# worst and offset

def test_worst_keeps_the_sign_in_both_orders():
    assert rcal.worst([0.5, -1.5, 1.0]) == -1.5
    assert rcal.worst([1.0, -1.5, 0.5]) == -1.5
    assert rcal.worst([-0.2, 0.3]) == 0.3
    assert rcal.worst([0.3, -0.2]) == 0.3


def test_worst_of_nothing_raises():
    with pytest.raises(rcal.BenchError):
        rcal.worst([])


def test_offset_lies_midway_at_the_flip():
    levels = (-1.2e-3, -0.6e-3, 0.0, 0.6e-3, 1.2e-3)
    assert rcal.offset_from_steps(levels, [False, False, False, True, True]) == pytest.approx(0.3e-3, rel=1e-9, abs=0)
    assert rcal.offset_from_steps(levels, [False, True, True, True, True]) == pytest.approx(-0.9e-3, rel=1e-9, abs=0)


@pytest.mark.parametrize("ups", [[False] * 5, [True] * 5, [False, True, False, True, True],
                                 [True, True, False, False, False], [False, True]])
def test_offset_without_one_rising_flip_raises(ups):
    with pytest.raises(rcal.BenchError):
        rcal.offset_from_steps((-1.2e-3, -0.6e-3, 0.0, 0.6e-3, 1.2e-3), ups)


def test_offset_levels_must_ascend():
    with pytest.raises(rcal.BenchError):
        rcal.offset_from_steps((0.6e-3, 0.0), [False, True])


def test_search_figures_pick_the_worst_copy():
    seeds = [None, 1, 2]
    figures = rcal.search_figures(seeds, [8, 9, 8], [0.004, -0.012, 0.009], {None: 0.0, 1: 3e-4, 2: -3e-4})
    assert figures["residual_worst_pct"] == pytest.approx(-1.2, rel=1e-9, abs=0)
    assert figures["residual_nominal_pct"] == pytest.approx(0.4, rel=1e-9, abs=0)
    assert (figures["code_min"], figures["code_max"], figures["code_s1"], figures["seeds"]) == (8, 9, 9, 2)
    assert figures["offset_sigma_mv"] == pytest.approx(0.6 / np.sqrt(2), rel=1e-9, abs=0)


def test_search_figures_need_two_seeds():
    with pytest.raises(rcal.BenchError):
        rcal.search_figures([None, 1], [8, 8], [0.0, 0.0], {None: 0.0, 1: 0.0})


def test_bridge_copy_drops_the_comparator_and_holds_en():
    text = ".subckt rcal rext az vdd vss\nXcmp a rext az up en vdd vss calcmp\nRtop vdd s {25*rscale}\n.ends rcal\n"
    lines = rcal.bridge_copy(text)
    assert lines == [".subckt rcal_bridge rext az vdd vss", "Rtop vdd s {25*rscale}", "Ven en vss {vdd}", ".ends rcal_bridge"]


def test_bridge_copy_without_one_comparator_raises():
    with pytest.raises(rcal.BenchError):
        rcal.bridge_copy(".subckt rcal rext vdd vss\nRtop vdd s 25\n.ends rcal\n")


# operating point carried between trials

def test_search_carries_each_copys_operating_point(monkeypatch, tmp_path):
    env = rcal.bench.Environment(folder=tmp_path, header="h", netlist="n", vdd=0.7, corner="tt")
    seen = []

    def deck(env, cells, seed, code, start=None):
        seen.append((seed, code, start))
        return [f"* {seed} {code}"], 1e-9

    def run(folder, name, lines, stop=None):
        seed = lines[0].split()[1]
        result = FakeUp(0.7 if lines[0].split()[2] in ("8", "12") else 0.0)
        return LOG.replace("0.172843", f"0.1{seed}"), result

    monkeypatch.setattr(rcal.bench, "run", run)
    codes = rcal.run_search(env, "cells.sp", [1, 2], deck=deck, carry=True)
    assert codes == [12, 12]
    assert [start for _, _, start in seen[:2]] == [None, None]
    assert seen[2][2]["xbias.vref"] == pytest.approx(0.11) and seen[3][2]["xbias.vref"] == pytest.approx(0.12)


class FakeUp:
    def __init__(self, level):
        self.scale = np.array([0.0, 10e-9])
        self.level = level

    def __getitem__(self, name):
        return np.array([self.level, self.level])
