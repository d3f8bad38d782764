"""The Verilog models' checks against cells.yaml: functions compared by value, a garbled when."""

import dataclasses

import pytest

from chardrift import cells, liberty, verilog
from chardrift.errors import InputError

FRESH = "libraries/fresh_tt_025C_1v80.lib"


def _pair(root, name):
    cell = next(c for c in cells.load_cells(root / "cells") if c.name == name)
    lib_cell = next(c for c in liberty.read_cells(root / FRESH) if c.name == name)
    return cell, lib_cell


def test_a_space_is_an_and_when_functions_are_compared():
    inputs = ["A", "B"]
    assert verilog.same_function("!(A B)", "!(A&B)", inputs, "x.lib", "c/Y")
    assert verilog.same_function("(A*B)'", "!(A&B)", inputs, "x.lib", "c/Y")
    assert not verilog.same_function("!(A|B)", "!(A&B)", inputs, "x.lib", "c/Y")
    assert not verilog.same_function("!(A&B)", "!(A|B)", inputs, "x.lib", "c/Y")


def test_a_library_function_naming_a_joined_pin_fails_naming_the_cell(root):
    cell, lib_cell = _pair(root, "sky130_fd_sc_hd__nand2_1")
    joined = dataclasses.replace(lib_cell, outputs={"Y": ("!(AB)", "")})
    with pytest.raises(InputError) as e:
        verilog.module(cell, joined, "fresh_tt_025C_1v80", "x.lib")
    assert e.value.field == "sky130_fd_sc_hd__nand2_1/Y" and "'AB'" in e.value.message


def test_a_function_other_than_cells_yaml_fails(root):
    cell, lib_cell = _pair(root, "sky130_fd_sc_hd__nand2_1")
    other = dataclasses.replace(lib_cell, outputs={"Y": ("!(A|B)", "")})
    with pytest.raises(InputError, match="function differs from cells.yaml"):
        verilog.module(cell, other, "fresh_tt_025C_1v80", "x.lib")
    spaced = dataclasses.replace(lib_cell, outputs={"Y": ("!(A B)", "")})
    assert "module sky130_fd_sc_hd__nand2_1" in verilog.module(cell, spaced, "fresh_tt_025C_1v80", "x.lib")


def test_a_garbled_when_is_an_input_error_naming_the_arc(root):
    cell, lib_cell = _pair(root, "chardrift__mux2t_1")
    timings = list(lib_cell.timings)
    k = next(n for n, t in enumerate(timings) if t.when)
    timings[k] = dataclasses.replace(timings[k], when="!A0 $ A1")
    with pytest.raises(InputError) as e:
        verilog.module(cell, dataclasses.replace(lib_cell, timings=timings), "fresh_tt_025C_1v80", "x.lib")
    assert e.value.file == "x.lib"
    assert e.value.field == f"chardrift__mux2t_1/{timings[k].out}/{timings[k].pin}"
    assert e.value.message.startswith("when: ")
