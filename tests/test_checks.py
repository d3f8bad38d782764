"""The aging check (second review, case 1): limits, both orders, missing and garbled input."""

import re

import pytest

from chardrift import arcs, char, checks, decks
from chardrift.errors import InputError, RunFailed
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
    # the committed aged sample names each PMOS's dvt in its header: "<cell> XMP0: duty, dVth / dVth, dvt"
    head = (root / "libraries" / "hot_cycle.lib").read_text().split("*/")[0]
    m = re.search(r"sky130_fd_sc_hd__inv_1 XMP0: [0-9.]+, [0-9.]+ / [0-9.]+, (\S+)", head)
    assert m, "no dvt of inv_1 in the header of libraries/hot_cycle.lib"
    for view, dvt in (("fresh_tt_025C_1v80", 0.0), ("hot_cycle", float(m.group(1)))):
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


# ---- the check's arc, its `when` and its side states, with the ngspice runner stubbed -------------

GRID = ([0.01, 0.1, 1.0], [0.001, 0.01, 0.1])       # middle point: 0.1 ns, 0.01 pF


def _stub_cell(tmp_path, name, inputs, out, fn):
    """A cells folder with one cell; its netlist only has to load (no deck is simulated)."""
    cells_dir = tmp_path / "cells"
    cells_dir.mkdir()
    (cells_dir / "cells.yaml").write_text(
        f"cells:\n  {name}:\n    inputs: [{', '.join(inputs)}]\n    outputs: {{{out}: \"{fn}\"}}\n"
        f"    three_state: false\n    grid: stub\n    area: 1.0\n")
    (cells_dir / f"{name}.spice").write_text(
        f".subckt {name} {' '.join(inputs)} VGND VNB VPB VPWR {out}\n"
        f"XMP0 {out} {inputs[0]} VPWR VPB chardrift_pfet_01v8_hvt w=1 l=0.15\n"
        f"XMN0 {out} {inputs[0]} VGND VNB chardrift_nfet_01v8 w=0.65 l=0.15\n.ends\n")
    from chardrift import cells as cellmod
    cell = cellmod.load_cells(cells_dir)[0]
    build = tmp_path / "build"
    for view in ("fresh_tt_025C_1v80", "hot_cycle"):
        n = char.netlist_path(build, view, cell)
        n.parent.mkdir(parents=True, exist_ok=True)
        n.write_text(cellmod.view_netlist(cell, {}))
    return cells_dir, build, cell


def _timing(pin, sense, when, value):
    row = '"' + ", ".join(f"{value:.4f}" for _ in GRID[1]) + '"'
    w = f'                when : "{when}";\n' if when else ""
    return (f"            timing () {{\n                related_pin : \"{pin}\";\n"
            f"                timing_sense : \"{sense}\";\n{w}"
            f"                cell_rise (\"t\") {{\n"
            f"                    index_1 (\"{', '.join(map(str, GRID[0]))}\");\n"
            f"                    index_2 (\"{', '.join(map(str, GRID[1]))}\");\n"
            f"                    values ({', '.join([row] * len(GRID[0]))});\n"
            f"                }}\n            }}\n")


def _library(path, cell, out, timings):
    path.write_text(f'library ("stub") {{\n    cell ("{cell}") {{\n        pin ("{out}") {{\n'
                    f'            direction : "output";\n' + "".join(timings) + "        }\n    }\n}\n")
    return path


def _stub_runs(monkeypatch, tmp_path, cell, delays):
    """Stubs the devices, models, kit grid and the ngspice runner. delays maps (view key, side
    state as a sorted tuple of (pin, 0/1)) to the delay (ns) the stub returns; the side state is read
    from the deck's own sources. Returns the list of (view key, state) the check ran."""
    ran = []

    def run(folder, name, deck, n):
        assert n == 1
        key = name.split("_")[1]                        # aging_<fresh|aged>_<cell>_<k>
        state = []
        for pin in cell.inputs:
            m = re.search(rf"^V{pin} {pin} 0 (\S+)$", deck, re.M)
            if m:
                state.append((pin, 1 if float(m.group(1)) > 0.9 else 0))
        ran.append((key, tuple(state)))
        return {"0_0": (delays[key, tuple(state)] * 1e-9, 0.05e-9, -1e-15, 0.0, 0.0, 2.0)}

    monkeypatch.setattr(checks.devices, "write_devices", lambda build, process: tmp_path / "devices.spice")
    monkeypatch.setattr(checks.kit, "model_lines", lambda process: ["* models: stubbed"])
    monkeypatch.setattr(checks.kit, "kit_grid", lambda name, path=None: GRID)
    monkeypatch.setattr(decks, "run_delay_deck", run)
    return ran


XOR_DELAYS = {("fresh", (("B", 0),)): 0.200, ("aged", (("B", 0),)): 0.204,
              ("fresh", (("B", 1),)): 0.700, ("aged", (("B", 1),)): 0.900}


