"""Liberty writer read back with liberty-parser; the kit's limits; derate ratio and difference against a hand
calculation, the floor and the worst per arc; committed samples."""

import re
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


def limits_of(results, slew=None, load=None):
    """kit.Limits for test results: by default each limit at the last point of its grid."""
    slew = min(r.index_1[-1] for r in results) if slew is None else slew
    return kit.Limits(kit.Limit(slew, "k.lib", 26, "default_max_transition"),
                      {r.cell.name: {p: kit.Limit(r.index_2[-1] if load is None else load, "k.lib", 90,
                                                  f"{r.cell.grid}/{p}/max_capacitance")
                                     for p in r.cell.outputs} for r in results})


def write(view, results, **options):
    return liberty.write_liberty(view, char.KIT_CORNER, HEADER, results, limits_of(results), **options)


def test_writer_reads_back():
    c = cellmod.Cell("x_nand2", ["A", "B"], {"Y": "!(A&B)"}, False, "g", 3.75, Path("x"))
    x = cellmod.Cell("x_xor2", ["A", "B"], {"X": "A^B"}, False, "g", 8.0, Path("x"))
    i1, i2 = [0.01, 0.1, 1.0], [0.001, 0.01]
    text = write("v1", [_result(c, i1, i2, 1.0), _result(x, i1, i2, 2.0)], comment=["test"])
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
    good = write("v", results, comment=["test"])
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
    path.write_text(write("v", [res], comment=["test"]))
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


# ---- limits: the kit's default_max_transition and each output's max_capacitance -----------------

def _kit_attributes(path):
    """default_max_transition and {cell: {pin: {attribute: value}}} of a kit Liberty, read line by line:
    the kit writes its cells 4 spaces in, their pins 8 and a pin's own attributes 12."""
    default, found, cell, pin = None, {}, None, None
    for line in Path(path).read_text().splitlines():
        if line.startswith("    default_max_transition :"):
            default = float(line.split(":")[1].strip(" ;"))
        m = re.match(r'    cell \("([^"]+)"\)', line)
        if m:
            cell, pin = found.setdefault(m.group(1), {}), None
            continue
        m = re.match(r'        pin \("([^"]+)"\)', line)
        if m and cell is not None:
            pin = cell.setdefault(m.group(1), {})
            continue
        m = re.match(r'            (direction|max_capacitance|max_transition) : "?([^";]+)"?;', line)
        if m and pin is not None:
            pin[m.group(1)] = m.group(2)
    return default, found


@pytest.mark.parametrize("corner", ["ss_100C_1v60", "ff_n40C_1v95"])
def test_the_limits_at_a_corner_are_the_kits(root, corner):
    """Every cell of cells.yaml written on its grid at the corner: the header's default_max_transition and
    every input's max_transition are the kit header's (the kit's own input pins carry the same value),
    each output's max_capacitance is that of the same output of the kit cell of its grid."""
    path = kit.kit_liberty(corner)
    default, kit_cells = _kit_attributes(path)
    cells = cellmod.load_cells(root / "cells")
    results = []
    for c in cells:
        r = _result(c, *arcs.grid_of(c, corner), 1.0)
        r.pin_cap.update({o: (0.002, 0.002) for o in c.outputs})
        results.append(r)
    text = liberty.write_liberty("v", kit.corner(corner), kit.kit_header(path), results, kit.kit_limits(cells, path))
    lib = parse_liberty(text)
    assert float(lib["default_max_transition"]) == default
    by_name = {r.cell.name: r for r in results}
    checked = 0
    for g in lib.get_groups("cell"):
        r = by_name[_q(g.args[0])]
        kit_pins = kit_cells[r.cell.grid]
        for p in g.get_groups("pin"):
            name = _q(p.args[0])
            assert name in kit_pins, (r.cell.name, name)
            if name in r.cell.inputs:
                assert float(p["max_transition"]) == default
                assert float(kit_pins[name]["max_transition"]) == default, (r.cell.grid, name)
            else:
                assert _q(kit_pins[name]["direction"]) == "output"
                assert float(p["max_capacitance"]) == float(kit_pins[name]["max_capacitance"]), (r.cell.name, name)
                assert float(p["max_capacitance"]) <= r.index_2[-1]
                checked += 1
    assert checked == len(cells)
    if corner == "ss_100C_1v60":
        # the grid runs to 5 ns and 0.409708 pF on inv_1, far past what the kit accepts
        inv = by_name["sky130_fd_sc_hd__inv_1"]
        assert default < inv.index_1[-1]
        assert float(kit_cells["sky130_fd_sc_hd__inv_1"]["Y"]["max_capacitance"]) < inv.index_2[-1]


