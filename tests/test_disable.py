"""The einvp's three_state_disable arc (TE -> Z) against a second simulation built from another deck.

The project's disable definition (plan section 8, "Tri-state"): a pull resistor of `pull_kohm` from
the output to the other rail; delay from TE at its input threshold (50% of VDD) to a move of the
output by `move_pct` of VDD from its level at that moment. signoff does not re-simulate disable
arcs, so one entry (both output edges, one point inside the kit grid) is simulated twice: by the
product's deck (chardrift.char.delay_deck, run_delay_deck) and by a deck written here, whose
waveforms are measured in numpy. The two agree within 2% or 1 ps.
"""

import math
import re

import numpy as np
import pytest

from chardrift import cells, char, kit, spice
from chardrift.errors import RunFailed
from conftest import need_tools

CELL = "chardrift__einvp_1"
SLEW_NS = 0.1          # inside the kit grid of sky130_fd_sc_hd__einvp_1 (0.01 .. 1.5 ns)
LOAD_PF = 0.01         # inside its load grid (0.0024 .. 0.079 pF)
# a probe as char builds one: (load pF, whole response ns, delay ns) at two loads; generous values
PROBE = ((0.001, 3.0, 0.5), (0.1, 3.0, 0.5))
REL_LIMIT = 0.02       # agreement: within 2% of the second simulation's delay
ABS_LIMIT_S = 1e-12    # or within 1 ps
SECOND_STEP_NS = 0.0005    # the second simulation's maximum time step (0.5 ps)


def agrees(product_s, second_s):
    """Whether the product's disable delay agrees with the second simulation's: within 2% of the
    second simulation's value or within 1 ps. A value that is not a finite positive delay fails."""
    for v in (product_s, second_s):
        if not (isinstance(v, (int, float)) and math.isfinite(v) and v > 0):
            return False
    return abs(product_s - second_s) <= max(REL_LIMIT * second_s, ABS_LIMIT_S)


def _einvp(root):
    (c,) = cells.load_cells(root / "cells", only=[CELL])
    return c


def _disable_arcs(c):
    """(state, in_edge, out_edge) of the TE -> Z three_state_disable group, by char.group_arcs."""
    (g,) = [g for g in char.arc_groups(c) if g.timing_type == "three_state_disable"]
    assert (g.out, g.pin) == ("Z", "TE")
    arcs = char.group_arcs(c, g)
    assert all(kind == "disable" for _, _, _, kind in arcs)
    return [(st, i, o) for st, i, o, _ in arcs]


def _fresh_netlist(folder, c):
    """The cell's fresh view netlist: every device with dvt 0, as char writes it."""
    path = folder / f"{c.name}.spice"
    path.write_text(cells.view_netlist(c, {d.name: 0.0 for d in c.devices}))
    return path


def _product_delay(folder, c, arc, netlist, devices_file, name):
    deck = char.delay_deck(c, arc, "fresh", char.KIT_CORNER, netlist, kit.model_lines("tt"), devices_file,
                           [("x", SLEW_NS, LOAD_PF)], PROBE)
    vals = char.run_delay_deck(folder, name, deck, 1)
    return vals["x"][0]


