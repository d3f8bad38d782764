"""Liberty writer read back with liberty-parser; derate ratio against a hand calculation; committed samples."""

from pathlib import Path

import numpy as np
import pytest
from liberty.parser import parse_liberty

from chardrift import arcs, char, kit, liberty
from chardrift import cells as cellmod
from chardrift.errors import InputError


def _result(cell, i1, i2, base):
    res = char.CellResult(cell, i1, i2, leakage=[("!A", 1.5), ("A", 2.5)])
    res.pin_cap = {p: (0.0021, 0.0019) for p in cell.inputs}
    for g in arcs.arc_groups(cell):
        t = {}
        for k, name in enumerate(("cell_rise", "cell_fall", "rise_transition", "fall_transition",
                                  "rise_power", "fall_power")):
            t[name] = base + k + np.arange(len(i1) * len(i2)).reshape(len(i1), len(i2)) / 100.0
        res.groups.append((g, t))
    return res


HEADER = {k: "1.0" for k in kit.HEADER_KEYS}
HEADER.update(time_unit='"1ns"', voltage_unit='"1V"', current_unit='"1mA"', leakage_power_unit='"1nW"',
              pulling_resistance_unit='"1kohm"', capacitive_load_unit='1.0, "pf"')


def test_writer_reads_back():
    c = cellmod.Cell("x_nand2", ["A", "B"], {"Y": "!(A&B)"}, False, "g", 3.75, Path("x"))
    x = cellmod.Cell("x_xor2", ["A", "B"], {"X": "A^B"}, False, "g", 8.0, Path("x"))
    i1, i2 = [0.01, 0.1, 1.0], [0.001, 0.01]
    text = liberty.write_liberty("v1", char.KIT_CORNER, HEADER, [_result(c, i1, i2, 1.0), _result(x, i1, i2, 2.0)],
                                 comment=["test"])
    lib = parse_liberty(text)
    assert lib.args == ["v1"] or str(lib.args[0]).strip('"') == "v1"
    cellsd = {str(g.args[0]).strip('"'): g for g in lib.get_groups("cell")}
    nand = cellsd["x_nand2"]
    assert float(nand["area"]) == pytest.approx(3.75)
    pins = {str(p.args[0]).strip('"'): p for p in nand.get_groups("pin")}
    assert set(pins) == {"A", "B", "Y"}
    assert float(pins["A"]["rise_capacitance"]) == pytest.approx(0.0021)
    tims = pins["Y"].get_groups("timing")
    assert sorted(str(t["related_pin"]).strip('"') for t in tims) == ["A", "B"]
    t = tims[0]
    assert str(t["timing_sense"]).strip('"') == "negative_unate"
    vals = t.get_groups("cell_fall")[0].get_array("values")
    assert vals.shape == (3, 2)
    assert vals[2, 1] == pytest.approx(1.0 + 1 + 5 / 100.0)
    pg = {str(p.args[0]).strip('"'): str(p["pg_type"]).strip('"') for p in nand.get_groups("pg_pin")}
    assert pg == {"VPWR": "primary_power", "VGND": "primary_ground", "VPB": "nwell", "VNB": "pwell"}
    xor = cellsd["x_xor2"]
    xt = {str(p.args[0]).strip('"'): p for p in xor.get_groups("pin")}
    whens = sorted((str(t["related_pin"]).strip('"'), str(t["when"]).strip('"'), str(t["timing_sense"]).strip('"'))
                   for t in xt["X"].get_groups("timing"))
    assert whens == [("A", "!B", "positive_unate"), ("A", "B", "negative_unate"),
                     ("B", "!A", "positive_unate"), ("B", "A", "negative_unate")]
    leak = [float(l["value"]) for l in nand.get_groups("leakage_power")]
    assert leak == [1.5, 2.5]
    assert float(nand["cell_leakage_power"]) == pytest.approx(2.0)


def test_derate_ratio_hand_calculation():
    c = cellmod.Cell("x_inv", ["A"], {"Y": "!A"}, "", "g", 1.0, Path("x"))
    i1, i2 = [0.01, 0.1], [0.001, 0.01]
    fresh = _result(c, i1, i2, 1.0)
    aged = _result(c, i1, i2, 1.0)
    aged.groups[0][1]["cell_rise"][1, 0] = 1.12 * fresh.groups[0][1]["cell_rise"][1, 0]
    rows = liberty.derate_rows([fresh], [aged])
    row = [r for r in rows if r[5] == "cell_rise" and r[6] == 1 and r[7] == 0][0]
    assert row[4] == "combinational"
    # fresh cell_rise[1][0] = 1.0 + 0 + 2/100 = 1.02 ns; aged 1.12 x 1.02 = 1.1424 ns; ratio 1.12
    assert row[10] == pytest.approx(1.02)
    assert row[11] == pytest.approx(1.1424)
    assert row[12] == pytest.approx(1.12)
    other = [r for r in rows if r[5] == "cell_fall"][0]
    assert other[12] == pytest.approx(1.0)


