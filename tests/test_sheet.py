"""chardrift sheet and check sheet: Verilog models against the Liberty text, SDF values against the Liberty
interpolated in the test, the cin-to-cout path in Icarus, and the failures of a bad library, tool or SDF."""

import os
import re
import shutil
import subprocess
import sys

import pytest

from chardrift import cells, kit, liberty, sheet, sheetcheck, verilog
from chardrift.errors import InputError, RunFailed
from chardrift.netlist import Instance, parse_netlist
from listed import require

AGED = "libraries/hot_cycle.lib"
FRESH = "libraries/fresh_tt_025C_1v80.lib"


def need_flow():
    require(("yosys", "sta", "iverilog", "vvp"), ())


@pytest.fixture(scope="module")
def written(tmp_path_factory, root):
    """The sheets of the committed fresh and aged samples, written once."""
    need_flow()
    out = tmp_path_factory.mktemp("sheet")
    for lib in (AGED, FRESH):
        sheet.write_sheet(root / lib, out, plots=False)
    return out


def _cell_block(text, cell):
    start = text.index(f'cell ("{cell}")')
    end = text.find('\n    cell ("', start + 1)
    return text[start:end if end > 0 else len(text)]


def _same_condition(first, second):
    """Whether two Liberty conditions ("" for none) agree on every vector of their pins."""
    if not first or not second:
        return first == second
    first, second = cells.function(first), cells.function(second)
    pins = sorted(first.pins | second.pins)
    return all(cells.evaluate(first, v) == cells.evaluate(second, v) for v in cells.vectors(pins))


def _table(block, pin_related, table, timing_type="combinational", when=None):
    """(index_1, index_2, rows) of a table in a cell's Liberty text, by plain text search; when=None takes
    the first group of that pin and type, a string the group whose `when` means the same ("" for none)."""
    for group in re.findall(r"timing \(\) \{(.*?)\n            \}", block, re.S):
        has = re.search(r'when : "([^"]*)";', group)
        if when is not None and not _same_condition(has.group(1) if has else "", when):
            continue
        if f'related_pin : "{pin_related}";' in group and f'timing_type : "{timing_type}";' in group:
            m = re.search(rf'{table} \("[^"]*"\) \{{\s*index_1\("([^"]*)"\);\s*index_2\("([^"]*)"\);\s*'
                          rf'values\((.*?)\);', group, re.S)
            rows = [[float(v) for v in r.split(",")] for r in re.findall(r'"([^"]*)"', m.group(3))]
            return ([float(v) for v in m.group(1).split(",")], [float(v) for v in m.group(2).split(",")], rows)
    raise AssertionError(f"no {table} of {pin_related} ({timing_type})")


def _pin_cap(block, pin, kind="capacitance"):
    m = re.search(rf'pin \("{pin}"\) \{{.*?\n            {kind} : ([0-9.]+);', block, re.S)
    return float(m.group(1))


def _specify(module_text):
    """{(pin, out): [delays]} of a module's specify paths."""
    return {(m.group(1), m.group(2)): [float(v) for v in m.group(3).split(",")]
            for m in re.finditer(r"\((\w+) [-+]?=> (\w+)\) = \(([^)]*)\);", module_text)}


# ---- Verilog models against the Liberty text --------------------------------------------------------

def test_inv_1_module_against_the_liberty_text(written, root):
    """inv_1 of the aged sample: its largest input capacitance times 4 is nearest index_2[7] (9.52 fF);
    the specify path holds cell_rise[0][7] and cell_fall[0][7] of the Liberty text, in that order."""
    block = _cell_block((root / AGED).read_text(), "sky130_fd_sc_hd__inv_1")
    cap = _pin_cap(block, "A")
    i1, i2, rise = _table(block, "A", "cell_rise")
    _, _, fall = _table(block, "A", "cell_fall")
    j = min(range(len(i2)), key=lambda k: abs(i2[k] - 4 * cap))
    assert j == 7 and i2[j] == pytest.approx(0.00952062)
    text = (written / "sheet" / "hot_cycle" / "verilog" / "sky130_fd_sc_hd__inv_1.v").read_text()
    assert _specify(text) == {("A", "Y"): [pytest.approx(rise[0][j], abs=1e-7), pytest.approx(fall[0][j], abs=1e-7)]}
    assert rise[0][j] != fall[0][j]
    assert "(A -=> Y)" in text and "assign Y = ~A;" in text


