"""Timed paths: the walk to the first sensitised path, its limits, and a missing or garbled report or measure."""

import shutil

import numpy as np
import pytest

from chardrift import liberty
from chardrift import timedpaths as tp
from chardrift.errors import InputError, RunFailed
from chardrift.netlist import Instance, evaluate

OUTPUTS = {"inv": {"Y": ("!A", "")}, "nand": {"Y": ("!(A&B)", "")}, "tri": {"Z": ("!A", "!TE")}}


def _row(sta, spice):
    return tp.TimedPath("lib", "d", tp.StaPath("a", "rise", "y", "fall", sta), {}, sta, spice, [])


# ---- limits ---------------------------------------------------------------------------------------

@pytest.mark.parametrize("sta,ok", [(1.0999, True), (1.1001, False), (0.9001, True), (0.8999, False)])
def test_path_error_just_past_ten_percent_either_side(sta, ok):
    assert _row(sta, 1.0).passed is ok


def test_a_path_without_a_simulated_delay_fails():
    assert not _row(1.0, 0.0).passed
    assert not _row(1.0, float("nan")).passed


@pytest.mark.parametrize("sta_delta,ok", [(0.01199, True), (0.01201, False), (0.00801, True), (0.00799, False)])
def test_aged_minus_fresh_just_past_twenty_percent_either_side(sta_delta, ok):
    fresh, aged = _row(1.0, 1.0), _row(1.0 + sta_delta, 1.010)
    assert tp.delta_passed(aged, fresh) is ok


@pytest.mark.parametrize("sim_delta", [0.0, -0.002])
def test_no_simulated_aging_fails_the_delta(sim_delta):
    assert not tp.delta_passed(_row(1.003, 1.0 + sim_delta), _row(1.0, 1.0))


def test_worst_is_the_largest_error_in_either_order():
    small, large = _row(1.02, 1.0), _row(0.95, 1.0)
    assert tp.worst([small, large]) is large and tp.worst([large, small]) is large
    bad = _row(1.0, 0.0)
    assert tp.worst([small, bad]) is bad and tp.worst([bad, small]) is bad
    with pytest.raises(ValueError):
        tp.worst([])


# ---- the walk -----------------------------------------------------------------------------------

def _false_by_construction():
    """y1 = !(a & !a) is 1 whatever a does, so both paths from a to y1 are false; y2 = !a is the short,
    true path. The ranking OpenSTA gives them: a -> u1 -> u2 -> y1 (longest), a -> u2 -> y1, a -> u3 -> y2."""
    instances = [Instance("inv", "u1", {"A": "a", "Y": "n1"}),
                 Instance("nand", "u2", {"A": "a", "B": "n1", "Y": "y1"}),
                 Instance("inv", "u3", {"A": "a", "Y": "y2"})]
    long = tp.StaPath("a", "rise", "y1", "rise", 0.30,
                      [("a", "rise"), ("u1/A", "rise"), ("u1/Y", "fall"), ("u2/B", "fall"), ("u2/Y", "rise"), ("y1", "rise")])
    mid = tp.StaPath("a", "rise", "y1", "fall", 0.20, [("a", "rise"), ("u2/A", "rise"), ("u2/Y", "fall"), ("y1", "fall")])
    short = tp.StaPath("a", "rise", "y2", "fall", 0.10, [("a", "rise"), ("u3/A", "rise"), ("u3/Y", "fall"), ("y2", "fall")])
    return instances, [short, long, mid]


def test_the_walk_skips_false_paths_to_the_first_sensitised_one():
    instances, paths = _false_by_construction()
    path, vector, false = tp.choose(instances, OUTPUTS, ["a", "b"], paths, "rise")
    assert path.end == "y2" and vector == {"b": 0}
    assert [p.end for p in false] == ["y1", "y1"] and [p.arrival for p in false] == [0.30, 0.20]


