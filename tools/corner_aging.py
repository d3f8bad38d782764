"""Aged minus fresh delay of the corner sample at one slew and load at every corner, from separate ngspice runs.

    python3 tools/corner_aging.py --build /tmp/corner_aging --jobs 2 [--out corner_aging.md]
"""

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from chardrift import arcs, calib, cells, char, checks, devices, kit, spice  # noqa: E402
from chardrift.errors import InputError, OptionError, RunFailed  # noqa: E402
from chardrift.fileio import write_atomic  # noqa: E402
from chardrift.interp import bilinear  # noqa: E402
from chardrift.liberty import read_table  # noqa: E402
from chardrift.timedpaths import library_dvts  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CELLS = ("sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__nand2_1", "sky130_fd_sc_hd__buf_1", "chardrift__einvp_1")
SAMPLES = {     # corner: (fresh sample, aged sample)
    "tt_025C_1v80": ("libraries/fresh_tt_025C_1v80.lib", "libraries/hot_cycle.lib"),
    "ss_100C_1v60": ("libraries/fresh_ss_100C_1v60.lib", "libraries/hot_cycle_ss_100C_1v60.lib"),
    "ff_n40C_1v95": ("libraries/fresh_ff_n40C_1v95.lib", "libraries/hot_cycle_ff_n40C_1v95.lib"),
}
SLEW_NS = 0.122474      # tt's middle point of inv_1's kit grid
LOAD_PF = 0.00952062
RATIO_FLOOR_PS = 1.0    # a ratio to tt is written only where tt's own shift is at least this
THRESHOLD_DEVICE = ("sky130_fd_sc_hd__inv_1", "XMP0")     # the PMOS whose threshold and overdrive are listed


@dataclass
class Overdrive:
    corner: str
    vdd: float
    temp_c: float
    vth_fresh: float      # V, constant-current threshold |Vgs| (chardrift.calib)
    vth_aged: float
    rise_fresh_ns: float   # its cell's rising delay at the point, fresh and aged
    rise_aged_ns: float


@dataclass
class Row:
    corner: str
    cell: str
    arc: str
    edge: str
    fresh_ns: float
    aged_ns: float
    lib_fresh_ns: float
    lib_aged_ns: float

    @property
    def shift_ps(self):
        return 1000.0 * (self.aged_ns - self.fresh_ns)

    @property
    def lib_shift_ps(self):
        return 1000.0 * (self.lib_aged_ns - self.lib_fresh_ns)


def corner_of(name):
    return char.KIT_CORNER if name == kit.KIT_CORNER else kit.corner(name)


def sample_dvts(path, corner_name, cell_names):
    """{cell: {device: dvt V}} from an aged sample's header, which must name the corner and every cell."""
    path = Path(path)
    if not path.is_file():
        raise InputError(path, 0, "library", "missing")
    head = path.read_text().split("*/", 1)[0]
    named = re.search(r"^\s*\*.*\bcorner (\S+)\s*$", head, re.M)
    if not named or named.group(1) != corner_name:
        raise InputError(path, 0, "header corner",
                         f"{named.group(1) if named else 'none'} where {corner_name} is needed")
    dvts = library_dvts(path)
    for name in cell_names:
        if not dvts.get(name):
            raise InputError(path, 0, "header dvt", f"no device line of {name}")
    return dvts


def view_netlist(cell, dvt):
    return cells.view_netlist(cell, {d.name: dvt.get(d.name, 0.0) for d in cell.devices})


def arc_delay(cell, group, out_edge, netlist, folder, name, corner, models_lines, devices_path, levels):
    """50% delay (ns) of the group's output edge at SLEW_NS and LOAD_PF in the slowest of its side
    states, with the deck and step of `chardrift check aging`."""
    return checks._sim_delay(cell, group, netlist, folder, name, SLEW_NS, LOAD_PF, corner, models_lines,
                             devices_path, out_edge, levels)


def corner_rows(corner_name, cell_list, build, jobs):
    """The rows of one corner: every cell's first timing group, rising and falling output, fresh and
    aged (the aged sample's dvt), with the corner's models, supply, temperature and levels."""
    corner = corner_of(corner_name)
    fresh_lib, aged_lib = (ROOT / p for p in SAMPLES[corner_name])
    dvts = sample_dvts(aged_lib, corner_name, [c.name for c in cell_list])
    levels = kit.levels(kit.kit_header(kit.kit_liberty(corner_name)))
    folder = Path(build) / corner_name
    devices_path = devices.write_devices(folder, corner.process)
    models_lines = kit.model_lines(corner.process)
    tasks, meta = [], []
    for cell in cell_list:
        group = arcs.arc_groups(cell)[0]
        nets = {}
        for view, dvt in (("fresh", {}), ("aged", dvts[cell.name])):
            nets[view] = folder / "netlists" / view / f"{cell.name}.spice"
            write_atomic(nets[view], view_netlist(cell, dvt))
        for edge in ("rise", "fall"):
            library = {}
            for view, path in (("fresh", fresh_lib), ("aged", aged_lib)):
                i1, i2, values = read_table(path, cell.name, group.pin, f"cell_{edge}", group.out, group.when)
                library[view] = bilinear(i1, i2, values, SLEW_NS, LOAD_PF)
            meta.append((cell, group, edge, library))
            for view in ("fresh", "aged"):
                def task(run_folder, cell=cell, group=group, edge=edge, view=view, netlist=nets[view]):
                    return arc_delay(cell, group, edge, netlist, run_folder, f"{view}_{cell.name}_{edge}",
                                     corner, models_lines, devices_path, levels)
                tasks.append(task)
    cell_name, device_name = THRESHOLD_DEVICE
    device = next(d for c in cell_list if c.name == cell_name for d in c.devices if d.name == device_name)
    aged_dvt = dvts[cell_name][device_name]

    def threshold_task(run_folder):
        return calib.thresholds(run_folder, "threshold", [0.0, aged_dvt], device.w, device.l, corner.process,
                                corner.temp_c, corner.vdd, devices_path=devices_path, models_lines=models_lines)
    *delays, vth = spice.Pool(folder / "runs", jobs).map(tasks + [threshold_task])
    rows = []
    for n, (cell, group, edge, library) in enumerate(meta):
        when = f" when {group.when}" if group.when else ""
        rows.append(Row(corner_name, cell.name, f"{group.pin}->{group.out}{when}", edge,
                        delays[2 * n], delays[2 * n + 1], library["fresh"], library["aged"]))
    rise = next(r for r in rows if r.cell == cell_name and r.edge == "rise")
    return rows, Overdrive(corner_name, corner.vdd, corner.temp_c, vth[0], vth[1], rise.fresh_ns, rise.aged_ns)


