"""Timing arcs of a cell: groups with their sense and `when`, the sensitising side states, and the grid."""

from dataclasses import dataclass

from . import cells as cellmod
from . import kit
from .errors import InputError


@dataclass
class Arc:
    out: str
    pin: str
    state: dict        # side inputs
    in_edge: str       # "rise" or "fall" of the related pin
    out_edge: str
    kind: str = "delay"   # "delay" (combinational), "enable" (output starts at the other rail),
                          # "disable" (output held mid-rail, delay to the fall of the driven current)


@dataclass
class ArcGroup:
    """One Liberty timing group: related pin, sense, optional when, its side states, timing_type."""
    out: str
    pin: str
    sense: str
    when: str
    states: list
    timing_type: str = "combinational"   # or three_state_enable, three_state_disable


def when_of(state):
    return "&".join((p if v else "!" + p) for p, v in state.items())


def cube_or_sum(states):
    """A Liberty condition that is true exactly in the given side states: their common literals where
    the states are all the vectors of that cube, else the sum of the states."""
    if not states:
        raise ValueError("no states")
    pins = list(states[0])
    common = {p: states[0][p] for p in pins if all(st[p] == states[0][p] for st in states)}
    if len(states) == 2 ** (len(pins) - len(common)):
        return when_of(common) if common else ""
    return "|".join(f"({when_of(st)})" for st in states)


def enabled(cell, vec):
    """Whether the (three-state) output is driven in this input vector (a `bus` bit is ignored:
    the condition names inputs only)."""
    return not cell.three_state or not cellmod.evaluate(cell.three_state, vec)


def arc_groups(cell):
    """Timing groups: per output and related pin, the sensitising side states grouped by sense.

    A pin with states of both senses gets one group per state with its `when`; a cell with
    `arc_when` gives every group its sensitising condition as `when`. A three-state output: data
    arcs only where the output is driven; a pin that switches the output between driven and high
    impedance gets a three_state_enable group (each side state, the output starting at the other
    rail) and a three_state_disable group (the project's own definition, "chardrift: architecture", section 8)."""
    groups = []
    for out, fn in cell.outputs.items():
        for pin in cell.inputs:
            others = [p for p in cell.inputs if p != pin]
            by_sense, switching, edges = {}, [], set()
            for side in cellmod.vectors(others):
                v0, v1 = {**side, pin: 0}, {**side, pin: 1}
                e0, e1 = enabled(cell, v0), enabled(cell, v1)
                if e0 != e1:
                    switching.append(side)
                    edges.add("rise" if e1 else "fall")      # the edge of pin that enables
                    continue
                if not e0:
                    continue
                lo = cellmod.evaluate(fn, v0)
                hi = cellmod.evaluate(fn, v1)
                if lo == hi:
                    continue
                sense = "positive_unate" if hi > lo else "negative_unate"
                by_sense.setdefault(sense, []).append(side)
            if len(by_sense) == 1:
                sense, states = next(iter(by_sense.items()))
                groups.append(ArcGroup(out, pin, sense, cube_or_sum(states) if cell.arc_when else "", states))
            else:
                for sense, states in by_sense.items():
                    for st in states:
                        groups.append(ArcGroup(out, pin, sense, when_of(st), [st]))
            if switching:
                if len(edges) != 1:
                    raise InputError(cell.netlist, 0, f"{cell.name}.{pin}",
                                     "a pin that enables the output must enable with one edge in every state")
                # enabled by a rising pin: enable positive_unate, disable negative_unate (as the kit's
                # einvp); by a falling pin, the other way round
                rise = edges.pop() == "rise"
                groups.append(ArcGroup(out, pin, "positive_unate" if rise else "negative_unate", "",
                                       switching, "three_state_enable"))
                groups.append(ArcGroup(out, pin, "negative_unate" if rise else "positive_unate", "",
                                       switching, "three_state_disable"))
    return groups