def test_ratio_of_a_non_positive_fresh_value_is_nan():
    assert np.isnan(liberty.ratio(0.5, 0.0))
    assert np.isnan(liberty.ratio(0.5, -0.01))
    assert liberty.ratio(0.2, 0.1) == pytest.approx(2.0)
    assert liberty.ratio(0.1, 0.2) == pytest.approx(0.5)


def _q(v):
    return str(v).strip('"') if v is not None else None


def check_sample(lib_path, cells):
    """A written library against cells.yaml (cells: name -> Cell): the same cells and pins, each
    output's function, its three_state (present and equal to cells.yaml's for a three-state output,
    absent otherwise), and its timing groups exactly as arcs.arc_groups gives them: related_pin,
    timing_sense, timing_type and when, each with its four tables."""
    lib = parse_liberty(Path(lib_path).read_text())
    got = {_q(g.args[0]): g for g in lib.get_groups("cell")}
    assert set(got) == set(cells)
    for cname, cell in cells.items():
        pins = {_q(p.args[0]): p for p in got[cname].get_groups("pin")}
        assert set(pins) == set(cell.inputs) | set(cell.outputs), cname
        for out, fn in cell.outputs.items():
            assert _q(pins[out]["function"]) == fn, cname
            if cell.three_state:
                assert _q(pins[out]["three_state"]) == cell.three_state, cname
            else:
                assert pins[out]["three_state"] is None, cname
            want = sorted((g.pin, g.sense, g.timing_type, g.when) for g in arcs.arc_groups(cell) if g.out == out)
            have = sorted((_q(t["related_pin"]), _q(t["timing_sense"]), _q(t["timing_type"]), _q(t["when"]) or "")
                          for t in pins[out].get_groups("timing"))
            assert have == want, cname
            for t in pins[out].get_groups("timing"):
                for table in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                    assert len(t.get_groups(table)) == 1, (cname, _q(t["related_pin"]), _q(t["timing_type"]), table)


@pytest.mark.parametrize("name", ["fresh_tt_025C_1v80", "hot_cycle"])
def test_committed_sample_has_every_pin_arc_sense_and_when(root, name):
    cells = {c.name: c for c in cellmod.load_cells(root / "cells")}
    assert any(c.three_state for c in cells.values())      # the three_state check has a cell to look at
    check_sample(root / "libraries" / f"{name}.lib", cells)


def test_sample_check_fails_on_a_wrong_or_missing_three_state_or_timing_type(tmp_path, root):
    """The committed-sample check on a library written from cells.yaml's einvp and inv_1: it passes
    as written; it fails with three_state removed from the einvp, added to inv_1, or with another
    condition, and with a three_state_disable group written as combinational or a when dropped."""
    cells = {c.name: c for c in cellmod.load_cells(root / "cells", only=["chardrift__einvp_1",
                                                                         "sky130_fd_sc_hd__inv_1"])}
    i1, i2 = [0.01, 0.1], [0.001, 0.01]
    results = []
    for c in cells.values():
        r = _result(c, i1, i2, 1.0)
        r.pin_cap.update({o: (0.002, 0.002) for o in c.outputs})
        results.append(r)
    good = liberty.write_liberty("v", char.KIT_CORNER, HEADER, results, comment=["test"])
    path = tmp_path / "v.lib"
    path.write_text(good)
    check_sample(path, cells)
    a = good.index('cell ("sky130_fd_sc_hd__inv_1")')
    b = good.find("    cell (", a + 1)
    head, inv, tail = good[:a], good[a:b if b > 0 else len(good)], good[b if b > 0 else len(good):]
    assert inv.count('function : "!A";') == 1
    bad = [good.replace('three_state : "!TE";', ""),
           good.replace('three_state : "!TE";', 'three_state : "TE";'),
           head + inv.replace('function : "!A";', 'function : "!A";\n            three_state : "!A";') + tail,
           good.replace('timing_type : "three_state_disable";', 'timing_type : "combinational";'),
           good.replace('when : "TE";', "", 1)]
    for k, text in enumerate(bad):
        assert text != good, k
        path.write_text(text)
        with pytest.raises(AssertionError):
            check_sample(path, cells)


