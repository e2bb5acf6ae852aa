import sys
from pathlib import Path

import pytest

from cedar_peak.currents import Branch, Group

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import currents_schematic  # noqa: E402

LOAD = Branch(Group("rppd", ("c2p", "vcc")), "vcc")
TAIL = Branch(Group("npn13G2", ("tail", "vb", "taild")), "c")


@pytest.mark.parametrize("extracted, fails", [(2.67e-3, True), (2.65e-3, False), (1.49e-3, True), (1.51e-3, False)])
def test_a_branch_more_than_a_third_away_is_a_miss(extracted, fails):
    # 2 mA in the schematic: 2.66 mA and 1.504 mA are the bounds of the factor 1.33
    rows, misses = currents_schematic.differences({LOAD: extracted}, {LOAD: 2e-3})
    assert [row[3] for row in rows] == [pytest.approx(extracted / 2e-3)]
    assert bool(misses) == fails


@pytest.mark.parametrize("first, second", [(1e-3, 4e-3), (4e-3, 1e-3)])
def test_rows_run_from_the_largest_schematic_branch(first, second):
    rows, misses = currents_schematic.differences({LOAD: first, TAIL: second}, {LOAD: first, TAIL: second})
    assert [row[0] for row in rows] == ([TAIL, LOAD] if second > first else [LOAD, TAIL])
    assert misses == []


def test_a_branch_in_one_table_only_is_a_miss_unless_it_is_idle():
    rows, misses = currents_schematic.differences({LOAD: 2e-3, TAIL: 1e-9}, {})
    assert rows == []
    assert misses == [f"{LOAD.describe()} is only in the extracted netlist"]