def ratio_text(row, reference):
    """The row's shift over the tt row's, or a dash where tt's shift is under RATIO_FLOOR_PS."""
    if reference is None or not abs(reference.shift_ps) >= RATIO_FLOOR_PS:
        return "-"
    return f"{row.shift_ps / reference.shift_ps:.2f}"


def table(rows):
    tt = {(r.cell, r.edge): r for r in rows if r.corner == kit.KIT_CORNER}
    lines = [f"Aged minus fresh delay at {SLEW_NS:g} ns and {LOAD_PF:g} pF (every corner at the same point)", "",
             "| corner | cell | arc | output | fresh (ps) | aged (ps) | aged minus fresh (ps) | ratio to tt "
             "| Liberty samples, interpolated (ps) |",
             "|---|---|---|---|---|---|---|---|---|"]
    for r in rows:
        lines.append(f"| {r.corner} | {r.cell} | {r.arc} | {r.edge} | {1000 * r.fresh_ns:.3f} | "
                     f"{1000 * r.aged_ns:.3f} | {r.shift_ps:+.3f} | {ratio_text(r, tt.get((r.cell, r.edge)))} | "
                     f"{r.lib_shift_ps:+.3f} |")
    lines += ["", f"A ratio is given where the tt shift is at least {RATIO_FLOOR_PS:g} ps."]
    return "\n".join(lines) + "\n"


def overdrive_table(items):
    cell, device = THRESHOLD_DEVICE
    lines = [f"Threshold and overdrive of {cell} {device} (|Id| = {calib.I_PER_SQUARE * 1e9:g} nA x W/L at "
             f"|Vds| = {calib.VDS:g} V), fresh and at the aged sample's dvt", "",
             "| corner | VDD (V) | T (C) | fresh threshold (V) | aged threshold (V) | shift (mV) "
             "| overdrive VDD - threshold (V) | shift over overdrive | rise delay shift |",
             "|---|---|---|---|---|---|---|---|---|"]
    for o in items:
        overdrive = o.vdd - o.vth_fresh
        shift = o.vth_aged - o.vth_fresh
        lines.append(f"| {o.corner} | {o.vdd:g} | {o.temp_c:g} | {o.vth_fresh:.4f} | {o.vth_aged:.4f} | "
                     f"{1000 * shift:.2f} | {overdrive:.4f} | {100 * shift / overdrive:.2f}% | "
                     f"{100 * (o.rise_aged_ns / o.rise_fresh_ns - 1):.2f}% |")
    return "\n".join(lines) + "\n"


def jobs_option(text):
    try:
        jobs = int(text)
    except (TypeError, ValueError):
        raise OptionError("--jobs", f"{text!r} is not an integer") from None
    if jobs < 1:
        raise OptionError("--jobs", f"{jobs} is not at least 1")
    return jobs


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--build", required=True, help="work folder for the netlists and ngspice runs")
    parser.add_argument("--jobs", default="2", help="ngspice processes at once (default 2)")
    parser.add_argument("--corners", default=",".join(SAMPLES), help="comma-separated corners (default all three)")
    parser.add_argument("--out", help="also write the table to this file")
    args = parser.parse_args(argv)
    try:
        jobs = jobs_option(args.jobs)
        names = args.corners.split(",")
        for name in names:
            if name not in SAMPLES:
                raise OptionError("--corners", f"{name!r} is not one of {', '.join(SAMPLES)}")
        cell_list = cells.load_cells(ROOT / "cells", list(CELLS))
        rows, overdrives = [], []
        for name in names:
            corner_table, overdrive = corner_rows(name, cell_list, args.build, jobs)
            rows += corner_table
            overdrives.append(overdrive)
        text = table(rows) + "\n" + overdrive_table(overdrives)
        if args.out:
            write_atomic(Path(args.out), text)
    except InputError as e:
        print(f"corner_aging: input error: {e}", file=sys.stderr)
        return 2
    except RunFailed as e:
        print(f"corner_aging: run failed: {e}", file=sys.stderr)
        return 1
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
