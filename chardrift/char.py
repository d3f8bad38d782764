"""chardrift char: fresh and aged NLDM characterisation of the cells in ngspice.

Flow: cells.yaml and netlists -> derived devices (build/models) -> `.op` per input vector on the
fresh netlists (leakage; every net, for the Vgs stress rule, a three-state output held by a bus
source) -> stress duty and shift per PMOS, calibrated dvt -> view netlists
(build/netlists/<view>/<cell>.spice) -> delay, slew, energy and capacitance decks in chunks of
about 250 points, one ngspice process each, --jobs workers with one run folder each -> Liberty,
derate table and report, each written whole under its final name.
"""

import dataclasses
import os
import resource
import time
from dataclasses import dataclass, field
from pathlib import Path
from typing import NamedTuple

import numpy as np

from . import cells as cellmod
from . import devices, kit, spice, stress
from .errors import InputError, OptionError, RunFailed
from .fileio import write_atomic
from .limits import EXTRAPOLATION_NOTE, extrapolated

CHUNK_POINTS = 250
DELAY_T0_NS = 0.05         # input ramp starts here (ns)
STEPS_PER_WINDOW = 300      # transient step: at least this many steps across ramp plus expected
STEPS_PER_RESPONSE = 100    # response, and at least this many across the expected response alone


@dataclass
class Corner:
    name: str          # tt_025C_1v80
    process: str
    vdd: float
    temp_c: float


KIT_CORNER = Corner(kit.KIT_CORNER, "tt", 1.8, 25.0)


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


@dataclass
class CellResult:
    cell: object
    index_1: list
    index_2: list
    pin_cap: dict = field(default_factory=dict)         # pin -> (rise_pF, fall_pF)
    leakage: list = field(default_factory=list)         # (when, nW)
    groups: list = field(default_factory=list)          # (ArcGroup, tables dict name -> 2D array)


# ---- arcs -------------------------------------------------------------------------------------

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


def grid_of(cell):
    i1, i2 = kit.kit_grid(cell.grid)
    i1 = sorted(set(i1) | set(cell.extra_index_1))
    i2 = sorted(set(i2) | set(cell.extra_index_2))
    return i1, i2


def arc_points(kind, index_1, index_2):
    """(key, slew, load) of the points an arc simulates: the whole grid, or for a disable arc, whose
    held output makes the delay independent of the load, every slew at the first load."""
    loads = index_2[:1] if kind == "disable" else index_2
    return [(f"{i}_{j}", s, c) for i, s in enumerate(index_1) for j, c in enumerate(loads)]


MIN_DRIVE_A = 1e-6      # a driven output sources or sinks far more into the mid-rail source


def check_drive(vals, deck):
    """A disable point's current before the pin moved (the fourth value of its line) must show a
    driven output; a smaller one means the cell never drove the holding source, and the run fails."""
    for key, v in vals.items():
        if not v[3] > MIN_DRIVE_A:
            raise RunFailed(f"disable point {key}: {v[3]:.3e} A into the holding source before the pin "
                            f"moved (at most {MIN_DRIVE_A:g} A): the output was not driven", deck)


# ---- decks ------------------------------------------------------------------------------------

def _common(cell, view, corner, netlist, models_lines, devices_path, title):
    return {
        "title": title,
        "models": "\n".join(models_lines),
        "devices": str(devices_path.resolve()),
        "netlist": str(netlist.resolve()),
        "temp": f"{corner.temp_c:g}",
        "vdd": f"{corner.vdd:g}",
        "ports": " ".join(cell.ports),
        "cell": cell.name,
    }


def _sources(cell, vdd, driven_pin, state):
    lines = []
    for p in cell.inputs:
        if p == driven_pin:
            continue
        lines.append(f"V{p} {p} 0 {vdd if state.get(p, 0) else 0:g}")
    if driven_pin is not None:
        lines.append(f"VIN {driven_pin} 0 PWL(0 0 1n 0 1.1n {vdd:g})")
    return "\n".join(lines)


BUS_OPEN_OHM = 1e15     # the bus source's resistor while the cell drives its output (open)
BUS_HOLD_OHM = 1.0      # and while the output is disabled (the bus holds it)


def cell_nets(cell):
    """Every net of the cell's subcircuit: its ports, then the internal nets in device order."""
    nets = list(cell.ports)
    for d in cell.devices:
        for n in (d.d, d.g, d.s, d.b):
            if n not in nets:
                nets.append(n)
    return nets


def op_vectors(cell):
    """(key, vector, bus resistor) of the `.op` deck: the leakage vectors "L<k>" (inputs only; a
    three-state output left open), and, for a three-state cell, the stress vectors "S<k>" with one
    more bit, `bus`: the level of a source that holds the output through BUS_HOLD_OHM while it is
    disabled (low with probability d, like an input; an assumption stated in the report), so that no
    stress decision rests on a floating node. A cell without a three-state output takes its stress
    decisions from the leakage vectors."""
    out = [(f"L{k}", vec, BUS_OPEN_OHM) for k, vec in enumerate(cellmod.vectors(cell.inputs))]
    if cell.three_state:
        for k, vec in enumerate(cellmod.vectors(list(cell.inputs) + ["bus"])):
            out.append((f"S{k}", vec, BUS_OPEN_OHM if enabled(cell, vec) else BUS_HOLD_OHM))
    return out


