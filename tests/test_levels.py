"""Measurement levels come from the Liberty header (architecture, section 8): delay and slew
thresholds and slew_derate_from_library; a unit or level the writer cannot carry is an input error.
The model-section reader fails on a line it cannot place."""

import dataclasses
from pathlib import Path

import pytest

from chardrift import arcs, char, decks, kit
from chardrift.cells import Cell
from chardrift.errors import InputError
from conftest import need_tools

CASES = Path(__file__).resolve().parent / "cases"
H1090 = CASES / "header_slew_10_90.lib"


def test_levels_of_the_kit_and_of_the_10_90_copy():
    kit_lv = kit.levels(kit.kit_header())
    assert (kit_lv.slew_lower_rise, kit_lv.slew_upper_rise, kit_lv.derate) == (0.2, 0.8, 1.0)
    lv = kit.levels(kit.kit_header(H1090))
    assert (lv.slew_lower_fall, lv.slew_upper_fall, lv.input_rise, lv.output_fall) == (0.1, 0.9, 0.5, 0.5)
    # a ramp of table slew 0.3 ns runs rail to rail in 0.3/0.6 ns (20/80) and 0.3/0.8 ns (10/90)
    assert kit_lv.ramp(0.3, "rise") == pytest.approx(0.5)
    assert lv.ramp(0.3, "fall") == pytest.approx(0.375)
    assert dataclasses.replace(lv, derate=0.5).ramp(0.3, "rise") == pytest.approx(0.1875)


def _ideal_cell(tmp_path, inverting):
    """A cell whose output is an ideal copy (or rail-to-rail inverse) of its input ramp."""
    net = tmp_path / ("ideal_inv.spice" if inverting else "ideal_buf.spice")
    e = "E1 Y 0 VPWR A 1" if inverting else "E1 Y 0 A 0 1"
    text = f".subckt ideal A VGND VNB VPB VPWR Y\n{e}\n.ends\n"
    net.write_text(text)
    return Cell("ideal", ["A"], {"Y": "!A" if inverting else "A"}, False, "g", 1.0, net,
                ports=["A", "VGND", "VNB", "VPB", "VPWR", "Y"], subckt_text=text), net


def _measure(tmp_path, cell, net, levels, in_edge, out_edge, slew):
    devices = tmp_path / "none.spice"
    devices.write_text("* no devices\n")
    arc = arcs.Arc("Y", "A", {}, in_edge, out_edge)
    deck = decks.delay_deck(cell, arc, "t", char.KIT_CORNER, net, [], devices, [("0_0", slew, 0.001)],
                           ((0.001, 0.5), (0.1, 0.5)), levels=levels)
    vals = decks.run_delay_deck(tmp_path, f"{net.stem}_{in_edge}", deck, 1)
    dly, slw = vals["0_0"][:2]
    return dly * 1e9, slw * 1e9 / levels.derate, deck


def test_10_90_header_changes_the_measured_slew_as_on_a_ramp(tmp_path):
    """On an ideal ramp: a header's own band measures the table slew back (0.3 ns under 20/80 and
    under 10/90, the ramp being 0.5 ns and 0.375 ns rail to rail); a 20/80 ramp measured between
    10/90 gives 0.3 x 0.8 / 0.6 = 0.4 ns; the 50 % delay of an ideal copy is 0."""
    need_tools()
    buf, net = _ideal_cell(tmp_path, False)
    inv, net_inv = _ideal_cell(tmp_path, True)
    kit_lv = kit.levels(kit.kit_header())
    lv = kit.levels(kit.kit_header(H1090))
    d, s, deck = _measure(tmp_path, buf, net, kit_lv, "rise", "rise", 0.3)
    assert s == pytest.approx(0.3, rel=2e-3) and abs(d) < 1e-3
    assert "0.55n 1.8" in deck                      # ramp from 0.05 ns to 0.55 ns
    d, s, deck = _measure(tmp_path, buf, net, lv, "rise", "rise", 0.3)
    assert s == pytest.approx(0.3, rel=2e-3) and abs(d) < 1e-3
    assert "0.425n 1.8" in deck                     # ramp from 0.05 ns to 0.425 ns
    mixed = dataclasses.replace(kit_lv, slew_lower_fall=0.1, slew_upper_fall=0.9)
    d, s, _ = _measure(tmp_path, inv, net_inv, mixed, "rise", "fall", 0.3)
    assert s == pytest.approx(0.4, rel=2e-3)
    half = dataclasses.replace(kit_lv, derate=0.5)
    d, s, _ = _measure(tmp_path, buf, net, half, "rise", "rise", 0.3)
    assert s == pytest.approx(0.3, rel=2e-3)        # the table value is the measured time / derate