def test_einvp_module_carries_six_three_state_delays(written, root):
    """TE -> Z: (01, 10, 0z, z1, 1z, z0) = (enable rise, enable fall, disable rise, enable rise, disable
    fall, enable fall) at the named point; A -> Z only while TE is high."""
    block = _cell_block((root / AGED).read_text(), "chardrift__einvp_1")
    cap = max(_pin_cap(block, "A"), _pin_cap(block, "TE"))
    i1, i2, en_rise = _table(block, "TE", "cell_rise", "three_state_enable")
    _, _, en_fall = _table(block, "TE", "cell_fall", "three_state_enable")
    _, _, dis_rise = _table(block, "TE", "cell_rise", "three_state_disable")
    _, _, dis_fall = _table(block, "TE", "cell_fall", "three_state_disable")
    j = min(range(len(i2)), key=lambda k: abs(i2[k] - 4 * cap))
    text = (written / "sheet" / "hot_cycle" / "verilog" / "chardrift__einvp_1.v").read_text()
    want = [en_rise[0][j], en_fall[0][j], dis_rise[0][j], en_rise[0][j], dis_fall[0][j], en_fall[0][j]]
    assert _specify(text)[("TE", "Z")] == [pytest.approx(v, abs=1e-7) for v in want]
    assert len(set(want)) == 4
    assert "if (TE) (A -=> Z)" in text and "bufif1 (Z, ~A, ~(~TE));" in text


@pytest.mark.parametrize("lib", [AGED, FRESH])
def test_every_model_of_both_samples_against_the_liberty_text(written, root, lib):
    """Every specify path of every model: the Liberty entries at the first slew and the load nearest 4 x
    the largest input capacitance, by text search; this stands in for signoff, which judges one set of
    models a configuration."""
    text = (root / lib).read_text()
    name = re.search(r'library \("([^"]+)"\)', text).group(1)
    models = sorted((written / "sheet" / name / "verilog").glob("*.v"))
    assert len(models) == 8
    for model in models:
        block = _cell_block(text, model.stem)
        caps = [float(c) for c in re.findall(r'direction : "input";\s*capacitance : ([0-9.]+);', block)]
        paths = re.findall(r"^    (?:if \((.*?)\) )?\((\w+) [-+]?=> (\w+)\) = \(([^)]*)\);$",
                           model.read_text(), re.M)
        assert caps and paths, model
        for condition, pin, out, values in paths:
            # the model brackets every operation, so its condition is read back as Liberty and matched by meaning
            # the model brackets every operation ("(~A0 & A1)"), the Liberty writes "!A0&A1"
            when = re.sub(r"\s", "", condition.replace("~", "!"))
            if when.startswith("(") and when.endswith(")"):
                when = when[1:-1]
            got = [float(v) for v in values.split(",")]
            i2 = _table(block, pin, "cell_rise", "three_state_enable" if len(got) == 6 else "combinational")[1]
            j = min(range(len(i2)), key=lambda k: abs(i2[k] - 4 * max(caps)))
            if len(got) == 2:
                want = [_table(block, pin, f"cell_{e}", "combinational", when)[2][0][j] for e in ("rise", "fall")]
            else:
                en = [_table(block, pin, f"cell_{e}", "three_state_enable")[2][0][j] for e in ("rise", "fall")]
                dis = [_table(block, pin, f"cell_{e}", "three_state_disable")[2][0][j] for e in ("rise", "fall")]
                want = [en[0], en[1], dis[0], en[0], dis[1], en[1]]
            assert got == [pytest.approx(w, abs=1e-7) for w in want], (model.name, pin, condition)


def test_named_point_takes_the_nearest_load_either_side():
    timing = liberty.LibTiming("Y", "A", "negative_unate", "combinational", "",
                               {"cell_rise": ([0.01, 0.1], [0.001, 0.004, 0.009], [[1, 2, 3], [4, 5, 6]])})
    near = lambda cap: verilog.named_point(liberty.LibCell("c", {"A": cap}, {"Y": ("!A", "")}, [timing]))[1]
    # 4 x cap against the loads 1, 4 and 9 fF: midpoints at 2.5 and 6.5 fF
    assert near(0.0006249) == 0 and near(0.0006251) == 1
    assert near(0.0016249) == 1 and near(0.0016251) == 2
    assert near(0.0001) == 0 and near(0.1) == 2
    assert near(0.000625) == 0          # a tie takes the smaller load


def test_a_module_whose_function_differs_from_cells_yaml_fails(root):
    (lib_cell,) = [c for c in liberty.read_cells(root / AGED) if c.name == "sky130_fd_sc_hd__inv_1"]
    (cell,) = cells.load_cells(root / "cells", ["sky130_fd_sc_hd__buf_1"])
    cell.name = lib_cell.name
    cell.outputs = {"Y": cell.outputs["X"]}         # buf_1's function on inv_1's output pin
    with pytest.raises(InputError, match="function differs"):
        verilog.module(cell, lib_cell, "hot_cycle", AGED)


# ---- SDF values against the Liberty, interpolated in the test ---------------------------------------------------------

