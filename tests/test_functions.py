"""Liberty functions: one parser for cells.yaml and for the libraries read back, never run as code."""

import itertools
import re
import shutil
import subprocess

import numpy as np
import pytest

from chardrift import cells, cli, liberty, netlist, sheetcheck, timedpaths, verilog
from chardrift.errors import InputError
from listed import require

INV = "sky130_fd_sc_hd__inv_1"
EINVP = "chardrift__einvp_1"


def _both_ways(expr, pins):
    """The function's values over every vector, once vector by vector on ints and once on numpy arrays."""
    rows = list(itertools.product((0, 1), repeat=len(pins)))
    scalar = [cells.evaluate(expr, dict(zip(pins, r))) for r in rows]
    arrays = {p: np.array([r[k] for r in rows], bool) for k, p in enumerate(pins)}
    batch = np.broadcast_to(cells.function(expr)(arrays), (len(rows),))
    return scalar, [int(v) for v in batch]


# ---- operators and precedence ---------------------------------------------------------------------

@pytest.mark.parametrize("expr,table", [
    ("!A", [1, 0]), ("A'", [1, 0]), ("(A)", [0, 1]), ("0", [0, 0]), ("1", [1, 1]),
])
def test_one_input_operators(expr, table):
    scalar, batch = _both_ways(expr, ["A"])
    assert scalar == table and batch == table


@pytest.mark.parametrize("expr,table", [
    ("A&B", [0, 0, 0, 1]), ("A*B", [0, 0, 0, 1]), ("A B", [0, 0, 0, 1]),
    ("A|B", [0, 1, 1, 1]), ("A+B", [0, 1, 1, 1]), ("A^B", [0, 1, 1, 0]),
    ("(A&B)'", [1, 1, 1, 0]), ("!(A|B)", [1, 0, 0, 0]), ("A'B", [0, 1, 0, 0]), ("A B'", [0, 0, 1, 0]),
    ("A''", [0, 0, 1, 1]), ("!!A", [0, 0, 1, 1]),
    ("A&1", [0, 0, 1, 1]), ("A|0", [0, 0, 1, 1]), ("A^1", [1, 1, 0, 0]),
])
def test_two_input_operators(expr, table):
    scalar, batch = _both_ways(expr, ["A", "B"])
    assert scalar == table and batch == table


PRECEDENCE = [
    ("A&B^C", lambda a, b, c: a & (b ^ c)), ("A^B&C", lambda a, b, c: (a ^ b) & c),
    ("A|B^C", lambda a, b, c: a | (b ^ c)), ("A^B|C", lambda a, b, c: (a ^ b) | c),
    ("A|B&C", lambda a, b, c: a | (b & c)), ("A&B|C", lambda a, b, c: (a & b) | c),
    ("A B+C", lambda a, b, c: (a & b) | c), ("A+B C", lambda a, b, c: a | (b & c)),
    ("!A&B", lambda a, b, c: (1 - a) & b), ("A'B+C", lambda a, b, c: ((1 - a) & b) | c),
    ("!A^B", lambda a, b, c: (1 - a) ^ b), ("(A')'&!(!B)", lambda a, b, c: a & b),
    ("(A|B)&C", lambda a, b, c: (a | b) & c), ("(A+B)'C", lambda a, b, c: (1 - (a | b)) & c),
]


@pytest.mark.parametrize("expr,want", PRECEDENCE)
def test_precedence_not_then_xor_then_and_then_or(expr, want):
    rows = list(itertools.product((0, 1), repeat=3))
    scalar, batch = _both_ways(expr, ["A", "B", "C"])
    assert scalar == batch == [want(*r) for r in rows]


def test_the_precedence_is_the_one_opensta_reads(tmp_path):
    """OpenSTA prints each function of a small library fully bracketed; that text and ours agree on
    every vector."""
    require(("sta",), ())
    pins = "".join(f"    pin (Y{k}) {{ direction : output; function : \"{e}\"; }}\n"
                   for k, (e, _) in enumerate(PRECEDENCE))
    (tmp_path / "p.lib").write_text(
        'library (p) {\n  delay_model : table_lookup;\n  time_unit : "1ns";\n  voltage_unit : "1V";\n'
        '  current_unit : "1mA";\n  capacitive_load_unit (1, pf);\n  cell (c) {\n    area : 1;\n'
        + "".join(f"    pin ({p}) {{ direction : input; capacitance : 0.001; }}\n" for p in "ABC")
        + pins + "  }\n}\n")
    (tmp_path / "p.tcl").write_text("read_liberty p.lib\nreport_lib_cell p/c\n")
    text = subprocess.run([shutil.which("sta"), "-no_init", "-exit", "p.tcl"], cwd=tmp_path,
                          capture_output=True, text=True, timeout=60).stdout
    read = dict(re.findall(r"^\s*Y(\d+) output function=(.+)$", text, re.M))
    assert len(read) == len(PRECEDENCE), text
    for k, (expr, _) in enumerate(PRECEDENCE):
        assert _both_ways(read[str(k)], ["A", "B", "C"]) == _both_ways(expr, ["A", "B", "C"]), (expr, read[str(k)])