def _header_variant(tmp_path, old, new):
    p = tmp_path / "h.lib"
    text = H1090.read_text()
    assert old in text
    p.write_text(text.replace(old, new))
    return p


@pytest.mark.parametrize("old,new,key", [
    ('time_unit : "1ns"', 'time_unit : "1ps"', "time_unit"),
    ('leakage_power_unit : "1nW"', 'leakage_power_unit : "1uW"', "leakage_power_unit"),
    ('capacitive_load_unit(1.0000000000, "pf")', 'capacitive_load_unit(1.0000000000, "ff")', "capacitive_load_unit"),
    ("slew_upper_threshold_pct_rise : 90.000000000", "slew_upper_threshold_pct_rise : 100.0", "slew_upper_threshold_pct_rise"),
    ("slew_lower_threshold_pct_fall : 10.000000000", "slew_lower_threshold_pct_fall : 95", "slew_upper_threshold_pct_fall"),
    ("input_threshold_pct_rise : 50.000000000", "input_threshold_pct_rise : fifty", "input_threshold_pct_rise"),
    ("slew_derate_from_library : 1.0000000000", "slew_derate_from_library : 0", "slew_derate_from_library"),
    ("slew_derate_from_library : 1.0000000000", "slew_derate_from_library : 1.000001", "slew_derate_from_library"),
    ("input_threshold_pct_rise : 50.000000000", "input_threshold_pct_rise : 0", "input_threshold_pct_rise"),
])
def test_a_unit_or_level_the_writer_cannot_carry_is_an_input_error(tmp_path, old, new, key):
    p = _header_variant(tmp_path, old, new)
    with pytest.raises(InputError) as e:
        kit.levels(kit.kit_header(p))
    assert e.value.field == key and e.value.file == str(p) and e.value.line > 1


def test_a_missing_header_key_is_an_input_error(tmp_path):
    p = _header_variant(tmp_path, "    slew_derate_from_library : 1.0000000000;\n", "")
    with pytest.raises(InputError) as e:
        kit.kit_header(p)
    assert e.value.field == "slew_derate_from_library"


def _combined(tmp_path, body):
    inc = tmp_path / "m.spice"
    inc.write_text("* models\n")
    p = tmp_path / "sky130.lib.spice"
    p.write_text(".lib tt\n.param a=1\n\n* a comment\n.include m.spice\n" + body + ".lib ss\n.endl ss\n")
    return p


def test_model_section_reads_params_and_includes(tmp_path):
    params, includes = kit.model_section("tt", _combined(tmp_path, ".endl tt\n"))
    assert params == [".param a=1"] and [p.name for p in includes] == ["m.spice"]


@pytest.mark.parametrize("body,line,field", [
    (".model x nmos\n.endl tt\n", 6, ".model"),
    ("+ a=2\n.endl tt\n", 6, "+"),
    (".include\n.endl tt\n", 6, ".include"),
    (".include gone.spice\n.endl tt\n", 6, ".include"),
])
def test_model_section_fails_on_a_line_it_cannot_place(tmp_path, body, line, field):
    with pytest.raises(InputError) as e:
        kit.model_section("tt", _combined(tmp_path, body))
    assert (e.value.line, e.value.field) == (line, field)


def test_model_section_without_its_end_fails(tmp_path):
    p = tmp_path / "sky130.lib.spice"
    p.write_text(".lib tt\n.param a=1\n")
    with pytest.raises(InputError) as e:
        kit.model_section("tt", p)
    assert e.value.field == ".endl"
    with pytest.raises(InputError):
        kit.model_section("nokit", p)


@pytest.mark.parametrize("derate", ["1.0", "0.000001", "0.5"])
def test_a_derate_inside_its_range_is_carried(tmp_path, derate):
    p = _header_variant(tmp_path, "slew_derate_from_library : 1.0000000000", f"slew_derate_from_library : {derate}")
    assert kit.levels(kit.kit_header(p)).derate == float(derate)
