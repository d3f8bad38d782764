"""The three own cells: cells.yaml entries, Liberty functions, and a DC check that each netlist
does its function (an ngspice `.op` per input vector, tt models, 25 C, 1.8 V)."""

import pytest

from chardrift import cells, kit, spice
from conftest import need_tools

VDD = 1.8
RAIL_FRAC = 0.10       # a driven output within 10% of VDD of the rail its function gives
HIZ_FRAC = 0.05        # a disabled output within 5% of VDD/2 of VDD/2 (1 MOhm pull to VDD/2)
PULL = "1meg"

OWN = ("chardrift__oai22_1", "chardrift__mux2t_1", "chardrift__einvp_1")


def _cell(root, name):
    (c,) = cells.load_cells(root / "cells", only=[name])
    return c


def _table(c, expr):
    return [(v, cells.evaluate(expr, v)) for v in cells.vectors(c.inputs)]


# ---- cells.yaml and functions -----------------------------------------------------------------

def test_own_cells_load(root):
    got = {c.name: c for c in cells.load_cells(root / "cells", only=OWN)}
    assert set(got) == set(OWN)
    for c in got.values():
        assert c.ports == c.inputs + ["VGND", "VNB", "VPB", "VPWR"] + list(c.outputs)
        assert c.arc_when is (c.name != "chardrift__oai22_1")   # oai22: one group a pin, as the kit's o22ai
        assert c.area > 0
        assert {d.b for d in c.pmos()} == {"VPB"}
        assert {d.b for d in c.devices if d.kind == "n"} == {"VNB"}
        assert all("l=0.15" in d.params.split() for d in c.devices)
    assert got["chardrift__oai22_1"].grid == "sky130_fd_sc_hd__o22ai_1"
    assert got["chardrift__mux2t_1"].grid == "sky130_fd_sc_hd__mux2_1"
    assert got["chardrift__einvp_1"].grid == "sky130_fd_sc_hd__einvp_1"


def test_oai22_function(root):
    c = _cell(root, "chardrift__oai22_1")
    assert c.inputs == ["A1", "A2", "B1", "B2"] and c.three_state == ""
    for v, y in _table(c, c.outputs["Y"]):
        assert y == 1 - ((v["A1"] | v["A2"]) & (v["B1"] | v["B2"])), v


def test_mux2t_function_is_the_mux(root):
    c = _cell(root, "chardrift__mux2t_1")
    assert c.inputs == ["A0", "A1", "S"] and c.three_state == ""
    table = _table(c, c.outputs["X"])
    assert len(table) == 8
    for v, x in table:
        assert x == (v["A1"] if v["S"] else v["A0"]), v


def test_einvp_function_and_three_state(root):
    c = _cell(root, "chardrift__einvp_1")
    assert c.inputs == ["A", "TE"]
    for v, z in _table(c, c.outputs["Z"]):
        assert z == 1 - v["A"], v
    for v, hiz in _table(c, c.three_state):
        assert hiz == 1 - v["TE"], v
    assert c.disable == {"hold_vdd": 0.5, "current_pct": 10.0}


# ---- DC check with ngspice --------------------------------------------------------------------

def _dc_levels(folder, devices_file, c, netlist, pull_to_mid=False):
    """Output voltage at every input vector: {vector tuple: volts}. One deck, one `.op` each."""
    need_tools()
    (out,) = c.outputs
    ports = ["in_" + p for p in c.inputs] + ["VGND", "VNB", "VPB", "VPWR", "out"]
    deck = [f"* {c.name}: DC level of {out} at every input vector"] + kit.model_lines("tt") + [
        f'.include "{devices_file}"', f'.include "{netlist}"', ".temp 25", ".options nopage",
        f"VVPWR VPWR 0 {VDD}", "VVGND VGND 0 0", f"VVPB VPB 0 {VDD}", "VVNB VNB 0 0"]
    deck += [f"V{p} in_{p} 0 0" for p in c.inputs]
    if pull_to_mid:
        deck += [f"VMID mid 0 {VDD / 2}", f"RPULL out mid {PULL}"]
    deck += [f"XDUT {' '.join(ports)} {c.name}", ".control", "set num_threads=1"]
    order = list(cells.vectors(c.inputs))
    for k, vec in enumerate(order):
        deck += [f"alter V{p} {VDD if b else 0:g}" for p, b in vec.items()]
        deck += ["op", f'echo "LEVEL {k} $&v(out)" >> levels.txt', "destroy all"]
    deck += [".endc", ".end"]
    path = folder / f"dc_{c.name}.sp"
    folder.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(deck) + "\n")
    lines, log = spice.run(path, "levels.txt")
    assert len(lines) == len(order), f"{len(lines)} of {len(order)} vectors in {log}"
    levels = {}
    for k, (ln, vec) in enumerate(zip(lines, order)):
        f = ln.split()
        assert len(f) == 3 and f[0] == "LEVEL" and f[1] == str(k), f"unparsed line {ln!r} in {log}"
        levels[tuple(vec.items())] = spice.parse_number(f[2], path, log)
    return levels


