"""Choose each cell's extra index points, once, for cells.yaml.

The kit's index grids are too coarse in places for a table read between its points to stay within
5% or 2 ps of ngspice (signoff's `arcs` bound between points). This script characterises every cell
on its grid plus the arithmetic midpoint of every interval (both indices), fresh and aged by a
mission, reads each delay and transition table between its points by bilinear interpolation from
the grid entries alone, and compares with the simulated midpoints. Where a midpoint misses by more
than four fifths of the relative bound or three quarters of the absolute one (4% or 1.5 ps), the
midpoint of that interval becomes an extra point. Only midpoints inside the view's limits count: a
slew not above the header's default_max_transition and a load not above the output's
max_capacitance, both the kit's at that corner. It repeats on the grown grid until nothing misses
or the round count is reached, and prints (or, with --write, writes) the extra points into
cells.yaml. The kit's points are always kept. With --corner the cells are characterised at that
corner (its models, supply, temperature, header and grid, aged by the mission at that corner), on
the kit's grid with the carried typical points, and the points it adds go to that corner's entry of
corner_extra_index.

    python3 tools/choose_grid.py cells/ --mission hot_cycle [--rounds 3] [--jobs N] [--cells A,B] [--geometric]
        [--corner C] [--write]
    python3 tools/choose_grid.py cells/sg13g2/ --kit sg13g2 --write

With --kit sg13g2 the cells are characterised at that kit's typical corner with its PSP devices and
aged with its own trap set. The SG13G2 extra points were chosen with

    python3 tools/choose_grid.py cells/sg13g2/ --kit sg13g2 --geometric --rounds 5 --write

because arithmetic halving from the kit's first load interval (1 to 23.4 fF), where the delay at a
slow input grows about as the square root of the load, needed a round for each halving and added
slew points for misses that the load axis caused (three rounds: 579, 789 and 457 misses, 47 slews).
"""

import argparse
import dataclasses
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from chardrift import cells as cellmod                      # noqa: E402
from chardrift import arcs, char, devices, kit, missions, repo, spice  # noqa: E402
from chardrift import traps as trapmod                      # noqa: E402
from chardrift.interp import bilinear                       # noqa: E402

REL = 0.04       # four fifths of signoff's 5%
ABS_NS = 0.0015  # three quarters of signoff's 2 ps
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


def mids(index):
    return [(a + b) / 2 for a, b in zip(index, index[1:])]


def misses(result, g1, g2, max_transition=None, max_capacitance=None):
    """(slew interval, load interval, table, sim, interp) of every midpoint beyond the bound, among the
    midpoints inside the view's limits: a slew not above max_transition (ns) and a load not above the
    output's max_capacitance (pF, {output: value}); None for no limit."""
    r1, r2 = result.index_1, result.index_2
    pos1 = [r1.index(x) for x in g1]
    pos2 = [r2.index(x) for x in g2]
    out = []
    for grp, tables in result.groups:
        for name in TABLES:
            if name not in tables:      # a disable group has no transition tables
                continue
            t = tables[name]
            sub = [[t[i][j] for j in pos2] for i in pos1]
            cap = (max_capacitance or {}).get(grp.out)
            for i, x1 in enumerate(r1):
                for j, x2 in enumerate(r2):
                    if x1 in g1 and x2 in g2:
                        continue
                    if (max_transition is not None and x1 > max_transition) or (cap is not None and x2 > cap):
                        continue
                    sim = float(t[i][j])
                    got = bilinear(g1, g2, sub, x1, x2)
                    if abs(got - sim) > max(REL * abs(sim), ABS_NS):
                        k1 = max(k for k in range(len(g1) - 1) if g1[k] <= x1)
                        k2 = max(k for k in range(len(g2) - 1) if g2[k] <= x2)
                        out.append((k1 if x1 not in g1 else None, k2 if x2 not in g2 else None,
                                    f"{grp.pin}->{grp.out} {name}", sim, got))
    return out


