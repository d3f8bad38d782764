"""Stress by Vgs at the .op and the DC-path check, on synthetic cells and switch-level op points."""

import itertools
import math

import pytest

from chardrift import stress
from chardrift.cells import Cell, Device
from chardrift.stress import OpPoint

VDD = 1.8
RAILS = {"VPWR": VDD, "VPB": VDD, "VGND": 0.0, "VNB": 0.0}
SUPPLIES = {"VPWR", "VPB", "VGND", "VNB"}


def _dev(name, kind, d, g, s):
    return Device(name, kind, d, g, s, "VPB" if kind == "p" else "VNB", "w=1 l=0.15", 0)


def _cell(name, inputs, outputs, devices):
    ports = list(inputs) + ["VGND", "VNB", "VPB", "VPWR"] + list(outputs)
    return Cell(name, list(inputs), {o: "" for o in outputs}, "", "", 1.0, None, ports, devices)


def _vectors(names):
    for bits in itertools.product((0, 1), repeat=len(names)):
        yield dict(zip(names, bits))


def _lvl(bit):
    return VDD if bit else 0.0


def _gate_low(points, dev):
    """The earlier rule, for comparison: gate below VDD/2."""
    return [(p.vec, p.v[dev.g] < VDD / 2) for p in points]


# ---- oai22: Y = !((A1 | A2) & (B1 | B2)) ----------------------------------------------------------
# PMOS: VPWR - XPA1 - pa - XPA2 - Y in parallel with VPWR - XPB1 - pb - XPB2 - Y.
# NMOS: Y - (XNA1 || XNA2) - nm - (XNB1 || XNB2) - VGND.

OAI22 = _cell("oai22", ["A1", "A2", "B1", "B2"], ["Y"], [
    _dev("XPA1", "p", "pa", "A1", "VPWR"), _dev("XPA2", "p", "Y", "A2", "pa"),
    _dev("XPB1", "p", "pb", "B1", "VPWR"), _dev("XPB2", "p", "Y", "B2", "pb"),
    _dev("XNA1", "n", "Y", "A1", "nm"), _dev("XNA2", "n", "Y", "A2", "nm"),
    _dev("XNB1", "n", "nm", "B1", "VGND"), _dev("XNB2", "n", "nm", "B2", "VGND")])
OAI22_DRIVEN = SUPPLIES | {"A1", "A2", "B1", "B2"}


def _oai22_points(floating):
    """All 16 vectors at switch level; `floating` is the level given to a floating stack node."""
    pts = []
    for vec in _vectors(OAI22.inputs):
        a1, a2, b1, b2 = (vec[k] for k in OAI22.inputs)
        y = 0.0 if (a1 | a2) & (b1 | b2) else VDD

        def upper(x1, x2):
            # the node between the two series PMOS: VDD through the upper one (gate low), else Y
            # through the lower one (gate low), else it floats
            return VDD if x1 == 0 else (y if x2 == 0 else floating)

        if b1 | b2:
            nm = 0.0                      # through XNB1 or XNB2
        elif a1 | a2:
            nm = y                        # through XNA1 or XNA2
        else:
            nm = floating
        v = dict(RAILS, Y=y, pa=upper(a1, a2), pb=upper(b1, b2), nm=nm,
                 **{k: _lvl(b) for k, b in vec.items()})
        pts.append(OpPoint(vec, 0.0, 0.0, v))
    return pts


def _dev_of(cell, name):
    return next(d for d in cell.devices if d.name == name)


