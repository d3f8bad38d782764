"""The einvp's three_state_disable arc (TE -> Z): written entries against a second simulation from another deck.

The project's disable definition (cells.yaml `disable`): the output is held at hold_vdd x VDD by an ideal
source; the delay runs from TE at its input threshold to the moment after which the current that the cell
drives into that source stays below current_pct % of its value before TE moved. signoff does not simulate
disable arcs, so one written entry of each edge of the committed fresh sample (a grid point of its table)
is simulated again by a deck written here, whose waveforms are measured in numpy. The two agree within 2%
or 1 ps.
"""

import math
import re

import numpy as np
import pytest

from chardrift import arcs, cells, char, decks, kit, spice
from chardrift.errors import RunFailed
from chardrift.liberty import read_table
from conftest import need_tools

CELL = "chardrift__einvp_1"
SAMPLE = "libraries/fresh_tt_025C_1v80.lib"
SLEW_INDEX = 3         # 0.122474 ns, a point of the kit's einvp_1 grid
LOAD_INDEX = 4         # any load: the held output makes the entry the same at every load
PROBE = ((0.001, 3.0, 0.5), (0.1, 3.0, 0.5))   # a probe as char builds one; generous values
REL_LIMIT = 0.02       # agreement: within 2% of the second simulation's delay
ABS_LIMIT_S = 1e-12    # or within 1 ps
SECOND_STEP_NS = 0.0005    # the second simulation's maximum time step (0.5 ps)


def agrees(written_s, second_s):
    """Whether a written disable delay agrees with the second simulation's: within 2% of the second
    simulation's value or within 1 ps. A value that is not a finite positive delay fails."""
    for v in (written_s, second_s):
        if not (isinstance(v, (int, float)) and math.isfinite(v) and v > 0):
            return False
    return abs(written_s - second_s) <= max(REL_LIMIT * second_s, ABS_LIMIT_S)


def _einvp(root):
    (c,) = cells.load_cells(root / "cells", only=[CELL])
    return c


def _disable_arcs(c):
    """(state, in_edge, out_edge) of the TE -> Z three_state_disable group, by arcs.group_arcs."""
    (g,) = [g for g in arcs.arc_groups(c) if g.timing_type == "three_state_disable"]
    assert (g.out, g.pin) == ("Z", "TE")
    simulated = arcs.group_arcs(c, g)
    assert all(kind == "disable" for _, _, _, kind in simulated)
    return [(st, i, o) for st, i, o, _ in simulated]


def _fresh_netlist(folder, c):
    """The cell's fresh view netlist: every device with dvt 0, as char writes it."""
    path = folder / f"{c.name}.spice"
    path.write_text(cells.view_netlist(c, {d.name: 0.0 for d in c.devices}))
    return path


def _second_deck(c, state, netlist, devices_file, vdd, ramp_ns, load_pf):
    """A deck of its own: DC on A, a PWL on TE falling over ramp_ns, Z held by VZ at hold_vdd x VDD,
    a load, one transient with a fine maximum step, and v(TE), i(VZ) written by wrdata."""
    t_start = 0.2                                      # ns, where TE starts to fall
    tstop = t_start + ramp_ns + 3.0
    assert c.ports == ["A", "TE", "VGND", "VNB", "VPB", "VPWR", "Z"], c.ports    # the X1 line's order
    lines = [f"* {c.name}: TE falls with A={state['A']}, Z held at {c.disable['hold_vdd']:g} x VDD"]
    lines += kit.model_lines("tt")
    lines += [f'.include "{devices_file.resolve()}"', f'.include "{netlist.resolve()}"', ".temp 25",
              ".options nopage",
              f"VSUP vdd_rail 0 {vdd:g}", "VGNDS gnd_rail 0 0",
              f"VAIN a_in 0 {vdd if state['A'] else 0:g}",
              f"VTE te_in 0 PWL(0 {vdd:g} {t_start:.9g}n {vdd:g} {t_start + ramp_ns:.9g}n 0)",
              f"X1 a_in te_in gnd_rail gnd_rail vdd_rail vdd_rail z_out {c.name}",
              f"VZ z_out 0 {c.disable['hold_vdd'] * vdd:g}",
              f"CL z_out 0 {load_pf:g}p",
              ".control", "set num_threads=1", "set wr_singlescale",
              f"tran {SECOND_STEP_NS:g}n {tstop:.9g}n 0 {SECOND_STEP_NS:g}n",
              "wrdata wave.txt v(te_in) i(VZ)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def _crossing(t, v, level, direction, last=False):
    """Time at which v crosses level going in direction (+1 up, -1 down), the first or the last such
    crossing, by linear interpolation between the two samples around it; None if it never does."""
    s = direction * (v - level)
    k = np.nonzero((s[:-1] < 0) & (s[1:] >= 0))[0]
    if len(k) == 0:
        return None
    i = int(k[-1] if last else k[0])
    return t[i] + (level - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i])