# ---- Verilog text ----------------------------------------------------------------------------------

@pytest.mark.parametrize("expr,text", [
    ("A", "A"), ("!A", "~A"), ("A'", "~A"), ("(A)", "A"), ("0", "1'b0"), ("1", "1'b1"), ("!0", "~1'b0"),
    ("A&B", "(A & B)"), ("A*B", "(A & B)"), ("A B", "(A & B)"), ("A|B", "(A | B)"), ("A+B", "(A | B)"),
    ("A^B", "(A ^ B)"), ("A&B&C", "(A & B & C)"), ("A|1", "(A | 1'b1)"),
    ("A&B^C", "(A & (B ^ C))"), ("A^B&C", "((A ^ B) & C)"), ("A|B^C", "(A | (B ^ C))"),
    ("A|B&C", "(A | (B & C))"), ("A' B+C", "((~A & B) | C)"), ("A+B C", "(A | (B & C))"),
    ("(A|B)&C", "((A | B) & C)"), ("(A&B)'", "~(A & B)"), ("!(A*B+C)", "~((A & B) | C)"),
    ("A''", "A"), ("(A')'", "~(~A)"), ("!!A", "~(~A)"), ("((A')')'", "~(~(~A))"), ("!(A')", "~(~A)"),
])
def test_verilog_text_brackets_every_operation(expr, text):
    assert cells.function(expr).verilog() == text
    assert verilog.verilog_expr(expr) == text


@pytest.mark.parametrize("expr", ["A &", "(A|B", "A $ B", "", "A!", "A[0]"])
def test_a_garbled_function_has_no_verilog_text(expr):
    with pytest.raises(ValueError):
        verilog.verilog_expr(expr)