def _inv(grid="x_inv"):
    return cellmod.Cell("x_inv", ["A"], {"Y": "!A"}, False, grid, 1.0, Path("x"))


@pytest.mark.parametrize("which", ["slew", "load"])
@pytest.mark.parametrize("scale", [1.0, 1.0 + 1e-9])
def test_a_limit_at_the_last_index_is_written_and_one_just_above_fails(which, scale):
    i1, i2 = [0.01, 0.1, 1.0], [0.001, 0.01]
    r = _result(_inv(), i1, i2, 1.0)
    limits = limits_of([r], slew=1.0 * scale if which == "slew" else None,
                       load=0.01 * scale if which == "load" else None)
    if scale == 1.0:
        text = liberty.write_liberty("v", char.KIT_CORNER, HEADER, [r], limits)
        assert "default_max_transition : 1;" in text and "max_transition : 1;" in text
        assert "max_capacitance : 0.01;" in text
        return
    with pytest.raises(InputError) as e:
        liberty.write_liberty("v", char.KIT_CORNER, HEADER, [r], limits)
    assert e.value.file == "k.lib"
    if which == "slew":
        assert (e.value.line, e.value.field) == (26, "default_max_transition")
    else:
        assert (e.value.line, e.value.field) == (90, "x_inv/Y/max_capacitance")
    assert "above the last" in e.value.message and "x_inv" in e.value.message


KIT_LIKE = '''library ("k") {
    default_max_transition : 1.5000000000;
    cell ("k_inv") {
        pin ("A") {
            direction : "input";
            max_transition : 1.5000000000;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            max_capacitance : 0.2000000000;
            timing () {
                related_pin : "A";
            }
        }
    }
    cell ("k_two") {
        pin ("A") {
            direction : "input";
        }
        pin ("X") {
            direction : "output";
            max_capacitance : 0.3;
        }
        pin ("Y") {
            direction : "output";
            max_capacitance : 0.4;
        }
    }
}
'''


def _kit_like(tmp_path, name, old="", new=""):
    path = tmp_path / f"{name}.lib"
    assert old in KIT_LIKE
    path.write_text(KIT_LIKE.replace(old, new, 1))
    return path


def test_a_kit_limit_above_the_grid_fails_naming_the_kit_file_and_cell(tmp_path):
    path = _kit_like(tmp_path, "k")
    r = _result(_inv("k_inv"), [0.01, 0.1, 1.5], [0.001, 0.1], 1.0)
    limits = kit.kit_limits([r.cell], path)
    assert limits.max_transition.value == 1.5 and limits.max_transition.line == 2
    with pytest.raises(InputError) as e:
        liberty.write_liberty("v", char.KIT_CORNER, HEADER, [r], limits)
    assert (e.value.file, e.value.line, e.value.field) == (str(path), 11, "k_inv/Y/max_capacitance")
    r.index_2 = [0.001, 0.2]
    assert "max_capacitance : 0.2;" in liberty.write_liberty("v", char.KIT_CORNER, HEADER, [r], limits)


def test_an_own_cell_takes_the_single_output_of_its_kit_cell(tmp_path):
    path = _kit_like(tmp_path, "k")
    own = cellmod.Cell("x_own", ["A"], {"Z": "!A"}, False, "k_inv", 1.0, Path("x"))
    assert kit.kit_max_capacitance("k_inv", "Z", path).value == 0.2
    assert kit.kit_max_capacitance("k_two", "Y", path).value == 0.4
    assert kit.kit_max_capacitance("k_two", "X", path).value == 0.3
    assert kit.kit_limits([own], path).max_capacitance == {"x_own": {"Z": kit.Limit(0.2, str(path), 11,
                                                                                     "k_inv/Y/max_capacitance")}}


