"""The ff_n40C_1v95 views read between their grid points against chardrift char at that point.

Six points inside the views' max_transition (1.5 ns) and max_capacitance where the committed fresh
view was found to miss 5% or 2 ps (the midpoints of the slew intervals 0.65 to 1.075 ns and 1.29 to
1.5 ns, and of the load intervals 4.89 to 7.07 fF on einvp and 3.81 to 7.17 fF on nand2_1), in the
fresh and the hot_cycle view.
"""

import pytest

from conftest import need_tools
from helpers import table_and_char, within_bound

CORNER = "ff_n40C_1v95"
VIEWS = {"fresh": "libraries/fresh_ff_n40C_1v95.lib", "hot_cycle": "libraries/hot_cycle_ff_n40C_1v95.lib"}
POINTS = [  # cell, related pin, timing_type, output edge, slew (ns), load (pF)
    ("chardrift__einvp_1", "TE", "three_state_enable", "fall", 1.2877, 0.00598),
    ("chardrift__einvp_1", "TE", "three_state_enable", "fall", 0.8631, 0.00598),
    ("sky130_fd_sc_hd__nand2_1", "A", "combinational", "fall", 0.8631, 0.00549),
    ("sky130_fd_sc_hd__nand2_1", "B", "combinational", "fall", 1.3938, 0.00549),
    ("sky130_fd_sc_hd__nand2_1", "A", "combinational", "fall", 1.3938, 0.00549),
    ("sky130_fd_sc_hd__inv_1", "A", "combinational", "fall", 1.3938, 0.005647),
]


def _id(p):
    return f"{p[0].split('__')[1]}-{p[1]}-{p[4]:g}ns-{p[5] * 1e3:g}fF"


@pytest.mark.parametrize("point", POINTS, ids=[_id(p) for p in POINTS])
@pytest.mark.parametrize("view", sorted(VIEWS))
def test_ff_view_between_grid_points(tmp_path, root, view, point):
    need_tools()
    cell, pin, timing_type, edge, slew, load = point
    table, sim, bound = table_and_char(root / VIEWS[view], cell, pin, timing_type, edge, CORNER, slew, load,
                                       tmp_path)
    print(f"{_id(point)} {view}: table {table * 1e3:.2f} ps, char {sim * 1e3:.2f} ps, bound {bound * 1e3:.2f} ps")
    assert within_bound(sim, table), (
        f"{view} {_id(point)} cell_{edge}: the table misses between its grid points, {table * 1e3:.2f} ps "
        f"against char's {sim * 1e3:.2f} ps ({abs(table - sim) / bound:.2f}x the bound)")


def test_point_delay_at_a_grid_point_gives_the_written_entry(tmp_path, root):
    """char.point_delay at a grid point of the fresh ff view (inv_1 A->Y cell_fall and nand2_1 B->Y
    cell_rise, each at an inner point of its grid) gives the committed entry: the same probe, deck and
    step as char."""
    need_tools()
    from chardrift.liberty import read_table
    lib = root / VIEWS["fresh"]
    for cell, pin, edge, i, j in (("sky130_fd_sc_hd__inv_1", "A", "fall", 4, 5),
                                  ("sky130_fd_sc_hd__nand2_1", "B", "rise", 3, 2)):
        i1, i2, values = read_table(lib, cell, pin, f"cell_{edge}", "Y")
        table, sim, _ = table_and_char(lib, cell, pin, "combinational", edge, CORNER, i1[i], i2[j],
                                       tmp_path / f"{cell}_{edge}")
        assert table == values[i][j]
        print(f"{cell} {pin} cell_{edge} at {i1[i]:g} ns, {i2[j]:g} pF: written {table * 1e3:.4f} ps, "
              f"point_delay {sim * 1e3:.4f} ps")
        assert sim == pytest.approx(table, rel=1e-5, abs=1e-7), (cell, edge, sim, table)


def test_point_delay_keeps_the_slowest_side_state_as_char_does(tmp_path, root):
    """oai22's A1 -> Y falls from three side states of A2, B1 and B2. At this inner grid point of the
    fresh tt view they take 71.42, 81.79 and 63.86 ps in the order group_arcs gives them, so the
    slowest is neither the first nor the last; char.point_delay gives the written entry, 81.79 ps."""
    need_tools()
    from chardrift import arcs, cells
    from chardrift.liberty import read_table
    lib = root / "libraries/fresh_tt_025C_1v80.lib"
    cell = "chardrift__oai22_1"
    (c,) = cells.load_cells(root / "cells", only=[cell])
    (group,) = [g for g in arcs.arc_groups(c) if g.pin == "A1"]
    assert sum(1 for _, _, edge, _ in arcs.group_arcs(c, group) if edge == "fall") == 3
    i1, i2, values = read_table(lib, cell, "A1", "cell_fall", "Y", when=group.when)
    table, sim, _ = table_and_char(lib, cell, "A1", "combinational", "fall", "tt_025C_1v80", i1[3], i2[4], tmp_path)
    assert table == values[3][4]
    assert sim == pytest.approx(table, rel=1e-5, abs=1e-7), (sim, table)


def test_point_delay_of_a_missing_edge_fails(tmp_path, root):
    """A group asked for an output edge that none of its arcs has fails and runs nothing."""
    from chardrift import arcs, cells, char, kit
    from chardrift.errors import RunFailed
    kit.select("sky130")
    (c,) = cells.load_cells(root / "cells", only=["sky130_fd_sc_hd__inv_1"])
    (g,) = arcs.arc_groups(c)
    with pytest.raises(RunFailed, match="no sideways arc"):
        char.point_delay(c, g, "sideways", kit.corner(CORNER), {}, 0.1, 0.005, tmp_path)
