"""chardrift char: fresh and aged NLDM characterisation of the cells in ngspice.

Flow: cells.yaml and netlists -> derived devices (build/models) -> `.op` per input vector on the
fresh netlists (leakage; every net, for the Vgs stress rule, a three-state output held by a bus
source) -> stress duty and shift per PMOS, calibrated dvt -> view netlists
(build/netlists/<view>/<cell>.spice) -> delay, slew, energy and capacitance decks in chunks of
about 250 points, one ngspice process each, --jobs workers with one run folder each -> Liberty,
derate table and report, each written whole under its final name.
"""

import dataclasses
import resource
import sys
import threading
import time
from dataclasses import dataclass, field
from pathlib import Path
from typing import NamedTuple

import numpy as np

from . import cells as cellmod
from . import devices, kit, spice, stress
from .arcs import Arc, arc_groups, arc_points, cap_states, enabled, grid_of, group_arcs, when_of
from .decks import (DELAY_T0_NS, cap_deck, cell_nets, check_drive, delay_deck, kit_levels, op_deck,
                    run_deck, run_delay_deck)
from .errors import InputError, OptionError, RunFailed
from .fileio import write_atomic
from .limits import EXTRAPOLATION_NOTE, extrapolated, stress_note

CHUNK_POINTS = 250


Corner = kit.Corner


def __getattr__(name):
    # char.KIT_CORNER is the selected kit's typical corner, looked up when it is read, so that the
    # aging check and the tests follow --kit
    if name == "KIT_CORNER":
        return kit.typical_corner()
    raise AttributeError(f"module {__name__!r} has no attribute {name!r}")


@dataclass
class CellResult:
    cell: object
    index_1: list
    index_2: list
    pin_cap: dict = field(default_factory=dict)         # pin -> (rise_pF, fall_pF)
    leakage: list = field(default_factory=list)         # (when, the header's leakage unit)
    groups: list = field(default_factory=list)          # (ArcGroup, tables dict name -> 2D array)


# ---- running ----------------------------------------------------------------------------------

def progress(text):
    print(text, file=sys.stderr, flush=True)


def counted(tasks, label, what):
    """The tasks, each printing `<label>: <what> <done> of <total>` to stderr when it finishes."""
    tasks = list(tasks)
    lock, done = threading.Lock(), [0]

    def wrap(task):
        def run(folder):
            out = task(folder)
            with lock:
                done[0] += 1
                progress(f"{label}: {what} {done[0]} of {len(tasks)}")
            return out
        return run
    return [wrap(t) for t in tasks]


class CountedPool:
    """A pool whose map reports each finished task (for the calibration, whose tasks calib builds)."""

    def __init__(self, pool, label, what):
        self.pool, self.label, self.what = pool, label, what

    def map(self, tasks, **options):
        return self.pool.map(counted(tasks, self.label, self.what), **options)


class Ops(NamedTuple):
    leak: list      # [(input vector, i(VVPWR), i(VVPB))]: leakage, output open
    points: list    # [stress.OpPoint]: the vectors that decide stress (with `bus` for three-state)


def run_ops(pool, cell_list, view, corner, netlists, models_lines, devices_path):
    tasks = []
    for cell in cell_list:
        deck, order = op_deck(cell, view, corner, netlists[cell.name], models_lines, devices_path)

        def task(folder, cell=cell, deck=deck, order=order):
            rows = run_deck(folder, f"op_{view}_{cell.name}", deck, "VECTOR")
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
    return dict(zip([c.name for c in cell_list], pool.map(counted(tasks, f"char {view}", "operating points, cell"))))


def leakage_states(cell, ops, vdd, per_watt=1e9):
    """(when, leakage) per input vector, in the unit whose watts x per_watt it is (nW by default)."""
    return [(when_of(vec), -(ivdd + ivpb) * vdd * per_watt) for vec, ivdd, ivpb in ops.leak]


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
    ng: int = 1          # gates of an sg13g2 device, calibrated with them


def device_size(cell, dev):
    """(w, l) in um of a device, as cells.parse_netlist checked them."""
    if dev.w is None or dev.l is None:
        params = cellmod.device_params(cell.netlist, dev.line, [dev.name, *dev.params.split()])
        return params["w"], params["l"]
    return dev.w, dev.l