def test_no_sensitisable_path_among_the_first_n_fails():
    instances, paths = _false_by_construction()
    with pytest.raises(RunFailed, match="no sensitisable path with a rise start among the first 2"):
        tp.choose(instances, OUTPUTS, ["a", "b"], paths, "rise", count=2)
    with pytest.raises(RunFailed, match="no sensitisable path"):
        tp.choose(instances, OUTPUTS, ["a", "b"], paths, "fall")


def test_a_side_input_that_blocks_is_found_and_the_edges_must_match():
    """y = !(a & b): a rising reaches y falling only with b = 1; the same path read with a rising y is false."""
    instances = [Instance("nand", "u1", {"A": "a", "B": "b", "Y": "y"})]
    path = tp.StaPath("a", "rise", "y", "fall", 0.1, [("a", "rise"), ("u1/A", "rise"), ("u1/Y", "fall"), ("y", "fall")])
    assert tp.sensitise(instances, OUTPUTS, ["a", "b"], path) == {"b": 1}
    wrong = tp.StaPath("a", "rise", "y", "rise", 0.1, [("a", "rise"), ("u1/A", "rise"), ("u1/Y", "rise"), ("y", "rise")])
    assert tp.sensitise(instances, OUTPUTS, ["a", "b"], wrong) is None


def test_a_bus_with_one_enabled_driver_is_known_and_with_none_or_two_is_not():
    instances = [Instance("tri", "d0", {"A": "a", "TE": "e0", "Z": "bus"}),
                 Instance("tri", "d1", {"A": "b", "TE": "e1", "Z": "bus"})]
    values = {n: np.array(v, bool) for n, v in
              {"a": [0, 0, 1, 0], "b": [1, 1, 1, 1], "e0": [1, 0, 0, 1], "e1": [0, 1, 0, 1]}.items()}
    net, known = evaluate(instances, OUTPUTS, values)
    assert list(known["bus"]) == [True, True, False, False]
    assert list(net["bus"][:2]) == [True, False]


# ---- reports and measures -----------------------------------------------------------------------

REPORT = """Startpoint: cin (input port)
Endpoint: cout (output port)
Path Group: unconstrained
Path Type: max

        Cap        Slew       Delay        Time   Description
-----------------------------------------------------------------
                           0.000000    0.000000 ^ input external delay
   0.004029    0.122474    0.000000    0.000000 ^ cin (in)
               0.122474    0.000000    0.000000 ^ _104_/B (sky130_fd_sc_hd__nand2_1)
   0.008135    0.107543    0.143134    0.143134 v _104_/Y (sky130_fd_sc_hd__nand2_1)
               0.107543    0.000000    0.143134 v cout (out)
                                       0.143134   data arrival time
-----------------------------------------------------------------
(Path is unconstrained)
"""


def test_a_report_path_is_read_with_its_edges():
    (p,) = tp.parse_paths(REPORT)
    assert (p.start, p.start_edge, p.end, p.end_edge, p.arrival) == ("cin", "rise", "cout", "fall", 0.143134)
    assert [q for q, _ in p.pins] == ["cin", "_104_/B", "_104_/Y", "cout"]


@pytest.mark.parametrize("cut", ["data arrival time", "Endpoint: cout", "_104_/Y (sky130"])
def test_a_garbled_report_fails(cut):
    text = "\n".join(ln for ln in REPORT.splitlines() if cut not in ln)
    with pytest.raises(InputError):
        tp.parse_paths(text)


def test_an_empty_report_has_no_path():
    assert tp.parse_paths("") == []


def test_a_path_run_whose_measure_finds_no_edge_fails(tmp_path):
    from conftest import need_tools
    need_tools()
    deck = ("* no edge at the end\nV1 a 0 PWL(0 0 1n 1.8)\nR1 a b 1k\nV2 c 0 0\n.control\nset num_threads=1\n"
            "tran 10p 2n\nmeas tran dly trig v(a) val=0.9 rise=1 targ v(c) val=0.9 rise=1\n"
            'echo "PATH $&dly" > results.txt\n.endc\n.end\n')
    with pytest.raises(RunFailed) as e:
        tp.spice_delay(tmp_path, "stuck", deck)
    assert str(tmp_path / "stuck.sp") in str(e.value)


