"""tools/corner_aging.py: the ratio floor, the samples' headers, its options and one simulated point."""

import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))

import corner_aging  # noqa: E402
from chardrift import arcs, cells, char, checks, decks, kit  # noqa: E402
from chardrift.errors import InputError, OptionError  # noqa: E402
from chardrift.liberty import read_table  # noqa: E402
from conftest import need_tools  # noqa: E402


def _row(corner, shift_ps, fresh_ns=0.1):
    return corner_aging.Row(corner, "c", "A->Y", "rise", fresh_ns, fresh_ns + shift_ps / 1000.0, 0.0, 0.0)


# ---- the ratio to tt --------------------------------------------------------------------------------

@pytest.mark.parametrize("tt_shift_ps,written", [
    (1.0001, True), (0.9999, False), (-1.0001, True), (-0.9999, False), (float("nan"), False)])
def test_ratio_only_where_the_tt_shift_reaches_the_floor(tt_shift_ps, written):
    text = corner_aging.ratio_text(_row("ss_100C_1v60", 2.0), _row("tt_025C_1v80", tt_shift_ps))
    assert (text != "-") is written
    if written:
        assert float(text) == pytest.approx(2.0 / tt_shift_ps, abs=0.005)


def test_ratio_without_a_tt_row_is_a_dash():
    assert corner_aging.ratio_text(_row("ff_n40C_1v95", 2.0), None) == "-"


def test_table_gives_each_corner_its_ratio_to_tt_in_either_order():
    rows = [_row("ss_100C_1v60", 9.0), _row("tt_025C_1v80", 6.0), _row("ff_n40C_1v95", 3.0)]
    for order in (rows, rows[::-1]):
        lines = {ln.split(" | ")[0].lstrip("| "): ln for ln in corner_aging.table(order).splitlines()
                 if ln.startswith("| ") and "_" in ln.split(" | ")[0]}
        assert [ln.split(" | ")[7] for ln in (lines["tt_025C_1v80"], lines["ss_100C_1v60"], lines["ff_n40C_1v95"])] \
            == ["1.00", "1.50", "0.50"]


# ---- the samples' headers ---------------------------------------------------------------------------

@pytest.mark.parametrize("corner", sorted(corner_aging.SAMPLES))
def test_every_committed_aged_sample_names_its_corner_and_each_cell(root, corner):
    dvts = corner_aging.sample_dvts(root / corner_aging.SAMPLES[corner][1], corner, corner_aging.CELLS)
    for name in corner_aging.CELLS:
        assert dvts[name] and all(-0.05 < v < 0 for v in dvts[name].values()), (name, dvts[name])


def _header_copy(tmp_path, root, old, new):
    text = (root / corner_aging.SAMPLES["ss_100C_1v60"][1]).read_text()
    assert old in text
    path = tmp_path / "aged.lib"
    path.write_text(text.replace(old, new, 1))
    return path


def test_a_sample_of_another_corner_fails(tmp_path, root):
    path = _header_copy(tmp_path, root, "corner ss_100C_1v60", "corner ff_n40C_1v95")
    with pytest.raises(InputError, match="header corner"):
        corner_aging.sample_dvts(path, "ss_100C_1v60", corner_aging.CELLS)


def test_a_sample_without_a_cell_in_its_header_fails(tmp_path, root):
    path = _header_copy(tmp_path, root, " *   sky130_fd_sc_hd__buf_1 XMP0:", " *   buf_1 XMP0 was:")
    path.write_text(path.read_text().replace(" *   sky130_fd_sc_hd__buf_1 XMP1:", " *   buf_1 XMP1 was:"))
    with pytest.raises(InputError, match="sky130_fd_sc_hd__buf_1"):
        corner_aging.sample_dvts(path, "ss_100C_1v60", corner_aging.CELLS)


def test_a_missing_sample_fails(tmp_path):
    with pytest.raises(InputError, match="missing"):
        corner_aging.sample_dvts(tmp_path / "none.lib", "ss_100C_1v60", corner_aging.CELLS)


# ---- options ----------------------------------------------------------------------------------------

@pytest.mark.parametrize("text", ["0", "-1", "two", "1.5", ""])
def test_jobs_that_are_not_a_positive_integer_fail(text):
    with pytest.raises(OptionError):
        corner_aging.jobs_option(text)


def test_bad_options_exit_2(tmp_path, capsys):
    assert corner_aging.main(["--build", str(tmp_path), "--jobs", "0"]) == 2
    assert corner_aging.main(["--build", str(tmp_path), "--corners", "nokit"]) == 2
    assert "--corners" in capsys.readouterr().err


# ---- one simulated point ----------------------------------------------------------------------------

def test_rising_delay_is_the_aging_checks_and_both_edges_meet_the_fresh_sample(tmp_path, devices_file, root):
    """inv_1 fresh at tt: the tool's rising delay is what `chardrift check aging` simulates at the same
    point, and both edges lie within 1% of the committed sample's entry there (a grid point)."""
    need_tools()
    cell, = cells.load_cells(root / "cells", ["sky130_fd_sc_hd__inv_1"])
    group = arcs.arc_groups(cell)[0]
    netlist = tmp_path / "inv_1.spice"
    netlist.write_text(corner_aging.view_netlist(cell, {}))
    models = kit.model_lines("tt")
    levels = kit.levels(kit.kit_header(kit.kit_liberty(kit.KIT_CORNER)))
    got = {edge: corner_aging.arc_delay(cell, group, edge, netlist, tmp_path, f"tool_{edge}", char.KIT_CORNER,
                                        models, devices_file, levels) for edge in ("rise", "fall")}
    check = checks._sim_delay(cell, group, netlist, tmp_path, "check", corner_aging.SLEW_NS, corner_aging.LOAD_PF,
                              char.KIT_CORNER, models, devices_file)
    assert got["rise"] == pytest.approx(check, rel=1e-9)
    for edge in ("rise", "fall"):
        i1, i2, values = read_table(root / corner_aging.SAMPLES[kit.KIT_CORNER][0], cell.name, "A", f"cell_{edge}", "Y")
        written = values[i1.index(corner_aging.SLEW_NS)][i2.index(corner_aging.LOAD_PF)]
        print(f"inv_1 cell_{edge}: tool {got[edge] * 1000:.3f} ps, sample {written * 1000:.3f} ps")
        assert math.isfinite(got[edge]) and abs(got[edge] - written) <= 0.01 * written, (edge, got[edge], written)


@pytest.mark.parametrize("delays", [(1e-10, 2e-10), (2e-10, 1e-10)])
def test_the_slowest_side_state_is_taken_in_either_order(monkeypatch, root, delays):
    cell, = cells.load_cells(root / "cells", ["sky130_fd_sc_hd__nand2_1"])
    group = arcs.ArcGroup("Y", "A", "negative_unate", "", [{"B": 1}, {"B": 1}])
    given = iter(delays)
    monkeypatch.setattr(decks, "delay_deck", lambda *a, **k: "deck")
    monkeypatch.setattr(decks, "run_delay_deck",
                        lambda folder, name, deck, n: {"0_0": (next(given), 0, 0, 0, 0, 1)})
    assert corner_aging.arc_delay(cell, group, "rise", None, None, "x", char.KIT_CORNER, [], None, None) \
        == pytest.approx(0.2)