@pytest.mark.parametrize("old,new,field,message", [
    ("    default_max_transition : 1.5000000000;\n", "", "default_max_transition", "missing"),
    ("default_max_transition : 1.5000000000", "default_max_transition : fast", "default_max_transition",
     "not a number"),
    ("default_max_transition : 1.5000000000", "default_max_transition : 0", "default_max_transition",
     "not a positive"),
    ("            max_capacitance : 0.2000000000;\n", "", "k_inv/Y/max_capacitance", "missing"),
    ("max_capacitance : 0.2000000000", "max_capacitance : 0.2e", "k_inv/Y/max_capacitance", "not a number"),
    ('cell ("k_inv")', 'cell ("k_inv_2")', "k_inv", "no such cell"),
    (KIT_LIKE[KIT_LIKE.index('        }\n    }\n    cell ("k_two")'):], "", "k_inv", "not closed"),     # cut short
])
def test_a_missing_or_garbled_kit_limit_fails(tmp_path, old, new, field, message):
    path = _kit_like(tmp_path, "bad", old, new)
    with pytest.raises(InputError) as e:
        kit.kit_limits([_inv("k_inv")], path)
    assert e.value.file == str(path) and e.value.field == field and message in e.value.message


def test_a_kit_cell_with_two_outputs_neither_of_the_cells_name_fails(tmp_path):
    path = _kit_like(tmp_path, "k")
    with pytest.raises(InputError) as e:
        kit.kit_max_capacitance("k_two", "Z", path)
    assert e.value.field == "k_two" and e.value.line == 17 and "not a single output" in e.value.message


# ---- derate: ratio above the floor, aged minus fresh everywhere ----------------------------------

def _derate_pair(fresh_value, aged_value):
    """An inverter's fresh and aged results that differ only in cell_rise[1][0]."""
    c = cellmod.Cell("x_inv", ["A"], {"Y": "!A"}, "", "g", 1.0, Path("x"))
    i1, i2 = [0.01, 0.1], [0.001, 0.01]
    fresh, aged = _result(c, i1, i2, 1.0), _result(c, i1, i2, 1.0)
    fresh.groups[0][1]["cell_rise"][1, 0] = fresh_value
    aged.groups[0][1]["cell_rise"][1, 0] = aged_value
    return fresh, aged


def _csv_row(text, table, i, j):
    lines = [ln for ln in text.splitlines() if not ln.startswith("#")]
    columns = lines[0].split(",")
    for ln in lines[1:]:
        row = dict(zip(columns, ln.split(",")))
        if (row["table"], row["i"], row["j"]) == (table, str(i), str(j)):
            return row
    raise AssertionError(f"no row {table} {i} {j}")


def test_derate_ratio_and_difference_of_two_known_values():
    # fresh 0.05 ns, aged 0.0565 ns: ratio 0.0565 / 0.05 = 1.13, difference 0.0065 ns = 6.5 ps
    fresh, aged = _derate_pair(0.05, 0.0565)
    rows = liberty.derate_rows([fresh], [aged])
    row = [r for r in rows if r[5] == "cell_rise" and r[6] == 1 and r[7] == 0][0]
    assert row[12] == pytest.approx(1.13) and row[13] == pytest.approx(6.5)
    got = _csv_row(liberty.derate_csv(rows), "cell_rise", 1, 0)
    assert (got["fresh"], got["aged"], got["ratio"], got["aged_minus_fresh_ps"]) == ("0.05", "0.0565", "1.130000",
                                                                                      "6.5000")
    same = _csv_row(liberty.derate_csv(rows), "cell_fall", 1, 0)
    assert (same["ratio"], same["aged_minus_fresh_ps"]) == ("1.000000", "0.0000")


@pytest.mark.parametrize("fresh_value,written", [(liberty.RATIO_FLOOR_NS * (1 - 1e-6), False),
                                                 (liberty.RATIO_FLOOR_NS, False),
                                                 (liberty.RATIO_FLOOR_NS * (1 + 1e-6), True),
                                                 (-0.0005, False)])
def test_the_ratio_is_written_only_above_the_floor(fresh_value, written):
    fresh, aged = _derate_pair(fresh_value, fresh_value + 0.002)
    got = _csv_row(liberty.derate_csv(liberty.derate_rows([fresh], [aged])), "cell_rise", 1, 0)
    assert got["aged_minus_fresh_ps"] == "2.0000"
    if written:
        assert float(got["ratio"]) == pytest.approx((fresh_value + 0.002) / fresh_value, rel=1e-6)
    else:
        assert got["ratio"] == ""


