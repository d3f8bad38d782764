"""cells.yaml, netlists and Liberty functions."""

import pytest

from chardrift import cells
from chardrift.errors import InputError


def test_evaluate_functions():
    assert cells.evaluate("!(A&B&C)", {"A": 1, "B": 1, "C": 1}) == 0
    assert cells.evaluate("!(A&B&C)", {"A": 1, "B": 0, "C": 1}) == 1
    assert cells.evaluate("(A&B)|(!S&C)", {"A": 0, "B": 1, "S": 0, "C": 1}) == 1
    assert cells.evaluate("A^B", {"A": 1, "B": 1}) == 0
    assert cells.evaluate("!A", {"A": 0}) == 1


@pytest.mark.parametrize("expr", ["!(A&B", "A&", "A $ B", "A&Q", ""])
def test_garbled_function_fails(expr):
    with pytest.raises(ValueError):
        cells.evaluate(expr, {"A": 1, "B": 0})


def test_load_cells_reads_all(root):
    cs = cells.load_cells(root / "cells")
    names = [c.name for c in cs]
    assert "sky130_fd_sc_hd__nand3_1" in names
    nand3 = {c.name: c for c in cs}["sky130_fd_sc_hd__nand3_1"]
    assert [d.name for d in nand3.pmos()] == ["XMPA", "XMPB", "XMPC"]
    assert nand3.ports == ["A", "B", "C", "VGND", "VNB", "VPB", "VPWR", "Y"]


def _cells_dir(tmp_path, yaml_text, netlist):
    (tmp_path / "cells.yaml").write_text(yaml_text)
    (tmp_path / "c1.spice").write_text(netlist)
    return tmp_path


NET = """.subckt c1 A VGND VNB VPB VPWR Y
XN Y A VGND VNB chardrift_nfet_01v8 w=0.65 l=0.15
XP Y A VPWR VPB chardrift_pfet_01v8_hvt w=1 l=0.15
.ends
"""


def test_unknown_key_fails(tmp_path):
    d = _cells_dir(tmp_path, "cells:\n  c1: {inputs: [A], outputs: {Y: '!A'}, grid: g, area: 1, colour: red}\n", NET)
    with pytest.raises(InputError) as e:
        cells.load_cells(d)
    assert "colour" in e.value.field


def test_garbled_yaml_fails(tmp_path):
    d = _cells_dir(tmp_path, "cells:\n  c1: {inputs: [A\n", NET)
    with pytest.raises(InputError) as e:
        cells.load_cells(d)
    assert e.value.line > 0


def test_missing_port_fails(tmp_path):
    d = _cells_dir(tmp_path, "cells:\n  c1: {inputs: [A, B], outputs: {Y: '!(A&B)'}, grid: g, area: 1}\n", NET)
    with pytest.raises(InputError) as e:
        cells.load_cells(d)
    assert "port B" in str(e.value)


def test_foreign_device_fails(tmp_path):
    d = _cells_dir(tmp_path, "cells:\n  c1: {inputs: [A], outputs: {Y: '!A'}, grid: g, area: 1}\n",
                   NET.replace("chardrift_pfet_01v8_hvt", "sky130_fd_pr__pfet_01v8_hvt"))
    with pytest.raises(InputError) as e:
        cells.load_cells(d)
    assert e.value.line == 3


def test_dvt_in_netlist_fails(tmp_path):
    d = _cells_dir(tmp_path, "cells:\n  c1: {inputs: [A], outputs: {Y: '!A'}, grid: g, area: 1}\n",
                   NET.replace("w=1 l=0.15", "w=1 l=0.15 dvt=-0.02"))
    with pytest.raises(InputError):
        cells.load_cells(d)


def test_view_netlist_sets_each_dvt(root):
    c = {x.name: x for x in cells.load_cells(root / "cells")}["sky130_fd_sc_hd__buf_1"]
    text = cells.view_netlist(c, {"XMP0": -0.021, "XMP1": -0.004, "XMN0": 0.0, "XMN1": 0.0})
    lines = {ln.split()[0]: ln for ln in text.splitlines() if ln.startswith("X")}
    assert lines["XMP0"].endswith("dvt=-2.100000e-02")
    assert lines["XMP1"].endswith("dvt=-4.000000e-03")
    assert lines["XMN0"].endswith("dvt=0.000000e+00")