def test_oai22_lower_pmos_duty_by_vgs():
    d = 0.9
    # XPA2 is stressed when A2 = 0 and the higher of pa, Y is high: A1 = 0 (pa = VDD), or
    # A1 = 1 with Y high (B1 = B2 = 0, pa = Y = VDD): d * (d + (1 - d) * d^2) = 0.9 * 0.981 = 0.8829
    lower = 0.8829
    assert d * (d + (1 - d) * d * d) == pytest.approx(lower, abs=1e-12)
    pts = _oai22_points(floating=0.7)
    expect = {"XPA1": 0.9, "XPB1": 0.9, "XPA2": lower, "XPB2": lower}
    for name, want in expect.items():
        dev = _dev_of(OAI22, name)
        assert stress.duty(stress.stress_flags(pts, dev, VDD), d) == pytest.approx(want, abs=1e-12), name
        # the gate-low rule gives 0.9 for each
        assert stress.duty(_gate_low(pts, dev), d) == pytest.approx(0.9, abs=1e-12), name
    # the vectors where the rules differ for XPA2: A2 = 0, A1 = 1, B1 | B2 (Y low, pa = Y)
    flags = dict((tuple(v.values()), f) for v, f in stress.stress_flags(pts, _dev_of(OAI22, "XPA2"), VDD))
    diff = sorted(k for k, f in flags.items() if k[1] == 0 and not f)
    assert diff == [(1, 0, 0, 1), (1, 0, 1, 0), (1, 0, 1, 1)]
    # another duty, the same formula: 0.3 * (0.3 + 0.7 * 0.09) = 0.1089
    assert stress.duty(stress.stress_flags(pts, _dev_of(OAI22, "XPB2"), VDD), 0.3) == pytest.approx(0.1089, abs=1e-12)


def test_oai22_floating_stack_node_decides_nothing():
    by_level = []
    for level in (0.0, 0.7, VDD / 2, VDD):
        pts = _oai22_points(floating=level)
        by_level.append([stress.stress_flags(pts, dev, VDD) for dev in OAI22.pmos()])
        for p in pts:
            a1, a2, b1, b2 = (p.vec[k] for k in OAI22.inputs)
            held = stress.dc_path_nets(OAI22, p, VDD, OAI22_DRIVEN)
            # pa floats only with both of its PMOS off (A1 = A2 = 1), pb likewise, nm with A and B low
            assert ("pa" in held) == (not (a1 and a2)), p.vec
            assert ("pb" in held) == (not (b1 and b2)), p.vec
            assert ("nm" in held) == bool(a1 | a2 | b1 | b2), p.vec
            assert "Y" in held
            assert stress.undriven(OAI22, p, VDD, OAI22_DRIVEN) == [], p.vec
    # the floating level changes no stress flag
    assert all(f == by_level[0] for f in by_level[1:])


# ---- transmission gate ------------------------------------------------------------------------

def test_transmission_gate_pmos_stress_by_the_level_it_passes():
    tp = _dev("XTP", "p", "out", "sb", "in")
    assert stress.stressed(tp, {"in": 0.0, "out": 0.0, "sb": 0.0}, VDD) is False   # passes a low level
    assert stress.stressed(tp, {"in": VDD, "out": VDD, "sb": 0.0}, VDD) is True    # passes a high level
    assert stress.stressed(tp, {"in": VDD, "out": VDD, "sb": VDD}, VDD) is False   # off


# ---- limits ------------------------------------------------------------------------------------

@pytest.mark.parametrize("high_on", ["d", "s"])
def test_stress_limit_both_sides_and_both_terminals(high_on):
    dev = _dev("XP", "p", "nd", "ng", "ns")
    low_on = "s" if high_on == "d" else "d"

    def pt(src, other):
        return {"ng": 0.0, "n" + high_on: src, "n" + low_on: other}

    half = VDD / 2
    assert stress.stressed(dev, pt(half + 1e-9, 0.0), VDD) is True      # Vgs = -vdd/2 - 1e-9
    assert stress.stressed(dev, pt(half - 1e-9, 0.0), VDD) is False     # Vgs = -vdd/2 + 1e-9
    assert stress.stressed(dev, pt(half, 0.0), VDD) is True             # exactly -vdd/2
    # the higher channel terminal is the source, whichever it is: VDD on one, 0 on the other
    assert stress.stressed(dev, pt(VDD, 0.0), VDD) is True
    # the lower one does not decide: both at 0.1 V below the limit with the other at 0
    assert stress.stressed(dev, pt(half - 0.1, half - 0.2), VDD) is False


def test_nmos_is_refused():
    with pytest.raises(ValueError, match="XN"):
        stress.stressed(_dev("XN", "n", "Y", "A", "VGND"), {"Y": 0.0, "A": VDD, "VGND": 0.0}, VDD)


# ---- the DC-path check: three-state and limits -------------------------------------------------
# einvp-like, enable TE high: VPWR - XPE (TEB) - pn - XPA (A) - Z; Z - XNA (A) - nn - XNE (TE) - VGND;
# TEB = !TE by XPI, XNI.