def _second_deck(c, state, out_edge, netlist, devices_file, vdd, ramp_ns):
    """A deck of its own: DC on A, a PWL on TE falling over ramp_ns, the pull resistor to the rail the
    output moves to, the load, one transient with a fine maximum step, and v(TE), v(Z) by wrdata."""
    t_start = 0.2                                      # ns, where TE starts to fall
    tstop = t_start + ramp_ns + 3.0
    assert c.ports == ["A", "TE", "VGND", "VNB", "VPB", "VPWR", "Z"], c.ports    # the X1 line's order
    rail = "VPWR" if out_edge == "rise" else "VGND"
    kohm = c.disable["pull_kohm"]
    lines = [f"* {c.name}: TE falls with A={state['A']}, Z pulled to {rail} through {kohm:g} kOhm"]
    lines += kit.model_lines("tt")
    lines += [f'.include "{devices_file.resolve()}"', f'.include "{netlist.resolve()}"', ".temp 25",
              ".options nopage",
              f"VSUP vdd_rail 0 {vdd:g}", "VGNDS gnd_rail 0 0",
              f"VAIN a_in 0 {vdd if state['A'] else 0:g}",
              f"VTE te_in 0 PWL(0 {vdd:g} {t_start:.9g}n {vdd:g} {t_start + ramp_ns:.9g}n 0)",
              f"X1 a_in te_in gnd_rail gnd_rail vdd_rail vdd_rail z_out {c.name}",
              f"RPULL z_out {'vdd_rail' if rail == 'VPWR' else 'gnd_rail'} {kohm:g}k",
              f"CL z_out 0 {LOAD_PF:g}p",
              ".control", "set num_threads=1", "set wr_singlescale",
              f"tran {SECOND_STEP_NS:g}n {tstop:.9g}n 0 {SECOND_STEP_NS:g}n",
              "wrdata wave.txt v(te_in) v(z_out)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def _crossing(t, v, level, start_index, direction):
    """First time at or after t[start_index] that v crosses level going in direction (+1 up, -1
    down), by linear interpolation between the two samples around it; None if it never does."""
    s = direction * (v[start_index:] - level)
    k = np.nonzero((s[:-1] < 0) & (s[1:] >= 0))[0]
    if len(k) == 0:
        return None
    i = start_index + int(k[0])
    return t[i] + (level - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i])


def second_delay(t, te, z, vdd, out_edge, move_pct, in_threshold):
    """Disable delay (s) from waveforms: TE's first fall through in_threshold x VDD, the level of Z
    at that time (interpolated), and Z's first move of move_pct % of VDD from it towards the pull."""
    t_te = _crossing(t, te, in_threshold * vdd, 0, -1)
    if t_te is None:
        raise RunFailed("TE never crosses its input threshold")
    z0 = float(np.interp(t_te, t, z))
    up = 1 if out_edge == "rise" else -1
    i0 = int(np.searchsorted(t, t_te))
    t_z = _crossing(t, z, z0 + up * move_pct / 100.0 * vdd, max(i0 - 1, 0), up)
    if t_z is None:
        raise RunFailed(f"Z never moves {move_pct:g}% of VDD from {z0:.4g} V")
    return t_z - t_te


def _run_second(folder, deck_text):
    deck = folder / "second.sp"
    folder.mkdir(parents=True, exist_ok=True)
    deck.write_text(deck_text)
    wave = folder / "wave.txt"
    if wave.exists():
        wave.unlink()
    _, log = spice.run(deck, "wave.txt")
    data = np.loadtxt(wave)
    assert data.ndim == 2 and data.shape[1] == 3 and data.shape[0] > 1000, f"wave.txt of {deck}: {data.shape}"
    t, te, z = data[:, 0], data[:, 1], data[:, 2]
    assert np.all(np.diff(t) > 0), f"time not increasing in {wave}"
    return t, te, z


@pytest.mark.parametrize("a_level", [1, 0], ids=["A1_pulled_up", "A0_pulled_down"])
def test_disable_entry_agrees_with_a_second_simulation(tmp_path, devices_file, root, a_level):
    need_tools()
    c = _einvp(root)
    arcs = {st["A"]: (st, i, o) for st, i, o in _disable_arcs(c)}
    assert set(arcs) == {0, 1}
    state, in_edge, out_edge = arcs[a_level]
    # the output driven low (A=1) is pulled up, driven high (A=0) pulled down; TE falls to disable
    assert in_edge == "fall" and out_edge == ("rise" if a_level else "fall")
    netlist = _fresh_netlist(tmp_path, c)
    arc = char.Arc("Z", "TE", state, in_edge, out_edge, "disable")
    (tmp_path / "product").mkdir()
    product = _product_delay(tmp_path / "product", c, arc, netlist, devices_file, "disable")

    lv = char.kit_levels()
    vdd = char.KIT_CORNER.vdd
    ramp_ns = SLEW_NS * lv.derate / (lv.slew_upper_fall - lv.slew_lower_fall)
    t, te, z = _run_second(tmp_path / "second",
                           _second_deck(c, state, out_edge, netlist, devices_file, vdd, ramp_ns))
    assert te[0] == pytest.approx(vdd) and te[-1] == pytest.approx(0.0, abs=1e-9)
    second = second_delay(t, te, z, vdd, out_edge, c.disable["move_pct"], lv.input_fall)
    print(f"A={a_level} Z {out_edge}: product {product * 1e12:.3f} ps, second simulation {second * 1e12:.3f} ps")
    assert agrees(product, second), (product, second)


