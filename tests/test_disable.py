"""einvp's three_state_disable arc (TE -> Z): the written tables against a second deck of the test's own,
which times the channel current of the output devices in numpy."""

import math
import re

import numpy as np
import pytest

from chardrift import arcs, cells, char, decks, kit, spice
from chardrift.errors import RunFailed
from chardrift.liberty import read_table
from chardrift.timedpaths import library_dvts
from conftest import need_tools

CELL = "chardrift__einvp_1"
SAMPLES = {"fresh": "libraries/fresh_tt_025C_1v80.lib", "hot_cycle": "libraries/hot_cycle.lib"}
SLEW_INDICES = (0, 3, -1)    # first, 0.122474 ns and last
LOAD_INDEX = 4         # any load: the held output makes the entry the same at every load
PROBE = ((0.001, 3.0, 0.5), (0.1, 3.0, 0.5))   # a probe as char builds one; generous values
REL_LIMIT = 0.02       # agreement: within 2% of the second simulation's delay
ABS_LIMIT_S = 1e-12    # or within 1 ps
SECOND_STEP_NS = 0.0001    # the second simulation's maximum time step (0.1 ps)

# the holding source's current against the channel current (why the channel is timed)
LATE_SOURCE_S = 5e-12      # the source's crossing at least this long after the channel's at 0.01 ns
CLOSE_S = 1e-12            # and within this of it at 1.5 ns

# The kit transistor inside each derived device is written out here, not taken from the product,
# so that the channel currents below stay the test's own.
KIT_TRANSISTOR = {"p": "msky130_fd_pr__pfet_01v8_hvt", "n": "msky130_fd_pr__nfet_01v8"}
TEST_NETS = {"A": "a_in", "TE": "te_in", "VGND": "gnd_rail", "VNB": "gnd_rail", "VPB": "vdd_rail",
             "VPWR": "vdd_rail", "Z": "z_out"}     # the second deck's X1 line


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


def _view_netlist(folder, c, dvt):
    """The cell's view netlist with dvt (device: V) on the devices it names and 0 on the others."""
    path = folder / f"{c.name}.spice"
    path.write_text(cells.view_netlist(c, {d.name: dvt.get(d.name, 0.0) for d in c.devices}))
    return path


def _fresh_netlist(folder, c):
    return _view_netlist(folder, c, {})


def _sample_dvt(root, view, c):
    """The dvt of each aged device as the sample's header gives it; none for the fresh sample."""
    if view == "fresh":
        return {}
    dvt = library_dvts(root / SAMPLES[view]).get(c.name, {})
    assert dvt and set(dvt) <= {d.name for d in c.devices}, f"{SAMPLES[view]}: header dvt of {c.name}: {dvt}"
    return dvt


def _ramp_ns(slew):
    lv = decks.kit_levels()
    return slew * lv.derate / (lv.slew_upper_fall - lv.slew_lower_fall)


def _output_channels(c, out="Z"):
    """(node, vector) of each device with one terminal on the output: the voltage of its other
    terminal and its drain current."""
    found = []
    for d in c.devices:
        if (d.d == out) == (d.s == out):
            continue
        other = d.s if d.d == out else d.d
        found.append((f"v({TEST_NETS[other]})" if other in TEST_NETS else f"v(x1.{other})",
                      f"@m.x1.{d.name.lower()}.{KIT_TRANSISTOR[d.kind]}[id]"))
    return found


def _second_deck(c, state, netlist, devices_file, vdd, ramp_ns, load_pf, extra=()):
    """A deck of its own: DC on A, a PWL on TE falling over ramp_ns, Z held by VZ at hold_vdd x VDD,
    a load, one transient with a fine maximum step, and v(TE), i(VZ) and the extra vectors written
    by wrdata."""
    t_start = 0.2                                      # ns, where TE starts to fall
    tstop = t_start + ramp_ns + 3.0
    assert c.ports == ["A", "TE", "VGND", "VNB", "VPB", "VPWR", "Z"], c.ports    # the X1 line's order
    saved = " ".join(v for v in extra if v.startswith("@"))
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
              ".control", "set num_threads=1", "set wr_singlescale", f"save all {saved}".rstrip(),
              f"tran {SECOND_STEP_NS:g}n {tstop:.9g}n 0 {SECOND_STEP_NS:g}n",
              f"wrdata wave.txt v(te_in) i(VZ) {' '.join(extra)}".rstrip(), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def _run_second(folder, deck_text, extra=0):
    """t, v(TE), i(VZ) and the columns of the extra vectors, from the second deck's wave.txt."""
    deck = folder / "second.sp"
    folder.mkdir(parents=True, exist_ok=True)
    deck.write_text(deck_text)
    wave = folder / "wave.txt"
    if wave.exists():
        wave.unlink()
    spice.run(deck, "wave.txt")
    data = np.loadtxt(wave)
    assert data.ndim == 2 and data.shape[1] == 3 + extra and data.shape[0] > 1000, \
        f"wave.txt of {deck}: {data.shape}"
    t = data[:, 0]
    assert np.all(np.diff(t) > 0), f"time not increasing in {wave}"
    return t, data[:, 1], data[:, 2], data[:, 3:]