def test_the_derate_header_gives_the_floor_and_its_reason():
    fresh, aged = _derate_pair(0.05, 0.0565)
    lines = liberty.derate_csv(liberty.derate_rows([fresh], [aged]), notes=["a note"]).splitlines()
    assert lines[1] == f"# {liberty.RATIO_NOTE}"
    assert "above 0.01 ns" in lines[1] and "zero crossing" in lines[1]
    assert lines[2] == "# a note"
    assert lines[3].endswith(",fresh,aged,ratio,aged_minus_fresh_ps")


KEY = ("x_inv", "Y", "A", "", "combinational", "cell_rise")
OTHER = ("x_inv", "Y", "A", "", "combinational", "cell_fall")


def _row(key, i, ratio, diff):
    return (*key, i, 0, 0.1 * (i + 1), 0.001, 0.1, 0.1, ratio, diff)


def test_the_worst_ratio_and_difference_in_both_orders():
    """Per arc and table: the row of the largest ratio and, apart from it, that of the largest aged minus
    fresh; a table without a ratio has none; unequal values in both orders."""
    a, b = _row(KEY, 0, 1.10, 3.0), _row(KEY, 1, 1.05, 5.0)
    c, d = _row(OTHER, 0, float("nan"), -1.0), _row(OTHER, 1, float("nan"), -0.5)
    for rows in ([a, b, c, d], [b, a, d, c]):
        got = {key: (by_ratio, by_diff) for key, by_ratio, by_diff in liberty.derate_worst(rows)}
        assert got[KEY] == (a, b)
        assert got[OTHER] == (None, d)


def test_the_first_row_wins_a_tie():
    a, b = _row(KEY, 0, 1.10, 3.0), _row(KEY, 1, 1.10, 3.0)
    assert liberty.derate_worst([a, b]) == [(KEY, a, a)]
    assert liberty.derate_worst([b, a]) == [(KEY, b, b)]


def test_the_report_lists_each_tables_worst_and_fails_without_rows():
    from chardrift import report
    rows = [_row(KEY, 0, 1.10, 3.0), _row(KEY, 1, 1.05, 5.0), _row(OTHER, 0, float("nan"), -1.0)]
    lines = report.worst_table(rows)
    assert "| x_inv | Y | A | - | combinational | cell_rise | 1.100000 | 0.1 ns, 0.001 pF | +5.0000 | " \
           "0.2 ns, 0.001 pF |" in lines
    assert "| x_inv | Y | A | - | combinational | cell_fall | none | fresh at or below 0.01 ns everywhere | " \
           "-1.0000 | 0.1 ns, 0.001 pF |" in lines
    with pytest.raises(ValueError):
        report.worst_table([])


# ---- reading a table whose index is missing or garbled --------------------------------------------

def _one_table_library(tmp_path, index_lines):
    text = ('library ("x") {\n  cell ("c") {\n    pin ("A") { direction : "input"; capacitance : 0.001; }\n'
            '    pin ("Y") {\n      direction : "output";\n      function : "!A";\n      timing () {\n'
            '        related_pin : "A";\n        cell_rise ("t") {\n' + index_lines +
            '          values("0.1, 0.2", "0.3, 0.4");\n        }\n      }\n    }\n  }\n}\n')
    path = tmp_path / "x.lib"
    path.write_text(text)
    return path


@pytest.mark.parametrize("index_lines,message", [
    ('          index_1("0.01, 0.1");\n', "index_2 missing"),
    ('          index_2("0.001, 0.01");\n', "index_1 missing"),
    ('          index_1("0.01, x");\n          index_2("0.001, 0.01");\n', "index_1 is not a list of numbers"),
])
def test_a_missing_or_garbled_index_names_the_library_and_table(tmp_path, index_lines, message):
    path = _one_table_library(tmp_path, index_lines)
    for read in (liberty.read_cells, liberty.library_grids):
        with pytest.raises(InputError) as e:
            read(path)
        assert e.value.file == str(path) and e.value.message == message
        assert e.value.field.startswith("c/Y") and e.value.field.endswith("/cell_rise")


def test_a_whole_index_reads_back(tmp_path):
    path = _one_table_library(tmp_path, '          index_1("0.01, 0.1");\n          index_2("0.001, 0.01");\n')
    assert liberty.library_grids(path) == {"c": ([0.01, 0.1], [0.001, 0.01])}


