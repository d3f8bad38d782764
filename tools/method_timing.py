#!/usr/bin/env python3
"""Timing error of each CET method on inv_1 and nand3_1, beside the band that the PMOS shift mapping opens."""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from chardrift import cells as cellmod  # noqa: E402
from chardrift import arcs, char, checks, devices, kit, missions, repo, spice  # noqa: E402
from chardrift import traps as trapmod  # noqa: E402
from chardrift.errors import InputError, OptionError, RunFailed  # noqa: E402
from chardrift.fileio import write_atomic  # noqa: E402

CELLS = ("sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__nand3_1")
METHODS = ("trap", "ea", "perm")
MAPPINGS = ("calibrated", "rigid", "raw")


def rigid_netlist(cell, dvth_mV):
    """The cell with plain devices (dvt = 0) and, for each PMOS in dvth_mV (device -> mV), a DC source
    of dVth in series with its gate. The source raises the gate, so |Vgs| drops by dVth."""
    pmos = {d.name: d for d in cell.pmos()}
    unknown = sorted(set(dvth_mV) - set(pmos))
    if unknown:
        raise InputError(cell.netlist, 0, unknown[0], "not a PMOS of the cell, so it takes no gate shift")
    names = {d.name for d in cell.devices}
    taken = set(cell.subckt_text.split())
    out = []
    for raw in cell.subckt_text.splitlines():
        fields = raw.split()
        if not fields or fields[0] not in names:
            out.append(raw)
            continue
        if fields[0] not in dvth_mV:
            out.append(raw.rstrip() + " dvt=0")
            continue
        dev = pmos[fields[0]]
        gate = f"{dev.name}_shifted_gate"
        if fields[2] != dev.g:
            raise InputError(cell.netlist, dev.line, dev.name, f"gate field {fields[2]!r} is not the gate {dev.g!r}")
        if gate in taken:
            raise InputError(cell.netlist, dev.line, dev.name, f"net {gate} exists already, the shift needs its own")
        fields[2] = gate
        out.append(" ".join(fields) + " dvt=0")
        out.append(f"V{dev.name}_shift {gate} {dev.g} {dvth_mV[dev.name] / 1000:.9e}")
    return "\n".join(out) + "\n"


def raw_netlist(cell, dvth_mV):
    """The cell with delvto = -dVth on each PMOS in dvth_mV, without calibration."""
    dvt = {d.name: 0.0 for d in cell.devices}
    dvt.update({name: -mv / 1000 for name, mv in dvth_mV.items()})
    return cellmod.view_netlist(cell, dvt)


def band(deltas):
    """Spread (largest minus smallest) of the aged-minus-fresh delays of the mappings."""
    deltas = list(deltas)
    if not deltas:
        raise ValueError("no delays to spread")
    return max(deltas) - min(deltas)