def op_deck(cell, view, corner, netlist, models_lines, devices_path):
    common = _common(cell, view, corner, netlist, models_lines, devices_path, f"{cell.name} {view} op")
    pts, order = [], []
    probes = " ".join(f"$&v({_node(cell, n)})" for n in cell_nets(cell))
    for key, vec, r_bus in op_vectors(cell):
        alters = [f"alter V{p} {corner.vdd if v else 0:g}" for p, v in vec.items() if p != "bus"]
        if cell.three_state:
            alters += [f"alter VBUS {corner.vdd if vec.get('bus') else 0:g}", f"alter RBUS {r_bus:g}"]
        pts.append(spice.fill(spice.template("op_point.sp"),
                              {"alters": "\n".join(alters), "key": key, "probes": probes, "results": "results.txt"}))
        order.append((key, vec))
    sources = _sources(cell, corner.vdd, None, {})
    if cell.three_state:
        out = next(iter(cell.outputs))
        sources += f"\nRBUS {out} zbus {BUS_OPEN_OHM:g}\nVBUS zbus 0 0"
    deck = spice.fill(spice.template("op.sp"), {**common, "sources": sources, "points": "\n".join(pts)})
    return deck, order


def _node(cell, net):
    return net if net in cell.ports else f"xdut.{net}"


def _expected(probe, cload, column=1):
    """Expected response time (ns) at a load, interpolated between the probe's two loads: column 1
    the whole response (delay plus slew), column 2 (where a probe gives it) the delay alone."""
    (c0, e0), (c1, e1) = ((p[0], p[column]) for p in probe)
    e = e0 + (e1 - e0) * (cload - c0) / (c1 - c0)
    return max(e, 0.2 * e0, 1e-3)


def kit_levels():
    """Measurement levels of the kit corner's Liberty header (kit.levels)."""
    return kit.levels(kit.kit_header())


def delay_points(cell, arc, corner, points, probe, finer=1, levels=None):
    """Point lines of a delay deck: points are (key, slew_ns, cload_pF); finer divides the step.
    Levels (delay and slew thresholds, slew derate) are the header's (kit.Levels). A disable arc
    runs from the pin at its input threshold to the last moment the current that the cell drives
    into the holding source falls through the cell's current_pct of its value before the pin moved."""
    lv = levels or kit_levels()
    vdd = corner.vdd
    v0, v1 = (0.0, vdd) if arc.in_edge == "rise" else (vdd, 0.0)
    lo, hi = (x * vdd for x in lv.slew_band(arc.out_edge))
    vs_trig, vs_targ = (lo, hi) if arc.out_edge == "rise" else (hi, lo)
    template = "disable_point.sp" if arc.kind == "disable" else "delay_point.sp"
    fraction = cell.disable.get("current_pct", 0.0) / 100.0
    lines = []
    for key, slew, cl in points:
        ramp = lv.ramp(slew, arc.in_edge)
        est = _expected(probe, cl)
        t0 = DELAY_T0_NS
        window = ramp + est
        step = min(window / STEPS_PER_WINDOW, est / STEPS_PER_RESPONSE) / finer
        tstop = t0 + ramp + 4.0 * est + 0.05
        lines.append(spice.fill(spice.template(template), {
            "v0": f"{v0:g}", "v1": f"{v1:g}", "t0": f"{t0:.9g}", "t1": f"{t0 + ramp:.9g}",
            "cload": f"{cl:.8g}", "step": f"{step:.9g}", "tstop": f"{tstop:.9g}",
            "tend": f"{tstop - 2 * step:.9g}",
            "pin": arc.pin, "out": arc.out, "vin": f"{lv.input(arc.in_edge) * vdd:.9g}",
            "vout": f"{lv.output(arc.out_edge) * vdd:.9g}",
            "in_edge": arc.in_edge, "out_edge": arc.out_edge,
            "vs_trig": f"{vs_trig:.9g}", "vs_targ": f"{vs_targ:.9g}",
            "fraction": f"{fraction:.9g}",
            "key": key, "results": "results.txt"}))
    return "\n".join(lines)


def arc_fixture(cell, arc, vdd):
    """Netlist lines around the cell for one arc: an enabled output starts at the other rail
    (`.ic`); a disabled output is held by an ideal source at the cell's hold_vdd of VDD."""
    if arc.kind == "enable":
        return f".ic v({arc.out})={0.0 if arc.out_edge == 'rise' else vdd:g}"
    if arc.kind == "disable":
        return f"VHOLD {arc.out} 0 {cell.disable['hold_vdd'] * vdd:.9g}"
    return ""


