"""Stress duty of each PMOS by its Vgs at the `.op` of each input vector, and the DC-path check.

A mission phase's duty d is the share of each period that every primary input is low; inputs are
taken as independent, each low with probability d. A three-state cell has one more bit, "bus": the
level of the source that holds the disabled output, low with probability d like an input.

A PMOS is under stress in a vector when its gate is low and its source is high: at that vector's
`.op`, Vgs = v(g) - max(v(d), v(s)) <= -VDD/2, the source being the higher of its two channel
terminals (a point at exactly -VDD/2 counts as stressed). Its stress duty is the probability of
those vectors. Where the source is VPWR this is the gate-low rule; it differs for the lower PMOS
of a series stack, whose source is an internal node, and for the PMOS of a transmission gate,
which sees no stress while it passes a low level. Body levels are not considered. NMOS devices
get no shift (no PBTI model): `stressed` raises for an NMOS.

`undriven` is the check that no stress decision rests on a node without a DC path to a rail
(the plan "chardrift: architecture", section 7, "Stress duty").
"""

import math
from typing import NamedTuple


class OpPoint(NamedTuple):
    """One input vector of a cell at its `.op`."""
    vec: dict    # input bit name -> 0/1 (a three-state cell: also "bus")
    ivdd: float  # current of the VPWR source (A)
    ivpb: float  # current of the VPB source (A)
    v: dict      # net name (as in the netlist) -> voltage (V), every net of the subcircuit


def _volt(v, net, dev):
    """The voltage of a net of a device; a missing or non-finite value names the net."""
    if net not in v:
        raise KeyError(f"no voltage for net {net} (device {dev.name})")
    x = v[net]
    try:
        x = float(x)
    except (TypeError, ValueError):
        raise ValueError(f"voltage of net {net} (device {dev.name}) is not a number: {v[net]!r}") from None
    if not math.isfinite(x):
        raise ValueError(f"voltage of net {net} (device {dev.name}) is {x}")
    return x


def _check_vdd(vdd):
    try:
        ok = math.isfinite(float(vdd)) and float(vdd) > 0
    except (TypeError, ValueError):
        ok = False
    if not ok:
        raise ValueError(f"vdd {vdd!r} is not a positive number")


def stressed(dev, v, vdd):
    """Whether a PMOS is under stress at one `.op`: Vgs = v(g) - max(v(d), v(s)) <= -vdd/2.
    An NMOS raises ValueError: there is no PBTI model, so asking is a caller's error."""
    _check_vdd(vdd)
    if dev.kind != "p":
        raise ValueError(f"{dev.name} is not a PMOS (kind {dev.kind!r}); only PMOS devices are stressed")
    g = _volt(v, dev.g, dev)
    src = max(_volt(v, dev.d, dev), _volt(v, dev.s, dev))
    return g - src <= -vdd / 2.0


def stress_flags(points, dev, vdd):
    """For one PMOS, [(vec, stressed)] over the op points (OpPoint) of its cell."""
    return [(p.vec, stressed(dev, p.v, vdd)) for p in points]


def vector_weight(vector, d):
    """Probability of one input vector when each input is low with probability d."""
    w = 1.0
    for bit in vector.values():
        w *= d if bit == 0 else (1.0 - d)
    return w


def check_vectors(vectors):
    """The vectors must be every combination of the same bits, each once; else ValueError.
    A missing or repeated vector would move the duty without any sign."""
    vectors = list(vectors)
    if not vectors:
        raise ValueError("no vectors")
    names = set(vectors[0])
    seen = set()
    for vec in vectors:
        if set(vec) != names:
            raise ValueError(f"vector {vec} has bits {sorted(vec)}, not {sorted(names)}")
        for name, bit in vec.items():
            if bit not in (0, 1):
                raise ValueError(f"vector {vec}: bit {name} is {bit!r}, not 0 or 1")
        key = tuple(sorted(vec.items()))
        if key in seen:
            raise ValueError(f"vector {vec} appears twice")
        seen.add(key)
    if len(seen) != 2 ** len(names):
        raise ValueError(f"{len(seen)} of {2 ** len(names)} vectors of bits {sorted(names)}")


def duty(flags, d):
    """Stress duty of one PMOS at mission duty d: the probability of its stressed vectors.
    flags are [(vec, stressed)] over every vector of the cell (check_vectors)."""
    if not 0.0 <= d <= 1.0:
        raise ValueError(f"duty {d} outside [0, 1]")
    flags = list(flags)
    check_vectors(vec for vec, _ in flags)
    return sum(vector_weight(vec, d) for vec, low in flags if low)


# ---- the DC-path check ------------------------------------------------------------------------

def _decides_channel(dev, v, vdd):
    """Whether the level of a PMOS's channel nets (d, s) can decide its stress at this point.
    At DC every source is at 0 or VDD, so no net is above VDD; with the gate above VDD/2 even a
    source at VDD gives Vgs > -VDD/2, so no level of a channel net, floating or not, makes the
    device stressed. The source is taken at max(VDD, v(d), v(s)) so that a level seen above VDD
    is not ruled out; the gate at exactly VDD/2 therefore still lets the channel decide."""
    g = _volt(v, dev.g, dev)
    top = max(vdd, _volt(v, dev.d, dev), _volt(v, dev.s, dev))
    return g - top <= -vdd / 2.0


def dc_path_nets(cell, point, vdd, driven):
    """The nets with a DC path to a driven net at this op point, at switch level: an NMOS conducts
    when v(g) > vdd/2, a PMOS when v(g) < vdd/2 (a gate at exactly vdd/2 conducts neither way,
    which can only leave more nets without a path); a conducting device joins its d and s nets.
    driven: the nets held by sources at the point."""
    _check_vdd(vdd)
    v = point.v
    for net in driven:
        if net not in v:
            raise KeyError(f"driven net {net} has no voltage in the point {point.vec}")
    parent = {}

    def find(n):
        parent.setdefault(n, n)
        while parent[n] != n:
            parent[n] = parent[parent[n]]
            n = parent[n]
        return n

    for dev in cell.devices:
        if dev.kind not in ("p", "n"):
            raise ValueError(f"{dev.name}: kind {dev.kind!r} is not p or n")
        g = _volt(v, dev.g, dev)
        _volt(v, dev.d, dev)
        _volt(v, dev.s, dev)
        on = g < vdd / 2.0 if dev.kind == "p" else g > vdd / 2.0
        if on:
            parent[find(dev.d)] = find(dev.s)
    held = {find(n) for n in driven}
    return {n for n in v if find(n) in held}


def undriven(cell, point, vdd, driven):
    """[(device name, net)] of the nets that decide a PMOS's stress at this op point but have no
    DC path to a driven net (`dc_path_nets`). driven: the nets held by sources at the point (VPWR,
    VGND, VPB, VNB, every input, and the output while the bus source holds it). A PMOS's gate
    always decides; its d and s decide when the gate is low (`_decides_channel`)."""
    held = dc_path_nets(cell, point, vdd, driven)
    out = []
    for dev in cell.pmos():
        nets = [dev.g]
        if _decides_channel(dev, point.v, vdd):
            nets += [n for n in (dev.d, dev.s) if n not in nets]
        for net in nets:
            if net not in held and (dev.name, net) not in out:
                out.append((dev.name, net))
    return out