def _bilinear_here(i1, i2, rows, x, y):
    a = next(k for k in range(len(i1) - 1) if i1[k] <= x <= i1[k + 1])
    b = next(k for k in range(len(i2) - 1) if i2[k] <= y <= i2[k + 1])
    u = (x - i1[a]) / (i1[a + 1] - i1[a])
    v = (y - i2[b]) / (i2[b + 1] - i2[b])
    return ((1 - u) * (1 - v) * rows[a][b] + (1 - u) * v * rows[a][b + 1]
            + u * (1 - v) * rows[a + 1][b] + u * v * rows[a + 1][b + 1])


def test_bus2_enable_iopath_against_the_liberty_and_no_disable(written, root):
    """u_drv0's TE is the port en, driven by the 0.122474 ns ramp; the bus carries the inv_1 input and
    both einvp outputs. The SDF's TE -> Z pair is the enable cell_rise and cell_fall there (OpenSTA 3.1.0
    writes no disable delay: sdf:bus2:disable on signoff/pending)."""
    text = (root / AGED).read_text()
    einvp = _cell_block(text, "chardrift__einvp_1")
    slew = 0.122474
    want = []
    for edge in ("rise", "fall"):
        # OpenSTA loads a rising output with the rise capacitance of the net's pins, a falling one with the fall
        load = (_pin_cap(_cell_block(text, "sky130_fd_sc_hd__inv_1"), "A", f"{edge}_capacitance")
                + 2 * _pin_cap(einvp, "Z", f"{edge}_capacitance"))
        i1, i2, rows = _table(einvp, "TE", f"cell_{edge}", "three_state_enable")
        want.append(_bilinear_here(i1, i2, rows, slew, load))
    sdf_text = (written / "sheet" / "hot_cycle" / "bus2.sdf").read_text()
    line = re.search(r"\(INSTANCE u_drv0\).*?\(IOPATH TE Z ([^\n]*)\)\n", sdf_text, re.S).group(1)
    triples = re.findall(r"\(([^)]*)\)", line)
    assert len(triples) == 2, line
    got = [float(t.split(":")[1]) for t in triples]
    assert got == [pytest.approx(w, abs=2e-6) for w in want]
    assert got[0] != got[1]
    assert any(ln.startswith("sdf:bus2:disable ") for ln in (root / "signoff/pending").read_text().splitlines())


def test_adder8_iopath_of_an_input_inverter_against_the_liberty(written, root):
    """An inv_1 of adder8 whose input is a port bit (slew 0.122474 ns) and whose output drives only cell
    inputs: its SDF IOPATH equals the Liberty's cell_rise and cell_fall at that slew and the summed input
    capacitance of its loads."""
    folder = written / "sheet" / "hot_cycle"
    instances = parse_netlist((folder / "adder8.v").read_text())
    lib_text = (root / AGED).read_text()
    ports = re.compile(r"^(a|b)\[\d\]$|^cin$")
    outputs = {"cout"} | {f"sum[{k}]" for k in range(8)}
    for inst in instances:
        if inst.cell == "sky130_fd_sc_hd__inv_1" and ports.match(inst.pins["A"]) and inst.pins["Y"] not in outputs:
            break
    else:
        raise AssertionError("no inv_1 on a port bit in adder8")
    block = _cell_block(lib_text, "sky130_fd_sc_hd__inv_1")
    want = []
    for edge in ("rise", "fall"):
        load = sum(_pin_cap(_cell_block(lib_text, other.cell), pin, f"{edge}_capacitance")
                   for other in instances for pin, net in other.pins.items()
                   if net == inst.pins["Y"] and pin not in ("Y", "X"))
        want.append(_bilinear_here(*_table(block, "A", f"cell_{edge}"), 0.122474, load))
    sdf = sheetcheck.parse_sdf((folder / "adder8.sdf").read_text())
    got = sdf.iopath[(inst.name, "A", "Y")]
    assert list(got) == [pytest.approx(w, abs=2e-6) for w in want], inst.name


# ---- Icarus on adder8 -------------------------------------------------------------------------------

def test_check_sheet_passes_on_the_samples(written, root):
    rows = sheetcheck.check_sheet(root / AGED, written) + sheetcheck.check_sheet(root / FRESH, written)
    print("\n" + sheetcheck.report(rows))
    assert [r.passed for r in rows] == [True] * 4
    assert all(r.stages >= 9 for r in rows)       # cin ripples through every bit
    aged, fresh = rows[0].simulated, rows[2].simulated
    assert aged > fresh