def delay_deck(cell, arc, view, corner, netlist, models_lines, devices_path, points, probe, finer=1,
               levels=None):
    common = _common(cell, view, corner, netlist, models_lines, devices_path,
                     f"{cell.name} {view} {arc.pin} {arc.in_edge} -> {arc.out} {arc.out_edge} "
                     f"when {when_of(arc.state) or '-'} ({arc.kind})")
    return spice.fill(spice.template("delay.sp"), {
        **common, "sources": _sources(cell, corner.vdd, arc.pin, arc.state), "out": arc.out,
        "fixture": arc_fixture(cell, arc, corner.vdd),
        "points": delay_points(cell, arc, corner, points, probe, finer, levels)})


def cap_deck(cell, pin, states, view, corner, netlist, models_lines, devices_path, slew, cload, levels=None):
    """One deck for a pin: a rising and a falling swing in each of its side states (dicts of the other
    inputs), keyed rise_<k> and fall_<k> for the k-th state."""
    common = _common(cell, view, corner, netlist, models_lines, devices_path, f"{cell.name} {view} {pin} cap")
    lv = levels or kit_levels()
    pts = []
    vdd = corner.vdd
    for k, state in enumerate(states):
        alters = "\n".join(f"alter V{p} {vdd if v else 0:g}" for p, v in state.items())
        for edge, (v0, v1) in (("rise", (0.0, vdd)), ("fall", (vdd, 0.0))):
            ramp = lv.ramp(slew, edge)
            pts.append(spice.fill(spice.template("cap_point.sp"), {
                "alters": alters, "v0": f"{v0:g}", "v1": f"{v1:g}", "t0": "0.05", "t1": f"{0.05 + ramp:.6g}",
                "step": f"{(ramp + 0.5) / STEPS_PER_WINDOW:.6g}", "tstop": f"{0.05 + ramp + 2.0:.6g}",
                "key": f"{edge}_{k}", "results": "results.txt"}))
    loads = "\n".join(f"CL{o} {o} 0 {cload:.8g}p" for o in cell.outputs if o != pin)
    return spice.fill(spice.template("cap.sp"), {
        **common, "sources": _sources(cell, vdd, pin, states[0]), "loads": loads, "points": "\n".join(pts)})


def cap_states(cell, pin):
    """Side states of a pin's capacitance: every vector of the other inputs; for a three-state output,
    every input vector that disables it."""
    if pin in cell.outputs:
        return [v for v in cellmod.vectors(cell.inputs) if not enabled(cell, v)]
    return list(cellmod.vectors([p for p in cell.inputs if p != pin]))


def largest_cap(caps):
    """(rise, fall, state) of the side state with the largest capacitance, the mean of its rise and
    fall; caps holds (state, rise, fall). The first such state wins a tie."""
    if not caps:
        raise ValueError("no side states")
    state, rise, fall = caps[0]
    for st, r, f in caps[1:]:
        if r + f > rise + fall:
            state, rise, fall = st, r, f
    return rise, fall, state


# ---- running ----------------------------------------------------------------------------------

def _run_deck(folder, name, text, prefix):
    deck = Path(folder) / f"{name}.sp"
    deck.write_text(text)
    lines, log = spice.run(deck, "results.txt")
    out = []
    for ln in lines:
        f = ln.split()
        if not f or f[0] != prefix:
            raise RunFailed(f"unparsed result line {ln!r}", deck, log)
        out.append((f, deck, log))
    return out


def run_delay_deck(folder, name, deck, n):
    """Run one delay deck of n points; {key: (delay s, slew s, supply charge C, i_start A, i_end A,
    tstop ns)}. A point that gave no value, or a missing point, fails the run."""
    rows = _run_deck(folder, name, deck, "POINT")
    if len(rows) != n:
        raise RunFailed(f"{len(rows)} of {n} points", *(rows[0][1:] if rows else (Path(folder) / f"{name}.sp",)))
    vals = {}
    for f, d, log in rows:
        if len(f) != 8:
            raise RunFailed(f"unparsed point line {' '.join(f)!r}", d, log)
        vals[f[1]] = tuple(spice.parse_number(x, d, log) for x in f[2:8])
    return vals


class Ops(NamedTuple):
    leak: list      # [(input vector, i(VVPWR), i(VVPB))]: leakage, output open
    points: list    # [stress.OpPoint]: the vectors that decide stress (with `bus` for three-state)