EINVP = _cell("einvp", ["A", "TE"], ["Z"], [
    _dev("XPI", "p", "TEB", "TE", "VPWR"), _dev("XNI", "n", "TEB", "TE", "VGND"),
    _dev("XPE", "p", "pn", "TEB", "VPWR"), _dev("XPA", "p", "Z", "A", "pn"),
    _dev("XNA", "n", "Z", "A", "nn"), _dev("XNE", "n", "nn", "TE", "VGND")])


def _einvp_points(floating=0.7):
    """Every vector of A, TE and bus; disabled (TE = 0) the bus source holds Z at its level."""
    pts = []
    for vec in _vectors(["A", "TE", "bus"]):
        a, te, bus = vec["A"], vec["TE"], vec["bus"]
        z = _lvl(1 - a) if te else _lvl(bus)
        if te:
            pn = VDD
        else:
            pn = z if a == 0 else floating
        nn = 0.0 if te else (z if a else floating)
        v = dict(RAILS, A=_lvl(a), TE=_lvl(te), TEB=_lvl(1 - te), Z=z, pn=pn, nn=nn)
        pts.append(OpPoint(vec, 0.0, 0.0, v))
    return pts


def _einvp_driven(vec):
    return SUPPLIES | {"A", "TE"} | ({"Z"} if vec["TE"] == 0 else set())


def test_einvp_floating_output_is_listed_unless_the_bus_holds_it():
    v = dict(RAILS, A=0.0, TE=0.0, TEB=VDD, Z=0.9, pn=1.0, nn=0.3)
    p = OpPoint({"A": 0, "TE": 0, "bus": 0}, 0.0, 0.0, v)
    got = stress.undriven(EINVP, p, VDD, SUPPLIES | {"A", "TE"})
    assert sorted(got) == [("XPA", "Z"), ("XPA", "pn")]
    assert stress.undriven(EINVP, p, VDD, SUPPLIES | {"A", "TE", "Z"}) == []


def test_einvp_duty_with_the_bus_bit():
    d = 0.9
    pts = _einvp_points()
    for p in pts:
        assert stress.undriven(EINVP, p, VDD, _einvp_driven(p.vec)) == [], p.vec
    # XPA: A = 0 and (TE = 1, or TE = 0 with the bus high): d * ((1 - d) + d * (1 - d)) = 0.171
    want = {"XPA": 0.171, "XPE": 0.1, "XPI": 0.9}
    for name, w in want.items():
        got = stress.duty(stress.stress_flags(pts, _dev_of(EINVP, name), VDD), d)
        assert got == pytest.approx(w, abs=1e-12), name


def _chain(kind, g1, g2=0.0, x=1.0, y=1.1):
    """x reaches VPWR (PMOS) or VGND (NMOS) only through X1 (gate g1); XP2 (gate g2) joins x to y,
    and neither x nor y is driven."""
    rail = "VPWR" if kind == "p" else "VGND"
    cell = _cell("chain", ["g1", "g2"], [], [_dev("X1", kind, "x", "g1", rail), _dev("XP2", "p", "y", "g2", "x")])
    return cell, OpPoint({}, 0.0, 0.0, dict(RAILS, g1=g1, g2=g2, x=x, y=y))


def test_conduction_limits_both_sides():
    driven = SUPPLIES | {"g1", "g2"}
    half = VDD / 2
    listed = [("XP2", "y"), ("XP2", "x")]
    cell, p = _chain("p", half - 1e-9)          # PMOS on
    assert stress.undriven(cell, p, VDD, driven) == []
    cell, p = _chain("p", half + 1e-9)          # PMOS off
    assert stress.undriven(cell, p, VDD, driven) == listed
    cell, p = _chain("n", half + 1e-9)          # NMOS on
    assert stress.undriven(cell, p, VDD, driven) == []
    cell, p = _chain("n", half - 1e-9)          # NMOS off
    assert stress.undriven(cell, p, VDD, driven) == listed
    # a gate at exactly vdd/2 conducts neither way (a PMOS's own channel then decides: x listed for X1)
    cell, p = _chain("p", half)
    assert stress.undriven(cell, p, VDD, driven) == [("X1", "x")] + listed
    cell, p = _chain("n", half)
    assert stress.undriven(cell, p, VDD, driven) == listed


