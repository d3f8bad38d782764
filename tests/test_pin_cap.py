"""Pin capacitance: the largest over the pin's side states, rise and fall from the same state; einvp TE
against a second simulation from another deck."""

import numpy as np
import pytest

from chardrift import arcs, cells, char, decks, kit, spice
from chardrift.liberty import _library, _strip
from conftest import need_tools

SAMPLE = "libraries/fresh_tt_025C_1v80.lib"
REL_LIMIT = 0.05       # the second simulation within 5% of the written capacitance


def test_largest_cap_picks_the_larger_mean_in_both_orders():
    low, high = ({"A": 0}, 0.00170, 0.00176), ({"A": 1}, 0.00222, 0.00215)
    assert char.largest_cap([low, high]) == (0.00222, 0.00215, {"A": 1})
    assert char.largest_cap([high, low]) == (0.00222, 0.00215, {"A": 1})


def test_largest_cap_keeps_rise_and_fall_of_one_state():
    # the largest rise and the largest fall come from different states; the mean decides
    a, b = ({"S": 0}, 0.0030, 0.0010), ({"S": 1}, 0.0019, 0.0019)
    assert char.largest_cap([a, b])[:2] == (0.0030, 0.0010)
    assert char.largest_cap([b, a])[:2] == (0.0030, 0.0010)
    tie = ({"S": 1}, 0.0010, 0.0030)
    assert char.largest_cap([a, tie])[2] == {"S": 0}          # a tie keeps the first


def test_largest_cap_of_nothing_fails():
    with pytest.raises(ValueError):
        char.largest_cap([])


def test_cap_states_are_every_side_vector(root):
    oai, einvp = cells.load_cells(root / "cells", ["chardrift__oai22_1", "chardrift__einvp_1"])
    assert len(arcs.cap_states(oai, "A1")) == 8
    assert arcs.cap_states(einvp, "TE") == [{"A": 0}, {"A": 1}]
    # the three-state output: every input vector that disables it
    assert arcs.cap_states(einvp, "Z") == [{"A": 0, "TE": 0}, {"A": 1, "TE": 0}]


def _pin_caps(lib, cell, pin):
    for c in _library(lib).get_groups("cell"):
        if _strip(c.args[0]) != cell:
            continue
        for p in c.get_groups("pin"):
            if _strip(p.args[0]) == pin:
                return tuple(float(p[k]) for k in ("capacitance", "rise_capacitance", "fall_capacitance"))
    raise AssertionError(f"{cell}/{pin} not in {lib}")


def _second_charge(folder, c, netlist, devices_file, a_level, slew, load, edge):
    """Charge (C) the TE source delivers over a full swing with A at a_level, Z loaded, by a deck of its
    own: waveform written by ngspice, integrated in numpy."""
    lv = decks.kit_levels()
    vdd = char.KIT_CORNER.vdd
    ramp = lv.ramp(slew, edge)
    v0, v1 = (0.0, vdd) if edge == "rise" else (vdd, 0.0)
    t_start, tstop = 0.1, 0.1 + ramp + 3.0
    lines = [f"* {c.name}: TE {edge} with A={a_level}"] + kit.model_lines("tt") + [
        f'.include "{devices_file.resolve()}"', f'.include "{netlist.resolve()}"', ".temp 25", ".options nopage",
        f"VSUP vdd_rail 0 {vdd:g}", "VGNDS gnd_rail 0 0", f"VAIN a_in 0 {vdd * a_level:g}",
        f"VTE te_in 0 PWL(0 {v0:g} {t_start}n {v0:g} {t_start + ramp:.9g}n {v1:g})",
        f"X1 a_in te_in gnd_rail gnd_rail vdd_rail vdd_rail z_out {c.name}",
        f"CL z_out 0 {load:g}p",
        ".control", "set num_threads=1", "set wr_singlescale",
        f"tran 1p {tstop:.9g}n 0 1p", "wrdata wave.txt i(VTE)", ".endc", ".end"]
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "second.sp"
    deck.write_text("\n".join(lines) + "\n")
    spice.run(deck, "wave.txt")
    data = np.loadtxt(folder / "wave.txt")
    assert data.ndim == 2 and data.shape[0] > 1000, data.shape
    t, current = data[:, 0], data[:, 1]
    return abs(float(np.sum((current[1:] + current[:-1]) / 2 * np.diff(t))))


def test_einvp_te_capacitance_against_a_second_simulation(tmp_path, devices_file, root):
    """The written TE capacitance is the A-high state's (the larger), each edge within 5% of a second
    simulation in that state; the A-low state gives less."""
    need_tools()
    (c,) = cells.load_cells(root / "cells", ["chardrift__einvp_1"])
    netlist = tmp_path / "einvp.spice"
    netlist.write_text(cells.view_netlist(c, {d.name: 0.0 for d in c.devices}))
    i1, i2 = arcs.grid_of(c)
    slew, load = i1[len(i1) // 2], i2[0]
    vdd = char.KIT_CORNER.vdd
    written = _pin_caps(root / SAMPLE, c.name, "TE")
    second = {}
    for a_level in (0, 1):
        for edge in ("rise", "fall"):
            q = _second_charge(tmp_path / f"a{a_level}_{edge}", c, netlist, devices_file, a_level, slew, load, edge)
            second[(a_level, edge)] = q / vdd * 1e12       # pF
    print(f"TE: written {written}; second simulation A low {second[(0, 'rise')]:.6f}/{second[(0, 'fall')]:.6f}, "
          f"A high {second[(1, 'rise')]:.6f}/{second[(1, 'fall')]:.6f} pF")
    assert second[(1, "rise")] + second[(1, "fall")] > second[(0, "rise")] + second[(0, "fall")]
    for edge, value in (("rise", written[1]), ("fall", written[2])):
        assert abs(value - second[(1, edge)]) <= REL_LIMIT * second[(1, edge)], (edge, value, second[(1, edge)])
    assert written[0] == pytest.approx((written[1] + written[2]) / 2, abs=1e-7)