def last_period_shift(traps, mission, age_s, seed, method="trap"):
    """(end of the last stress half, value at the age) in mV, read from the trace that
    `chardrift mission` writes for this mission at this age (same report points, same draws)."""
    from . import missions, reference, transform
    m = missions.with_age(mission, age_s) if age_s is not None else mission
    tr = reference.trap_trace(traps, m, seed=seed) if method == "trap" else transform.cet_trace(traps, m, method)
    return float(tr.dvth_mV[reference.last_stress_point(tr, mission.name)]), float(tr.dvth_mV[-1])


def duty_mission(mission, flags):
    """The mission as one PMOS sees it: each phase's duty replaced by the PMOS's stress duty at it;
    and that duty where all phases give the same one (`chardrift mission --duty D`), else nan."""
    from . import missions
    seen = missions.with_duties(mission, lambda d: stress.duty(flags, d))
    duties = {row[2] for row in seen.phases.rows}
    return seen, (duties.pop() if len(duties) == 1 else float("nan"))


def aged_shifts(cell_list, fresh_ops, corner, traps, mission, age_s, seed, method="trap"):
    """Shift rows of every PMOS of every cell (NMOS: none, no PBTI model), by the method and by the
    trap reference, each at the PMOS's own stress duty; one trace per distinct duty."""
    shifts, memo = [], {}
    for cell in cell_list:
        flags = pmos_duties(cell, fresh_ops[cell.name], corner.vdd)
        for dev in cell.pmos():
            m, duty = duty_mission(mission, flags[dev.name])
            key = m.phases.column("duty").tobytes()
            if key not in memo:
                ref = last_period_shift(traps, m, age_s, seed, "trap")
                got = ref if method == "trap" else last_period_shift(traps, m, age_s, seed, method)
                memo[key] = (got, ref)
            (peak, at_age), (ref_peak, _) = memo[key]
            w, l = device_size(cell, dev)
            shifts.append(Shift(cell.name, dev.name, dev.g, w, l, duty, peak, at_age, ref_peak, ng=dev.ng))
    return shifts


def calibrate_shifts(cell_list, shifts, corner, build, devices_path, models_lines, pool):
    """Set each row's dvt to the calibrated value for its size and shift. Returns {cell: {device:
    dvt}} for every device of every cell: each PMOS its calibrated dvt, each NMOS 0."""
    from . import calib
    got = calib.calibrate_all({_request(s) for s in shifts}, corner.process, corner.temp_c,
                              corner.vdd, build, devices_path, models_lines, pool)
    dvts = {c.name: {d.name: 0.0 for d in c.devices} for c in cell_list}
    for s in shifts:
        s.dvt_V = got[_request(s)]
        dvts[s.cell][s.device] = s.dvt_V
    return dvts


