"""Small builders shared by the tests: a trap set from numbers, a mission file from phases."""

import numpy as np

from chardrift.missions import load_mission
from chardrift.traps import TAU_PERM, TrapSet


def make_traps(tau_c, tau_e, eta, ea_c=0.0, ea_e=0.0, n=1):
    """A TrapSet at T0 = 300 K, -1.8 V; scalars are repeated to the longest array (or n)."""
    arrays = [np.atleast_1d(np.asarray(v, dtype=np.float64)) for v in (tau_c, tau_e, eta, ea_c, ea_e)]
    size = max([n] + [a.size for a in arrays])
    tau_c, tau_e, eta, ea_c, ea_e = (np.broadcast_to(a, (size,)).copy() for a in arrays)
    return TrapSet(tau_c=tau_c, tau_e=tau_e, eta_mV=eta, ea_c=ea_c, ea_e=ea_e,
                   permanent=tau_e > TAU_PERM, path="(test)", T0=300.0, stress_voltage_V=-1.8)


def make_mission(tmp_path, phases, age=None, name="m"):
    """A mission file of (temperature_K, frequency_Hz, duty, duration) phases, loaded."""
    text = f"name: {name}\ngroup: g\nstress_voltage_V: -1.8\n"
    if age:
        text += f"age: {age}\n"
    text += "phases:\n" + "".join(
        f"  - {{temperature_K: {T}, frequency_Hz: {f}, duty: {d}, duration: {dur}}}\n"
        for T, f, d, dur in phases)
    p = tmp_path / f"{name}.yaml"
    p.write_text(text)
    return load_mission(p)


def fresh_ops(tmp, cell_names, devices_file):
    """The cells' fresh netlists (dvt 0) in tmp and chardrift's `.op` of them: (cells, {name: Ops})."""
    from pathlib import Path

    from chardrift import cells, char, kit, spice
    root = Path(__file__).resolve().parent.parent
    cl = cells.load_cells(root / "cells", list(cell_names))
    nets = {}
    for c in cl:
        nets[c.name] = tmp / f"{c.name}.spice"
        nets[c.name].write_text(cells.view_netlist(c, {}))
    ops = char.run_ops(spice.Pool(tmp / "runs", 2), cl, "t", char.KIT_CORNER, nets, kit.model_lines("tt"),
                       devices_file)
    return cl, ops


def default_sigint():
    """preexec_fn of a child that a test interrupts. A shell that starts the tests in the background
    without job control leaves SIGINT ignored, and a Python started that way never raises
    KeyboardInterrupt; the child gets the default disposition back."""
    import signal
    signal.signal(signal.SIGINT, signal.SIG_DFL)


# ---- a table read between its points against char at that point ---------------------------------

BETWEEN_REL = 0.05      # the bound between grid points (issue 1): 5% of the simulated delay,
BETWEEN_ABS_NS = 0.002  # or 2 ps, whichever is larger


def within_bound(sim_ns, table_ns):
    """Whether a table's reading lies within 5% or 2 ps (the larger) of the simulated delay. A value
    that is not a finite number fails."""
    import math
    for v in (sim_ns, table_ns):
        if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v):
            return False
    return abs(table_ns - sim_ns) <= max(BETWEEN_REL * abs(sim_ns), BETWEEN_ABS_NS)


def table_and_char_points(lib, cell_name, pin, timing_type, out_edge, corner_name, points, folder, jobs=1):
    """[(table ns, char ns, bound ns)] at points [(slew, load)]: the written table of the group read by
    bilinear interpolation, and the delay that chardrift char gives at that point on the view's own
    netlist (the dvt of the library's header; none for a fresh view), by char.point_delays. With jobs
    above 1 the points are split among that many ngspice processes, each in a folder of its own."""
    from concurrent.futures import ThreadPoolExecutor
    from pathlib import Path
    if jobs > 1 and len(points) > 1:
        parts = [points[k::jobs] for k in range(min(jobs, len(points)))]
        with ThreadPoolExecutor(len(parts)) as pool:
            done = list(pool.map(lambda k: table_and_char_points(lib, cell_name, pin, timing_type, out_edge,
                                                                 corner_name, parts[k], Path(folder) / f"part{k}"),
                                 range(len(parts))))
        got = {}
        for part, rows in zip(parts, done):
            got.update(zip(part, rows))
        return [got[pt] for pt in points]

    from chardrift import arcs, cells, char, kit
    from chardrift.interp import bilinear
    from chardrift.liberty import read_table
    from chardrift.timedpaths import library_dvts
    root = Path(__file__).resolve().parent.parent
    kit.select("sky130")
    (c,) = cells.load_cells(root / "cells", only=[cell_name])
    (group,) = [g for g in arcs.arc_groups(c) if g.pin == pin and g.timing_type == timing_type]
    i1, i2, values = read_table(lib, cell_name, pin, f"cell_{out_edge}", group.out, when=group.when,
                                timing_type=timing_type)
    dvt = library_dvts(lib).get(cell_name, {})
    sims = char.point_delays(c, group, out_edge, kit.corner(corner_name), dvt, points, folder)
    return [(bilinear(i1, i2, values, s, ld), sim, max(BETWEEN_REL * abs(sim), BETWEEN_ABS_NS))
            for (s, ld), sim in zip(points, sims)]


def table_and_char(lib, cell_name, pin, timing_type, out_edge, corner_name, slew, load, folder):
    """table_and_char_points at one point."""
    return table_and_char_points(lib, cell_name, pin, timing_type, out_edge, corner_name, [(slew, load)],
                                 folder)[0]
