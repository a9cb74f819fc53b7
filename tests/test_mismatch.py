"""Seeded threshold mismatch shared by the slicer, PI and deser benches."""

import re

import numpy as np
import pytest

from lepsa import mismatch
from lepsa.bench import BenchError

NETLIST = """* interpolator
.subckt pi_unit a b vdd vss
Nin1 a b vss vss nmos_lvt l=20n nfin=8 $ 8 fins: 2.7 mV sigma
Nin2 a b
+ vss vss nmos_lvt l=20n nfin=4
Cw_a a vss {cwire}
.ends pi_unit
.subckt pi a vbn vdd vss
Xu1 a n1 vdd vss pi_unit
Xu2 a n2 vdd vss pi_unit
Ntail n1 vbn vss vss nmos_lvt l=20n nfin=2
.ends
"""


def test_walks_the_hierarchy_with_continued_lines_and_comments():
    assert mismatch.transistors(NETLIST, "pi", "xpi") == [
        ("n.xpi.xu1.nin1", 8), ("n.xpi.xu1.nin2", 4),
        ("n.xpi.xu2.nin1", 8), ("n.xpi.xu2.nin2", 4),
        ("n.xpi.ntail", 2),
    ]


@pytest.mark.parametrize("change", [(".subckt pi a", ".subckt pix a"), ("nfin=2", "nfin={2*k}"), (" nfin=8", "")])
def test_unreadable_netlist_raises(change):
    with pytest.raises(BenchError):
        mismatch.transistors(NETLIST.replace(*change), "pi", "xpi")


def test_sigma_falls_with_fins_and_seed_fixes_the_draw():
    devices = [(f"n.xpi.n{index}", 4) for index in range(4000)]
    lines = mismatch.mismatch_lines(devices, seed=1)
    assert lines == mismatch.mismatch_lines(devices, seed=1)
    shifts = np.array([float(re.fullmatch(r"alter @n\.xpi\.n\d+\[delvtrand\] = (\S+)", line).group(1))
                       for line in lines])
    assert shifts.std() == pytest.approx(mismatch.SIGMA_UNIT / 2, rel=0.05, abs=0)
    assert abs(shifts.mean()) < 0.2e-3