def _request(s):
    """The calibration request of a shift row: sky130's as it always was, ng only where it is not 1."""
    return (s.w, s.l, s.dvth_mV) if s.ng == 1 else (s.w, s.l, s.dvth_mV, s.ng)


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
    """<mission>[_<age>][_<method> unless trap][_<corner> unless the kit's typical one][_<trap set>
    unless the kit's default]; age_tag is set only when the age differs from the mission's own `age`."""
    if mission_name is None:
        return f"fresh_{corner.name}"
    name = mission_name
    if age_tag:
        name += f"_{age_tag}"
    if method != "trap":
        name += f"_{method}"
    if corner.name != kit.active().typical:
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
    grids, meta, cell_groups = {}, [], {}
    for cell in cell_list:
        i1, i2 = grids[cell.name] = grid_of(cell, corner.name)
        groups = cell_groups[cell.name] = arc_groups(cell)
        for gi, g in enumerate(groups):
            for state, in_edge, out_edge, kind in group_arcs(cell, g):
                meta.append((cell, gi, Arc(g.out, g.pin, state, in_edge, out_edge, kind),
                             arc_points(kind, i1, i2)))
    label = f"char {view}"
    progress(f"{label}: 0 of {sum(len(m[3]) for m in meta)} points "
             f"({'operating points and probes' if ops is None else 'probes'} first)")

    netlists = {}
    for cell in cell_list:
        path = netlist_path(build, view, cell)
        write_atomic(path, f"* {cell.name} for view {view}: written by chardrift char\n"
                     + cellmod.view_netlist(cell, dvts.get(cell.name, {})))
        netlists[cell.name] = path
    if ops is None:
        ops = run_ops(pool, cell_list, view, corner, netlists, models_lines, devices_path)

    results, tasks = {}, []
    for cell in cell_list:
        i1, i2 = grids[cell.name]
        res = CellResult(cell, i1, i2, leakage=leakage_states(cell, ops[cell.name], corner.vdd,
                                                              levels.leakage_per_watt))
        results[cell.name] = res
        # pin capacitance: the largest over the pin's side states, middle slew, smallest load
        cap_pins = list(cell.inputs) + (list(cell.outputs) if cell.three_state else [])
        for pin in cap_pins:
            states = cap_states(cell, pin)
            deck = cap_deck(cell, pin, states, view, corner, netlists[cell.name], models_lines, devices_path,
                            slew=i1[len(i1) // 2], cload=i2[0], levels=levels)

            def cap_task(folder, cell=cell, pin=pin, deck=deck, states=states):
                rows = run_deck(folder, f"cap_{view}_{cell.name}_{pin}", deck, "CAP")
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
        pts, coarse = probe_plan(i1, i2)
        deck = delay_deck(cell, arc, view, corner, netlists[cell.name], models_lines, devices_path, pts, coarse,
                          levels=levels)

        def probe_task(folder, k=k, deck=deck, pts=pts):
            return run_probe(folder, f"probe_{view}_{k}", deck, pts, levels)
        probe_tasks.append(probe_task)
    probes = pool.map(counted(probe_tasks, label, "probes, arc"))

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
    outs = pool.map([t for _, t, _ in tasks], label=label, weights=[w for _, _, w in tasks])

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


def probe_plan(index_1, index_2):
    """(points, window) of an arc's probe: the fastest slew at the smallest and the largest load, in a
    generous window of 2 ns plus 400 ns a pF (ten time constants of a 40 kOhm driver)."""
    pts = [(f"p{j}", index_1[0], c) for j, c in ((0, index_2[0]), (1, index_2[-1]))]
    coarse = ((index_2[0], 2.0, 2.0), (index_2[-1], 2.0 + 400.0 * index_2[-1], 2.0 + 400.0 * index_2[-1]))
    return pts, coarse


def run_probe(folder, name, deck, pts, levels):
    """Run a probe deck of probe_plan's points; ((load, expected response, delay) ns) at each load, the
    expected response being the delay (not below 0) plus the slew."""
    rows = run_deck(folder, name, deck, "POINT")
    if len(rows) != 2:
        raise RunFailed("probe gave no two points", rows[0][1] if rows else None)
    out = []
    for (f, d, log), (_, _, c) in zip(rows, pts):
        dly = spice.parse_number(f[2], d, log) * 1e9
        slw = spice.parse_number(f[3], d, log) * 1e9 / levels.derate
        out.append((c, max(dly, 0.0) + slw, max(dly, 1e-3)))
    return out


def point_delays(cell, group, out_edge, corner, dvt, points, folder, levels=None):
    """The delays (ns) that char writes into the cell_<out_edge> table of a timing group at points
    [(slew, load)] of the caller's choosing: each of the group's side states probed on the cell's grid
    at the corner and simulated as characterise does (one deck a state for all the points), the
    slowest state kept at each point. dvt: {device: V}."""
    levels = levels or kit.levels(kit.kit_header(kit.kit_liberty(corner.name)))
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / f"{cell.name}.spice"
    write_atomic(netlist, cellmod.view_netlist(cell, {d.name: dvt.get(d.name, 0.0) for d in cell.devices}))
    devices_path = devices.write_devices(folder, corner.process)
    models_lines = kit.model_lines(corner.process)
    i1, i2 = grid_of(cell, corner.name)
    worst = None
    for k, (state, in_edge, edge, kind) in enumerate(group_arcs(cell, group)):
        if edge != out_edge:
            continue
        arc = Arc(group.out, group.pin, state, in_edge, edge, kind)
        pts, coarse = probe_plan(i1, i2)
        probe = run_probe(folder, f"probe_{k}", delay_deck(cell, arc, "point", corner, netlist, models_lines,
                                                           devices_path, pts, coarse, levels=levels), pts, levels)
        at = [(f"{n}_0", s, i2[0] if kind == "disable" else c) for n, (s, c) in enumerate(points)]
        vals = run_delay_deck(folder, f"point_{k}", delay_deck(cell, arc, "point", corner, netlist, models_lines,
                                                               devices_path, at, probe, levels=levels), len(at))
        if kind == "disable":
            check_drive(vals, folder / f"point_{k}.sp")
        worst = slowest(worst, (np.array([vals[key][0] * 1e9 for key, _, _ in at]),))
    if worst is None:
        raise RunFailed(f"{cell.name}: no {out_edge} arc from {group.pin} ({group.timing_type})")
    return [float(x) for x in worst[0]]


def point_delay(cell, group, out_edge, corner, dvt, slew, load, folder, levels=None):
    """point_delays at one point."""
    return point_delays(cell, group, out_edge, corner, dvt, [(slew, load)], folder, levels)[0]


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
    """The command that makes this view (worker count and --aged-only do not change it), its files
    named relative to the repository and every value quoted for a shell."""
    import re
    import shlex
    from .repo import repo_path
    words = ["chardrift", "char", repo_path(args.cells_dir)]
    chosen = getattr(args, "kit", None) or kit.DEFAULT_KIT
    if chosen != kit.DEFAULT_KIT:
        words += ["--kit", chosen]
    if args.cells:
        words += ["--cells", args.cells]
    if args.mission:
        words += ["--mission", repo_path(args.mission) if Path(args.mission).is_file() else args.mission]
        if args.age:
            words += ["--age", args.age]
        words += ["--method", args.method, "--corner", args.corner, "--seed", str(args.seed)]
        if args.traps:
            words += ["--traps", repo_path(args.traps)]

    # the line sits in the library's /* */ header, which a line break or a */ would break
    for option, value in (("cells_dir", args.cells_dir), ("--mission", args.mission), ("--traps", args.traps)):
        if value and re.search(r"[\r\n]|\*/", str(value)):
            raise OptionError(option, f"{str(value)!r} holds a line break or '*/', which the library's header "
                                      "comment cannot carry")
    return shlex.join(words)


def aged_comment(view, mission, method, age_s, traps, seed, corner, shifts, notes, command):
    """The header comment of an aged view."""
    from . import missions
    from .limits import MV_LIMIT
    from .repo import repo_path
    driven = ("the trap reference" if method == "trap" else
              f"the CET map ({method}), each within {MV_LIMIT:g} mV of the trap reference")
    lines = [f"aged view {view}: mission {mission.name}, age {age_s:g} s ({missions.age_text(age_s)}), "
             f"method {method}",
             f"trap set {repo_path(traps.path)}, seed {seed}, corner {corner.name}",
             f"every PMOS carries the shift of {driven} at its own stress duty, at the end of the",
             "last stress half before the age (the peak of the last period); its dvt is calibrated so",
             "that its constant-current threshold moves by that shift (chardrift.calib)",
             "cell device: stress duty, dVth at the end of the last stress half / at the age (mV), dvt (V)"]
    lines += [f"  {r.cell} {r.device}: {r.duty:.6f}, {r.dvth_mV:.6f} / {r.dvth_age_mV:.6f}, {r.dvt_V:.6e}"
              for r in shifts]
    return lines + list(notes) + ["generated by: " + command]


def fresh_matches(path, cell_list, corner=None):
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
        i1, i2 = grid_of(cell, corner)
        g1, g2 = grids[cell.name]
        if len(g1) != len(i1) or len(g2) != len(i2) or \
                max(abs(a - b) for a, b in zip(list(g1) + list(g2), i1 + i2)) > 1e-9:
            raise InputError(path, 0, cell.name, "index grid differs from the run's (cells.yaml and the kit)")


def traps_tag(path):
    """The name a view from a trap set other than the kit's default carries (traps.set_name); ''
    for the kit's default set."""
    from .traps import default_traps_path, set_name
    if Path(path).resolve() == default_traps_path().resolve():
        return ""
    return set_name(path)


def kit_comment(header):
    """Header comment lines of a view of a kit other than sky130: what differs from the kit's own
    Liberty beyond the tables."""
    k = kit.active()
    if k.name == kit.DEFAULT_KIT:
        return []
    unit = header["leakage_power_unit"].strip('"')
    return [f"kit {k.name}: devices {k.pmos} and {k.nmos}, derived from the kit's {k.kit_pmos} and {k.kit_nmos}",
            f"leakage in the kit's unit ({unit}); supply pins VPWR, VGND, VPB and VNB as the twins name them "
            "(the kit's cells have VDD and VSS)"]


def cmd_char(args):
    from . import missions
    from .liberty import cell_limits, write_liberty, derate_rows, derate_csv, tables_from_liberty, TIMING_TABLES
    from .report import report_md, withheld_md
    from .limits import MV_LIMIT
    t_start = time.time()
    ru0 = resource.getrusage(resource.RUSAGE_CHILDREN)
    command = _command(args)        # a path the header comment cannot carry fails before any run
    only = args.cells.split(",") if args.cells else None
    cell_list = cellmod.load_cells(args.cells_dir, only)
    if args.method not in ("trap", "ea", "perm"):
        raise OptionError("--method", f"unknown method {args.method!r} (trap, ea or perm)")
    k = kit.active()
    corner = kit.typical_corner() if args.corner in ("kit", k.typical) else kit.corner(args.corner)
    header = kit.kit_header(kit.kit_liberty(corner.name))
    levels = kit.levels(header)
    limits = kit.kit_limits(cell_list, kit.kit_liberty(corner.name))
    for cell in cell_list:
        cell_limits(limits, cell, *grid_of(cell, corner.name))        # before any run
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
            age_s = mission.cycle_s                                          # one pass
        missions.schedule_parts(mission, age_s, field="--age" if args.age else "age")   # whole periods, before any run
    elif args.age or args.aged_only:
        raise OptionError("--age" if args.age else "--aged-only", "needs --mission")
    build = Path(args.build)
    if Path(args.out).exists() and not Path(args.out).is_dir():
        raise OptionError("--out", f"{args.out} is a file, not a folder")
    out = Path(args.out) / k.out_folder
    if out.exists() and not out.is_dir():
        raise OptionError("--out", f"{out} is a file, not a folder")
    jobs = args.jobs or spice.default_jobs()
    view = view_name(mission.name, args.method, corner, age_tag, tag) if mission else None
    fresh_view = view_name(None, args.method, corner)
    if mission and args.aged_only:
        fresh_matches(out / f"{fresh_view}.lib", cell_list, corner.name)      # before any run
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
                     write_liberty(fresh_view, corner, header, fresh, limits,
                                   comment=[f"fresh view at {corner.name}", *kit_comment(header),
                                            "generated by: " + command]))
        print(f"wrote {out / f'{fresh_view}.lib'}", flush=True)
    if mission is not None:
        progress(f"char {view}: {'operating points of the fresh view, ' if fresh_ops is None else ''}"
                 "stress duties, shifts and their calibration first")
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
        dvts = calibrate_shifts(cell_list, shifts, corner, build, devices_path, models_lines,
                                CountedPool(pool, f"char {view}", "calibration, size and shift"))
        aged, _ = characterise(cell_list, view, corner, dvts, build, pool, models_lines, devices_path,
                               levels=levels)
        hot = extrapolated(mission)
        notes = [n for n in (EXTRAPOLATION_NOTE if hot else None,
                             stress_note(traps.stress_voltage_V, corner.vdd)) if n]
        comment = kit_comment(header) + aged_comment(view, mission, args.method, age_s, traps, args.seed,
                                                     corner, shifts, notes, command)
        lib_aged = write_liberty(view, corner, header, aged, limits, comment=comment)
        ru1 = resource.getrusage(resource.RUSAGE_CHILDREN)
        cpu = (ru1.ru_utime + ru1.ru_stime) - (ru0.ru_utime + ru0.ru_stime)
        fresh_for_derate = fresh
        if fresh is None:
            fresh_for_derate = tables_from_liberty(out / f"{fresh_view}.lib", aged, TIMING_TABLES)
        rows = derate_rows(fresh_for_derate, aged)
        npts = sum(len(arc_points(kind, r.index_1, r.index_2))
                   for r in aged for g, _ in r.groups for _, _, _, kind in group_arcs(r.cell, g))
        rep = report_md(view, mission, args.method, age_s, corner, traps, args.seed, shifts,
                        hot, cpu, time.time() - t_start, npts * (2 if fresh is not None else 1), rows,
                        [c.name for c in cell_list if c.three_state], notes[1:] if hot else notes)
        write_atomic(out / f"{view}.lib", lib_aged)
        written.append(out / f"{view}.lib")
        write_atomic(out / f"{view}_derate.csv", derate_csv(rows, notes))
        written.append(out / f"{view}_derate.csv")
        write_atomic(out / f"{view}_report.md", rep)
        written.append(out / f"{view}_report.md")
    for w in written:
        print(f"wrote {w}")
    print(f"char: {time.time() - t_start:.1f} s wall, {jobs} workers")
    return 0