def _misses(c, levels):
    """Vectors whose output is not where the function (or high impedance) puts it."""
    (fn,) = c.outputs.values()
    bad = []
    for key, v in levels.items():
        vec = dict(key)
        if c.three_state and cells.evaluate(c.three_state, vec):
            want, tol = VDD / 2, HIZ_FRAC * VDD / 2
        else:
            want, tol = VDD * cells.evaluate(fn, vec), RAIL_FRAC * VDD
        if not abs(v - want) <= tol:
            bad.append((vec, v, want))
    return bad


def _check(tmp_path, devices_file, root, name, pull_to_mid=False):
    c = _cell(root, name)
    levels = _dc_levels(tmp_path, devices_file, c, c.netlist.resolve(), pull_to_mid)
    assert len(levels) == 2 ** len(c.inputs)
    for key, v in levels.items():
        print(name, dict(key), f"{v:.4f} V")
    assert _misses(c, levels) == []


def test_oai22_dc_levels(tmp_path, devices_file, root):
    _check(tmp_path, devices_file, root, "chardrift__oai22_1")


def test_mux2t_dc_levels(tmp_path, devices_file, root):
    _check(tmp_path, devices_file, root, "chardrift__mux2t_1")


def test_einvp_dc_levels_with_a_pull_to_mid_rail(tmp_path, devices_file, root):
    """TE low: the 1 MOhm pull holds Z at VDD/2 (high impedance); TE high: Z = !A against the pull."""
    _check(tmp_path, devices_file, root, "chardrift__einvp_1", pull_to_mid=True)


def test_dc_check_finds_a_wrong_netlist(tmp_path, devices_file, root):
    """The mux with the select of its transmission gates swapped gives X = S ? A0 : A1: the check
    must report exactly the four vectors where A0 and A1 differ."""
    c = _cell(root, "chardrift__mux2t_1")
    text = c.netlist.read_text()
    swapped = text.replace("XMNT0 m sb A0", "XMNT0 m S A0").replace("XMPT0 m S A0", "XMPT0 m sb A0")
    swapped = swapped.replace("XMNT1 m S A1", "XMNT1 m sb A1").replace("XMPT1 m sb A1", "XMPT1 m S A1")
    assert swapped.count(" sb A") == 2 and swapped != text
    bad_net = tmp_path / "net" / c.netlist.name
    bad_net.parent.mkdir()
    bad_net.write_text(swapped)
    bad = _misses(c, _dc_levels(tmp_path / "run", devices_file, c, bad_net))
    assert sorted(tuple(sorted(v.items())) for v, _, _ in bad) == sorted(
        tuple(sorted(v.items())) for v in cells.vectors(c.inputs) if v["A0"] != v["A1"])



def test_misses_limits(root):
    """The check's own limits: 10% of VDD from the rail, 5% of VDD/2 from VDD/2 when disabled,
    each just inside and just past, low and high."""
    c = _cell(root, "chardrift__einvp_1")
    rail, hiz = RAIL_FRAC * VDD, HIZ_FRAC * VDD / 2

    def key(a, te):
        return (("A", a), ("TE", te))

    inside = {key(0, 1): VDD - 0.999 * rail, key(1, 1): 0.999 * rail,
              key(0, 0): VDD / 2 + 0.999 * hiz, key(1, 0): VDD / 2 - 0.999 * hiz}
    assert _misses(c, inside) == []
    past = {key(0, 1): VDD - 1.001 * rail, key(1, 1): 1.001 * rail,
            key(0, 0): VDD / 2 + 1.001 * hiz, key(1, 0): VDD / 2 - 1.001 * hiz}
    assert len(_misses(c, past)) == 4