def test_library_dvts_from_the_aged_header(root):
    dvts = tp.library_dvts(root / "libraries" / "hot_cycle.lib")
    assert -0.05 < dvts["sky130_fd_sc_hd__inv_1"]["XMP0"] < -0.02
    assert "XMN0" not in dvts["sky130_fd_sc_hd__inv_1"]
    assert tp.library_dvts(root / "libraries" / "fresh_tt_025C_1v80.lib") == {}


def test_opensta_ranks_a_false_path_first_and_the_walk_skips_it(root, tmp_path):
    """The same construction in real cells: y1 = nand2(a, inv(a)) is always 1, y2 = inv(a). OpenSTA ranks
    a -> u1 -> u2 -> y1 first; the walk lists it false and times a -> u3 -> y2."""
    from listed import require
    require(("sta",), ())
    netlist = tmp_path / "false1.v"
    netlist.write_text(
        "module false1 (a, b, y1, y2);\n  input a, b;\n  output y1, y2;\n  wire n1;\n"
        "  sky130_fd_sc_hd__inv_1 u1 (.A(a), .Y(n1));\n"
        "  sky130_fd_sc_hd__nand2_1 u2 (.A(a), .B(n1), .Y(y1));\n"
        "  sky130_fd_sc_hd__inv_1 u3 (.A(a), .Y(y2));\nendmodule\n")
    lib = root / "libraries" / "fresh_tt_025C_1v80.lib"
    paths = tp.sta_report(lib, netlist, "false1", 0.122474, 0.00952062, tmp_path / "sta.log")
    from chardrift import liberty
    from chardrift.netlist import parse_netlist
    outputs = {c.name: c.outputs for c in liberty.read_cells(lib)}
    instances = parse_netlist(netlist.read_text())
    for edge in ("rise", "fall"):
        first = tp.ranked(paths, edge)[0]
        assert first.end == "y1" and [p for p, _ in first.pins][1:3] == ["u1/A", "u1/Y"]
        path, vector, false = tp.choose(instances, outputs, ["a", "b"], paths, edge)
        assert path.end == "y2" and false and all(p.end == "y1" for p in false)


# ---- the cell folder of the path runs -------------------------------------------------------------

CHAIN = ("module chain (a, y);\n  input a;\n  output y;\n  wire n1;\n"
         "  sky130_fd_sc_hd__inv_1 u1 (.A(a), .Y(n1));\n  sky130_fd_sc_hd__inv_1 u2 (.A(n1), .Y(y));\nendmodule\n")
NARROW = {"chardrift_nfet_01v8 w=0.65 l=0.15": "chardrift_nfet_01v8 w=0.42 l=0.15",
          "chardrift_pfet_01v8_hvt w=1.0 l=0.15": "chardrift_pfet_01v8_hvt w=0.5 l=0.15"}


def _cells_copy(root, tmp_path, replace, name="sky130_fd_sc_hd__inv_1.spice"):
    folder = tmp_path / "my cells"
    shutil.copytree(root / "cells", folder)
    text = (folder / name).read_text()
    for old, new in replace.items():
        assert old in text
        text = text.replace(old, new)
    (folder / name).write_text(text)
    return folder