@pytest.mark.parametrize("a_level", [1, 0])
def test_disable_deck_whose_output_never_moves_fails(tmp_path, devices_file, root, a_level):
    """The product's disable deck with the pull resistor moved to the rail the output is driven to:
    the output never moves, the measure gives no value, and the run fails naming deck and log."""
    need_tools()
    c = _einvp(root)
    (state, in_edge, out_edge), = [a for a in _disable_arcs(c) if a[0]["A"] == a_level]
    arc = char.Arc("Z", "TE", state, in_edge, out_edge, "disable")
    netlist = _fresh_netlist(tmp_path, c)
    deck = char.delay_deck(c, arc, "fresh", char.KIT_CORNER, netlist, kit.model_lines("tt"), devices_file,
                           [("x", SLEW_NS, LOAD_PF)], PROBE)
    right = char.arc_fixture(c, arc, char.KIT_CORNER.vdd)
    wrong = right.replace(" VPWR ", " VGND ") if out_edge == "rise" else right.replace(" VGND ", " VPWR ")
    assert right.startswith("RPULL ") and wrong != right and deck.count(right) == 1
    deck = deck.replace(right, wrong)
    with pytest.raises(RunFailed) as e:
        char.run_delay_deck(tmp_path, "stuck", deck, 1)
    msg = str(e.value)
    assert str(tmp_path / "stuck.sp") in msg and str(tmp_path / "stuck.log") in msg, msg
    # it fails for the reason given: the delay's measure found no move of the output
    assert re.search(r"measure\s+dly\b.*out of interval", (tmp_path / "stuck.log").read_text()), msg


# ---- the comparison's limits -------------------------------------------------------------------

@pytest.mark.parametrize("product,second,ok", [
    # 2% governs at 100 ps (2 ps > 1 ps): just inside and just past, product above and below
    (101.99e-12, 100e-12, True), (102.01e-12, 100e-12, False),
    (98.01e-12, 100e-12, True), (97.99e-12, 100e-12, False),
    # 1 ps governs at 20 ps (2% is 0.4 ps): just inside and just past, above and below
    (20.999e-12, 20e-12, True), (21.001e-12, 20e-12, False),
    (19.001e-12, 20e-12, True), (18.999e-12, 20e-12, False),
])
def test_agreement_limit(product, second, ok):
    assert agrees(product, second) is ok


@pytest.mark.parametrize("product,second", [
    (float("nan"), 100e-12), (100e-12, float("nan")), (float("inf"), 100e-12), (100e-12, None),
    (-1e-12, -1e-12), (0.0, 0.0), ("100e-12", 100e-12)])
def test_agreement_fails_on_a_missing_or_garbled_value(product, second):
    assert agrees(product, second) is False


def test_second_delay_measures_a_piecewise_linear_waveform():
    """TE falls through 0.9 V at 1.0 ns; Z sits at 0.1 V there and rises 0.18 V over 0.36 ns more
    (0.5 V/ns): delay 0.36 ns. The same waveform mirrored (Z falling from 1.7 V) gives the same."""
    t = np.linspace(0.0, 3e-9, 3001)
    te = np.clip(1.8 - 1.8 * (t - 0.75e-9) / 0.5e-9, 0.0, 1.8)
    z = np.where(t < 1e-9, 0.1, 0.1 + 0.5e9 * (t - 1e-9))
    assert second_delay(t, te, z, 1.8, "rise", 10.0, 0.5) == pytest.approx(0.36e-9, rel=1e-9)
    assert second_delay(t, te, 1.8 - z, 1.8, "fall", 10.0, 0.5) == pytest.approx(0.36e-9, rel=1e-9)


def test_second_delay_fails_when_the_output_never_moves():
    t = np.linspace(0.0, 3e-9, 3001)
    te = np.clip(1.8 - 1.8 * (t - 0.75e-9) / 0.5e-9, 0.0, 1.8)
    z = np.full_like(t, 0.1)
    with pytest.raises(RunFailed, match="never moves"):
        second_delay(t, te, z, 1.8, "rise", 10.0, 0.5)
    with pytest.raises(RunFailed, match="never crosses"):
        second_delay(t, np.full_like(t, 1.8), z, 1.8, "rise", 10.0, 0.5)