def test_a_swapped_rise_and_fall_in_one_specify_path_is_caught(written, root, tmp_path):
    """A copy of the aged sheet whose nand2_1 model has rise and fall swapped on the first nand2_1 pin
    of the cin-to-cout path: the run on the specify delays misses."""
    copy = tmp_path / "sheet" / "hot_cycle"
    shutil.copytree(written / "sheet" / "hot_cycle", copy)
    shutil.rmtree(copy / "check", ignore_errors=True)
    _, (_, steps) = sheetcheck.adder_paths(root / AGED, copy)
    cell_of = {i.name: i.cell for i in parse_netlist((copy / "adder8.v").read_text())}
    inst, pin, out = next((s[0], s[1], s[2]) for s in steps if cell_of[s[0]] == "sky130_fd_sc_hd__nand2_1")
    model = copy / "verilog" / "sky130_fd_sc_hd__nand2_1.v"
    text = model.read_text()
    m = re.search(rf"\({pin} -=> {out}\) = \(([^,]+), ([^)]+)\);", text)
    assert m and m.group(1) != m.group(2)
    model.write_text(text.replace(m.group(0), f"({pin} -=> {out}) = ({m.group(2)}, {m.group(1)});"))
    rows = sheetcheck.check_sheet(root / AGED, tmp_path)
    assert rows[0].passed and not rows[1].passed, sheetcheck.report(rows)


def test_path_delay_on_a_hand_netlist():
    """cin -> inverter u1 -> nand u2 (its other input a[0] held high) -> cout: rising cin, n1 falls 10 ps
    later, and cout rises 30 ps after that plus a 2 ps net into u2/A, 42 ps in all."""
    outputs = {"inv": {"Y": ("!A", "")}, "nand": {"Y": ("!(A&B)", "")}}
    nets = [Instance("inv", "u1", {"A": "cin", "Y": "n1"}),
            Instance("nand", "u2", {"A": "n1", "B": "a[0]", "Y": "cout"})]
    delays = {("u1", "fall"): 0.010, ("u2", "rise"): 0.030}
    total, steps = sheetcheck.path_delay(
        nets, outputs, ["a[0]", "cin"], lambda inst, pin, out, edge: delays[(inst.name, edge)],
        lambda driver, load: 0.002 if load == "u2/A" else 0.0, "cin", "cout",
        {"a": 1, "cin": 0}, {"a": 1, "cin": 1})
    assert total == pytest.approx(0.042)
    assert [(s[0], s[3]) for s in steps] == [("u1", "fall"), ("u2", "rise")]


def test_icarus_sdf_drops_zero_bus_interconnects_and_fails_on_others():
    raw = (" (VOLTAGE 1.800::1.800)\n (TEMPERATURE 25.000::25.000)\n"
           "    (INTERCONNECT a[7] _075_/A (0.000000:0.000000:0.000000))\n"
           "    (INTERCONNECT _075_/Y _076_/A (0.000000:0.000000:0.000000))\n")
    text = sheet.icarus_sdf(raw)
    assert "a[7]" not in text and "_075_/Y _076_/A" in text
    assert "(VOLTAGE 1.800:1.800:1.800)" in text and "(TEMPERATURE 25.000:25.000:25.000)" in text
    assert text.startswith("// Edited by chardrift sheet")
    with pytest.raises(RunFailed, match="non-zero INTERCONNECT"):
        sheet.icarus_sdf(raw.replace("a[7] _075_/A (0.000000:0.000000:0.000000)", "a[7] _075_/A (0.001:0.001:0.001)"))


def test_parse_sdf_takes_the_value_asked_for_and_fails_without_it():
    text = " (INSTANCE u1)\n    (IOPATH A Y (0.1:0.2:0.3) (0.4:0.5:0.6))\n"
    assert sheetcheck.parse_sdf(text, which="max").iopath[("u1", "A", "Y")] == (0.3, 0.6)
    assert sheetcheck.parse_sdf(text).iopath[("u1", "A", "Y")] == (0.2, 0.5)
    with pytest.raises(InputError, match="no maximum value"):
        sheetcheck.parse_sdf(" (INSTANCE u1)\n    (IOPATH A Y (0.1:0.2:) (0.4:0.5:0.6))\n", which="max")


def test_parse_sdf_without_a_typical_value_fails():
    with pytest.raises(InputError, match="no typical value"):
        sheetcheck.parse_sdf(" (INSTANCE u1)\n    (IOPATH A Y (0.1::0.1) (0.2::0.2))\n")
    with pytest.raises(InputError, match="no IOPATH"):
        sheetcheck.parse_sdf("(DELAYFILE)\n")


def test_an_sdf_that_icarus_rejects_fails(written, root, tmp_path):
    """OpenSTA's own SDF, with the bused INTERCONNECT entries Icarus cannot place: VPI errors fail the run."""
    copy = tmp_path / "sheet" / "hot_cycle"
    shutil.copytree(written / "sheet" / "hot_cycle", copy)
    shutil.rmtree(copy / "check", ignore_errors=True)
    shutil.copy(copy / "logs" / "adder8.opensta.sdf", copy / "adder8.sdf")
    with pytest.raises(RunFailed, match="VPI error|SDF ERROR"):
        sheetcheck.icarus_delay(copy, tmp_path / "run", True)


