#!/usr/bin/env python3
"""The timing error that each method leaves: inv_1 and nand3_1 aged cell_rise at the middle point of
the kit grid, for one mission and age, under trap, ea and perm, on each trap set.

    python3 tools/method_timing.py [--mission hot_cycle] [--traps FILE ...] [--jobs N]
                                   [--build build/method_timing]

For each set and method the shifts are those an aged view takes (`char.aged_shifts`: each PMOS at
its own stress duty, the end of the last stress half before the age), with calibrated dvt
(`char.calibrate_shifts`); the two cells' netlists at those shifts go into a scratch folder under
--build (not a view, nothing is written under out/), and the delay is simulated there as the aging
check does (`checks._sim_delay`: the first timing group's rising output, the slowest of its side
states, a ten times finer step). Each CET entry is printed with its shift error and delay error
against the trap entry of the same set, and with a hand estimate of the delay error: the trap
view's delay change per mV, (d_trap - d_fresh) / dVth_trap, times the shift error. Prints a Markdown
table (every figure from this run).
"""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from chardrift import cells as cellmod  # noqa: E402
from chardrift import char, checks, devices, kit, missions, repo, spice  # noqa: E402
from chardrift import traps as trapmod  # noqa: E402
from chardrift.fileio import write_atomic  # noqa: E402

CELLS = ("sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__nand3_1")
METHODS = ("trap", "ea", "perm")


def run(mission_name="hot_cycle", trap_paths=(repo.TRAPS,), jobs=2, build=ROOT / "build" / "method_timing",
        cells=CELLS):
    corner = char.KIT_CORNER
    build = Path(build)
    cell_list = cellmod.load_cells(ROOT / "cells", list(cells))
    mission = missions.load_mission(repo.MISSIONS / f"{mission_name}.yaml")
    age_s = mission.age_s
    pool = spice.Pool(build / "runs", jobs)
    devices_path = devices.write_devices(build, corner.process)
    models_lines = kit.model_lines(corner.process)
    zero = {c.name: {d.name: 0.0 for d in c.devices} for c in cell_list}
    nets = {}
    for c in cell_list:
        p = build / "netlists" / "fresh" / f"{c.name}.spice"
        write_atomic(p, cellmod.view_netlist(c, zero[c.name]))
        nets[("fresh", c.name)] = p
    ops = char.run_ops(pool, cell_list, "fresh", corner, {c.name: nets[("fresh", c.name)] for c in cell_list},
                       models_lines, devices_path)
    shifts = {}
    for tp in trap_paths:
        ts = trapmod.load_traps(tp)
        for method in METHODS:
            key = (trapmod.set_name(tp), method)
            rows = char.aged_shifts(cell_list, ops, corner, ts, mission, age_s, 11, method)
            dvts = char.calibrate_shifts(cell_list, rows, corner, build, devices_path, models_lines, pool)
            shifts[key] = rows
            for c in cell_list:
                p = build / "netlists" / f"{key[0]}_{method}" / f"{c.name}.spice"
                write_atomic(p, cellmod.view_netlist(c, dvts[c.name]))
                nets[key + (c.name,)] = p
    tasks, order = [], []
    for c in cell_list:
        group = char.arc_groups(c)[0]
        k1, k2 = kit.kit_grid(c.grid)
        slew, load = k1[len(k1) // 2], k2[len(k2) // 2]
        for key, net in nets.items():
            if key[-1] != c.name:
                continue
            name = "_".join(key[:-1]) + "_" + c.name

            def task(folder, c=c, group=group, net=net, name=name, slew=slew, load=load):
                return checks._sim_delay(c, group, net, folder, name, slew, load, corner, models_lines,
                                         devices_path)
            tasks.append(task)
            order.append((key, c.name, group, slew, load))
    delays = dict(((k, n), d) for (k, n, *_), d in zip(order, pool.map(tasks)))
    points = {n: (g, s, l) for _, n, g, s, l in order}
    out = []
    for c in cell_list:
        g, slew, load = points[c.name]
        fresh = delays[(("fresh", c.name), c.name)]
        for tp in trap_paths:
            sname = trapmod.set_name(tp)
            trap_rows = [r for r in shifts[(sname, "trap")] if r.cell == c.name and r.gate == g.pin]
            dv_trap = trap_rows[0].dvth_mV
            d_trap = delays[((sname, "trap", c.name), c.name)]
            per_mV = (d_trap - fresh) / dv_trap
            for method in METHODS:
                row = [r for r in shifts[(sname, method)] if r.cell == c.name and r.gate == g.pin][0]
                d = delays[((sname, method, c.name), c.name)]
                out.append(dict(cell=c.name, arc=f"{g.pin}->{g.out} cell_rise", slew=slew, load=load,
                                set=sname, method=method, dvth=row.dvth_mV, ref=row.ref_mV,
                                dv_err=row.dvth_mV - row.ref_mV, fresh_ns=fresh, delay_ns=d,
                                d_err_ps=1000 * (d - d_trap), d_err_pct=100 * (d - d_trap) / d_trap,
                                est_ps=1000 * per_mV * (row.dvth_mV - dv_trap)))
    return out


def table(rows):
    L = ["| cell | set | method | dVth (mV) | shift error (mV) | cell_rise (ps) | delay error (ps) | "
         "delay error (%) | hand estimate (ps) |",
         "|---|---|---|---|---|---|---|---|---|"]
    for r in rows:
        est = "" if r["method"] == "trap" else f"{r['est_ps']:+.3f}"
        L.append(f"| {r['cell']} | {r['set']} | {r['method']} | {r['dvth']:.3f} | {r['dv_err']:+.3f} | "
                 f"{1000 * r['delay_ns']:.3f} | {r['d_err_ps']:+.3f} | {r['d_err_pct']:+.3f} | {est} |")
    first = rows[0]
    L.append("")
    L.append(f"Point: slew {first['slew']:g} ns and the middle load of each cell's kit grid; fresh cell_rise "
             + ", ".join(f"{r['cell']} {1000 * r['fresh_ns']:.3f} ps" for r in rows
                         if r["method"] == "trap" and r["set"] == first["set"]) + ".")
    return "\n".join(L)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--mission", default="hot_cycle", help="mission name in missions/ (default hot_cycle)")
    ap.add_argument("--traps", action="append", default=None,
                    help="trap set CSV, repeatable (default: the default set and the barrier set)")
    ap.add_argument("--jobs", type=int, default=2, help="ngspice workers (default 2)")
    ap.add_argument("--build", default=str(ROOT / "build" / "method_timing"), help="scratch folder")
    args = ap.parse_args(argv)
    paths = args.traps or [repo.TRAPS, repo.TRAPS.with_name("traps_sky130_pfet_barrier.csv")]
    print(table(run(args.mission, paths, args.jobs, args.build)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