def _crossing(t, v, level, direction, last=False):
    """Time at which v crosses level going in direction (+1 up, -1 down), the first or the last such
    crossing, by linear interpolation between the two samples around it; None if it never does."""
    s = direction * (v - level)
    k = np.nonzero((s[:-1] < 0) & (s[1:] >= 0))[0]
    if len(k) == 0:
        return None
    i = int(k[-1] if last else k[0])
    return t[i] + (level - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i])


def _fall_delay(t, te, along, vdd, current_pct, in_threshold):
    t_te = _crossing(t, te, in_threshold * vdd, -1)
    if t_te is None:
        raise RunFailed("TE never crosses its input threshold")
    on = along[0]
    if not on > 0:
        raise RunFailed("no current before TE moved")
    t_off = _crossing(t, along, current_pct / 100.0 * on, -1, last=True)
    if t_off is None:
        raise RunFailed(f"the current never falls below {current_pct:g}% of {on:.4g} A")
    return t_off - t_te


def second_delay(t, te, current, vdd, current_pct, in_threshold):
    """Disable delay (s) from waveforms: TE's first fall through in_threshold x VDD, and the last time
    the magnitude of the holding source's current falls through current_pct % of its first sample."""
    return _fall_delay(t, te, np.abs(current), vdd, current_pct, in_threshold)


def channel_delay(t, te, channel, vdd, current_pct, in_threshold):
    """The same measure on the output devices' channel current, counted in the direction of its first
    sample, so that a current of the other sign counts as off."""
    return _fall_delay(t, te, channel * np.sign(channel[0]), vdd, current_pct, in_threshold)


def _channel_current(z_volts, rest, channels):
    """The summed channel current from Z into the cell. ngspice gives each drain current as a
    magnitude, in either direction, so it is signed by whether Z is above or below the device's other
    terminal."""
    return sum(np.sign(z_volts - rest[:, 2 * k]) * rest[:, 2 * k + 1] for k in range(len(channels)))


# ---- written entries against the second deck --------------------------------------------------

@pytest.mark.parametrize("slew_index", SLEW_INDICES, ids=["first_slew", "middle_slew", "last_slew"])
@pytest.mark.parametrize("a_level", [1, 0], ids=["A1_zero_to_z", "A0_one_to_z"])
@pytest.mark.parametrize("view", sorted(SAMPLES))
def test_written_disable_entry_agrees_with_a_second_simulation(tmp_path, devices_file, root, view, a_level,
                                                               slew_index):
    need_tools()
    c = _einvp(root)
    by_level = {st["A"]: (st, i, o) for st, i, o in _disable_arcs(c)}
    assert set(by_level) == {0, 1}
    state, in_edge, out_edge = by_level[a_level]
    # driven low (A=1) the output goes 0 -> Z, cell_rise; driven high (A=0) 1 -> Z, cell_fall, as in the kit
    assert in_edge == "fall" and out_edge == ("rise" if a_level else "fall")
    i1, i2, values = read_table(root / SAMPLES[view], CELL, "TE", f"cell_{out_edge}", "Z",
                                timing_type="three_state_disable")
    slew, load = i1[slew_index], i2[LOAD_INDEX]
    written = values[slew_index][LOAD_INDEX] * 1e-9

    lv = decks.kit_levels()
    vdd = char.KIT_CORNER.vdd
    channels = _output_channels(c)
    extra = [v for pair in channels for v in pair]
    netlist = _view_netlist(tmp_path, c, _sample_dvt(root, view, c))
    t, te, _, rest = _run_second(tmp_path / "second",
                                 _second_deck(c, state, netlist, devices_file, vdd, _ramp_ns(slew), load, extra),
                                 len(extra))
    assert te[0] == pytest.approx(vdd) and te[-1] == pytest.approx(0.0, abs=1e-9)
    assert np.all(rest[:, 1::2] >= 0), "a drain current of negative sign: the channel sum needs another sign rule"
    channel = _channel_current(c.disable["hold_vdd"] * vdd, rest, channels)
    second = channel_delay(t, te, channel, vdd, c.disable["current_pct"], lv.input_fall)
    print(f"{view} A={a_level} cell_{out_edge} at {slew:g} ns, {load:g} pF: written {written * 1e12:.3f} ps, "
          f"second simulation {second * 1e12:.3f} ps")
    assert agrees(written, second), (written, second)