# ---- Icarus on the SDF's maximum values against OpenSTA's arrival ------------------------------------

def test_icarus_on_maximum_values_meets_the_opensta_arrival(written, root):
    """Both samples, rising and falling cin: Icarus -Tmax within 1 ps of OpenSTA's arrival of the same path,
    and the typical values (the midpoint of min and max) more than 1 ps short of it, so the check tells
    the two apart."""
    for lib in (AGED, FRESH):
        rows = sheetcheck.check_arrivals(root / lib, written)
        print("\n" + sheetcheck.report_arrivals(rows))
        assert [(r.edge, r.passed) for r in rows] == [("rise", True), ("fall", True)]
        assert all(r.stages >= 9 for r in rows)
        folder = written / "sheet" / liberty.library_name(root / lib)
        typical = sheetcheck.icarus_delays(folder, folder / "check" / "icarus_sdf_typ", True)
        for r in rows:
            assert r.arrival - typical[r.edge] > sheetcheck.PATH_LIMIT_NS, (lib, r.edge, typical)


def _arrival_row(simulated, arrival=1.0):
    return sheetcheck.ArrivalRow("lib", "rise", simulated, arrival, 14)


@pytest.mark.parametrize("difference,ok", [(0.00099, True), (0.00101, False), (-0.00099, True), (-0.00101, False)])
def test_arrival_limit_just_past_one_ps_either_side(difference, ok):
    assert _arrival_row(1.0 + difference).passed is ok
    assert _arrival_row(1.0, 1.0 - difference).passed is ok


def test_an_arrival_without_a_value_fails():
    assert not _arrival_row(float("nan")).passed
    assert not _arrival_row(1.0, float("nan")).passed


ARRIVAL = """Startpoint: cin (input port)
Endpoint: cout (output port)
Path Group: unconstrained
Path Type: max

        Cap        Slew       Delay        Time   Description
---------------------------------------------------------------------------------------
                           0.000000    0.000000 v input external delay
   0.004085    0.122474    0.000000    0.000000 v cin (in)
               0.122474    0.000000    0.000000 v _107_/A (sky130_fd_sc_hd__nand3_1)
   0.006058    0.093257    0.120153    0.120153 ^ _107_/Y (sky130_fd_sc_hd__nand3_1)
               0.093257    0.000000    0.120153 ^ _108_/B (sky130_fd_sc_hd__nand2_1)
   0.009521    0.035805    0.047913    0.168066 v _108_/Y (sky130_fd_sc_hd__nand2_1)
               0.035805    0.000000    0.168066 v cout (out)
                                       0.168066   data arrival time
---------------------------------------------------------------------------------------
(Path is unconstrained)

"""
ARRIVAL_PINS = [("cin", "fall"), ("_107_/A", "fall"), ("_107_/Y", "rise"), ("_108_/B", "rise"), ("_108_/Y", "fall"),
                ("cout", "fall")]


def test_an_arrival_report_is_read_with_its_pins_and_edges():
    assert sheetcheck.parse_arrival(ARRIVAL) == (0.168066, ARRIVAL_PINS)
    steps = [("_107_", "A", "Y", "rise", 0.120153, 0.0), ("_108_", "B", "Y", "fall", 0.047913, 0.0)]
    assert sheetcheck.path_pins(steps, "fall") == ARRIVAL_PINS


@pytest.mark.parametrize("cut", ["Startpoint:", "Endpoint:", "Path Type:", "data arrival time", "_108_/Y (sky130",
                                 "cout (out)", "cin (in)"])
def test_an_arrival_report_without_a_section_fails(cut):
    text = "\n".join(ln for ln in ARRIVAL.splitlines() if cut not in ln)
    with pytest.raises(RunFailed):
        sheetcheck.parse_arrival(text)


@pytest.mark.parametrize("garble", [
    lambda t: "",
    lambda t: "No paths found.\n",
    lambda t: t + t,
    lambda t: t.replace("(Path is unconstrained)", "(Path is unconstrained)\nWarning: cout has no load"),
    lambda t: t.replace("0.168066   data arrival", "0.168067   data arrival"),
    lambda t: t.replace("0.047913    0.168066 v _108_/Y", "0.047913    0.16806x v _108_/Y"),
    lambda t: t.replace("Path Type: max", "Path Type: min"),
])
def test_a_garbled_arrival_report_fails(garble):
    with pytest.raises(RunFailed):
        sheetcheck.parse_arrival(garble(ARRIVAL))