def run_ops(pool, cell_list, view, corner, netlists, models_lines, devices_path):
    tasks = []
    for cell in cell_list:
        deck, order = op_deck(cell, view, corner, netlists[cell.name], models_lines, devices_path)

        def task(folder, cell=cell, deck=deck, order=order):
            rows = _run_deck(folder, f"op_{view}_{cell.name}", deck, "VECTOR")
            if len(rows) != len(order):
                raise RunFailed(f"{len(rows)} of {len(order)} vectors", rows[0][1] if rows else None)
            nets = cell_nets(cell)
            leak, points = [], []
            for (f, d, log), (key, vec) in zip(rows, order):
                if len(f) != 4 + len(nets) or f[1] != key:
                    raise RunFailed(f"unparsed vector line {' '.join(f)!r}", d, log)
                ivdd = spice.parse_number(f[2], d, log)
                ivpb = spice.parse_number(f[3], d, log)
                v = {n: spice.parse_number(x, d, log) for n, x in zip(nets, f[4:])}
                point = stress.OpPoint(vec, ivdd, ivpb, v)
                if key.startswith("L"):
                    leak.append((vec, ivdd, ivpb))
                    if not cell.three_state:
                        points.append(point)
                else:
                    points.append(point)
            return Ops(leak, points)
        tasks.append(task)
    return dict(zip([c.name for c in cell_list], pool.map(tasks)))


def leakage_states(cell, ops, vdd):
    return [(when_of(vec), -(ivdd + ivpb) * vdd * 1e9) for vec, ivdd, ivpb in ops.leak]   # nW


def driven_nets(cell, vec):
    """Nets held by a source in an op vector: the supplies, the inputs, and a disabled three-state
    output (held by the bus source)."""
    nets = set(cellmod.SUPPLIES) | set(cell.inputs)
    if cell.three_state and not enabled(cell, vec):
        nets |= set(cell.outputs)
    return nets


# ---- shifts ----------------------------------------------------------------------------------

def pmos_duties(cell, ops, vdd):
    """Per PMOS: its stress flags per op vector (Vgs at most -VDD/2 at that vector's `.op`, the
    source being the higher channel terminal). A vector where a net that decides a stress has no DC
    path to a source fails the run."""
    for point in ops.points:
        bad = stress.undriven(cell, point, vdd, driven_nets(cell, point.vec))
        if bad:
            raise RunFailed(f"{cell.name}: in vector {when_of(point.vec)} the net(s) "
                            + ", ".join(f"{n} of {dev}" for dev, n in bad)
                            + " decide a stress with no DC path to a source")
    return {dev.name: stress.stress_flags(ops.points, dev, vdd) for dev in cell.pmos()}


@dataclass
class Shift:
    """One PMOS of an aged view. The view's shift is the end of the last stress half before the
    age (the peak of the last period); the value at the age is printed beside it."""
    cell: str
    device: str
    gate: str
    w: float             # um
    l: float             # um
    duty: float          # stress duty (nan where the phases give it different duties)
    dvth_mV: float       # by the view's method, end of the last stress half: the view's shift
    dvth_age_mV: float   # by the view's method, at the age
    ref_mV: float        # trap reference, end of the last stress half (the 1 mV check's reference)
    dvt_V: float = 0.0   # the calibrated dvt that carries dvth_mV (chardrift.calib)


def device_size(cell, dev):
    """(w, l) in um from the instance line of a device."""
    vals = {}
    for tok in dev.params.split():
        k, _, v = tok.partition("=")
        vals[k.lower()] = v
    try:
        return float(vals["w"]), float(vals["l"])
    except (KeyError, ValueError):
        raise InputError(cell.netlist, dev.line, dev.name, "needs numeric w= and l= (um)") from None


def last_period_shift(traps, mission, age_s, seed, method="trap"):
    """(end of the last stress half, value at the age) in mV, read from the trace that
    `chardrift mission` writes for this mission at this age (same report points, same draws)."""
    from . import missions, reference, transform
    m = missions.with_age(mission, age_s) if age_s is not None else mission
    tr = reference.trap_trace(traps, m, seed=seed) if method == "trap" else transform.cet_trace(traps, m, method)
    stressed = np.nonzero(tr.stress == 1)[0]
    if len(stressed) == 0:
        raise RunFailed(f"mission {mission.name}: no stress half before the age")
    return float(tr.dvth_mV[stressed[-1]]), float(tr.dvth_mV[-1])


def duty_mission(mission, flags):
    """The mission as one PMOS sees it: each phase's duty replaced by the PMOS's stress duty at it;
    and that duty where all phases give the same one (`chardrift mission --duty D`), else nan."""
    phases = tuple(dataclasses.replace(p, duty=stress.duty(flags, p.duty)) for p in mission.phases)
    duties = {p.duty for p in phases}
    return dataclasses.replace(mission, phases=phases), (duties.pop() if len(duties) == 1 else float("nan"))