def run(mission_name="hot_cycle", trap_paths=(repo.TRAPS,), jobs=2, build=ROOT / "build" / "method_timing",
        cells=CELLS):
    corner = char.KIT_CORNER
    build = Path(build)
    cell_list = cellmod.load_cells(ROOT / "cells", list(cells))
    mission = missions.load_mission(repo.MISSIONS / f"{mission_name}.yaml")
    trap_sets = {}
    for path in trap_paths:
        if trapmod.set_name(path) in trap_sets:
            raise OptionError("--traps", f"{path}: a second trap set named {trapmod.set_name(path)!r}")
        trap_sets[trapmod.set_name(path)] = trapmod.load_traps(path)
    pool = spice.Pool(build / "runs", jobs)
    devices_path = devices.write_devices(build, corner.process)
    models_lines = kit.model_lines(corner.process)

    # fresh netlists and the stress duties
    zero = {c.name: {d.name: 0.0 for d in c.devices} for c in cell_list}
    nets = {}
    for c in cell_list:
        path = build / "netlists" / "fresh" / f"{c.name}.spice"
        write_atomic(path, cellmod.view_netlist(c, zero[c.name]))
        nets[("fresh", c.name)] = path
    ops = char.run_ops(pool, cell_list, "fresh", corner, {c.name: nets[("fresh", c.name)] for c in cell_list},
                       models_lines, devices_path)

    # aged netlists: every set and method under each mapping
    shifts = {}
    for set_name, trap_set in trap_sets.items():
        for method in METHODS:
            rows = char.aged_shifts(cell_list, ops, corner, trap_set, mission, mission.age_s, 11, method)
            dvts = char.calibrate_shifts(cell_list, rows, corner, build, devices_path, models_lines, pool)
            shifts[(set_name, method)] = rows
            for c in cell_list:
                mine = {r.device: r.dvth_mV for r in rows if r.cell == c.name}
                texts = {"calibrated": cellmod.view_netlist(c, dvts[c.name]),
                         "rigid": rigid_netlist(c, mine),
                         "raw": raw_netlist(c, mine)}
                for mapping in MAPPINGS:
                    path = build / "netlists" / f"{set_name}_{method}_{mapping}" / f"{c.name}.spice"
                    write_atomic(path, texts[mapping])
                    nets[(set_name, method, mapping, c.name)] = path

    # one delay a netlist, as the aging check simulates it
    points = {}
    for c in cell_list:
        group = arcs.arc_groups(c)[0]
        index_1, index_2 = kit.kit_grid(c.grid)
        points[c.name] = (group, index_1[len(index_1) // 2], index_2[len(index_2) // 2])
    tasks, keys = [], []
    for key, net in nets.items():
        c = next(x for x in cell_list if x.name == key[-1])
        group, slew, load = points[c.name]
        name = "_".join(key[:-1]) + "_" + c.name

        def task(folder, c=c, group=group, net=net, name=name, slew=slew, load=load):
            return checks._sim_delay(c, group, net, folder, name, slew, load, corner, models_lines, devices_path)
        tasks.append(task)
        keys.append(key)
    delays = dict(zip(keys, pool.map(tasks)))

    # rows against the trap entry of the same set
    out = []
    for c in cell_list:
        group, slew, load = points[c.name]
        fresh = delays[("fresh", c.name)]
        for set_name in trap_sets:
            trap_row = next(r for r in shifts[(set_name, "trap")] if r.cell == c.name and r.gate == group.pin)
            d_trap = delays[(set_name, "trap", "calibrated", c.name)]
            per_mV = (d_trap - fresh) / trap_row.dvth_mV
            for method in METHODS:
                row = next(r for r in shifts[(set_name, method)] if r.cell == c.name and r.gate == group.pin)
                d = delays[(set_name, method, "calibrated", c.name)]
                aged_minus_fresh = {m: 1000 * (delays[(set_name, method, m, c.name)] - fresh) for m in MAPPINGS}
                out.append(dict(cell=c.name, arc=f"{group.pin}->{group.out} cell_rise", slew=slew, load=load,
                                set=set_name, method=method, device=row.device, w=row.w, l=row.l,
                                dvth=row.dvth_mV, dvt=row.dvt_V, ref=row.ref_mV, dv_err=row.dvth_mV - row.ref_mV,
                                fresh_ns=fresh, delay_ns=d,
                                d_err_ps=1000 * (d - d_trap), d_err_pct=100 * (d - d_trap) / d_trap,
                                est_ps=1000 * per_mV * (row.dvth_mV - trap_row.dvth_mV),
                                aged_minus_fresh_ps=aged_minus_fresh, band_ps=band(aged_minus_fresh.values())))
    return out


def table(rows):
    lines = ["| cell | set | method | dVth (mV) | shift error (mV) | cell_rise (ps) | delay error (ps) | "
             "delay error (%) | hand estimate (ps) | aged - fresh, calibrated (ps) | rigid shift (ps) | "
             "raw delvto (ps) | band (ps) |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for r in rows:
        est = "" if r["method"] == "trap" else f"{r['est_ps']:+.3f}"
        shifted = " | ".join(f"{r['aged_minus_fresh_ps'][m]:+.3f}" for m in MAPPINGS)
        lines.append(f"| {r['cell']} | {r['set']} | {r['method']} | {r['dvth']:.3f} | {r['dv_err']:+.3f} | "
                     f"{1000 * r['delay_ns']:.3f} | {r['d_err_ps']:+.3f} | {r['d_err_pct']:+.3f} | {est} | "
                     f"{shifted} | {r['band_ps']:.3f} |")
    first = rows[0]
    lines.append("")
    lines.append(f"Point: slew {first['slew']:g} ns and the middle load of each cell's kit grid; fresh cell_rise "
                 + ", ".join(f"{r['cell']} {1000 * r['fresh_ns']:.3f} ps" for r in rows
                             if r["method"] == "trap" and r["set"] == first["set"]) + ".")
    lines.append("Band: largest minus smallest aged - fresh cell_rise among the calibrated dvt, a rigid gate "
                 "shift of dVth and raw delvto = -dVth, each at the row's own shifts.")
    return "\n".join(lines)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--mission", default="hot_cycle", help="mission name in missions/ (default hot_cycle)")
    ap.add_argument("--traps", action="append", default=None,
                    help="trap set CSV, repeatable (default: the default set and the barrier set)")
    ap.add_argument("--jobs", type=int, default=2, help="ngspice runs at once, one thread each (default 2)")
    ap.add_argument("--build", default=str(ROOT / "build" / "method_timing"), help="scratch folder")
    args = ap.parse_args(argv)
    try:
        if args.jobs < 1:
            raise OptionError("--jobs", f"{args.jobs} workers: give an integer >= 1")
        paths = args.traps or [repo.TRAPS, repo.TRAPS.with_name("traps_sky130_pfet_barrier.csv")]
        print(table(run(args.mission, paths, args.jobs, args.build)))
    except InputError as e:
        print(f"method_timing: input error: {e}", file=sys.stderr)
        return 2
    except RunFailed as e:
        print(f"method_timing: run failed: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
