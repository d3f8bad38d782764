"""CPU time per table point: batched decks against one ngspice process per point (inv_1).

The cost of a characteriser that starts the simulator for every point ("chardrift: architecture", section 11). The same
sample of inv_1's fresh table points is simulated twice in one run: once as one deck that sweeps
all of them with alter (as `chardrift char` does), once as one ngspice process per point with the
same deck template, step and models. Prints both CPU times per point and their ratio, and checks
that both give the same delays.

    python3 bench/peer_bench.py [--points 24]
"""

import argparse
import resource
import sys
import tempfile
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from chardrift import cells as cellmod  # noqa: E402
from chardrift import arcs, char, decks, devices, kit  # noqa: E402


def _cpu():
    r = resource.getrusage(resource.RUSAGE_CHILDREN)
    return r.ru_utime + r.ru_stime


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--points", type=int, default=24)
    args = ap.parse_args(argv)
    cell = [c for c in cellmod.load_cells(ROOT / "cells") if c.name == "sky130_fd_sc_hd__inv_1"][0]
    work = Path(tempfile.mkdtemp(prefix="peer_bench_"))
    dev = devices.write_devices(work, "tt")
    net = work / "inv_1.spice"
    net.write_text(cellmod.view_netlist(cell, {d.name: 0.0 for d in cell.devices}))
    models = kit.model_lines("tt")
    i1, i2 = arcs.grid_of(cell)
    allpts = [(f"{i}_{j}", s, c) for i, s in enumerate(i1) for j, c in enumerate(i2)]
    step = max(1, len(allpts) // args.points)
    pts = allpts[::step][:args.points]
    g = arcs.arc_groups(cell)[0]
    arc = arcs.Arc(g.out, g.pin, g.states[0], "fall", "rise")
    probe = ((i2[0], 0.05), (i2[-1], 1.5))

    c0, t0 = _cpu(), time.time()
    deck = decks.delay_deck(cell, arc, "bench", char.KIT_CORNER, net, models, dev, pts, probe)
    batched = decks.run_delay_deck(work, "batched", deck, len(pts))
    c1, t1 = _cpu(), time.time()
    single = {}
    for k, p in enumerate(pts):
        deck = decks.delay_deck(cell, arc, "bench", char.KIT_CORNER, net, models, dev, [p], probe)
        single.update(decks.run_delay_deck(work, f"single_{k}", deck, 1))
    c2, t2 = _cpu(), time.time()

    worst = max(abs(batched[k][0] - single[k][0]) / abs(single[k][0]) for k in batched if single[k][0] != 0)
    per_b = (c1 - c0) / len(pts)
    per_s = (c2 - c1) / len(pts)
    print(f"inv_1 A fall -> Y rise, {len(pts)} table points of {len(allpts)}")
    print(f"batched (one process, alter):   {per_b * 1000:8.1f} ms CPU a point, wall {t1 - t0:6.1f} s")
    print(f"one ngspice process a point:    {per_s * 1000:8.1f} ms CPU a point, wall {t2 - t1:6.1f} s")
    print(f"ratio (one process a point / batched): {per_s / per_b:.2f}")
    print(f"largest delay difference between the two: {100 * worst:.4f} %")
    return 0


if __name__ == "__main__":
    sys.exit(main())
