"""The project's own checks on written views (product code, with tests).

Aging check ("chardrift: design review of the plan", second round, case 1): a rising arc of every cell, at a named table
point, must show in the written libraries the aging that separate ngspice runs show. The aged minus
fresh delay read from the two Liberty files is compared with the same difference from a separate
simulation of each view's own netlist (one ngspice process per cell and view, a transient step ten
times finer than the characterisation's), and must lie within 20% of it. A simulated difference of
zero or less is no aging to compare with, and fails. A missing library, cell, table or netlist, or
a failed run, fails too.
"""

import dataclasses
from pathlib import Path

from . import cells as cellmod
from . import arcs, char, decks, devices, kit, spice
from .errors import InputError, RunFailed
from .interp import bilinear
from .liberty import read_table

AGING_LIMIT = 0.20       # |lib delta - sim delta| <= 20% of sim delta
FINER = 10               # the second simulation's step is this many times finer


@dataclasses.dataclass
class AgingRow:
    cell: str
    arc: str
    slew_ns: float
    load_pF: float
    lib_fresh: float
    lib_aged: float
    sim_fresh: float
    sim_aged: float

    @property
    def lib_delta(self):
        return self.lib_aged - self.lib_fresh

    @property
    def sim_delta(self):
        return self.sim_aged - self.sim_fresh

    @property
    def error(self):
        """(lib delta - sim delta) / sim delta; nan where the simulation shows no aging."""
        if self.sim_delta <= 0.0:
            return float("nan")
        return (self.lib_delta - self.sim_delta) / self.sim_delta

    @property
    def passed(self):
        e = self.error
        return e == e and abs(e) <= AGING_LIMIT


def _sim_delay(cell, group, netlist, folder, name, slew, load, corner, models_lines, devices_path,
               out_edge="rise", levels=None):
    """50% delay (ns) of the group's output edge in the slowest of the group's side states (one
    ngspice process a state), as char takes the slowest state at each point of a table."""
    worst = None
    other = {"rise": "fall", "fall": "rise"}[out_edge]
    in_edge = out_edge if group.sense == "positive_unate" else other
    for k, state in enumerate(group.states):
        arc = arcs.Arc(group.out, group.pin, state, in_edge, out_edge)
        probe = ((load * 0.5, 0.05), (load * 2.0, 1.0))
        deck = decks.delay_deck(cell, arc, name, corner, netlist, models_lines, devices_path,
                               [("0_0", slew, load)], probe, finer=FINER, levels=levels)
        vals = decks.run_delay_deck(folder, f"{name}_{k}", deck, 1)
        if set(vals) != {"0_0"}:
            raise RunFailed(f"point 0_0 missing from {sorted(vals)}", Path(folder) / f"{name}_{k}.sp")
        d = vals["0_0"][0] * 1e9
        worst = d if worst is None else max(worst, d)
    return worst


def aging_check(cells_dir, fresh_lib, aged_lib, view, build="build", jobs=1, only=None):
    """One AgingRow per cell: its first timing group's cell_rise at the kit grid's middle point,
    read from the timing group of that related pin and `when`, and simulated in that group's side
    states."""
    corner = char.KIT_CORNER
    build = Path(build)
    cell_list = cellmod.load_cells(cells_dir, only)
    devices_path = devices.write_devices(build, corner.process)
    models_lines = kit.model_lines(corner.process)
    pool = spice.Pool(build / "runs" / f"aging_check_{view}", jobs)
    fresh_view = f"fresh_{corner.name}"
    tasks, meta = [], []
    for cell in cell_list:
        group = arcs.arc_groups(cell)[0]
        k1, k2 = kit.kit_grid(cell.grid)
        slew, load = k1[len(k1) // 2], k2[len(k2) // 2]
        lib = {}
        for key, path in (("fresh", fresh_lib), ("aged", aged_lib)):
            i1, i2, vals = read_table(path, cell.name, group.pin, "cell_rise", group.out, group.when)
            lib[key] = bilinear(i1, i2, vals, slew, load)
        nets = {}
        for key, v in (("fresh", fresh_view), ("aged", view)):
            p = char.netlist_path(build, v, cell)
            if not p.is_file():
                raise InputError(p, 0, "netlist", f"missing: run chardrift char for the view {v} first")
            nets[key] = p
        meta.append((cell, group, slew, load, lib))
        for key in ("fresh", "aged"):
            def task(folder, cell=cell, group=group, key=key, net=nets[key], slew=slew, load=load):
                return _sim_delay(cell, group, net, folder, f"aging_{key}_{cell.name}", slew, load,
                                  corner, models_lines, devices_path)
            tasks.append(task)
    sims = pool.map(tasks)
    rows = []
    for n, (cell, group, slew, load, lib) in enumerate(meta):
        when = f" when {group.when}" if group.when else ""
        rows.append(AgingRow(cell.name, f"{group.pin}->{group.out} cell_rise{when}", slew, load,
                             lib["fresh"], lib["aged"], sims[2 * n], sims[2 * n + 1]))
    return rows


def aging_report(rows, view):
    lines = [f"aging check of {view}: aged minus fresh rising delay, Liberty against separate "
             f"ngspice runs (limit {100 * AGING_LIMIT:g}%)",
             f"{'cell':28s} {'arc':16s} {'slew ns':>8s} {'load pF':>9s} {'lib ps':>8s} {'sim ps':>8s} "
             f"{'error %':>8s}  result"]
    for r in rows:
        e = r.error
        lines.append(f"{r.cell:28s} {r.arc:16s} {r.slew_ns:8.4f} {r.load_pF:9.5f} {1000 * r.lib_delta:8.3f} "
                     f"{1000 * r.sim_delta:8.3f} {('%8.2f' % (100 * e)) if e == e else '     nan'}  "
                     f"{'pass' if r.passed else 'FAIL'}")
    return "\n".join(lines)


def cmd_check(args):
    if args.what != "aging":
        raise InputError("check", 0, "what", f"unknown check {args.what!r} (aging)")
    only = args.cells.split(",") if getattr(args, "cells", None) else None
    from . import repo
    rows = aging_check(args.cells_dir or repo.CELLS, args.fresh or "out/fresh_tt_025C_1v80.lib", args.aged,
                       args.view, args.build, args.jobs or spice.default_jobs(), only)
    print(aging_report(rows, args.view))
    failed = [r for r in rows if not r.passed]
    if failed:
        print(f"aging check: {len(failed)} of {len(rows)} cells miss", flush=True)
        return 1
    print(f"aging check: {len(rows)} of {len(rows)} cells pass")
    return 0