# ---- stress duties from the product's own .op of the netlists (Vgs rule, section 7) ----------

@pytest.fixture(scope="module")
def own_ops(tmp_path_factory, devices_file):
    from helpers import fresh_ops
    need_tools()
    cl, ops = fresh_ops(tmp_path_factory.mktemp("own_ops"), OWN, devices_file)
    return {c.name: (c, ops[c.name]) for c in cl}


def test_oai22_duties_agree_with_the_hand_calculation(own_ops):
    """doc/method.md, "Stress duty of each PMOS": at d = 0.9 the upper PMOS of each series pair
    0.9, the lower one d (d + (1 - d) d^2) = 0.8829, where the gate-low rule gives 0.9."""
    from chardrift import char, stress
    c, ops = own_ops["chardrift__oai22_1"]
    flags = char.pmos_duties(c, ops, 1.8)
    got = {dev: stress.duty(f, 0.9) for dev, f in flags.items()}
    assert got["XMPA1"] == pytest.approx(0.9, abs=1e-12)
    assert got["XMPB1"] == pytest.approx(0.9, abs=1e-12)
    assert got["XMPA2"] == pytest.approx(0.8829, abs=1e-12)
    assert got["XMPB2"] == pytest.approx(0.8829, abs=1e-12)


def test_transmission_gate_pmos_passing_a_low_level_has_no_stress(own_ops):
    from chardrift import char
    c, ops = own_ops["chardrift__mux2t_1"]
    flags = dict((tuple(sorted(v.items())), f) for v, f in char.pmos_duties(c, ops, 1.8)["XMPT0"])
    # S = 0: TG0 passes A0; its PMOS (gate S, low) is stressed only while A0 is high
    assert flags[(("A0", 0), ("A1", 0), ("S", 0))] is False
    assert flags[(("A0", 1), ("A1", 0), ("S", 0))] is True
    assert flags[(("A0", 1), ("A1", 1), ("S", 1))] is False      # gate high: off


def test_einvp_stress_vectors_carry_the_bus_and_no_node_floats(own_ops):
    from chardrift import char, stress
    c, ops = own_ops["chardrift__einvp_1"]
    assert len(ops.leak) == 4 and len(ops.points) == 8
    assert all(set(p.vec) == {"A", "TE", "bus"} for p in ops.points)
    flags = char.pmos_duties(c, ops, 1.8)          # fails the run if a deciding net floats
    assert stress.duty(flags["XMPA"], 0.9) == pytest.approx(0.9, abs=1e-9)
    assert stress.duty(flags["XMPE"], 0.9) == pytest.approx(0.09, abs=1e-9)


def test_committed_aged_einvp_enable_rise_is_slower_than_fresh(root):
    """libraries/hot_cycle.lib: the TE to Z enable arc whose output rises (through the aged PMOS
    stack) is slower than fresh at the middle point of the kit grid and over most of the table. At
    the slowest TE ramps into the smallest loads it is faster (measured; doc/method.md, "Own
    cells"), so the test does not ask for every entry."""
    import numpy as np
    from chardrift.liberty import read_table
    got = {}
    for lib in ("fresh_tt_025C_1v80", "hot_cycle"):
        i1, i2, v = read_table(root / "libraries" / f"{lib}.lib", "chardrift__einvp_1", "TE", "cell_rise", "Z",
                               "", "three_state_enable")
        got[lib] = np.asarray(v)
    fresh, aged = got["fresh_tt_025C_1v80"], got["hot_cycle"]
    assert fresh.shape == aged.shape == (len(i1), len(i2))
    k1, k2 = kit.kit_grid("sky130_fd_sc_hd__einvp_1")
    i, j = i1.index(k1[len(k1) // 2]), i2.index(k2[len(k2) // 2])
    assert aged[i, j] > fresh[i, j]
    slower = int(np.sum(aged > fresh))
    print(f"einvp enable rise: aged slower at {slower} of {aged.size} entries; "
          f"ratio {np.min(aged / fresh):.4f} to {np.max(aged / fresh):.4f}")
    assert slower > aged.size // 2