def test_opensta_writing_no_arrival_report_fails(tmp_path, monkeypatch):
    """A stand-in sta that exits 0 and writes no report file."""
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    (bin_dir / "sta").write_text("#!/bin/sh\nexit 0\n")
    (bin_dir / "sta").chmod(0o755)
    monkeypatch.setenv("PATH", f"{bin_dir}:{os.environ['PATH']}")
    with pytest.raises(RunFailed, match="wrote no report"):
        sheetcheck.sta_arrival(AGED, tmp_path, ARRIVAL_PINS, 0.122474, 0.00952062, tmp_path)


def test_an_arrival_of_another_path_fails(written, root):
    """The path Icarus runs with the edge at one pin turned over: OpenSTA has no such path, and the check
    fails rather than take the report's longest path."""
    folder = written / "sheet" / "hot_cycle"
    (_, steps), _ = sheetcheck.adder_paths(root / AGED, folder, "max", "rise")
    pins = sheetcheck.path_pins(steps, "rise")
    pin, edge = pins[2]
    pins[2] = (pin, "rise" if edge == "fall" else "fall")
    with pytest.raises(RunFailed):
        sheetcheck.sta_arrival(root / AGED, folder, pins, 0.122474, 0.00952062, folder / "check")


# ---- bad input and missing tools --------------------------------------------------------------------

def _chardrift(args, cwd, env=None):
    return subprocess.run([sys.executable, "-m", "chardrift", *args], cwd=cwd, capture_output=True, text=True,
                          env={**os.environ, **(env or {})})


def test_a_missing_or_garbled_library_is_exit_2(root, tmp_path):
    r = _chardrift(["sheet", "--lib", str(tmp_path / "none.lib"), "--out", str(tmp_path)], root)
    assert r.returncode == 2 and "none.lib" in r.stderr, r.stderr
    garbled = tmp_path / "garbled.lib"
    garbled.write_text((root / AGED).read_text()[:5000])
    r = _chardrift(["sheet", "--lib", str(garbled), "--out", str(tmp_path)], root)
    assert r.returncode == 2 and "garbled.lib" in r.stderr, r.stderr
    assert not (tmp_path / "sheet" / "hot_cycle").exists()


def test_a_library_name_that_cannot_name_a_folder_is_exit_2(root, tmp_path):
    lib = tmp_path / "up.lib"
    lib.write_text((root / AGED).read_text().replace('library ("hot_cycle")', 'library ("../up")', 1))
    r = _chardrift(["sheet", "--lib", str(lib), "--out", str(tmp_path / "out")], root)
    assert r.returncode == 2 and "cannot name a folder" in r.stderr, r.stderr
    assert not (tmp_path / "up").exists()


def test_a_cell_missing_from_cells_yaml_is_exit_2(root, tmp_path):
    cells_dir = tmp_path / "cells"
    shutil.copytree(root / "cells", cells_dir)
    text = (cells_dir / "cells.yaml").read_text()
    start = text.index("  chardrift__einvp_1:")
    (cells_dir / "cells.yaml").write_text(text[:start])
    r = _chardrift(["sheet", "--lib", str(root / AGED), "--out", str(tmp_path), "--cells-dir", str(cells_dir)], root)
    assert r.returncode == 2 and "chardrift__einvp_1" in r.stderr and "cells.yaml" in r.stderr, r.stderr
    assert not (tmp_path / "sheet" / "hot_cycle").exists()


@pytest.mark.parametrize("missing", ["yosys", "sta"])
def test_sheet_without_a_tool_fails_and_leaves_no_sheet(root, tmp_path, missing):
    need_flow()
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    for name in ("yosys", "sta", "iverilog", "vvp", "yosys-abc"):
        if name != missing and shutil.which(name):
            (bin_dir / name).symlink_to(shutil.which(name))
    r = _chardrift(["sheet", "--lib", str(root / AGED), "--out", str(tmp_path), "--no-plots"], root,
                   {"PATH": f"{bin_dir}:{os.path.dirname(sys.executable)}"})
    assert r.returncode == 1 and f"{missing} is not on PATH" in r.stderr, r.stderr
    assert not (tmp_path / "sheet" / "hot_cycle").exists()


def test_check_sheet_without_iverilog_fails(written, root, tmp_path):
    need_flow()
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    for name in ("yosys", "sta", "vvp"):
        (bin_dir / name).symlink_to(shutil.which(name))
    r = _chardrift(["check", "sheet", "--lib", str(root / AGED), "--out", str(written)], root,
                   {"PATH": f"{bin_dir}:{os.path.dirname(sys.executable)}"})
    assert r.returncode == 1 and "iverilog is not on PATH" in r.stderr, r.stderr


