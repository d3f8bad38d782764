"""Characterisation: arcs, step count, failed measures, stress duty, bad kit paths."""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from chardrift import arcs, char, decks, kit, spice, stress
from chardrift import cells as cellmod
from chardrift.errors import InputError, OptionError, RunFailed
from conftest import need_tools


@pytest.fixture(scope="module")
def cellset(root):
    return {c.name: c for c in cellmod.load_cells(root / "cells")}


def _netlist(tmp_path, cell, dvt=None):
    p = tmp_path / f"{cell.name}.spice"
    p.write_text(cellmod.view_netlist(cell, dvt or {}))
    return p


def test_arc_groups_nand3(cellset):
    gs = arcs.arc_groups(cellset["sky130_fd_sc_hd__nand3_1"])
    assert [(g.pin, g.sense, g.when) for g in gs] == [("A", "negative_unate", ""), ("B", "negative_unate", ""),
                                                      ("C", "negative_unate", "")]
    assert gs[0].states == [{"B": 1, "C": 1}]


def test_arc_groups_non_unate_gets_one_group_per_when():
    c = cellmod.Cell("x", ["A", "B"], {"Y": "A^B"}, False, "g", 1.0, Path("x"))
    gs = arcs.arc_groups(c)
    a = [(g.sense, g.when) for g in gs if g.pin == "A"]
    assert a == [("positive_unate", "!B"), ("negative_unate", "B")]


def test_expected_response_interpolation():
    probe = ((0.001, 0.05), (0.101, 1.05))          # two loads, all values differ
    assert decks._expected(probe, 0.051) == pytest.approx(0.55)      # off the points, inside
    assert decks._expected(probe, 0.101) == pytest.approx(1.05)      # last point
    assert decks._expected(probe, 0.091) == pytest.approx(0.95)      # last part of the interval
    assert decks._expected(probe, 0.201) == pytest.approx(2.05)      # past the last load: extrapolated
    assert decks._expected(probe, -1.0) == pytest.approx(0.2 * 0.05)  # floor


def test_internal_energy_hand_calculation():
    # supply charge -2e-15 C at 1.8 V: 3.6 fJ = 0.0036 pJ delivered; static currents -1e-12 A over
    # 0.05 ns and -2e-12 A over 0.95 ns: (0.05e-21 + 1.9e-21) C x 1.8 V = 3.51e-21 J, negligible;
    # a rising output less C V^2 = 1e-3 pF x 3.24 V^2 = 0.00324 pJ.
    e_fall = char._internal_energy(-2e-15, -1e-12, -2e-12, 1.0e-9, 1.8, 1e-3, "fall")
    e_rise = char._internal_energy(-2e-15, -1e-12, -2e-12, 1.0e-9, 1.8, 1e-3, "rise")
    assert e_fall == pytest.approx(0.0036 - 3.51e-9, rel=1e-9)
    assert e_rise == pytest.approx(0.0036 - 3.51e-9 - 0.00324, rel=1e-6)