@pytest.mark.parametrize("named_first", [True, False])
def test_check_reads_and_simulates_the_group_its_when_names(tmp_path, monkeypatch, named_first):
    """x_xor2's first group is A->X when !B (state B=0). The libraries also carry A->X when B with
    other tables, before or after it; the check must read !B's cell_rise and simulate B=0 only."""
    cells_dir, build, cell = _stub_cell(tmp_path, "x_xor2", ["A", "B"], "X", "A^B")
    assert arcs.arc_groups(cell)[0].when == "!B"
    libs = {}
    for key, named, other in (("fresh", 0.100, 0.500), ("aged", 0.104, 0.600)):
        t = [_timing("A", "positive_unate", "!B", named), _timing("A", "negative_unate", "B", other)]
        libs[key] = _library(tmp_path / f"{key}.lib", cell.name, "X", t if named_first else t[::-1])
    ran = _stub_runs(monkeypatch, tmp_path, cell, XOR_DELAYS)
    rows = checks.aging_check(cells_dir, libs["fresh"], libs["aged"], "hot_cycle", build, jobs=1)
    assert len(rows) == 1
    r = rows[0]
    assert r.arc == "A->X cell_rise when !B"
    assert (r.slew_ns, r.load_pF) == (0.1, 0.01)
    assert r.lib_fresh == pytest.approx(0.100) and r.lib_aged == pytest.approx(0.104)
    assert r.sim_fresh == pytest.approx(0.200) and r.sim_aged == pytest.approx(0.204)
    assert sorted(ran) == [("aged", (("B", 0),)), ("fresh", (("B", 0),))]
    assert r.passed


@pytest.mark.parametrize("when", ["B", ""])
def test_check_fails_without_the_named_group(tmp_path, monkeypatch, when):
    """A library with only the other when's group, or a group with no when, has no table for A->X
    when !B: the check fails."""
    cells_dir, build, cell = _stub_cell(tmp_path, "x_xor2", ["A", "B"], "X", "A^B")
    lib = _library(tmp_path / "fresh.lib", cell.name, "X", [_timing("A", "negative_unate", when, 0.1)])
    ran = _stub_runs(monkeypatch, tmp_path, cell, XOR_DELAYS)
    with pytest.raises(InputError, match="when !B"):
        checks.aging_check(cells_dir, lib, lib, "hot_cycle", build, jobs=1)
    assert ran == []


S1, S2 = (("B", 0), ("C", 1)), (("B", 1), ("C", 0))


@pytest.mark.parametrize("fresh,aged", [((0.300, 0.310), (0.304, 0.314)), ((0.310, 0.300), (0.314, 0.304))])
def test_check_simulates_the_slowest_side_state_both_orders(tmp_path, monkeypatch, fresh, aged):
    """x_ax3's A->Y group has two side states (B^C); the check's simulated delay is the larger of
    the two, whichever state gives it."""
    cells_dir, build, cell = _stub_cell(tmp_path, "x_ax3", ["A", "B", "C"], "Y", "!(A&(B^C))")
    g = arcs.arc_groups(cell)[0]
    assert (g.pin, g.when, len(g.states)) == ("A", "", 2)
    fl = _library(tmp_path / "fresh.lib", cell.name, "Y", [_timing("A", "negative_unate", "", 0.310)])
    al = _library(tmp_path / "aged.lib", cell.name, "Y", [_timing("A", "negative_unate", "", 0.314)])
    delays = {("fresh", S1): fresh[0], ("fresh", S2): fresh[1], ("aged", S1): aged[0], ("aged", S2): aged[1]}
    ran = _stub_runs(monkeypatch, tmp_path, cell, delays)
    rows = checks.aging_check(cells_dir, fl, al, "hot_cycle", build, jobs=1)
    assert rows[0].sim_fresh == pytest.approx(0.310)
    assert rows[0].sim_aged == pytest.approx(0.314)
    assert sorted(ran) == [("aged", S1), ("aged", S2), ("fresh", S1), ("fresh", S2)]
    assert rows[0].passed


def test_check_fails_on_a_run_without_its_point(tmp_path, monkeypatch):
    cells_dir, build, cell = _stub_cell(tmp_path, "x_ax3", ["A", "B", "C"], "Y", "!(A&(B^C))")
    lib = _library(tmp_path / "fresh.lib", cell.name, "Y", [_timing("A", "negative_unate", "", 0.3)])
    _stub_runs(monkeypatch, tmp_path, cell, {})
    monkeypatch.setattr(decks, "run_delay_deck", lambda folder, name, deck, n: {"p0": (3e-10,) * 6})
    with pytest.raises(RunFailed, match="0_0"):
        checks.aging_check(cells_dir, lib, lib, "hot_cycle", build, jobs=1)
