#!/usr/bin/env python3
"""Which aged PMOS moves chardrift__einvp_1's TE to Z enable rise: the enable deck of chardrift char
at two points (the slowest TE ramp into the smallest load, and the middle of the kit grid), with
the hot_cycle dvt of the committed sample on all three PMOS, on the TE inverter's PMOS alone, and on
the output stack alone. Prints the delays; run from the repository root:

    python3 bench/einvp_enable_split.py [--build /tmp/einvp_split]
"""

import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from chardrift import arcs, cells, char, decks, devices, kit  # noqa: E402

CELL = "chardrift__einvp_1"


def sample_dvts():
    """The dvt of each PMOS of the cell, from the header of libraries/hot_cycle.lib."""
    head = (ROOT / "libraries" / "hot_cycle.lib").read_text().split("*/")[0]
    got = dict(re.findall(CELL + r" (XMP\w+): [0-9.]+, [0-9.]+ / [0-9.]+, (\S+)", head))
    if set(got) != {"XMPA", "XMPE", "XMPT"}:
        raise SystemExit(f"the sample's header names {sorted(got)}, not XMPA, XMPE and XMPT")
    return {k: float(v) for k, v in got.items()}


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--build", default="/tmp/einvp_split", help="scratch folder")
    args = ap.parse_args(argv)
    build = Path(args.build)
    build.mkdir(parents=True, exist_ok=True)
    cell = cells.load_cells(ROOT / "cells", [CELL])[0]
    dp = devices.write_devices(build, "tt")
    models = kit.model_lines("tt")
    group = next(g for g in arcs.arc_groups(cell) if g.timing_type == "three_state_enable")
    state, in_edge, out_edge, kind = next(a for a in arcs.group_arcs(cell, group) if a[2] == "rise")
    arc = arcs.Arc(group.out, group.pin, state, in_edge, out_edge, kind)
    i1, i2 = arcs.grid_of(cell)
    k1, k2 = kit.kit_grid(cell.grid)
    points = [("slow", i1[-1], i2[0]), ("middle", k1[len(k1) // 2], k2[len(k2) // 2])]
    full = sample_dvts()
    cases = {"fresh": {}, "all three aged": full, "TE inverter PMOS (XMPT) aged": {"XMPT": full["XMPT"]},
             "output stack (XMPA, XMPE) aged": {"XMPA": full["XMPA"], "XMPE": full["XMPE"]}}
    print(f"{CELL} TE rise -> Z rise (three_state_enable), delay in ps")
    print(f"{'case':34s} slew {points[0][1]:g} ns, load {points[0][2]:g} pF | slew {points[1][1]:g} ns, "
          f"load {points[1][2]:g} pF")
    for k, (name, dvt) in enumerate(cases.items()):
        net = build / f"case{k}.spice"
        net.write_text(cells.view_netlist(cell, dvt))
        deck = decks.delay_deck(cell, arc, "split", char.KIT_CORNER, net, models, dp, points,
                               ((i2[0], 3.0, 1.0), (i2[-1], 3.0, 1.0)))
        vals = decks.run_delay_deck(build, f"case{k}", deck, len(points))
        print(f"{name:34s} {vals['slow'][0] * 1e12:10.2f} | {vals['middle'][0] * 1e12:10.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
