"""einvp's three_state_disable rows read between their slew points against chardrift char at that slew.

Both rows (0 -> Z, cell_rise, TE falling with A high; 1 -> Z, cell_fall, with A low) of every committed
view that holds einvp, at the middle of every slew interval; and the 0 -> Z entry at the three points
where the tables of an earlier disable measure were found to miss. A disable entry holds at every
load, so the table is read at its first load. Bound: 5% or 2 ps, whichever is larger.
"""

import pytest

from chardrift import spice
from conftest import need_tools
from helpers import BETWEEN_ABS_NS, BETWEEN_REL, table_and_char, table_and_char_points, within_bound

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


VIEWS = {  # every committed view that holds einvp: library, corner
    "fresh_tt_025C_1v80": ("libraries/fresh_tt_025C_1v80.lib", "tt_025C_1v80"),
    "hot_cycle": ("libraries/hot_cycle.lib", "tt_025C_1v80"),
    "fresh_ss_100C_1v60": ("libraries/fresh_ss_100C_1v60.lib", "ss_100C_1v60"),
    "hot_cycle_ss_100C_1v60": ("libraries/hot_cycle_ss_100C_1v60.lib", "ss_100C_1v60"),
    "fresh_ff_n40C_1v95": ("libraries/fresh_ff_n40C_1v95.lib", "ff_n40C_1v95"),
    "hot_cycle_ff_n40C_1v95": ("libraries/hot_cycle_ff_n40C_1v95.lib", "ff_n40C_1v95"),
}


@pytest.mark.parametrize("edge", ["rise", "fall"], ids=["zero_to_z", "one_to_z"])
@pytest.mark.parametrize("view", sorted(VIEWS))
def test_disable_row_between_every_pair_of_slew_points(tmp_path, root, view, edge):
    need_tools()
    from chardrift.liberty import read_table
    lib, corner = VIEWS[view]
    i1, i2, _ = read_table(root / lib, CELL, "TE", f"cell_{edge}", "Z", timing_type="three_state_disable")
    mids = [(a + b) / 2 for a, b in zip(i1, i1[1:])]
    got = table_and_char_points(root / lib, CELL, "TE", "three_state_disable", edge, corner,
                                [(s, i2[0]) for s in mids], tmp_path, jobs=spice.default_jobs())
    misses = []
    for s, (table, sim, bound) in zip(mids, got):
        print(f"{view} cell_{edge} at {s:.6g} ns: table {table * 1e3:.3f} ps, char {sim * 1e3:.3f} ps, "
              f"{abs(table - sim) / bound:.2f} of the bound")
        if not within_bound(sim, table):
            misses.append(f"{s:.6g} ns: {table * 1e3:.2f} against {sim * 1e3:.2f} ps")
    assert len(mids) == len(i1) - 1 >= 6
    assert not misses, f"{view} cell_{edge}: the disable row misses between its slew points at " + "; ".join(misses)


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