def aged_shifts(cell_list, fresh_ops, corner, traps, mission, age_s, seed, method="trap"):
    """Shift rows of every PMOS of every cell (NMOS: none, no PBTI model), by the method and by the
    trap reference, each at the PMOS's own stress duty; one trace per distinct duty."""
    shifts, memo = [], {}
    for cell in cell_list:
        flags = pmos_duties(cell, fresh_ops[cell.name], corner.vdd)
        for dev in cell.pmos():
            m, duty = duty_mission(mission, flags[dev.name])
            key = tuple(p.duty for p in m.phases)
            if key not in memo:
                ref = last_period_shift(traps, m, age_s, seed, "trap")
                got = ref if method == "trap" else last_period_shift(traps, m, age_s, seed, method)
                memo[key] = (got, ref)
            (peak, at_age), (ref_peak, _) = memo[key]
            w, l = device_size(cell, dev)
            shifts.append(Shift(cell.name, dev.name, dev.g, w, l, duty, peak, at_age, ref_peak))
    return shifts


def calibrate_shifts(cell_list, shifts, corner, build, devices_path, models_lines, pool):
    """Set each row's dvt to the calibrated value for its size and shift. Returns {cell: {device:
    dvt}} for every device of every cell: each PMOS its calibrated dvt, each NMOS 0."""
    from . import calib
    got = calib.calibrate_all({(s.w, s.l, s.dvth_mV) for s in shifts}, corner.process, corner.temp_c,
                              corner.vdd, build, devices_path, models_lines, pool)
    dvts = {c.name: {d.name: 0.0 for d in c.devices} for c in cell_list}
    for s in shifts:
        s.dvt_V = got[(s.w, s.l, s.dvth_mV)]
        dvts[s.cell][s.device] = s.dvt_V
    return dvts


def view_misses(shifts, limit_mV):
    """Rows of a CET-driven view whose shift is more than limit_mV off the trap reference; a shift
    that is not a number is a miss too."""
    return [r for r in shifts if not abs(r.dvth_mV - r.ref_mV) <= limit_mV]


# ---- main -------------------------------------------------------------------------------------

def netlist_path(build, view, cell):
    """build/netlists/<signoff corner>/<cell>.spice: a fresh view's corner is its corner's name."""
    folder = view[len("fresh_"):] if view.startswith("fresh_") else view
    return Path(build) / "netlists" / folder / f"{cell.name}.spice"


def view_name(mission_name, method, corner, age_tag="", traps_tag=""):
    """<mission>[_<age>][_<method> unless trap][_<corner> unless the kit's][_<trap set> unless the
    default]; age_tag is set only when the age differs from the mission's own `age`."""
    if mission_name is None:
        return f"fresh_{corner.name}"
    name = mission_name
    if age_tag:
        name += f"_{age_tag}"
    if method != "trap":
        name += f"_{method}"
    if corner.name != kit.KIT_CORNER:
        name += f"_{corner.name}"
    if traps_tag:
        name += f"_{traps_tag}"
    return name


def _resolve_mission(arg):
    from . import missions
    from . import repo
    return missions.load_mission(repo.mission_path(arg, "--mission"))


