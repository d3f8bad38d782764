"""Timed paths: the walk to the first sensitised path, its limits, and a missing or garbled report or measure."""

import numpy as np
import pytest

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