def second_delay(t, te, current, vdd, current_pct, in_threshold):
    """Disable delay (s) from waveforms: TE's first fall through in_threshold x VDD, and the last time
    the magnitude of the held output's current falls through current_pct % of its first sample."""
    t_te = _crossing(t, te, in_threshold * vdd, -1)
    if t_te is None:
        raise RunFailed("TE never crosses its input threshold")
    magnitude = np.abs(current)
    on = magnitude[0]
    if not on > 0:
        raise RunFailed("no current into the holding source before TE moved")
    t_off = _crossing(t, magnitude, current_pct / 100.0 * on, -1, last=True)
    if t_off is None:
        raise RunFailed(f"the current never falls below {current_pct:g}% of {on:.4g} A")
    return t_off - t_te


def _run_second(folder, deck_text):
    deck = folder / "second.sp"
    folder.mkdir(parents=True, exist_ok=True)
    deck.write_text(deck_text)
    wave = folder / "wave.txt"
    if wave.exists():
        wave.unlink()
    spice.run(deck, "wave.txt")
    data = np.loadtxt(wave)
    assert data.ndim == 2 and data.shape[1] == 3 and data.shape[0] > 1000, f"wave.txt of {deck}: {data.shape}"
    t, te, current = data[:, 0], data[:, 1], data[:, 2]
    assert np.all(np.diff(t) > 0), f"time not increasing in {wave}"
    return t, te, current


@pytest.mark.parametrize("a_level", [1, 0], ids=["A1_zero_to_z", "A0_one_to_z"])
def test_written_disable_entry_agrees_with_a_second_simulation(tmp_path, devices_file, root, a_level):
    need_tools()
    c = _einvp(root)
    by_level = {st["A"]: (st, i, o) for st, i, o in _disable_arcs(c)}
    assert set(by_level) == {0, 1}
    state, in_edge, out_edge = by_level[a_level]
    # driven low (A=1) the output goes 0 -> Z, cell_rise; driven high (A=0) 1 -> Z, cell_fall, as in the kit
    assert in_edge == "fall" and out_edge == ("rise" if a_level else "fall")
    i1, i2, values = read_table(root / SAMPLE, CELL, "TE", f"cell_{out_edge}", "Z", timing_type="three_state_disable")
    slew, load = i1[SLEW_INDEX], i2[LOAD_INDEX]
    written = values[SLEW_INDEX][LOAD_INDEX] * 1e-9

    lv = decks.kit_levels()
    vdd = char.KIT_CORNER.vdd
    ramp_ns = slew * lv.derate / (lv.slew_upper_fall - lv.slew_lower_fall)
    netlist = _fresh_netlist(tmp_path, c)
    t, te, current = _run_second(tmp_path / "second",
                                 _second_deck(c, state, netlist, devices_file, vdd, ramp_ns, load))
    assert te[0] == pytest.approx(vdd) and te[-1] == pytest.approx(0.0, abs=1e-9)
    second = second_delay(t, te, current, vdd, c.disable["current_pct"], lv.input_fall)
    print(f"A={a_level} cell_{out_edge} at {slew:g} ns, {load:g} pF: written {written * 1e12:.3f} ps, "
          f"second simulation {second * 1e12:.3f} ps")
    assert agrees(written, second), (written, second)


def test_written_disable_tables_hold_at_every_load_and_have_no_transition(root):
    """Each disable delay table of the sample is constant along the load axis, and its transitions are
    the scalar 0 (the held output has no edge of its own)."""
    for edge in ("rise", "fall"):
        _, _, values = read_table(root / SAMPLE, CELL, "TE", f"cell_{edge}", "Z", timing_type="three_state_disable")
        for row in values:
            assert max(row) == min(row), row
        assert read_table(root / SAMPLE, CELL, "TE", f"{edge}_transition", "Z",
                          timing_type="three_state_disable") == ([], [], [[0.0]])


def _product_deck(c, arc, netlist, devices_file):
    return decks.delay_deck(c, arc, "fresh", char.KIT_CORNER, netlist, kit.model_lines("tt"), devices_file,
                           [("x", 0.122474, 0.005)], PROBE)


@pytest.mark.parametrize("a_level", [1, 0])
def test_disable_deck_whose_enable_never_moves_fails(tmp_path, devices_file, root, a_level):
    """The product's disable deck with TE held high: the input never crosses its threshold, the measure
    gives no value, and the run fails naming deck and log."""
    need_tools()
    c = _einvp(root)
    (state, in_edge, out_edge), = [a for a in _disable_arcs(c) if a[0]["A"] == a_level]
    arc = arcs.Arc("Z", "TE", state, in_edge, out_edge, "disable")
    deck = _product_deck(c, arc, _fresh_netlist(tmp_path, c), devices_file)
    ramp = re.search(r"alter @VIN\[pwl\] = \[ 0 1\.8 (\S+) 1\.8 (\S+) 0 \]", deck)
    assert ramp, deck
    deck = deck.replace(ramp.group(0), ramp.group(0)[:-3] + "1.8 ]")
    with pytest.raises(RunFailed) as e:
        decks.run_delay_deck(tmp_path, "stuck", deck, 1)
    msg = str(e.value)
    assert str(tmp_path / "stuck.sp") in msg and str(tmp_path / "stuck.log") in msg, msg