def _icarus_values(tmp_path, texts, pins):
    """Each Verilog expression's value over every vector of pins (binary order, first pin most
    significant), as Icarus computes it."""
    width = len(pins)
    lines = ["module tb;", f"  reg [{width - 1}:0] vector;", "  integer row;"]
    lines += [f"  wire {p} = vector[{width - 1 - k}];" for k, p in enumerate(pins)]
    lines += [f"  wire out_{k} = {t};" for k, t in enumerate(texts)]
    outputs = ", ".join(f"out_{k}" for k in range(len(texts)))
    lines += ["  initial begin", f"    for (row = 0; row < {2 ** width}; row = row + 1) begin",
              "      vector = row;", "      #1;", f'      $display("ROW %b", {{{outputs}}});',
              "    end", "    $finish;", "  end", "endmodule", ""]
    (tmp_path / "tb.v").write_text("\n".join(lines))
    compiled = subprocess.run(["iverilog", "-o", "tb.vvp", "tb.v"], cwd=tmp_path, capture_output=True,
                              text=True, timeout=60)
    assert compiled.returncode == 0, compiled.stderr
    run = subprocess.run(["vvp", "-n", "tb.vvp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    rows = re.findall(r"^ROW ([01xz]+)$", run.stdout, re.M)
    assert run.returncode == 0 and len(rows) == 2 ** width, run.stdout + run.stderr
    return [[int(row[k]) for row in rows] for k in range(len(texts))]


ICARUS_CASES = ["A&B^C", "A|B^C", "A' B+C", "(A&B)'", "!(A*B+C)", "A^B&C", "A+B C", "(A')'", "!!A",
                "A B'^C'", "!(A^B)|C&0", "1^A"]


def test_icarus_computes_each_rendered_function_as_the_parser_does(tmp_path):
    require(("iverilog", "vvp"), ())
    pins = ["A", "B", "C"]
    texts = [verilog.verilog_expr(e) for e in ICARUS_CASES]
    got = _icarus_values(tmp_path, texts, pins)
    for expr, values in zip(ICARUS_CASES, got):
        assert values == _both_ways(expr, pins)[0], expr


def test_icarus_computes_the_cells_functions_and_conditions_as_the_parser_does(tmp_path, root):
    """Every output function and three_state of cells.yaml and every `when` of the committed libraries."""
    require(("iverilog", "vvp"), ())
    found = []
    for cell in cells.load_cells(root / "cells"):
        found += [(f, tuple(cell.inputs)) for f in list(cell.outputs.values()) + [cell.three_state] if f]
    assert len(found) == 9
    for lib in ("fresh_tt_025C_1v80.lib", "hot_cycle.lib"):
        for lib_cell in liberty.read_cells(root / "libraries" / lib):
            found += [(t.when, tuple(lib_cell.inputs)) for t in lib_cell.timings if t.when]
    assert len(found) > 9
    for pins in {p for _, p in found}:
        exprs = sorted({e for e, p in found if p == pins})
        got = _icarus_values(tmp_path, [verilog.verilog_expr(e) for e in exprs], list(pins))
        for expr, values in zip(exprs, got):
            assert values == _both_ways(expr, list(pins))[0], expr


# ---- garbled and unknown ---------------------------------------------------------------------------

@pytest.mark.parametrize("expr", ["A &", "(A|B", "A $ B", "", "A)", "&A", "A!", "A^", "2", "01", "A[0]", "()",
                                  "!" * (cells.NESTING_LIMIT + 1) + "A", "(" * (cells.NESTING_LIMIT + 1) + "A"
                                  + ")" * (cells.NESTING_LIMIT + 1)])
def test_garbled_functions_fail(expr):
    with pytest.raises(ValueError):
        cells.function(expr)


def test_nesting_up_to_the_limit_parses():
    depth = cells.NESTING_LIMIT
    assert cells.evaluate("!" * depth + "A", {"A": 1}) == 1
    assert cells.evaluate("(" * depth + "A" + ")" * depth, {"A": 1}) == 1


def test_a_pin_the_values_lack_fails():
    with pytest.raises(ValueError, match="unknown pin 'Q'"):
        cells.evaluate("A&Q", {"A": 1})
    with pytest.raises(ValueError, match="unknown pin 'Q'"):
        cells.function("A&Q")({"A": np.ones(2, bool)})


# ---- libraries read back ---------------------------------------------------------------------------

HOSTILE = "__import__('os').system('touch {marker}')"


def _library(tmp_path, root, cell, old, new):
    """A library of one cell taken from the committed fresh view, with one attribute text replaced."""
    text = liberty.subset_text((root / "libraries" / "fresh_tt_025C_1v80.lib").read_text(), [cell], "fresh")
    assert old in text
    path = tmp_path / "odd.lib"
    path.write_text(text.replace(old, new, 1))
    return path


@pytest.mark.parametrize("cell,old,pin", [
    (INV, 'function : "!A";', "Y"),
    (EINVP, 'three_state : "!TE";', "Z"),
])
def test_a_hostile_function_is_exit_2_and_runs_nothing(tmp_path, root, monkeypatch, cell, old, pin):
    marker = tmp_path / "marker"
    attribute = old.split(" :")[0]
    lib = _library(tmp_path, root, cell, old, f'{attribute} : "{HOSTILE.format(marker=marker)}";')

    with pytest.raises(InputError) as e:
        timedpaths.time_design(lib, tmp_path, "adder8", tmp_path / "build", 1)
    assert e.value.file == str(lib) and e.value.field == f"{cell}/{pin}"

    # check sheet up to its logic run: the sheet's files are present and OpenSTA's read-back is left out
    sheet = tmp_path / "out" / "sheet" / liberty.library_name(lib)
    sheet.mkdir(parents=True)
    for name in ("sheet.md", "adder8.v", "adder8.sdf"):
        (sheet / name).write_text("")
    monkeypatch.setattr(sheetcheck, "read_back", lambda *args: None)
    code = cli.main(["check", "sheet", "--lib", str(lib), "--out", str(tmp_path / "out"),
                     "--build", str(tmp_path / "build"), "--jobs", "1"])
    assert code == 2
    assert not marker.exists()


@pytest.mark.parametrize("new,message", [
    ('function : "A &";', "missing at the end"),
    ('function : "(A|B";', "unbalanced"),
    ('function : "A $ A";', "unexpected '\\$'"),
    ('function : "!Q";', "'Q' is not a pin"),
])
def test_a_garbled_library_function_names_library_cell_and_pin(tmp_path, root, new, message):
    lib = _library(tmp_path, root, INV, 'function : "!A";', new)
    with pytest.raises(InputError, match=message) as e:
        netlist.library_functions(liberty.read_cells(lib), lib)
    assert e.value.file == str(lib) and e.value.field == f"{INV}/Y"


def test_a_library_function_is_parsed_once_and_evaluated_in_batches(root):
    lib = root / "libraries" / "fresh_tt_025C_1v80.lib"
    functions = netlist.library_functions(liberty.read_cells(lib), lib)
    function, three_state = functions[EINVP]["Z"]
    assert isinstance(function, cells.Function) and three_state.text == "!TE"
    instances = [netlist.Instance(EINVP, "u1", {"A": "a", "TE": "e", "Z": "z"}, "d.v")]
    values = {"a": np.array([0, 1, 0, 1], bool), "e": np.array([0, 0, 1, 1], bool)}
    net, known = netlist.evaluate(instances, functions, values)
    assert list(known["z"]) == [False, False, True, True]
    assert list(net["z"][2:]) == [True, False]


def test_an_instance_without_a_pin_its_function_reads_fails(root):
    lib = root / "libraries" / "fresh_tt_025C_1v80.lib"
    functions = netlist.library_functions(liberty.read_cells(lib), lib)
    instances = [netlist.Instance("sky130_fd_sc_hd__nand2_1", "u7", {"A": "a", "Y": "y"}, "d.v")]
    with pytest.raises(InputError) as e:
        netlist.evaluate(instances, functions, {"a": np.ones(2, bool)})
    assert e.value.file == "d.v" and e.value.field == "u7.B"
    with pytest.raises(InputError, match="not in the library"):
        netlist.evaluate([netlist.Instance("nosuchcell", "u8", {"A": "a"}, "d.v")], functions,
                         {"a": np.ones(2, bool)})