@pytest.mark.parametrize("index_1,message", [
    ("0.01, 0.1, 0.1", "index_1 repeats the value 0.1"),
    ("0.01, 0.1, 0.05", "index_1 is not increasing: 0.05 follows 0.1"),
    ("0.01, 0.1, 0.0999999999", "index_1 is not increasing: 0.0999999999 follows 0.1"),
    ("0.01, 0.1, nan", "index_1 is not a list of numbers"),
])
def test_a_non_increasing_or_repeated_index_names_the_library_and_table(tmp_path, index_1, message):
    path = _one_table_library(tmp_path, f'          index_1("{index_1}");\n          index_2("0.001, 0.01");\n')
    for read in (liberty.read_cells, liberty.library_grids):
        with pytest.raises(InputError) as e:
            read(path)
        assert (e.value.file, e.value.field, e.value.message) == (str(path), "c/Y/A/cell_rise", message)
    with pytest.raises(InputError) as e:
        liberty.read_table(path, "c", "A", "cell_rise", "Y")
    assert (e.value.file, e.value.field, e.value.message) == (str(path), "c/Y/A/cell_rise", message)


def test_an_index_just_above_the_value_before_reads_back(tmp_path):
    path = _one_table_library(tmp_path, '          index_1("0.01, 0.1, 0.1000000001");\n'
                                        '          index_2("0.001, 0.0010000000001");\n')
    assert liberty.library_grids(path) == {"c": ([0.01, 0.1, 0.1000000001], [0.001, 0.0010000000001])}


def test_a_bad_index_in_a_group_with_when_names_the_condition(root, tmp_path):
    """mux2t's first timing group is A0 to X when !S; its cell_rise gets index_2 with the first two loads
    swapped."""
    text = (root / "libraries" / "hot_cycle.lib").read_text()
    group = text.index('when : "!S";', text.index('cell ("chardrift__mux2t_1")'))
    at = text.index('index_2("', group) + len('index_2("')
    first, second = text[at:].split(", ")[:2]
    path = tmp_path / "mux.lib"
    path.write_text(text[:at] + text[at:].replace(f"{first}, {second}", f"{second}, {first}", 1))
    with pytest.raises(InputError) as e:
        liberty.read_cells(path)
    assert e.value.field == "chardrift__mux2t_1/X/A0/cell_rise when !S"
    assert e.value.message == f"index_2 is not increasing: {first} follows {second}"


def test_a_non_increasing_template_index_fails(root, tmp_path):
    text = (root / "libraries" / "fresh_tt_025C_1v80.lib").read_text()
    template = text.index('lu_table_template ("del_13x13_1")')
    at = text.index('index_1("0.01, 0.0230506, 0.0531329,', template)
    assert at < text.index("cell (")
    path = tmp_path / "template.lib"
    path.write_text(text[:at] + text[at:].replace("0.0230506, 0.0531329,", "0.0531329, 0.0230506,", 1))
    for read in (liberty.read_cells, liberty.library_grids):
        with pytest.raises(InputError) as e:
            read(path)
        assert (e.value.file, e.value.field) == (str(path), "lu_table_template/del_13x13_1")
        assert e.value.message == "index_1 is not increasing: 0.0230506 follows 0.0531329"


def _duplicated(root, tmp_path, cell):
    text = (root / "libraries" / "hot_cycle.lib").read_text()
    start = text.index(f'    cell ("{cell}")')
    end = text.index('\n    cell ("', start + 1) + 1
    doubled = text[:end] + text[start:end] + text[end:]
    path = tmp_path / "doubled.lib"
    path.write_text(doubled)
    return path, doubled[:end].count("\n") + 1


@pytest.mark.parametrize("cell", ["sky130_fd_sc_hd__inv_1", "chardrift__mux2t_1"])
def test_a_cell_defined_twice_fails_at_its_second_definition(root, tmp_path, cell):
    path, line = _duplicated(root, tmp_path, cell)
    for read in (liberty.read_cells, liberty.library_grids):
        with pytest.raises(InputError) as e:
            read(path)
        assert (e.value.file, e.value.line, e.value.field) == (str(path), line, cell)
        assert e.value.message == "the cell is defined twice in the library"
    with pytest.raises(InputError, match="defined twice"):
        liberty.read_table(path, "sky130_fd_sc_hd__buf_1", "A", "cell_rise", "X")