def test_the_holding_source_current_would_time_the_coupling(tmp_path, devices_file, root):
    """0 -> Z, fresh. TE and teb couple into Z through the gates of XMNE and XMPE, so the current in the
    holding source is more than the channel current that the disable delay is timed on. At 0.01 ns the
    source's current last falls through 10% on a pulse of the other sign, well after the channel has
    turned off; at 1.5 ns the two crossings lie within a picosecond. Timed on the source, the entry
    would jump between the two as the pulse's height passes 10%."""
    need_tools()
    c = _einvp(root)
    (state, _, _), = [a for a in _disable_arcs(c) if a[0]["A"] == 1]
    i1, i2, _ = read_table(root / SAMPLES["fresh"], CELL, "TE", "cell_rise", "Z", timing_type="three_state_disable")
    lv = decks.kit_levels()
    vdd = char.KIT_CORNER.vdd
    pct = c.disable["current_pct"]
    channels = _output_channels(c)
    assert len(channels) == 2, channels
    extra = [v for pair in channels for v in pair]
    netlist = _fresh_netlist(tmp_path, c)

    found = {}
    for slew in (i1[0], i1[-1]):
        deck = _second_deck(c, state, netlist, devices_file, vdd, _ramp_ns(slew), i2[LOAD_INDEX], extra)
        t, te, held, rest = _run_second(tmp_path / f"slew_{slew:g}", deck, len(extra))
        assert np.all(rest[:, 1::2] >= 0), "a drain current of negative sign: the channel sum needs another sign rule"
        channel = _channel_current(c.disable["hold_vdd"] * vdd, rest, channels)

        # before TE moves the channels carry what the holding source takes
        assert channel[0] == pytest.approx(-held[0], rel=1e-3), (channel[0], held[0])
        by_source = second_delay(t, te, held, vdd, pct, lv.input_fall)
        by_channel = channel_delay(t, te, channel, vdd, pct, lv.input_fall)
        t_te = _crossing(t, te, lv.input_fall * vdd, -1)
        opposite = held * -np.sign(held[0])
        peak = int(np.argmax(opposite))
        at_source = int(np.searchsorted(t, t_te + by_source))
        at_channel = int(np.searchsorted(t, t_te + by_channel))
        found[slew] = by_source, by_channel, opposite[at_source - 1] > 0
        print(f"0 -> Z at {slew:g} ns: on {abs(held[0]) * 1e6:.1f} uA; after TE's threshold the channel "
              f"current falls through {pct:g}% at {by_channel * 1e12:.3f} ps (source current "
              f"{held[at_channel] * 1e6:+.2f} uA then), the source current at {by_source * 1e12:.3f} ps "
              f"({'other' if found[slew][2] else 'same'} sign as before TE moved); largest source current of "
              f"the other sign {opposite[peak] * 1e6:.3f} uA at {(t[peak] - t_te) * 1e12:.2f} ps")

    fast, slow = found[i1[0]], found[i1[-1]]
    assert fast[0] - fast[1] >= LATE_SOURCE_S and fast[2], fast
    assert abs(slow[0] - slow[1]) <= CLOSE_S and not slow[2], slow


@pytest.mark.parametrize("view", sorted(SAMPLES))
def test_written_disable_tables_hold_at_every_load_and_have_no_transition(root, view):
    """Each disable delay table is constant along the load axis, and its transitions are the scalar 0
    (the held output has no edge of its own)."""
    for edge in ("rise", "fall"):
        _, _, values = read_table(root / SAMPLES[view], CELL, "TE", f"cell_{edge}", "Z",
                                  timing_type="three_state_disable")
        for row in values:
            assert max(row) == min(row), row
        assert read_table(root / SAMPLES[view], CELL, "TE", f"{edge}_transition", "Z",
                          timing_type="three_state_disable") == ([], [], [[0.0]])


# ---- the product's disable deck ----------------------------------------------------------------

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


# ---- the second deck's measures ----------------------------------------------------------------

def _te_ramp(t):
    """TE falls from 1.8 V at 0.75 ns to 0 at 1.25 ns, through 0.9 V at 1.0 ns."""
    return np.clip(1.8 - 1.8 * (t - 0.75e-9) / 0.5e-9, 0.0, 1.8)