def test_disable_deck_whose_output_is_not_driven_fails(tmp_path, devices_file, root):
    """The product's disable deck for the output driven low (A=1) with the holding source at 0 V: the cell
    drives no current into it, and the run fails naming the deck (in ngspice's measure, or in the drive
    check where a crossing is found in the leakage)."""
    need_tools()
    c = _einvp(root)
    (state, in_edge, out_edge), = [a for a in _disable_arcs(c) if a[0]["A"] == 1]
    arc = arcs.Arc("Z", "TE", state, in_edge, out_edge, "disable")
    deck = _product_deck(c, arc, _fresh_netlist(tmp_path, c), devices_file)
    right = decks.arc_fixture(c, arc, char.KIT_CORNER.vdd)
    assert right.startswith("VHOLD Z 0 ") and deck.count(right) == 1
    deck = deck.replace(right, "VHOLD Z 0 0")
    with pytest.raises(RunFailed) as e:
        vals = decks.run_delay_deck(tmp_path, "undriven", deck, 1)
        decks.check_drive(vals, tmp_path / "undriven.sp")
    assert str(tmp_path / "undriven.sp") in str(e.value), str(e.value)


@pytest.mark.parametrize("current,ok", [(1.0001e-6, True), (1e-6, False), (float("nan"), False)])
def test_drive_check_limit(current, ok):
    vals = {"0_0": (1e-11, 0.0, 0.0, current, 0.0, 2.0)}
    if ok:
        decks.check_drive(vals, "deck.sp")
    else:
        with pytest.raises(RunFailed):
            decks.check_drive(vals, "deck.sp")


def test_disable_arc_simulates_one_load_a_slew():
    assert arcs.arc_points("disable", [0.1, 0.2], [0.001, 0.002, 0.004]) == [("0_0", 0.1, 0.001), ("1_0", 0.2, 0.001)]
    assert len(arcs.arc_points("delay", [0.1, 0.2], [0.001, 0.002, 0.004])) == 6


# ---- the comparison's limits -------------------------------------------------------------------

@pytest.mark.parametrize("written,second,ok", [
    # 2% governs at 100 ps (2 ps > 1 ps): just inside and just past, product above and below
    (101.99e-12, 100e-12, True), (102.01e-12, 100e-12, False),
    (98.01e-12, 100e-12, True), (97.99e-12, 100e-12, False),
    # 1 ps governs at 20 ps (2% is 0.4 ps): just inside and just past, above and below
    (20.999e-12, 20e-12, True), (21.001e-12, 20e-12, False),
    (19.001e-12, 20e-12, True), (18.999e-12, 20e-12, False),
])
def test_agreement_limit(written, second, ok):
    assert agrees(written, second) is ok


@pytest.mark.parametrize("written,second", [
    (float("nan"), 100e-12), (100e-12, float("nan")), (float("inf"), 100e-12), (100e-12, None),
    (-1e-12, -1e-12), (0.0, 0.0), ("100e-12", 100e-12)])
def test_agreement_fails_on_a_missing_or_garbled_value(written, second):
    assert agrees(written, second) is False


def test_second_delay_measures_a_piecewise_linear_waveform():
    """TE falls through 0.9 V at 1.0 ns. The current is -100 uA until 1.1 ns, dips to -5 uA at 1.15 ns
    (a glitch through the threshold), comes back, and then falls linearly from -100 uA at 1.2 ns to 0 at
    1.4 ns: it passes 10 uA for the last time at 1.38 ns, so the delay is 0.38 ns. The same waveform with
    the other sign gives the same."""
    t = np.linspace(0.0, 3e-9, 3001)
    te = np.clip(1.8 - 1.8 * (t - 0.75e-9) / 0.5e-9, 0.0, 1.8)
    current = np.interp(t, [0, 1.1e-9, 1.15e-9, 1.2e-9, 1.4e-9, 3e-9], [-1e-4, -1e-4, -5e-6, -1e-4, 0.0, 0.0])
    assert second_delay(t, te, current, 1.8, 10.0, 0.5) == pytest.approx(0.38e-9, rel=1e-6)
    assert second_delay(t, te, -current, 1.8, 10.0, 0.5) == pytest.approx(0.38e-9, rel=1e-6)


def test_second_delay_fails_when_the_current_never_falls():
    t = np.linspace(0.0, 3e-9, 3001)
    te = np.clip(1.8 - 1.8 * (t - 0.75e-9) / 0.5e-9, 0.0, 1.8)
    current = np.full_like(t, 1e-4)
    with pytest.raises(RunFailed, match="never falls"):
        second_delay(t, te, current, 1.8, 10.0, 0.5)
    with pytest.raises(RunFailed, match="never crosses"):
        second_delay(t, np.full_like(t, 1.8), current, 1.8, 10.0, 0.5)
    with pytest.raises(RunFailed, match="no current"):
        second_delay(t, te, np.zeros_like(t), 1.8, 10.0, 0.5)