def test_channel_decides_only_while_the_gate_can_stress():
    driven = SUPPLIES | {"g1", "g2"}
    half = VDD / 2
    # X1 off: x and y float. XP2's gate just above vdd/2: no channel level up to VDD stresses it.
    cell, p = _chain("p", VDD, g2=half + 1e-9, x=VDD, y=VDD)
    assert stress.undriven(cell, p, VDD, driven) == []
    # at exactly vdd/2 a source at VDD would stress it: its channel nets decide
    cell, p = _chain("p", VDD, g2=half, x=VDD, y=0.0)
    assert stress.undriven(cell, p, VDD, driven) == [("XP2", "y"), ("XP2", "x")]
    # a level seen above VDD is taken as is
    cell, p = _chain("p", VDD, g2=half + 1e-9, x=VDD + 1e-6, y=0.0)
    assert stress.undriven(cell, p, VDD, driven) == [("XP2", "y"), ("XP2", "x")]
    # an undriven PMOS gate is always listed
    cell, p = _chain("p", VDD)
    assert ("XP2", "g2") in stress.undriven(cell, p, VDD, SUPPLIES | {"g1"})


# ---- the twins: source at VPWR, so the Vgs rule is the gate-low rule -------------------------

def test_inverter_equals_the_gate_low_rule():
    inv = _cell("inv", ["A"], ["Y"], [_dev("XMN0", "n", "Y", "A", "VGND"), _dev("XMP0", "p", "Y", "A", "VPWR")])
    pts = [OpPoint({"A": a}, 0.0, 0.0, dict(RAILS, A=_lvl(a), Y=_lvl(1 - a))) for a in (0, 1)]
    dev = inv.pmos()[0]
    flags = stress.stress_flags(pts, dev, VDD)
    assert flags == _gate_low(pts, dev) == [({"A": 0}, True), ({"A": 1}, False)]
    assert stress.duty(flags, 0.9) == pytest.approx(0.9, abs=1e-12)
    for p in pts:
        assert stress.undriven(inv, p, VDD, SUPPLIES | {"A"}) == []


# ---- garbled input ------------------------------------------------------------------------------

@pytest.mark.parametrize("net", ["pa", "A2", "Y"])
def test_missing_net_names_it(net):
    p = _oai22_points(0.7)[0]
    v = dict(p.v)
    del v[net]
    with pytest.raises((KeyError, ValueError), match=net):
        stress.stressed(_dev_of(OAI22, "XPA2"), v, VDD)
    with pytest.raises((KeyError, ValueError), match=net):
        stress.undriven(OAI22, p._replace(v=v), VDD, OAI22_DRIVEN - {net})


def test_garbled_voltage_and_driven_net():
    p = _oai22_points(0.7)[0]
    for bad in (math.nan, math.inf, "1.2V", None):
        v = dict(p.v, pa=bad)
        with pytest.raises(ValueError, match="pa"):
            stress.stressed(_dev_of(OAI22, "XPA2"), v, VDD)
    with pytest.raises(KeyError, match="Z"):
        stress.undriven(OAI22, p, VDD, OAI22_DRIVEN | {"Z"})
    for vdd in (0.0, -1.8, math.nan, None):
        with pytest.raises(ValueError, match="vdd"):
            stress.stressed(_dev_of(OAI22, "XPA2"), p.v, vdd)


def test_duty_needs_every_vector_once():
    full = [({"A": a, "B": b}, a == 0) for a in (0, 1) for b in (0, 1)]
    assert stress.duty(full, 0.7) == pytest.approx(0.7)
    with pytest.raises(ValueError, match="3 of 4"):
        stress.duty(full[:3], 0.7)                                  # one vector missing
    with pytest.raises(ValueError, match="twice"):
        stress.duty(full[:3] + [full[0]], 0.7)                      # one vector twice
    with pytest.raises(ValueError, match="bits"):
        stress.duty(full[:3] + [({"A": 1, "bus": 1}, False)], 0.7)  # a vector with other bits
    with pytest.raises(ValueError, match="not 0 or 1"):
        stress.duty(full[:3] + [({"A": 1, "B": 2}, False)], 0.7)
    with pytest.raises(ValueError):
        stress.duty([], 0.7)
