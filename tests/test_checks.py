"""The aging check (second review, case 1): limits, both orders, missing and garbled input."""

import pytest

from chardrift import checks
from chardrift.errors import InputError
from conftest import need_tools


def row(lib_delta, sim_delta):
    return checks.AgingRow("c", "A->Y cell_rise", 0.1, 0.01, 0.100, 0.100 + lib_delta, 0.200, 0.200 + sim_delta)


def test_error_hand_calculation():
    # lib 0.100 -> 0.1045 ns (4.5 ps), sim 0.200 -> 0.204 ns (4 ps): (4.5 - 4) / 4 = 12.5%
    r = row(0.0045, 0.004)
    assert r.lib_delta == pytest.approx(0.0045)
    assert r.sim_delta == pytest.approx(0.004)
    assert r.error == pytest.approx(0.125)
    assert r.passed


@pytest.mark.parametrize("lib,ok", [(1.1999, True), (1.2001, False), (0.8001, True), (0.7999, False)])
def test_just_inside_and_past_the_limit_both_orders(lib, ok):
    assert row(lib * 0.004, 0.004).passed is ok


@pytest.mark.parametrize("sim", [0.0, -0.001])
def test_no_simulated_aging_fails(sim):
    r = row(0.004, sim)
    assert r.error != r.error
    assert not r.passed


def test_missing_library_fails(tmp_path):
    with pytest.raises(InputError):
        checks.read_table(tmp_path / "none.lib", "x", "A", "cell_rise", "Y")


def test_garbled_library_fails(tmp_path):
    p = tmp_path / "bad.lib"
    p.write_text('library ("bad") { cell ("x") { pin ("Y") { timing ( { }\n')
    with pytest.raises(InputError):
        checks.read_table(p, "x", "A", "cell_rise", "Y")


def test_missing_cell_fails(root):
    with pytest.raises(InputError):
        checks.read_table(root / "libraries" / "hot_cycle.lib", "nokit_inv", "A", "cell_rise", "Y")


def test_reads_committed_table(root):
    i1, i2, v = checks.read_table(root / "libraries" / "hot_cycle.lib", "sky130_fd_sc_hd__inv_1", "A",
                                  "cell_rise", "Y")
    assert len(v) == len(i1) and len(v[0]) == len(i2)
    assert i1 == sorted(i1) and i2 == sorted(i2)


def test_aged_library_without_aging_is_caught(tmp_path, root):
    """An aged library whose tables are the fresh ones (aging lost on the way) fails the check."""
    need_tools()
    from chardrift import cells as cellmod, char
    cell = [c for c in cellmod.load_cells(root / "cells") if c.name == "sky130_fd_sc_hd__inv_1"][0]
    build = tmp_path / "build"
    for view, dvt in (("fresh_tt_025C_1v80", 0.0), ("hot_cycle", -0.0235)):
        p = char.netlist_path(build, view, cell)
        p.parent.mkdir(parents=True, exist_ok=True)
        p.write_text(cellmod.view_netlist(cell, {"XMP0": dvt, "XMN0": 0.0}))
    cells_dir = tmp_path / "cells"
    cells_dir.mkdir()
    (cells_dir / "cells.yaml").write_text((root / "cells" / "cells.yaml").read_text().split("  sky130_fd_sc_hd__inv_4")[0])
    (cells_dir / "sky130_fd_sc_hd__inv_1.spice").write_text((root / "cells" / "sky130_fd_sc_hd__inv_1.spice").read_text())
    fresh = root / "libraries" / "fresh_tt_025C_1v80.lib"
    rows = checks.aging_check(cells_dir, fresh, fresh, "hot_cycle", build, jobs=2)
    assert len(rows) == 1
    assert rows[0].sim_delta > 0.002
    assert rows[0].lib_delta == 0.0
    assert not rows[0].passed
    rows = checks.aging_check(cells_dir, fresh, root / "libraries" / "hot_cycle.lib", "hot_cycle", build, jobs=2)
    assert rows[0].passed, checks.aging_report(rows, "hot_cycle")