def test_committed_hot_cycle_inv_1_rises_slower_and_falls_as_fresh(root):
    """At the middle of the kit grid, the aged inv_1's cell_rise is slower than
    fresh (the PMOS carries the shift) and its cell_fall within 0.5% of fresh (the NMOS does not)."""
    from chardrift.interp import bilinear
    from chardrift.kit import kit_grid
    k1, k2 = kit_grid("sky130_fd_sc_hd__inv_1")
    x1, x2 = k1[len(k1) // 2], k2[len(k2) // 2]
    got = {}
    for view in ("fresh_tt_025C_1v80", "hot_cycle"):
        for table in ("cell_rise", "cell_fall"):
            i1, i2, v = liberty.read_table(root / "libraries" / f"{view}.lib", "sky130_fd_sc_hd__inv_1", "A", table, "Y")
            assert x1 in i1 and x2 in i2
            got[view, table] = bilinear(i1, i2, v, x1, x2)
    assert got["hot_cycle", "cell_rise"] > got["fresh_tt_025C_1v80", "cell_rise"] * 1.005
    assert abs(got["hot_cycle", "cell_fall"] / got["fresh_tt_025C_1v80", "cell_fall"] - 1) < 0.005


# ---- tables read back from a written library (the fresh view beside an aged-only build) ---------

def _xor_written(tmp_path, i1, i2):
    """x_xor2 written with a different base in each of its four when groups."""
    x = cellmod.Cell("x_xor2", ["A", "B"], {"X": "A^B"}, False, "g", 8.0, Path("x"))
    res = _result(x, i1, i2, 0.0)
    for k, (g, t) in enumerate(res.groups):
        for name in t:
            t[name] = t[name] + 10.0 * (k + 1)
    path = tmp_path / "v.lib"
    path.write_text(liberty.write_liberty("v", char.KIT_CORNER, HEADER, [res], comment=["test"]))
    return res, path


def test_tables_from_liberty_reads_each_when_group(tmp_path):
    i1, i2 = [0.01, 0.1, 1.0], [0.001, 0.01]
    res, path = _xor_written(tmp_path, i1, i2)
    got = liberty.tables_from_liberty(path, [res], liberty.TIMING_TABLES)
    assert len(got) == 1
    r = got[0]
    assert r.cell is res.cell and r.index_1 == i1 and r.index_2 == i2
    assert r.pin_cap == {} and r.leakage == []
    assert [g for g, _ in r.groups] == [g for g, _ in res.groups]
    assert len({g.when for g, _ in r.groups}) == 4
    for (g, want), (_, have) in zip(res.groups, r.groups):
        assert set(have) == set(liberty.TIMING_TABLES)
        for name in liberty.TIMING_TABLES:
            assert np.allclose(have[name], want[name], rtol=0, atol=5e-8), (g.pin, g.when, name)
    assert res.groups[0][1]["cell_rise"] is not r.groups[0][1]["cell_rise"]


@pytest.mark.parametrize("scale,ok", [(1 + 0.5e-9, True), (1 - 0.5e-9, True), (1 + 2e-9, False), (1 - 2e-9, False)])
def test_tables_from_liberty_grid_just_inside_and_past_the_limit(tmp_path, scale, ok):
    """The written grid and the view's must agree within 1e-9 of each index (both orders)."""
    res, path = _xor_written(tmp_path, [0.01, 0.1, 1.0], [0.001, 0.01])
    res.index_1 = [0.01, 0.1 * scale, 1.0]
    if ok:
        liberty.tables_from_liberty(path, [res], liberty.TIMING_TABLES)
    else:
        with pytest.raises(InputError, match="index grid differs"):
            liberty.tables_from_liberty(path, [res], liberty.TIMING_TABLES)


def test_tables_from_liberty_fails_on_another_grid_size(tmp_path):
    res, path = _xor_written(tmp_path, [0.01, 0.1, 1.0], [0.001, 0.01])
    res.index_2 = [0.001, 0.01, 0.1]
    with pytest.raises(InputError, match="index grid differs"):
        liberty.tables_from_liberty(path, [res], liberty.TIMING_TABLES)


def test_tables_from_liberty_fails_on_a_missing_when_group(tmp_path):
    res, path = _xor_written(tmp_path, [0.01, 0.1, 1.0], [0.001, 0.01])
    text = path.read_text()
    text = text.replace('when : "!B";', 'when : "B";', 1)     # A's !B group now names B: no !B group
    path.write_text(text)
    with pytest.raises(InputError, match="when !B"):
        liberty.tables_from_liberty(path, [res], liberty.TIMING_TABLES)


def test_tables_from_liberty_fails_on_a_missing_or_garbled_file(tmp_path):
    res, path = _xor_written(tmp_path, [0.01, 0.1, 1.0], [0.001, 0.01])
    with pytest.raises(InputError, match="missing"):
        liberty.tables_from_liberty(tmp_path / "none.lib", [res], liberty.TIMING_TABLES)
    path.write_text(path.read_text()[:2000])
    with pytest.raises(InputError, match="does not parse"):
        liberty.tables_from_liberty(path, [res], liberty.TIMING_TABLES)