NET2 = """.subckt c1 A B VGND VNB VPB VPWR Y
XN Y A VGND VNB chardrift_nfet_01v8 w=0.65 l=0.15
XP Y B VPWR VPB chardrift_pfet_01v8_hvt w=1 l=0.15
.ends
"""
TRI = "cells:\n  c1: {inputs: [A, B], outputs: {Y: '!A'}, grid: g, area: 1, three_state: '!B', disable: %s}\n"


@pytest.mark.parametrize("disable,ok", [
    ("{hold_vdd: 0.999, current_pct: 10}", True), ("{hold_vdd: 1, current_pct: 10}", False),    # hold_vdd < 1
    ("{hold_vdd: 0.001, current_pct: 10}", True), ("{hold_vdd: 0, current_pct: 10}", False),    # hold_vdd > 0
    ("{hold_vdd: 0.5, current_pct: 99.9}", True), ("{hold_vdd: 0.5, current_pct: 100}", False), # current_pct < 100
    ("{hold_vdd: 0.5, current_pct: 0.01}", True), ("{hold_vdd: 0.5, current_pct: 0}", False),   # current_pct > 0
    ("{hold_vdd: 0.5, current_pct: .nan}", False),
    ("{hold_vdd: half, current_pct: 10}", False),                                               # garbled
    ("{hold_vdd: 0.5}", False), ("{}", False),
    ("{pull_kohm: 100, move_pct: 10}", False),                                                  # the old keys
])
def test_disable_definition_limits(tmp_path, disable, ok):
    d = _cells_dir(tmp_path, TRI % disable, NET2)
    if ok:
        c = cells.load_cells(d)[0]
        assert c.three_state == "!B" and set(c.disable) == {"hold_vdd", "current_pct"}
    else:
        with pytest.raises(InputError) as e:
            cells.load_cells(d)
        assert e.value.field == "cells.c1.disable"


@pytest.mark.parametrize("spec,field", [
    ("three_state: '!Q'", "cells.c1.three_state"),       # names no input
    ("three_state: '!(B'", "cells.c1.three_state"),      # garbled
    ("three_state: 1", "cells.c1.three_state"),          # not a condition
    ("disable: {hold_vdd: 0.5, current_pct: 10}", "cells.c1.disable"),   # disable without three_state
])
def test_three_state_garbled_or_misplaced_fails(tmp_path, spec, field):
    d = _cells_dir(tmp_path, "cells:\n  c1: {inputs: [A, B], outputs: {Y: '!A'}, grid: g, area: 1, %s}\n" % spec,
                   NET2)
    with pytest.raises(InputError) as e:
        cells.load_cells(d)
    assert e.value.field == field


CORNERED = "cells:\n  c1: {inputs: [A], outputs: {Y: '!A'}, grid: sky130_fd_sc_hd__inv_1, area: 1, corner_extra_index: %s}\n"


@pytest.mark.parametrize("spec,ok", [
    ("{ff_n40C_1v95: {index_1: [0.9, 0.2], index_2: [0.005]}}", True),
    ("{ss_100C_1v60: {index_2: [0.005]}}", True),
    ("{}", True),
    ("[0.9]", False),                                          # not a mapping
    ("{ff_n40C_1v95: [0.9]}", False),                          # an entry that is not a mapping
    ("{ff_n40C_1v95: {}}", False),                             # an empty entry
    ("{ff_n40C_1v95: {index_3: [0.9]}}", False),               # no such axis
    ("{ff_n40C_1v95: {index_1: 0.9}}", False),                 # not a list
    ("{ff_n40C_1v95: {index_1: [0]}}", False), ("{ff_n40C_1v95: {index_1: [-0.1]}}", False),
    ("{ff_n40C_1v95: {index_1: [.nan]}}", False), ("{ff_n40C_1v95: {index_1: [fast]}}", False),
    ("{ff_n40C_1v95: {index_1: [true]}}", False),
])
def test_corner_extra_index_parses_or_fails(tmp_path, spec, ok):
    d = _cells_dir(tmp_path, CORNERED % spec, NET)
    if ok:
        c = cells.load_cells(d)[0]
        if "ff_" in spec:
            assert c.corner_index == {"ff_n40C_1v95": ([0.2, 0.9], [0.005])}
    else:
        with pytest.raises(InputError) as e:
            cells.load_cells(d)
        assert e.value.field.startswith("cells.c1.corner_extra_index"), e.value.field