def split(a, b, geometric):
    """The point that splits a missing interval: its arithmetic middle; with --geometric the
    geometric one where the interval spans a factor of 4 or more (a delay that grows as the square
    root of a small load needs points packed towards its low end)."""
    if geometric and a > 0 and b >= 4 * a:
        return float(f"{(a * b) ** 0.5:.4g}")
    return (a + b) / 2


def _numbers(xs):
    return f"[{', '.join(f'{x:.7g}' for x in xs)}]"


def write_extras(path, extras, corner=None, corner_index=None):
    """Write the extra points into cells.yaml: at the typical corner extra_index_1 and extra_index_2;
    at another corner (corner given) that corner's entry of corner_extra_index, beside the entries of
    the other corners (corner_index: {cell: {corner: (index_1, index_2)}} as loaded)."""
    text = Path(path).read_text()
    for name, (e1, e2) in extras.items():
        block = re.search(rf"^  {re.escape(name)}:\n((?:    .*\n)+)", text, re.M)
        if not block:
            raise SystemExit(f"{name} not found in {path}")
        lines = block.group(1).splitlines(keepends=True)
        if corner is None:
            body = [ln for ln in lines if not re.match(r"    extra_index_[12]:", ln)]
            if e1:
                body.append(f"    extra_index_1: {_numbers(e1)}\n")
            if e2:
                body.append(f"    extra_index_2: {_numbers(e2)}\n")
        else:
            body, skip = [], False
            for ln in lines:
                if ln.startswith("    corner_extra_index:"):
                    skip = True
                    continue
                if skip and ln.startswith("      "):
                    continue
                skip = False
                body.append(ln)
            entries = dict((corner_index or {}).get(name, {}))
            entries[corner] = (e1, e2)
            if any(a or b for a, b in entries.values()):
                body.append("    corner_extra_index:\n")
                for c, (a, b) in entries.items():
                    if a or b:
                        axes = ", ".join(f"{k}: {_numbers(v)}" for k, v in (("index_1", a), ("index_2", b)) if v)
                        body.append(f"      {c}: {{{axes}}}\n")
        text = text[:block.start(1)] + "".join(body) + text[block.end(1):]
    Path(path).write_text(text)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("cells_dir")
    ap.add_argument("--mission", default="hot_cycle")
    ap.add_argument("--rounds", type=int, default=3)
    ap.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    ap.add_argument("--build", default="build/choose_grid")
    ap.add_argument("--write", action="store_true")
    ap.add_argument("--cells", default=None, help="comma-separated subset of cells.yaml (default: every cell)")
    ap.add_argument("--kit", default=kit.DEFAULT_KIT, help="sky130 or sg13g2; default sky130")
    ap.add_argument("--corner", default=None,
                    help="choose at this corner of the kit (default its typical one); the points go to "
                         "cells.yaml's corner_extra_index, on top of the carried typical points")
    ap.add_argument("--geometric", action="store_true",
                    help="split an interval of a factor 4 or more at its geometric middle, and add no "
                         "point for a midpoint off both axes while one axis alone misses")
    args = ap.parse_args(argv)
    kit.select(args.kit)
    cell_list = cellmod.load_cells(args.cells_dir, args.cells.split(",") if args.cells else None)
    typical = kit.active().typical
    at_corner = args.corner not in (None, "kit", typical)
    corner = kit.corner(args.corner) if at_corner else char.KIT_CORNER
    lib = kit.kit_liberty(corner.name)
    levels = kit.levels(kit.kit_header(lib))
    limits = kit.kit_limits(cell_list, lib)
    max_transition = limits.max_transition.value
    build = Path(args.build)
    pool = spice.Pool(build / "runs", args.jobs)
    devices_path = devices.write_devices(build, corner.process)
    models_lines = kit.model_lines(corner.process)
    mission = missions.load_mission(repo.MISSIONS / f"{args.mission}.yaml")
    traps = trapmod.load_traps(trapmod.default_traps_path())
    if at_corner:
        extras = {c.name: tuple(list(x) for x in c.corner_index.get(corner.name, ([], []))) for c in cell_list}
    else:
        extras = {c.name: (list(c.extra_index_1), list(c.extra_index_2)) for c in cell_list}

    def with_extras(c, e1, e2):
        if at_corner:
            return dataclasses.replace(c, corner_index={**c.corner_index, corner.name: (sorted(e1), sorted(e2))})
        return dataclasses.replace(c, extra_index_1=e1, extra_index_2=e2)
    zero = {c.name: {d.name: 0.0 for d in c.devices} for c in cell_list}
    kit_grid = {c.name: kit.kit_grid(c.grid, lib) for c in cell_list}
    dvts = None
    for rnd in range(1, args.rounds + 1):
        grids, dense = {}, []
        for c in cell_list:
            cc = with_extras(c, *extras[c.name])
            g1, g2 = arcs.grid_of(cc, corner.name)
            grids[c.name] = (g1, g2)
            # the dense grid as the corner's own points: nothing is carried onto it again
            d1, d2 = sorted(set(g1) | set(mids(g1))), sorted(set(g2) | set(mids(g2)))
            dense.append(with_extras(dataclasses.replace(c, extra_index_1=[], extra_index_2=[]), *(
                ([x for x in d1 if x not in kit_grid[c.name][0]], [x for x in d2 if x not in kit_grid[c.name][1]])
                if at_corner else (d1, d2))))
        fresh, ops = char.characterise(dense, f"grid_fresh_r{rnd}", corner, zero, build, pool,
                                       models_lines, devices_path, levels=levels)
        if dvts is None:
            shifts = char.aged_shifts(dense, ops, corner, traps, mission, mission.age_s, 11)
            dvts = char.calibrate_shifts(dense, shifts, corner, build, devices_path, models_lines, pool)
        aged, _ = char.characterise(dense, f"grid_aged_r{rnd}", corner, dvts, build, pool,
                                    models_lines, devices_path, levels=levels)
        total = 0
        for view, results in (("fresh", fresh), ("aged", aged)):
            for res in results:
                g1, g2 = grids[res.cell.name]
                ms = misses(res, g1, g2, max_transition,
                            {pin: lim.value for pin, lim in limits.max_capacitance[res.cell.name].items()})
                total += len(ms)
                e1, e2 = extras[res.cell.name]
                # a midpoint off the grid in both axes misses by the sum of both axes' errors; with
                # --geometric it adds a point only where no midpoint of one axis alone missed
                single = any(k1 is None or k2 is None for k1, k2, *_ in ms)
                for k1, k2, what, sim, got in ms:
                    print(f"round {rnd} {view} {res.cell.name} {what} interval ({k1}, {k2}): "
                          f"simulated {sim:.5f} ns, read {got:.5f} ns")
                    if args.geometric and single and k1 is not None and k2 is not None:
                        continue
                    if k1 is not None:
                        m = split(g1[k1], g1[k1 + 1], args.geometric)
                        if m not in e1:
                            e1.append(m)
                    if k2 is not None:
                        m = split(g2[k2], g2[k2 + 1], args.geometric)
                        if m not in e2:
                            e2.append(m)
                e1.sort()
                e2.sort()
        print(f"round {rnd}: {total} midpoints beyond {100 * REL:g}% and {1000 * ABS_NS:g} ps")
        if total == 0:
            break
    for name, (e1, e2) in extras.items():
        print(f"{name}: extra_index_1 {e1} extra_index_2 {e2}")
    if args.write:
        write_extras(Path(args.cells_dir) / "cells.yaml", extras, corner.name if at_corner else None,
                     {c.name: c.corner_index for c in cell_list})
        print(f"wrote {Path(args.cells_dir) / 'cells.yaml'}")
    return 0 if total == 0 else 1


if __name__ == "__main__":
    sys.exit(main())