def characterise(cell_list, view, corner, dvts, build, pool, models_lines, devices_path, ops=None,
                 levels=None):
    """Characterise one view; dvts maps cell -> {device: dvt volts}. Returns CellResults."""
    levels = levels or kit_levels()
    netlists = {}
    for cell in cell_list:
        path = netlist_path(build, view, cell)
        write_atomic(path, f"* {cell.name} for view {view}: written by chardrift char\n"
                     + cellmod.view_netlist(cell, dvts.get(cell.name, {})))
        netlists[cell.name] = path
    if ops is None:
        ops = run_ops(pool, cell_list, view, corner, netlists, models_lines, devices_path)
    results, tasks, meta, cell_groups = {}, [], [], {}
    for cell in cell_list:
        i1, i2 = grid_of(cell)
        res = CellResult(cell, i1, i2, leakage=leakage_states(cell, ops[cell.name], corner.vdd))
        results[cell.name] = res
        groups = cell_groups[cell.name] = arc_groups(cell)
        for gi, g in enumerate(groups):
            for state, in_edge, out_edge, kind in group_arcs(cell, g):
                meta.append((cell, gi, Arc(g.out, g.pin, state, in_edge, out_edge, kind),
                             arc_points(kind, i1, i2)))
        # pin capacitance: the largest over the pin's side states, middle slew, smallest load
        cap_pins = list(cell.inputs) + (list(cell.outputs) if cell.three_state else [])
        for pin in cap_pins:
            states = cap_states(cell, pin)
            deck = cap_deck(cell, pin, states, view, corner, netlists[cell.name], models_lines, devices_path,
                            slew=i1[len(i1) // 2], cload=i2[0], levels=levels)

            def cap_task(folder, cell=cell, pin=pin, deck=deck, states=states):
                rows = _run_deck(folder, f"cap_{view}_{cell.name}_{pin}", deck, "CAP")
                got = {}
                for f, d, log in rows:
                    if len(f) != 3:
                        raise RunFailed(f"unparsed capacitance line {' '.join(f)!r}", d, log)
                    got[f[1]] = abs(spice.parse_number(f[2], d, log)) / corner.vdd * 1e12   # pF
                keys = {f"{e}_{k}" for e in ("rise", "fall") for k in range(len(states))}
                if set(got) != keys:
                    raise RunFailed(f"capacitance deck gave {sorted(got)}, not {sorted(keys)}",
                                    rows[0][1] if rows else None)
                caps = [(st, got[f"rise_{k}"], got[f"fall_{k}"]) for k, st in enumerate(states)]
                rise, fall, _ = largest_cap(caps)
                return ("cap", cell.name, pin, (rise, fall))
            tasks.append((2 * len(states), cap_task, 0))

    # probes: expected response at the smallest and the largest load, fastest slew (one run per arc)
    probe_tasks = []
    for k, (cell, gi, arc, grid_pts) in enumerate(meta):
        i1, i2 = results[cell.name].index_1, results[cell.name].index_2
        pts = [(f"p{j}", i1[0], c) for j, c in ((0, i2[0]), (1, i2[-1]))]
        # the probe's own window is generous: 2 ns, plus 400 ns a pF (ten time constants of a 40 kOhm
        # driver) at the largest load
        coarse = ((i2[0], 2.0, 2.0), (i2[-1], 2.0 + 400.0 * i2[-1], 2.0 + 400.0 * i2[-1]))
        deck = delay_deck(cell, arc, view, corner, netlists[cell.name], models_lines, devices_path, pts, coarse,
                          levels=levels)

        def probe_task(folder, k=k, deck=deck, pts=pts, kind=arc.kind):
            rows = _run_deck(folder, f"probe_{view}_{k}", deck, "POINT")
            if len(rows) != 2:
                raise RunFailed("probe gave no two points", rows[0][1] if rows else None)
            out = []
            for (f, d, log), (_, _, c) in zip(rows, pts):
                dly = spice.parse_number(f[2], d, log) * 1e9
                slw = spice.parse_number(f[3], d, log) * 1e9 / levels.derate
                out.append((c, max(dly, 0.0) + slw, max(dly, 1e-3)))
            return out
        probe_tasks.append(probe_task)
    probes = pool.map(probe_tasks)

    for k, (cell, gi, arc, grid_pts) in enumerate(meta):
        for c0 in range(0, len(grid_pts), CHUNK_POINTS):
            chunk = grid_pts[c0:c0 + CHUNK_POINTS]
            deck = delay_deck(cell, arc, view, corner, netlists[cell.name], models_lines, devices_path,
                              chunk, probes[k], levels=levels)

            def dtask(folder, k=k, c0=c0, deck=deck, n=len(chunk), kind=arc.kind):
                name = f"delay_{view}_{k}_{c0}"
                vals = run_delay_deck(folder, name, deck, n)
                if kind == "disable":
                    check_drive(vals, Path(folder) / f"{name}.sp")
                return ("delay", k, vals)
            tasks.append((len(chunk), dtask, len(chunk)))
    tasks.sort(key=lambda t: -t[0])     # longest first
    outs = pool.map([t for _, t, _ in tasks], label=f"char {view}", weights=[w for _, _, w in tasks])

    raw = {}
    for o in outs:
        if o[0] == "cap":
            results[o[1]].pin_cap[o[2]] = o[3]
        else:
            raw.setdefault(o[1], {}).update(o[2])
    # assemble tables: per group, per output edge, the slowest side state at each point
    for cell in cell_list:
        res = results[cell.name]
        n1, n2 = len(res.index_1), len(res.index_2)
        for gi, g in enumerate(cell_groups[cell.name]):
            tables = {}
            for out_edge in ("rise", "fall"):
                best = None
                for k, (c, gj, arc, _) in enumerate(meta):
                    if c.name != cell.name or gj != gi or arc.out_edge != out_edge:
                        continue
                    d = np.zeros((n1, n2))
                    s = np.zeros((n1, n2))
                    e = np.zeros((n1, n2))
                    for i in range(n1):
                        for j in range(n2):
                            # a disable delay is simulated at the first load and holds at every load
                            dly, slw, qdd, ia, ib, tstop = raw[k][f"{i}_{0 if arc.kind == 'disable' else j}"]
                            d[i, j] = dly * 1e9
                            s[i, j] = slw * 1e9 / levels.derate
                            e[i, j] = _internal_energy(qdd, ia, ib, tstop * 1e-9, corner.vdd,
                                                       res.index_2[j], out_edge)
                    best = slowest(best, (d, s, e))
                if best is None:
                    raise RunFailed(f"{cell.name}: no {out_edge} arc from {g.pin} ({g.timing_type})")
                tables[f"cell_{out_edge}"] = best[0]
                if g.timing_type != "three_state_disable":
                    tables[f"{out_edge}_transition"] = best[1]
                if g.timing_type == "combinational":
                    tables[f"{out_edge}_power"] = best[2]
            res.groups.append((g, tables))
    return [results[c.name] for c in cell_list], ops


def slowest(best, new):
    """Entry by entry, the side state with the larger delay: (delay, slew, energy) tables of the
    state kept so far (None for none) and of a new state; slew and energy follow the delay's pick."""
    if best is None:
        return new
    pick = new[0] > best[0]
    return tuple(np.where(pick, n, b) for n, b in zip(new, best))


def _internal_energy(qdd, ia, ib, tstop, vdd, cload, out_edge):
    """Internal energy (pJ) of one transition: the supply's energy over the window less the
    static (leakage) current of the start state before the input moves and of the end state after,
    and, on a rising output, less the load's C*V^2, which the supply delivers to the load."""
    t0 = DELAY_T0_NS * 1e-9
    e_supply = -qdd * vdd * 1e12
    e_leak = -(ia * t0 + ib * (tstop - t0)) * vdd * 1e12
    e = e_supply - e_leak
    if out_edge == "rise":
        e -= cload * vdd * vdd
    return e


def _command(args):
    """The command that makes this view (worker count and --aged-only do not change it)."""
    cmd = f"chardrift char {args.cells_dir}"
    if args.cells:
        cmd += f" --cells {args.cells}"
    if args.mission:
        cmd += f" --mission {args.mission}"
        if args.age:
            cmd += f" --age {args.age}"
        cmd += f" --method {args.method} --corner {args.corner} --seed {args.seed}"
        if args.traps:
            cmd += f" --traps {args.traps}"
    return cmd


def fresh_matches(path, cell_list):
    """A fresh library for the derate of an --aged-only run: it must hold every cell of the run
    with the grid that the run will use; otherwise an input error naming the file."""
    from .liberty import library_grids
    path = Path(path)
    if not path.is_file():
        raise InputError(path, 0, "library", "--aged-only needs the fresh library of the same corner "
                         "in the same out folder (run char without --aged-only first)")
    grids = library_grids(path)
    for cell in cell_list:
        if cell.name not in grids:
            raise InputError(path, 0, cell.name, "cell missing from the fresh library")
        i1, i2 = grid_of(cell)
        g1, g2 = grids[cell.name]
        if len(g1) != len(i1) or len(g2) != len(i2) or \
                max(abs(a - b) for a, b in zip(list(g1) + list(g2), i1 + i2)) > 1e-9:
            raise InputError(path, 0, cell.name, "index grid differs from the run's (cells.yaml and the kit)")


def traps_tag(path):
    """The name a view from a trap set other than the default carries (traps.set_name); '' for
    the default set."""
    from .traps import DEFAULT_SET, set_name
    name = set_name(path)
    return "" if name == DEFAULT_SET else name


def cmd_char(args):
    from . import missions
    from .liberty import write_liberty, derate_rows, derate_csv, tables_from_liberty, TIMING_TABLES
    from .report import report_md, withheld_md
    from .limits import MV_LIMIT
    t_start = time.time()
    ru0 = resource.getrusage(resource.RUSAGE_CHILDREN)
    only = args.cells.split(",") if args.cells else None
    cell_list = cellmod.load_cells(args.cells_dir, only)
    if args.method not in ("trap", "ea", "perm"):
        raise OptionError("--method", f"unknown method {args.method!r} (trap, ea or perm)")
    if args.corner not in ("kit", kit.KIT_CORNER):
        raise OptionError("--corner", f"{args.corner!r}: only the kit corner {kit.KIT_CORNER} is built "
                          "(ss_100C_1v60 and ff_n40C_1v95 stand in signoff/pending)")
    corner = KIT_CORNER
    header = kit.kit_header()
    levels = kit.levels(header)
    mission = traps = None
    age_s = None
    age_tag = tag = ""
    if args.mission:
        from . import traps as trapmod
        mission = _resolve_mission(args.mission)
        traps = trapmod.load_traps(args.traps or trapmod.default_traps_path())
        tag = traps_tag(traps.path)
        missions.check_stress_voltage(mission, traps)
        if args.age:
            try:
                age_s = missions.parse_duration(args.age)
            except ValueError as e:
                raise OptionError("--age", str(e)) from None
            if mission.age_s is None or abs(age_s - mission.age_s) > 1e-9 * age_s:
                age_tag = missions.age_text(age_s)
        else:
            age_s = mission.age_s
        if age_s is None:
            age_s = sum(p.duration_s for p in mission.phases)                    # one pass
        missions.schedule(mission, age_s, field="--age" if args.age else "age")   # whole periods, before any run
    elif args.age or args.aged_only:
        raise OptionError("--age" if args.age else "--aged-only", "needs --mission")
    build = Path(args.build)
    out = Path(args.out)
    if out.exists() and not out.is_dir():
        raise OptionError("--out", f"{out} is a file, not a folder")
    jobs = args.jobs or spice.default_jobs()
    view = view_name(mission.name, args.method, corner, age_tag, tag) if mission else None
    fresh_view = view_name(None, args.method, corner)
    if mission and args.aged_only:
        fresh_matches(out / f"{fresh_view}.lib", cell_list)                   # before any run
    pool = spice.Pool(build / "runs" / (view or fresh_view), jobs)
    devices_path = devices.write_devices(build, corner.process)
    models_lines = kit.model_lines(corner.process)
    zero = {c.name: {d.name: 0.0 for d in c.devices} for c in cell_list}
    fresh, fresh_ops = None, None
    if not (mission and args.aged_only):
        fresh, fresh_ops = characterise(cell_list, fresh_view, corner, zero, build, pool, models_lines,
                                        devices_path, levels=levels)
    written = []
    if fresh is not None:
        write_atomic(out / f"{fresh_view}.lib",
                     write_liberty(fresh_view, corner, header, fresh,
                                   comment=[f"fresh view at {corner.name}", "generated by: " + _command(args)]))
        print(f"wrote {out / f'{fresh_view}.lib'}", flush=True)
    if mission is not None:
        if fresh_ops is None:
            fresh_netlists = {}
            for cell in cell_list:
                p = netlist_path(build, fresh_view, cell)
                write_atomic(p, f"* {cell.name} for view {fresh_view}: written by chardrift char\n"
                             + cellmod.view_netlist(cell, zero[cell.name]))
                fresh_netlists[cell.name] = p
            fresh_ops = run_ops(pool, cell_list, fresh_view, corner, fresh_netlists, models_lines, devices_path)
        shifts = aged_shifts(cell_list, fresh_ops, corner, traps, mission, age_s, args.seed, args.method)
        if args.method != "trap":
            misses = view_misses(shifts, MV_LIMIT)
            if misses:
                text = withheld_md(view, mission, args.method, age_s, traps, args.seed, shifts, misses, MV_LIMIT,
                                   hot=extrapolated(mission))
                write_atomic(out / f"withheld_{view}.md", text)
                print(text, end="")
                print(f"char: view {view} withheld: {len(misses)} of {len(shifts)} shifts beyond "
                      f"{MV_LIMIT:g} mV of the trap reference; nothing written under its name "
                      f"(see {out / f'withheld_{view}.md'})")
                return 1
        dvts = calibrate_shifts(cell_list, shifts, corner, build, devices_path, models_lines, pool)
        aged, _ = characterise(cell_list, view, corner, dvts, build, pool, models_lines, devices_path,
                               levels=levels)
        hot = extrapolated(mission)
        driven = ("the trap reference" if args.method == "trap" else
                  f"the CET map ({args.method}), each within {MV_LIMIT:g} mV of the trap reference")
        comment = [f"aged view {view}: mission {mission.name}, age {age_s:g} s ({missions.age_text(age_s)}), "
                   f"method {args.method}",
                   f"trap set {traps.path}, seed {args.seed}, corner {corner.name}",
                   f"every PMOS carries the shift of {driven} at its own stress duty, at the end of the",
                   "last stress half before the age (the peak of the last period); its dvt is calibrated so",
                   "that its constant-current threshold moves by that shift (chardrift.calib)",
                   "cell device: stress duty, dVth at the end of the last stress half / at the age (mV), dvt (V)"]
        comment += [f"  {r.cell} {r.device}: {r.duty:.6f}, {r.dvth_mV:.6f} / {r.dvth_age_mV:.6f}, {r.dvt_V:.6e}"
                    for r in shifts]
        if hot:
            comment.append(EXTRAPOLATION_NOTE)
        comment.append("generated by: " + _command(args))
        lib_aged = write_liberty(view, corner, header, aged, comment=comment)
        ru1 = resource.getrusage(resource.RUSAGE_CHILDREN)
        cpu = (ru1.ru_utime + ru1.ru_stime) - (ru0.ru_utime + ru0.ru_stime)
        fresh_for_derate = fresh
        if fresh is None:
            fresh_for_derate = tables_from_liberty(out / f"{fresh_view}.lib", aged, TIMING_TABLES)
        rows = derate_rows(fresh_for_derate, aged)
        npts = sum(len(arc_points(kind, r.index_1, r.index_2))
                   for r in aged for g, _ in r.groups for _, _, _, kind in group_arcs(r.cell, g))
        rep = report_md(view, mission, args.method, age_s, corner, traps, args.seed, shifts,
                        hot, cpu, time.time() - t_start, npts * (2 if fresh is not None else 1),
                        [c.name for c in cell_list if c.three_state])
        write_atomic(out / f"{view}.lib", lib_aged)
        written.append(out / f"{view}.lib")
        write_atomic(out / f"{view}_derate.csv", derate_csv(rows, [EXTRAPOLATION_NOTE] if hot else []))
        written.append(out / f"{view}_derate.csv")
        write_atomic(out / f"{view}_report.md", rep)
        written.append(out / f"{view}_report.md")
    for w in written:
        print(f"wrote {w}")
    print(f"char: {time.time() - t_start:.1f} s wall, {jobs} workers")
    return 0