def test_second_delay_measures_a_piecewise_linear_waveform():
    """The current is -100 uA until 1.1 ns, dips to -5 uA at 1.15 ns (a glitch through the threshold),
    comes back, and then falls linearly from -100 uA at 1.2 ns to 0 at 1.4 ns: it passes 10 uA for the
    last time at 1.38 ns, so the delay is 0.38 ns. The same waveform with the other sign gives the same."""
    t = np.linspace(0.0, 3e-9, 3001)
    current = np.interp(t, [0, 1.1e-9, 1.15e-9, 1.2e-9, 1.4e-9, 3e-9], [-1e-4, -1e-4, -5e-6, -1e-4, 0.0, 0.0])
    assert second_delay(t, _te_ramp(t), current, 1.8, 10.0, 0.5) == pytest.approx(0.38e-9, rel=1e-6)
    assert second_delay(t, _te_ramp(t), -current, 1.8, 10.0, 0.5) == pytest.approx(0.38e-9, rel=1e-6)


def test_a_pulse_of_the_other_sign_counts_for_the_source_and_not_for_the_channel():
    """The current falls linearly from -100 uA at 1.0 ns to 0 at 1.2 ns (through 10 uA at 1.18 ns), then
    a pulse of the other sign rises to +50 uA at 1.25 ns and dies away by 1.5 ns. Its magnitude last
    passes 10 uA at 1.45 ns, so the source measure gives 0.45 ns and the channel measure 0.18 ns; in
    either sign of the waveform."""
    t = np.linspace(0.0, 3e-9, 3001)
    current = np.interp(t, [0, 1.0e-9, 1.2e-9, 1.25e-9, 1.5e-9, 3e-9], [-1e-4, -1e-4, 0.0, 5e-5, 0.0, 0.0])
    for sign in (1, -1):
        assert second_delay(t, _te_ramp(t), sign * current, 1.8, 10.0, 0.5) == pytest.approx(0.45e-9, rel=1e-6)
        assert channel_delay(t, _te_ramp(t), sign * current, 1.8, 10.0, 0.5) == pytest.approx(0.18e-9, rel=1e-6)


@pytest.mark.parametrize("measure", [second_delay, channel_delay])
def test_second_delay_fails_when_the_current_never_falls(measure):
    t = np.linspace(0.0, 3e-9, 3001)
    current = np.full_like(t, 1e-4)
    with pytest.raises(RunFailed, match="never falls"):
        measure(t, _te_ramp(t), current, 1.8, 10.0, 0.5)
    with pytest.raises(RunFailed, match="never crosses"):
        measure(t, np.full_like(t, 1.8), current, 1.8, 10.0, 0.5)
    with pytest.raises(RunFailed, match="no current"):
        measure(t, _te_ramp(t), np.zeros_like(t), 1.8, 10.0, 0.5)


def test_channel_current_signs_each_device_by_its_other_terminal():
    """Z at 0.9 V: 30 uA through a device whose other terminal is below Z flows from Z into the cell,
    20 uA through one whose other terminal is above Z flows out to Z, and a device whose other terminal
    sits at Z counts nothing."""
    rest = np.array([[0.0, 3e-5, 1.8, 2e-5], [1.8, 3e-5, 0.0, 2e-5], [0.9, 3e-5, 1.8, 2e-5]])
    got = _channel_current(0.9, rest, [("v(gnd_rail)", "a"), ("v(x1.pz)", "b")])
    assert got == pytest.approx([1e-5, -1e-5, -2e-5])


# ---- the channel current that the product's disable deck times -----------------------------------

def test_the_product_times_the_channel_of_each_output_device(root):
    """einvp's output devices are XMPE (other terminal pz) and XMNE (nz); each magnitude is signed by
    whether Z is above or below that terminal. The vectors name the kit transistor inside each derived
    device, as this file's own deck does."""
    c = _einvp(root)
    got = decks.output_channels(c, "Z")
    assert got == [("v(xdut.pz)", "@m.xdut.xmpe.msky130_fd_pr__pfet_01v8_hvt[id]"),
                   ("v(xdut.nz)", "@m.xdut.xmne.msky130_fd_pr__nfet_01v8[id]")]
    assert [v.replace("xdut", "x1") for _, v in got] == [v for _, v in _output_channels(c)]
    expr = decks.channel_expression(c, "Z")
    assert expr.count("abs(@m.xdut.") == 2 and expr.count("gt 0") == 2 and expr.count("lt 0") == 2


def test_a_kit_with_no_channel_vector_fails_a_disable_deck(root):
    """The SG13G2 kit gives no channel current vector (no three-state cell is built on it): a disable
    deck there fails before any run."""
    c = _einvp(root)
    kit.select("sg13g2")
    try:
        with pytest.raises(RunFailed, match="channel current"):
            decks.output_channels(c, "Z")
    finally:
        kit.select("sky130")


def test_an_output_no_device_touches_fails(root):
    c = _einvp(root)
    with pytest.raises(RunFailed, match="no device"):
        decks.output_channels(c, "Q")