def test_a_cell_folder_whose_inv_1_is_narrower_times_a_slower_path(root, tmp_path):
    """Two inv_1 in a row, timed once with the package's cells and once with a copy whose inv_1 has both
    widths cut (nfet 0.65 to 0.42 um, pfet 1.0 to 0.5 um). OpenSTA reads the same library both times, so
    its path and delay stay; the ngspice runs take the copy's netlist and come out slower on both edges
    (by 54% rising and 19% falling when this test was written; 10% is asked for)."""
    from conftest import need_tools
    from listed import require
    need_tools()
    require(("sta",), ())
    lib = root / "libraries" / "fresh_tt_025C_1v80.lib"
    folder = tmp_path / "sheet"
    folder.mkdir()
    (folder / "chain.v").write_text(CHAIN)
    narrow = _cells_copy(root, tmp_path, NARROW)

    package, _ = tp.time_design(lib, folder, "chain", tmp_path / "package", 2)
    copied, _ = tp.time_design(lib, folder, "chain", tmp_path / "copied", 2, cells_dir=narrow)
    assert [r.path.label() for r in package] == [r.path.label() for r in copied] == ["a rise -> y rise",
                                                                                     "a fall -> y fall"]
    for p, c in zip(package, copied):
        assert p.sta == c.sta
        assert c.spice > 1.1 * p.spice, (p.path.label(), p.spice, c.spice)

    for build, sizes in (("package", NARROW.keys()), ("copied", NARROW.values())):
        decks = sorted((tmp_path / build).rglob("chain_*.sp"))
        assert [d.name for d in decks] == ["chain_fall_0.sp", "chain_rise_0.sp"]
        for deck in decks:
            text = deck.read_text()
            assert all(size in text for size in sizes) and text.count(".subckt sky130_fd_sc_hd__inv_1 ") == 1


def test_a_cell_folder_whose_function_differs_from_the_library_fails(root, tmp_path):
    lib = root / "libraries" / "fresh_tt_025C_1v80.lib"
    folder = _cells_copy(root, tmp_path, {'    outputs: {Y: "!A"}\n    three_state: false\n    grid: '
                                          'sky130_fd_sc_hd__inv_1\n': '    outputs: {Y: "A"}\n    three_state: false\n'
                                          '    grid: sky130_fd_sc_hd__inv_1\n'}, "cells.yaml")
    with pytest.raises(InputError) as e:
        tp.netlist_cells(lib, folder)
    assert (e.value.file, e.value.field) == (str(folder / "cells.yaml"), "cells.sky130_fd_sc_hd__inv_1.outputs.Y")
    assert e.value.message == f"function differs from the cell in {lib}"
    assert set(tp.netlist_cells(lib, root / "cells")) == {c.name for c in liberty.read_cells(lib)}


def test_a_library_cell_whose_pins_differ_from_the_cell_folder_fails(root, tmp_path):
    text = (root / "libraries" / "fresh_tt_025C_1v80.lib").read_text()
    start = text.index('    cell ("sky130_fd_sc_hd__inv_1")')
    end = text.index('\n    cell ("', start + 1)
    block = text[start:end].replace('pin ("A")', 'pin ("B")').replace('related_pin : "A"', 'related_pin : "B"')
    lib = tmp_path / "renamed.lib"
    lib.write_text(text[:start] + block.replace('function : "!A"', 'function : "!B"') + text[end:])
    with pytest.raises(InputError) as e:
        tp.netlist_cells(lib, root / "cells")
    assert (e.value.file, e.value.field) == (str(root / "cells" / "cells.yaml"), "cells.sky130_fd_sc_hd__inv_1")
    assert e.value.message == f"pins differ from the cell in {lib}"


def test_a_cell_folder_without_a_library_cell_or_its_netlist_fails(root, tmp_path):
    lib = root / "libraries" / "fresh_tt_025C_1v80.lib"
    folder = _cells_copy(root, tmp_path, {})
    (folder / "chardrift__einvp_1.spice").unlink()
    with pytest.raises(InputError) as e:
        tp.netlist_cells(lib, folder)
    assert e.value.file == str(folder / "chardrift__einvp_1.spice")
    text = (folder / "cells.yaml").read_text()
    (folder / "cells.yaml").write_text(text[:text.index("  chardrift__einvp_1:")])
    with pytest.raises(InputError, match="not in cells.yaml: chardrift__einvp_1") as e:
        tp.netlist_cells(lib, folder)
    assert e.value.file == str(folder / "cells.yaml")