def _points(cell):
    i1, i2 = arcs.grid_of(cell)
    n1, n2 = len(i1) - 1, len(i2) - 1
    return [(f"{i}_{j}", i1[i], i2[j]) for i, j in ((0, n2), (n1, 0), (n1 // 2, n2 // 2))]


@pytest.mark.parametrize("name,pin", [("sky130_fd_sc_hd__inv_1", "A"), ("sky130_fd_sc_hd__nand3_1", "C"),
                                      ("sky130_fd_sc_hd__buf_1", "A")])
def test_ten_times_finer_step_moves_under_half_percent(tmp_path, cellset, devices_file, name, pin):
    need_tools()
    cell = cellset[name]
    net = _netlist(tmp_path, cell)
    g = [g for g in arcs.arc_groups(cell) if g.pin == pin][0]
    models = kit.model_lines("tt")
    pts = _points(cell)
    i2 = arcs.grid_of(cell)[1]
    texts = {}
    for in_edge in ("rise", "fall"):
        out_edge = in_edge if g.sense == "positive_unate" else {"rise": "fall", "fall": "rise"}[in_edge]
        arc = arcs.Arc(g.out, pin, g.states[0], in_edge, out_edge)
        probe = ((i2[0], 0.05), (i2[-1], 2.0))
        for steps in (1, 10):
            texts[in_edge, steps] = decks.delay_deck(cell, arc, "t", char.KIT_CORNER, net, models, devices_file,
                                                    pts, probe, finer=steps)
    # the four decks run at once, each in its own folder
    keys = list(texts)
    pool = spice.Pool(tmp_path / "runs", len(keys))
    runs = pool.map([lambda folder, k=k: decks.run_delay_deck(folder, f"d{k[1]}_{k[0]}", texts[k], len(pts))
                     for k in keys])
    got = dict(zip(keys, runs))
    for in_edge in ("rise", "fall"):
        base, fine = got[in_edge, 1], got[in_edge, 10]
        for key in base:
            for k, what in ((0, "delay"), (1, "slew")):
                a, b = base[key][k], fine[key][k]
                # a delay near zero has no relative error: there the bound is 0.5% of half the slew
                scale = max(abs(b), 0.5 * abs(fine[key][1]))
                assert abs(a - b) <= 0.005 * scale, f"{name} {in_edge} {key} {what}: {a} vs {b}"


def test_failed_measure_stops_with_deck_and_log(tmp_path, cellset, devices_file):
    need_tools()
    cell = cellset["sky130_fd_sc_hd__nand3_1"]
    net = _netlist(tmp_path, cell)
    arc = arcs.Arc("Y", "A", {"B": 0, "C": 1}, "rise", "fall")   # B low: the output never moves
    deck = decks.delay_deck(cell, arc, "t", char.KIT_CORNER, net, kit.model_lines("tt"), devices_file,
                           [("0_0", 0.01, 0.001)], ((0.001, 0.05), (0.1, 1.0)))
    with pytest.raises(RunFailed) as e:
        decks.run_delay_deck(tmp_path, "never", deck, 1)
    msg = str(e.value)
    assert "never.sp" in msg and "never.log" in msg


def test_stress_duty_hand_calculation(tmp_path, cellset, devices_file):
    """nand3_1: each PMOS gate is an input, so its duty is the mission's; buf_1: the output PMOS's gate
    is the inverted input, so its duty is the complement. d = 0.9: 0.9 and 0.1 in the hand calculation."""
    need_tools()
    pool = spice.Pool(tmp_path / "runs", 2)
    names = ["sky130_fd_sc_hd__nand3_1", "sky130_fd_sc_hd__buf_1"]
    cl = [cellset[n] for n in names]
    nets = {c.name: _netlist(tmp_path, c) for c in cl}
    ops = char.run_ops(pool, cl, "t", char.KIT_CORNER, nets, kit.model_lines("tt"), devices_file)
    flags = char.pmos_duties(cellset[names[0]], ops[names[0]], 1.8)
    for dev in ("XMPA", "XMPB", "XMPC"):
        assert stress.duty(flags[dev], 0.9) == pytest.approx(0.9, abs=1e-12)
    flags = char.pmos_duties(cellset[names[1]], ops[names[1]], 1.8)
    assert stress.duty(flags["XMP0"], 0.9) == pytest.approx(0.9, abs=1e-12)
    assert stress.duty(flags["XMP1"], 0.9) == pytest.approx(0.1, abs=1e-12)


def test_vector_weight_and_duty_limits():
    assert stress.vector_weight({"A": 0, "B": 1}, 0.9) == pytest.approx(0.9 * 0.1)
    flags = [({"A": 0, "B": 0}, True), ({"A": 0, "B": 1}, True), ({"A": 1, "B": 0}, False), ({"A": 1, "B": 1}, False)]
    assert stress.duty(flags, 0.7) == pytest.approx(0.7)
    assert stress.duty(flags, 1.0) == pytest.approx(1.0)
    with pytest.raises(ValueError):
        stress.duty(flags, 1.0001)
    with pytest.raises(ValueError):
        stress.duty(flags, -0.0001)


def _char_cli(tmp_path, env):
    return subprocess.run([sys.executable, "-m", "chardrift", "char", "cells/", "--cells", "sky130_fd_sc_hd__inv_1",
                           "--out", str(tmp_path / "out"), "--build", str(tmp_path / "build"), "--jobs", "1"],
                          cwd=Path(__file__).resolve().parent.parent, env=env, capture_output=True, text=True)


def test_pdk_root_unset_is_input_error(tmp_path):
    env = {k: v for k, v in os.environ.items() if k != "PDK_ROOT"}
    r = _char_cli(tmp_path, env)
    assert r.returncode == 2, r.stderr
    assert "PDK_ROOT" in r.stderr
    assert not (tmp_path / "out").exists()


def test_pdk_root_nokit_is_input_error(tmp_path):
    env = dict(os.environ, PDK_ROOT=str(tmp_path / "nokit"))
    r = _char_cli(tmp_path, env)
    assert r.returncode == 2, r.stderr
    assert "nokit" in r.stderr
    assert not (tmp_path / "out").exists()


def test_slowest_side_state_both_orders():
    import numpy as np
    a = (np.array([[1.0, 5.0]]), np.array([[10.0, 50.0]]), np.array([[0.1, 0.5]]))
    b = (np.array([[2.0, 4.0]]), np.array([[20.0, 40.0]]), np.array([[0.2, 0.4]]))
    for first, second in ((a, b), (b, a)):
        d, s, e = char.slowest(char.slowest(None, first), second)
        assert d.tolist() == [[2.0, 5.0]]
        assert s.tolist() == [[20.0, 50.0]]          # the slew of the state whose delay was kept
        assert e.tolist() == [[0.2, 0.5]]


def test_when_is_the_cube_of_the_states_or_their_sum():
    cube = [{"A1": 0, "S": 0}, {"A1": 1, "S": 0}]
    assert arcs.cube_or_sum(cube) == "!S"
    assert arcs.cube_or_sum(list(reversed(cube))) == "!S"          # both orders
    assert arcs.cube_or_sum([{"A": 1, "B": 0}]) == "A&!B"
    assert arcs.cube_or_sum([{"A": 0}, {"A": 1}]) == ""            # every state: no condition
    # three of the four states of two pins are no cube: the sum of the states
    some = [{"A": 0, "B": 1}, {"A": 1, "B": 0}, {"A": 1, "B": 1}]
    assert arcs.cube_or_sum(some) == "(!A&B)|(A&!B)|(A&B)"
    with pytest.raises(ValueError):
        arcs.cube_or_sum([])


def test_a_floating_net_that_decides_a_stress_fails_the_run():
    """einvp-like: the disabled output Z is not held (no bus in the driven set), and the PMOS's
    channel is joined only to Z: pmos_duties fails the run instead of deciding on it."""
    from chardrift import stress
    from chardrift.cells import Cell, Device
    p = Device("XP", "p", "Z", "A", "VPWR", "VPB", "w=1 l=0.15", 1)
    c = Cell("x", ["A"], {"Z": "!A"}, "", "g", 1.0, Path("x.spice"),
             ["A", "VGND", "VNB", "VPB", "VPWR", "Z"], [p])
    v = {"A": 0.0, "VGND": 0.0, "VNB": 0.0, "VPB": 1.8, "VPWR": 1.8, "Z": 1.8}
    ops = char.Ops([], [stress.OpPoint({"A": 0}, 0.0, 0.0, v), stress.OpPoint({"A": 1}, 0.0, 0.0, {**v, "A": 1.8})])
    assert char.pmos_duties(c, ops, 1.8)["XP"][0] == ({"A": 0}, True)    # Z driven through XP: fine
    p_off = Device("XQ", "p", "Z", "A", "n1", "VPB", "w=1 l=0.15", 2)     # source on a net nothing drives
    c2 = Cell("x", ["A"], {"Z": "!A"}, "", "g", 1.0, Path("x.spice"),
              ["A", "VGND", "VNB", "VPB", "VPWR", "Z"], [p_off])
    ops2 = char.Ops([], [stress.OpPoint({"A": 0}, 0.0, 0.0, {**v, "n1": 1.8}),
                         stress.OpPoint({"A": 1}, 0.0, 0.0, {**v, "A": 1.8, "n1": 1.8})])
    with pytest.raises(RunFailed) as e:
        char.pmos_duties(c2, ops2, 1.8)
    assert "XQ" in str(e.value) and "no DC path" in str(e.value)


def _fresh_lib(tmp_path, cell, i1, i2):
    from chardrift import liberty
    res = char.CellResult(cell, i1, i2, pin_cap={"A": (0.001, 0.001)}, leakage=[("!A", 1.0), ("A", 1.0)])
    z = np.ones((len(i1), len(i2)))
    g = arcs.arc_groups(cell)[0]
    res.groups.append((g, {"cell_rise": z, "cell_fall": z, "rise_transition": z, "fall_transition": z,
                           "rise_power": z, "fall_power": z}))
    p = tmp_path / "fresh_tt_025C_1v80.lib"
    p.write_text(liberty.write_liberty("fresh_tt_025C_1v80", char.KIT_CORNER, kit.kit_header(), [res],
                                       kit.kit_limits([cell])))
    return p


@pytest.mark.parametrize("off,ok", [(0.5e-9, True), (2e-9, False), (-2e-9, False)])
def test_aged_only_fresh_library_grid_just_past_the_limit(tmp_path, cellset, off, ok):
    cell = cellset["sky130_fd_sc_hd__inv_1"]
    i1, i2 = arcs.grid_of(cell)
    path = _fresh_lib(tmp_path, cell, [i1[0] + off] + i1[1:], i2)
    if ok:
        char.fresh_matches(path, [cell])
    else:
        with pytest.raises(InputError) as e:
            char.fresh_matches(path, [cell])
        assert "grid" in e.value.message and e.value.file == str(path)


def test_aged_only_fresh_library_garbled_fails(tmp_path, cellset):
    cell = cellset["sky130_fd_sc_hd__inv_1"]
    path = _fresh_lib(tmp_path, cell, *arcs.grid_of(cell))
    path.write_text(path.read_text()[: len(path.read_text()) // 2])
    with pytest.raises(InputError) as e:
        char.fresh_matches(path, [cell])
    assert e.value.file == str(path)


# ---- progress on stderr from the start of each view ---------------------------------------------

def _char_in_process(root, tmp_path, monkeypatch, capsys, *extra):
    """chardrift char on inv_1 with an ngspice that says on stderr that it ran, then fails."""
    from chardrift import cli

    def failing_run(deck_path, results_name):
        print(f"ngspice ran {Path(deck_path).name}", file=sys.stderr, flush=True)
        raise RunFailed("no ngspice in this test", deck_path)
    monkeypatch.setattr(spice, "run", failing_run)
    code = cli.main(["char", str(root / "cells"), "--cells", "sky130_fd_sc_hd__inv_1", "--out", str(tmp_path),
                     "--build", str(tmp_path / "build"), "--jobs", "1", *extra])
    return code, capsys.readouterr().err.splitlines()


def test_the_first_progress_line_comes_before_any_ngspice_run(root, tmp_path, monkeypatch, capsys, cellset):
    code, err = _char_in_process(root, tmp_path, monkeypatch, capsys)
    assert code == 1
    i1, i2 = arcs.grid_of(cellset["sky130_fd_sc_hd__inv_1"])
    points = 2 * len(i1) * len(i2)                   # A to Y, rising and falling
    assert err[0] == f"char fresh_tt_025C_1v80: 0 of {points} points (operating points and probes first)", err
    assert err[1].startswith("ngspice ran op_fresh_tt_025C_1v80_"), err


def test_an_aged_only_run_reports_before_its_first_ngspice_run(root, tmp_path, monkeypatch, capsys, cellset):
    cell = cellset["sky130_fd_sc_hd__inv_1"]
    _fresh_lib(tmp_path, cell, *arcs.grid_of(cell))
    code, err = _char_in_process(root, tmp_path, monkeypatch, capsys, "--mission", "hot_cycle", "--aged-only")
    assert code == 1
    assert err[0] == ("char hot_cycle: operating points of the fresh view, stress duties, shifts and their "
                      "calibration first"), err
    assert err[1].startswith("ngspice ran op_fresh_tt_025C_1v80_"), err


def test_counted_tasks_report_each_finished_task(capsys):
    class Sequential:
        def map(self, tasks, **options):
            return [t("folder") for t in tasks]
    pool = char.CountedPool(Sequential(), "char v", "calibration, size and shift")
    assert pool.map([lambda f: 1, lambda f: 2]) == [1, 2]
    assert capsys.readouterr().err.splitlines() == ["char v: calibration, size and shift 1 of 2",
                                                    "char v: calibration, size and shift 2 of 2"]


# ---- a fresh library with a bad index, and the quoted command ------------------------------------

@pytest.mark.parametrize("swap,message", [
    (lambda i1: [i1[0], i1[2], i1[1]] + i1[3:], "index_1 is not increasing"),
    (lambda i1: [i1[0], i1[1], i1[1]] + i1[3:], "index_1 repeats the value"),
])
def test_aged_only_fresh_library_with_a_bad_index_names_the_table(root, tmp_path, monkeypatch, capsys, cellset,
                                                                   swap, message):
    cell = cellset["sky130_fd_sc_hd__inv_1"]
    i1, i2 = arcs.grid_of(cell)
    path = _fresh_lib(tmp_path, cell, swap(list(i1)), i2)
    with pytest.raises(InputError) as e:
        char.fresh_matches(path, [cell])
    assert (e.value.file, e.value.field) == (str(path), "sky130_fd_sc_hd__inv_1/Y/A/cell_rise")
    assert e.value.message.startswith(message)

    code, err = _char_in_process(root, tmp_path, monkeypatch, capsys, "--mission", "hot_cycle", "--aged-only")
    assert code == 2
    assert not any(line.startswith("ngspice ran") for line in err), err
    assert f"{path}: sky130_fd_sc_hd__inv_1/Y/A/cell_rise: {message}" in "\n".join(err)


def _char_args(**values):
    import argparse
    base = dict(cells_dir="cells/", cells=None, mission=None, age=None, method="trap", corner="kit", seed=11,
                traps=None)
    return argparse.Namespace(**{**base, **values})


def test_the_generated_by_command_quotes_paths_with_spaces(tmp_path):
    import shlex
    folder = tmp_path / "lib work $HOME"
    folder.mkdir()
    mission = folder / "it's a mission.yaml"
    mission.write_text("name: m\n")
    traps = folder / "trap set.csv"
    args = _char_args(cells_dir=str(folder / "my cells"), cells="sky130_fd_sc_hd__inv_1", mission=str(mission),
                      age="1d", traps=str(traps))
    assert shlex.split(char._command(args)) == [
        "chardrift", "char", str(folder / "my cells"), "--cells", "sky130_fd_sc_hd__inv_1",
        "--mission", str(mission), "--age", "1d", "--method", "trap", "--corner", "kit", "--seed", "11",
        "--traps", str(traps)]


def test_the_generated_by_command_of_the_samples_is_unchanged(root):
    args = _char_args(cells_dir=str(root / "cells") + "/", mission="hot_cycle")
    line = next(ln for ln in (root / "libraries" / "hot_cycle.lib").read_text().splitlines() if "generated by" in ln)
    assert line == " * generated by: " + char._command(args)
    assert char._command(_char_args(cells_dir=str(root / "cells") + "/")) == "chardrift char cells/"


@pytest.mark.parametrize("option,bad,good", [
    ("cells_dir", "cells */ x", "cells * / x"),
    ("cells_dir", "cells\nx", "cells x"),
    ("traps", "a*/b.csv", "a* /b.csv"),
    ("mission", "m\r.yaml", "m .yaml"),
])
def test_a_path_the_header_comment_cannot_carry_is_exit_2(option, bad, good):
    import shlex
    base = {"cells_dir": "cells/", "mission": "hot_cycle"}
    with pytest.raises(OptionError) as e:
        char._command(_char_args(**{**base, option: bad}))
    assert e.value.option == (option if option == "cells_dir" else f"--{option}")
    assert "header comment" in e.value.message
    assert good in shlex.split(char._command(_char_args(**{**base, option: good})))
