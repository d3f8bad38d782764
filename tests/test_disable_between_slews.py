"""einvp's three_state_disable rows read between their slew points against chardrift char at that slew.

The entry 0 -> Z (cell_rise, TE falling with A high) at the middle of the first slew interval, where
the committed tables were found to miss 5% or 2 ps: tt fresh and hot_cycle at 0.016525 ns, and
ss_100C_1v60 fresh at 0.053771 ns. A disable entry holds at every load, so the table is read at its
first load.
"""

import pytest

from conftest import need_tools
from helpers import BETWEEN_ABS_NS, BETWEEN_REL, table_and_char, within_bound

CELL = "chardrift__einvp_1"
CASES = [  # corner, view, library, slew (ns)
    ("tt_025C_1v80", "fresh", "libraries/fresh_tt_025C_1v80.lib", 0.016525),
    ("tt_025C_1v80", "hot_cycle", "libraries/hot_cycle.lib", 0.016525),
    ("ss_100C_1v60", "fresh", "libraries/fresh_ss_100C_1v60.lib", 0.053771),
]


@pytest.mark.parametrize("corner,view,lib,slew", CASES, ids=[f"{c}-{v}-{s:g}" for c, v, _, s in CASES])
def test_zero_to_z_between_slew_points(tmp_path, root, corner, view, lib, slew):
    need_tools()
    from chardrift.liberty import read_table
    _, i2, _ = read_table(root / lib, CELL, "TE", "cell_rise", "Z", timing_type="three_state_disable")
    table, sim, bound = table_and_char(root / lib, CELL, "TE", "three_state_disable", "rise", corner, slew,
                                       i2[0], tmp_path)
    print(f"0 -> Z at {slew:g} ns, {corner} {view}: table {table * 1e3:.2f} ps, char {sim * 1e3:.2f} ps, "
          f"bound {bound * 1e3:.2f} ps")
    assert within_bound(sim, table), (
        f"0 -> Z at {slew:g} ns, {corner} {view}: the table misses between its slew points, "
        f"{table * 1e3:.2f} ps against char's {sim * 1e3:.2f} ps ({abs(table - sim) / bound:.1f}x the bound)")


@pytest.mark.parametrize("sim,table,ok", [
    # 5% governs at 100 ps (5 ps > 2 ps): just inside and just past, the table above and below
    (0.100, 0.10499, True), (0.100, 0.10501, False), (0.100, 0.09501, True), (0.100, 0.09499, False),
    # 2 ps governs at 20 ps (5% is 1 ps): just inside and just past, above and below
    (0.020, 0.021999, True), (0.020, 0.022001, False), (0.020, 0.018001, True), (0.020, 0.017999, False),
    # a negative delay: 5% of its magnitude
    (-0.100, -0.10499, True), (-0.100, -0.10501, False),
])
def test_bound_between_points(sim, table, ok):
    assert (BETWEEN_REL, BETWEEN_ABS_NS) == (0.05, 0.002)
    assert within_bound(sim, table) is ok


@pytest.mark.parametrize("sim,table", [(float("nan"), 0.1), (0.1, float("inf")), (None, 0.1), (0.1, "0.1"),
                                       (True, 0.1)])
def test_bound_fails_on_a_missing_or_garbled_value(sim, table):
    assert within_bound(sim, table) is False