def group_arcs(cell, g):
    """The simulated arcs of one group: (state, in_edge, out_edge, kind)."""
    fn = cell.outputs[g.out]
    arcs = []
    for st in g.states:
        if g.timing_type == "combinational":
            for in_edge in ("rise", "fall"):
                out_edge = in_edge if g.sense == "positive_unate" else ("fall" if in_edge == "rise" else "rise")
                arcs.append((st, in_edge, out_edge, "delay"))
        else:
            en_edge = "rise" if ((g.sense == "positive_unate") == (g.timing_type == "three_state_enable")) else "fall"
            level = cellmod.evaluate(fn, {**st, g.pin: 1 if en_edge == "rise" else 0})
            if g.timing_type == "three_state_enable":
                # the output starts at the other rail and is driven to its level
                arcs.append((st, en_edge, "rise" if level else "fall", "enable"))
            else:
                # cell_rise of a disable group is 0 -> Z, cell_fall 1 -> Z, as in the kit
                arcs.append((st, "fall" if en_edge == "rise" else "rise", "fall" if level else "rise", "disable"))
    return arcs


def carried(extras, tt_index, index):
    """Extra points chosen on the kit's tt grid, carried to another corner's grid of as many points: each
    at the same fraction of the same interval."""
    if len(tt_index) != len(index):
        raise ValueError(f"the grids have {len(tt_index)} and {len(index)} points")
    out = []
    for x in extras:
        k = next((k for k in range(len(tt_index) - 1) if tt_index[k] <= x <= tt_index[k + 1]), None)
        if k is None:
            raise ValueError(f"extra point {x:g} lies outside the kit's grid")
        u = (x - tt_index[k]) / (tt_index[k + 1] - tt_index[k])
        out.append(float(f"{index[k] + u * (index[k + 1] - index[k]):.7g}"))
    return out


def grid_of(cell, corner=None):
    """(index_1, index_2) of a cell at a corner of the selected kit: the kit cell's grid of that
    corner's Liberty and the extra points of cells.yaml, which are chosen at the kit's typical corner
    and carried to the others, plus at another corner the points of `corner_extra_index` chosen there.
    Those must lie inside the kit's grid of the corner."""
    k = kit.active()
    typical = k.typical
    name = corner or typical
    yaml_path = cell.netlist.parent / "cells.yaml"
    unknown = sorted(set(cell.corner_index) - (set(k.corners) - {typical}))
    if unknown:
        raise InputError(yaml_path, 0, f"cells.{cell.name}.corner_extra_index.{unknown[0]}",
                         f"not a corner of kit {k.name} other than {typical}")
    i1, i2 = kit.kit_grid(cell.grid, kit.kit_liberty(name))
    e1, e2 = cell.extra_index_1, cell.extra_index_2
    if name != typical:
        t1, t2 = kit.kit_grid(cell.grid, kit.kit_liberty(typical))
        try:
            e1, e2 = carried(e1, t1, i1), carried(e2, t2, i2)
        except ValueError as e:
            raise InputError(yaml_path, 0, f"cells.{cell.name}.extra_index", str(e)) from None
        c1, c2 = cell.corner_index.get(name, ([], []))
        for axis, own, grid in (("index_1", c1, i1), ("index_2", c2, i2)):
            outside = [x for x in own if not grid[0] < x < grid[-1]]
            if outside:
                raise InputError(yaml_path, 0, f"cells.{cell.name}.corner_extra_index.{name}.{axis}",
                                 f"{outside[0]:g} lies outside the kit's grid ({grid[0]:g} to {grid[-1]:g})")
        e1, e2 = list(e1) + list(c1), list(e2) + list(c2)
    i1 = sorted(set(i1) | set(e1))
    i2 = sorted(set(i2) | set(e2))
    return i1, i2


def arc_points(kind, index_1, index_2):
    """(key, slew, load) of the points an arc simulates: the whole grid, or for a disable arc, whose
    held output makes the delay independent of the load, every slew at the first load."""
    loads = index_2[:1] if kind == "disable" else index_2
    return [(f"{i}_{j}", s, c) for i, s in enumerate(index_1) for j, c in enumerate(loads)]


def cap_states(cell, pin):
    """Side states of a pin's capacitance: every vector of the other inputs; for a three-state output,
    every input vector that disables it."""
    if pin in cell.outputs:
        return [v for v in cellmod.vectors(cell.inputs) if not enabled(cell, v)]
    return list(cellmod.vectors([p for p in cell.inputs if p != pin]))