FAKE = {"yosys": "#!/bin/sh\necho 'ERROR: Parser error in line 1'\nexit 1\n",
        "sta": "#!/bin/sh\necho 'Warning: hot_cycle.lib line 5, unknown attribute'\nexit 0\n"}


@pytest.mark.parametrize("broken", ["yosys", "sta"])
def test_a_tool_error_names_its_log_and_leaves_no_sheet(root, tmp_path, broken):
    """A stand-in yosys that fails, or an sta that exits 0 with a warning: exit 1, the message names the log
    under <library>.failed, which holds the tool's words, and no sheet stands under the final name."""
    need_flow()
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    for name in ("yosys", "sta", "yosys-abc"):
        if name == broken:
            (bin_dir / name).write_text(FAKE[name])
            (bin_dir / name).chmod(0o755)
        elif shutil.which(name):
            (bin_dir / name).symlink_to(shutil.which(name))
    r = _chardrift(["sheet", "--lib", str(root / AGED), "--out", str(tmp_path), "--no-plots"], root,
                   {"PATH": f"{bin_dir}:{os.path.dirname(sys.executable)}"})
    assert r.returncode == 1, r.stderr
    log = re.search(r"\(log (\S+)\)", r.stderr).group(1)
    assert "hot_cycle.failed" in log and os.path.isfile(log), r.stderr
    assert ("ERROR: Parser error" if broken == "yosys" else "unknown attribute") in open(log).read()
    assert not (tmp_path / "sheet" / "hot_cycle").exists()


def test_a_library_that_char_did_not_write_is_exit_2(root, tmp_path):
    """Without the header comment, or with one that has no 'generated by: chardrift char' line: exit 2
    naming the file and the header, before the library is parsed."""
    text = (root / AGED).read_text()
    bare = tmp_path / "bare.lib"
    bare.write_text(text[text.index("*/") + 3:])
    other = tmp_path / "other.lib"
    other.write_text(text.replace(" * generated by: chardrift char", " * generated by: another tool"))
    for lib in (bare, other):
        for command in (["sheet"], ["check", "sheet"]):
            r = _chardrift([*command, "--lib", str(lib), "--out", str(tmp_path / "out")], root)
            assert r.returncode == 2 and f"{lib}" in r.stderr and "header" in r.stderr, r.stderr
            assert "not a library that chardrift char wrote" in r.stderr, r.stderr
    assert not (tmp_path / "out" / "sheet").exists()


def test_the_kit_library_is_exit_2_at_once(root, tmp_path):
    """The kit's own tt Liberty (12.8 MB) is turned away from its first line, long before a parse would end."""
    lib = kit.kit_liberty("tt_025C_1v80")
    for command in (["sheet", "--no-plots"], ["check", "sheet"]):
        r = subprocess.run([sys.executable, "-m", "chardrift", *command, "--lib", str(lib), "--out",
                            str(tmp_path / "out")], cwd=root, capture_output=True, text=True, timeout=20)
        assert r.returncode == 2 and f"{lib}:1: header" in r.stderr, r.stderr
        assert "Traceback" not in r.stderr
    assert not (tmp_path / "out" / "sheet").exists()


@pytest.mark.parametrize("design,kind", [("adder8", "sdf"), ("bus2", "sdf"), ("adder8", "v")])
def test_check_sheet_names_a_missing_file_of_a_built_design(written, root, tmp_path, design, kind):
    """sheet.md says the design was built: the check names the missing file and the sheet.md line."""
    copy = tmp_path / "sheet" / "hot_cycle"
    shutil.copytree(written / "sheet" / "hot_cycle", copy)
    (copy / f"{design}.{kind}").unlink()
    with pytest.raises(InputError) as e:
        sheetcheck.check_sheet(root / AGED, tmp_path)
    assert e.value.file == str(copy / f"{design}.{kind}") and e.value.field == design
    assert "sheet.md line" in str(e.value) and "was built" in str(e.value)
    r = _chardrift(["check", "sheet", "--lib", str(root / AGED), "--out", str(tmp_path)], root)
    assert r.returncode == 2 and f"{copy / f'{design}.{kind}'}" in r.stderr, r.stderr
    assert "not built" not in r.stderr


def test_check_sheet_on_a_sheet_md_without_its_table_fails(written, root, tmp_path):
    copy = tmp_path / "sheet" / "hot_cycle"
    shutil.copytree(written / "sheet" / "hot_cycle", copy)
    text = (copy / "sheet.md").read_text()
    (copy / "sheet.md").write_text(text.replace("| bus2 | yes |\n", ""))
    with pytest.raises(InputError, match="bus2: no row"):
        sheetcheck.check_sheet(root / AGED, tmp_path)


def test_check_sheet_says_why_adder8_was_not_built(written, root, tmp_path):
    copy = tmp_path / "sheet" / "hot_cycle"
    shutil.copytree(written / "sheet" / "hot_cycle", copy)
    text = (copy / "sheet.md").read_text()
    (copy / "sheet.md").write_text(text.replace("| adder8 | yes |", "| adder8 | no: the library has no "
                                                                    "sky130_fd_sc_hd__buf_1 |"))
    (copy / "adder8.sdf").unlink()
    with pytest.raises(RunFailed, match="adder8 was not built, the library has no sky130_fd_sc_hd__buf_1"):
        sheetcheck.check_sheet(root / AGED, tmp_path)


# ---- a library with a cell twice or a bad index, and the cell folder of check sheet -------------------

INV = "sky130_fd_sc_hd__inv_1"


def _bad_library(root, tmp_path, kind):
    """The aged sample with inv_1 twice, or with inv_1's index_1 swapped or repeated at its second and
    third slews in every table; the line where inv_1 begins again."""
    text = (root / AGED).read_text()
    start = text.index(f'    cell ("{INV}")')
    end = text.index('\n    cell ("', start + 1) + 1
    block = text[start:end]
    if kind == "twice":
        text = text[:end] + block + text[end:]
    else:
        new = "0.0531329, 0.0230506," if kind == "swapped" else "0.0230506, 0.0230506,"
        text = text[:start] + block.replace("0.0230506, 0.0531329,", new) + text[end:]
    lib = tmp_path / f"{kind}.lib"
    lib.write_text(text)
    return lib, text[:end].count("\n") + 1


def _marking_tools(tmp_path):
    """A PATH whose yosys and sta only leave a marker file, so a test sees whether either was started."""
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    for name in ("yosys", "sta", "iverilog", "vvp"):
        (bin_dir / name).write_text(f"#!/bin/sh\ntouch {tmp_path / 'marker'}\nexit 1\n")
        (bin_dir / name).chmod(0o755)
    return {"PATH": f"{bin_dir}:{os.path.dirname(sys.executable)}"}


@pytest.mark.parametrize("kind,field,message", [
    ("twice", INV, "the cell is defined twice in the library"),
    ("swapped", f"{INV}/Y/A/cell_rise", "index_1 is not increasing: 0.0230506 follows 0.0531329"),
    ("repeated", f"{INV}/Y/A/cell_rise", "index_1 repeats the value 0.0230506"),
])
def test_a_cell_twice_or_a_bad_index_is_exit_2_before_any_tool(root, tmp_path, kind, field, message):
    lib, line = _bad_library(root, tmp_path, kind)
    where = f"{lib}:{line}" if kind == "twice" else f"{lib}"
    env = _marking_tools(tmp_path)
    for command in (["sheet", "--no-plots"], ["check", "sheet"]):
        r = _chardrift([*command, "--lib", str(lib), "--out", str(tmp_path / "out"), "--build",
                        str(tmp_path / "build")], root, env)
        assert r.returncode == 2, r.stderr
        assert r.stderr == f"chardrift: input error: {where}: {field}: {message}\n"
    assert not (tmp_path / "marker").exists()
    assert not (tmp_path / "out" / "sheet").exists()


def test_check_sheet_fails_on_a_cell_folder_without_a_library_cell_before_icarus(written, root, tmp_path,
                                                                                 monkeypatch, capsys):
    from chardrift import cli

    def not_reached(*args, **kwargs):
        raise AssertionError("a tool was started")
    cells_dir = tmp_path / "my cells"
    shutil.copytree(root / "cells", cells_dir)
    text = (cells_dir / "cells.yaml").read_text()
    (cells_dir / "cells.yaml").write_text(text[:text.index("  chardrift__einvp_1:")])
    monkeypatch.setattr(sheetcheck, "read_back", not_reached)
    monkeypatch.setattr(sheetcheck, "icarus_delays", not_reached)
    code = cli.main(["check", "sheet", "--lib", str(root / AGED), "--out", str(written), "--cells-dir",
                     str(cells_dir), "--build", str(tmp_path / "build"), "--jobs", "1"])
    assert code == 2
    assert capsys.readouterr().err == (f"chardrift: input error: {cells_dir / 'cells.yaml'}: cells: not in "
                                       "cells.yaml: chardrift__einvp_1\n")


def test_the_sheet_names_the_cell_folder_it_was_written_with(root, tmp_path):
    need_flow()
    cells_dir = tmp_path / "my cells"
    shutil.copytree(root / "cells", cells_dir)
    final, _ = sheet.write_sheet(root / FRESH, tmp_path / "out", cells_dir, plots=False)
    line = (final / "sheet.md").read_text().splitlines()[2]
    assert line == f"Written by `chardrift sheet --lib {root / FRESH} --cells-dir '{cells_dir}'`."
