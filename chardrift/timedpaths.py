"""Timed paths: OpenSTA's paths of a mapped design walked from the longest down to the first one that a logic
run sensitises, each timed by OpenSTA and by one transistor-level ngspice run of the whole netlist."""

import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import cells as cellmod
from . import devices, kit, liberty, repo, spice
from .decks import run_deck
from .errors import InputError, RunFailed
from .sheet import kit_cells, reference_point, run_tool, sta_problems, tool
from .netlist import design_ports, evaluate, library_functions, parse_netlist
from .verilog import same_function

PATH_LIMIT = 0.10         # OpenSTA's path delay within 10% of ngspice's (whole timed paths)
DELTA_LIMIT = 0.20        # aged minus fresh within 20% of ngspice's aged minus fresh
PATH_COUNT = 400          # OpenSTA paths walked at most, per design
STEPS = 4000              # transient steps across the window of a path run
SUPPLIES = {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "0", "VNB": "0"}


@dataclass
class StaPath:
    start: str
    start_edge: str             # "rise" or "fall"
    end: str
    end_edge: str
    arrival: float              # ns
    pins: list = field(default_factory=list)    # [(instance/pin or port, edge)] in path order

    def nets(self, instances):
        """The nets along the path: the start port, then each instance output pin's net."""
        by_name = {i.name: i for i in instances}
        out = [self.start]
        for pin, _ in self.pins[1:]:
            if "/" in pin:
                inst, port = pin.rsplit("/", 1)
                net = by_name[inst].pins[port]
                if net != out[-1]:
                    out.append(net)
        return out

    def label(self):
        return f"{self.start} {self.start_edge} -> {self.end} {self.end_edge}"


EDGE = {"^": "rise", "v": "fall"}


def parse_paths(text, source="OpenSTA report"):
    """The paths of a `report_checks -format full` text, in report order. A path without its start,
    end, pin lines or arrival fails."""
    paths = []
    for block in re.split(r"^Startpoint: ", text, flags=re.M)[1:]:
        start = block.split()[0]
        end = re.search(r"^Endpoint: (\S+)", block, re.M)
        arrival = re.search(r"^\s*(-?[0-9.]+)\s+data arrival time", block, re.M)
        pins = re.findall(r"^[\s0-9.-]*\s([\^v]) (\S+) \(", block, re.M)
        if not end or not arrival or len(pins) < 2:
            raise InputError(source, 0, "report_checks", f"a path from {start} without its endpoint, pins or arrival")
        pins = [(p, EDGE[e]) for e, p in pins]
        if pins[0][0] != start or pins[-1][0] != end.group(1):
            raise InputError(source, 0, "report_checks", f"the path from {start} does not run from its start to its end")
        middle = [p for p, _ in pins[1:-1]]
        if len(middle) % 2 or any(a.rsplit("/", 1)[0] != b.rsplit("/", 1)[0] or "/" not in a
                                  for a, b in zip(middle[::2], middle[1::2])):
            raise InputError(source, 0, "report_checks", f"the path from {start} does not pass each cell in and out")
        paths.append(StaPath(start, pins[0][1], end.group(1), pins[-1][1], float(arrival.group(1)), pins))
    return paths


def ranked(paths, start_edge):
    """Paths of one start edge, longest first (ties keep report order)."""
    return sorted((p for p in paths if p.start_edge == start_edge), key=lambda p: -p.arrival)


# ---- logic --------------------------------------------------------------------------------------

def sensitise(instances, lib_outputs, inputs, path):
    """The first vector of the other inputs (binary order, the first input most significant) under which
    the start's edge moves every net of the path with the path's edges; None if there is none."""
    others = [p for p in inputs if p != path.start]
    if path.start not in inputs:
        raise InputError("path", 0, path.start, "the path does not start at an input port")
    n = len(others)
    index = np.arange(2 ** n, dtype=np.int64)
    base = {p: ((index >> (n - 1 - k)) & 1).astype(bool) for k, p in enumerate(others)}
    before = {**base, path.start: np.full(2 ** n, path.start_edge == "fall")}
    after = {**base, path.start: np.full(2 ** n, path.start_edge == "rise")}
    v0, k0 = evaluate(instances, lib_outputs, before)
    v1, k1 = evaluate(instances, lib_outputs, after)
    nets = path.nets(instances)
    edges = [path.start_edge] + [e for p, e in path.pins[1:] if "/" in p and _is_output(p, instances, lib_outputs)]
    if len(edges) != len(nets):
        raise RunFailed(f"path {path.label()}: {len(nets)} nets against {len(edges)} edges")
    ok = np.ones(2 ** n, bool)
    for net, edge in zip(nets, edges):
        ok &= k0[net] & k1[net] & (v0[net] == (edge == "fall")) & (v1[net] == (edge == "rise"))
    hits = np.nonzero(ok)[0]
    if len(hits) == 0:
        return None
    return {p: int(base[p][hits[0]]) for p in others}


def _is_output(pin, instances, lib_outputs):
    inst, port = pin.rsplit("/", 1)
    cell = next(i.cell for i in instances if i.name == inst)
    return port in lib_outputs[cell]


# ---- OpenSTA ------------------------------------------------------------------------------------

def sta_report(lib, netlist, top, slew, load, log, through=None, count=PATH_COUNT):
    """OpenSTA's report of a design's paths (tcl/paths.tcl); with `through`, a StaPath, only that path."""
    env = {"LIB": str(Path(lib).resolve()), "NETLIST": str(Path(netlist).resolve()), "TOP": top,
           "SLEW": f"{slew:.10g}", "LOAD": f"{load:.10g}", "COUNT": str(count), "FROM": "", "THROUGH": "",
           "TO": "", "EDGE": ""}
    if through is not None:
        env.update({"FROM": through.start, "TO": through.end, "EDGE": through.start_edge,
                    "THROUGH": " ".join(p for p, _ in through.pins[1:-1])})
    text = run_tool([tool("sta"), "-no_init", "-exit", str(repo.TCL / "paths.tcl")], log, env)
    bad = sta_problems(text)
    if bad:
        raise RunFailed(f"OpenSTA: {bad[0]}", log=log)
    paths = parse_paths(text, log)
    if not paths:
        raise RunFailed("OpenSTA reported no path", log=log)
    return paths


# ---- ngspice ------------------------------------------------------------------------------------

def library_dvts(lib):
    """{cell: {device: dvt V}} from an aged library's header comment; {} for a fresh one."""
    head = Path(lib).read_text().split("*/", 1)[0]
    out = {}
    for cell, dev, dvt in re.findall(r"^\s*\*\s+(\S+) (\S+): [0-9.nan]+, [0-9.]+ / [0-9.]+, (\S+)$", head, re.M):
        out.setdefault(cell, {})[dev] = float(dvt)
    return out


def path_deck(instances, cells, dvts, inputs, outputs, path, vector, slew, load, levels, vdd, temp, corner_process,
              devices_path, window):
    """One transient of the whole netlist: the start ramped as in OpenSTA, the other inputs held at the
    vector, every output loaded as in OpenSTA, the delay measured from the start to the end."""
    names = {}

    def node(net):
        if net not in names:
            names[net] = f"n{len(names)}"
        return names[net]

    ramp = levels.ramp(slew, path.start_edge)
    t0 = 0.1
    v0, v1 = (0.0, vdd) if path.start_edge == "rise" else (vdd, 0.0)
    lines = [f"* chardrift timed path: {path.label()}", *kit.model_lines(corner_process),
             f'.include "{Path(devices_path).resolve()}"']
    used = sorted({i.cell for i in instances})
    for cell in used:
        lines.append(cellmod.view_netlist(cells[cell], {d.name: dvts.get(cell, {}).get(d.name, 0.0)
                                                        for d in cells[cell].devices}).rstrip())
    lines += [f".temp {temp:g}", ".options nopage", f"VSUPPLY vpwr 0 {vdd:g}"]
    for k, port in enumerate(inputs):
        if port == path.start:
            lines.append(f"VIN{k} {node(port)} 0 PWL(0 {v0:g} {t0}n {v0:g} {t0 + ramp:.9g}n {v1:g})")
        else:
            lines.append(f"VIN{k} {node(port)} 0 {vdd if vector[port] else 0:g}")
    for inst in instances:
        ports = [SUPPLIES[p] if p in SUPPLIES else node(inst.pins[p]) for p in cells[inst.cell].ports]
        lines.append(f"X{inst.name.strip(chr(92))} {' '.join(ports)} {inst.cell}")
    for k, port in enumerate(outputs):
        lines.append(f"CLOAD{k} {node(port)} 0 {load:.10g}p")
    step = (ramp + window) / STEPS
    tstop = t0 + ramp + window
    vin = levels.input(path.start_edge) * vdd
    vout = levels.output(path.end_edge) * vdd
    lines += [".control", "set num_threads=1", f"tran {step:.9g}n {tstop:.9g}n 0 {step:.9g}n",
              f"meas tran dly trig v({node(path.start)}) val={vin:.9g} {path.start_edge}=1 "
              f"targ v({node(path.end)}) val={vout:.9g} {path.end_edge}=1",
              'echo "PATH $&dly" > results.txt', ".endc", ".end"]
    return "\n".join(lines) + "\n"


def spice_delay(folder, name, deck):
    rows = run_deck(folder, name, deck, "PATH")
    if len(rows) != 1 or len(rows[0][0]) != 2:
        raise RunFailed("the path deck gave no delay", Path(folder) / f"{name}.sp")
    f, d, log = rows[0]
    return spice.parse_number(f[1], d, log) * 1e9


# ---- the gate -----------------------------------------------------------------------------------

@dataclass
class TimedPath:
    library: str
    design: str
    path: StaPath
    vector: dict
    sta: float
    spice: float
    false_paths: list            # [(label, arrival)] skipped on the way

    @property
    def error(self):
        return (self.sta - self.spice) / self.spice if self.spice > 0 else float("nan")

    @property
    def passed(self):
        return abs(self.error) <= PATH_LIMIT


def worst(rows):
    """The row whose error is largest in magnitude (the first of a tie); a row without an error wins."""
    if not rows:
        raise ValueError("no timed path")
    return max(rows, key=lambda r: abs(r.error) if r.error == r.error else float("inf"))


def delta_passed(aged, fresh):
    """OpenSTA's aged-minus-fresh path delay within DELTA_LIMIT of ngspice's; no simulated aging fails."""
    sim = aged.spice - fresh.spice
    if not sim > 0:
        return False
    return abs((aged.sta - fresh.sta) - sim) <= DELTA_LIMIT * sim


def choose(instances, lib_outputs, inputs, paths, edge, count=PATH_COUNT):
    """The first sensitised path of one start edge, walking down from the longest: (path, vector,
    [false ones]). None among the first `count` fails."""
    false = []
    for path in ranked(paths, edge)[:count]:
        vector = sensitise(instances, lib_outputs, inputs, path)
        if vector is not None:
            return path, vector, false
        false.append(path)
    raise RunFailed(f"no sensitisable path with a {edge} start among the first {min(count, len(false))} paths")


def netlist_cells(lib, cells_dir=None, lib_cells=None):
    """{name: cells.Cell} of every cell of a library, taken from the cell folder whose netlists the
    path runs use (default the selected kit's folder of the package's repository). A cell the folder
    lacks, or one whose pins or functions differ from the library's, fails before any run."""
    folder = Path(cells_dir or kit_cells())
    lib_cells = lib_cells if lib_cells is not None else liberty.read_cells(lib)
    cells = {c.name: c for c in cellmod.load_cells(folder, [c.name for c in lib_cells])}
    yaml_path = folder / "cells.yaml"
    for lib_cell in lib_cells:
        cell = cells[lib_cell.name]
        if set(cell.inputs) != set(lib_cell.inputs) or set(cell.outputs) != set(lib_cell.outputs):
            raise InputError(yaml_path, 0, f"cells.{cell.name}", f"pins differ from the cell in {lib}")
        for out, function in cell.outputs.items():
            if not same_function(lib_cell.outputs[out][0], function, cell.inputs, lib, f"{cell.name}/{out}"):
                raise InputError(yaml_path, 0, f"cells.{cell.name}.outputs.{out}",
                                 f"function differs from the cell in {lib}")
    return cells


def time_design(lib, folder, design, build, jobs, fresh=None, fresh_folder=None, cells_dir=None):
    """Each start edge's timed path of one design of a sheet: (rows of lib, rows of fresh or None). The
    fresh library times the aged library's path and vector, so the two differ only by the aging. Every
    transistor-level run takes its cells' netlists from cells_dir (default the selected kit's folder of
    the package's repository), and its models and devices from the selected kit."""
    lib_cells = liberty.read_cells(lib)
    lib_outputs = library_functions(lib_cells, lib)
    cells = netlist_cells(lib, cells_dir, lib_cells)
    netlist = folder / f"{design}.v"
    text = netlist.read_text()
    instances = parse_netlist(text, netlist)
    inputs, outputs = design_ports(text)
    corner = kit.corner(liberty.library_corner(lib))
    if fresh is not None and liberty.library_corner(fresh) != corner.name:
        raise InputError(fresh, 0, "default_operating_conditions", f"not {corner.name}, the corner of {lib}")
    slew, load = reference_point(lib_cells, lib)
    logs = folder / "check"
    logs.mkdir(exist_ok=True)
    paths = sta_report(lib, netlist, design, slew, load, logs / f"sta_paths_{design}.log")
    levels = kit.levels(kit.kit_header(kit.kit_liberty(corner.name)))
    process, vdd, temp = corner.process, corner.vdd, corner.temp_c
    devices_path = devices.write_devices(Path(build), process)
    runs = Path(build) / "runs" / f"timed_{liberty.library_name(lib)}_{design}"
    chosen = [choose(instances, lib_outputs, inputs, paths, edge) for edge in ("rise", "fall")]
    tasks, meta = [], []
    for which, (library, dvts) in enumerate(((lib, library_dvts(lib)),) + (((fresh, library_dvts(fresh)),) if fresh else ())):
        for path, vector, false in chosen:
            if which == 0:
                sta = path.arrival
            else:
                (again,) = sta_report(fresh, fresh_folder / f"{design}.v", design, slew, load,
                                      logs / f"sta_fresh_{design}_{path.start_edge}.log", through=path)
                if [p for p, _ in again.pins] != [p for p, _ in path.pins]:
                    raise RunFailed(f"OpenSTA on {fresh} took another path for {path.label()}")
                sta = again.arrival
            deck = path_deck(instances, cells, dvts, inputs, outputs, path, vector, slew, load, levels, vdd, temp,
                             process, devices_path, window=2.0 * path.arrival + 0.5)
            name = f"{design}_{path.start_edge}_{which}"
            tasks.append(lambda folder, name=name, deck=deck: spice_delay(folder, name, deck))
            meta.append((which, library, path, vector, false, sta))
    delays = spice.Pool(runs, jobs).map(tasks)
    rows = ([], [])
    for (which, library, path, vector, false, sta), sim in zip(meta, delays):
        rows[which].append(TimedPath(liberty.library_name(library), design, path, vector, sta, sim,
                                     [(p.label(), p.arrival) for p in false]))
    return rows[0], (rows[1] if fresh else None)


def report_md(rows, fresh_rows, command):
    """timed_paths.md: each path, its vector, both delays and the error; the aged-minus-fresh beside."""
    L = ["# Timed paths", "", f"Generated by `{command}`; every figure here is from that run.", "",
         f"Each design's paths from OpenSTA, longest first, are walked to the first one that a logic run "
         f"sensitises, for a rising and a falling start. That path is timed by OpenSTA and by one ngspice run "
         f"of the whole netlist at transistor level. Gates: OpenSTA within {100 * PATH_LIMIT:g}% of ngspice, "
         f"and the aged-minus-fresh path delay within {100 * DELTA_LIMIT:g}% of ngspice's.", "",
         "| library | design | path | OpenSTA (ns) | ngspice (ns) | error (%) | result |", "|---|---|---|---|---|---|---|"]
    for r in rows + (fresh_rows or []):
        L.append(f"| {r.library} | {r.design} | {r.path.label()} | {r.sta:.6f} | {r.spice:.6f} | "
                 f"{100 * r.error:+.2f} | {'pass' if r.passed else 'FAIL'} |")
    if fresh_rows:
        L += ["", "| design | path | OpenSTA aged - fresh (ps) | ngspice aged - fresh (ps) | ratio | result |",
              "|---|---|---|---|---|---|"]
        for a, f in zip(rows, fresh_rows):
            sim = a.spice - f.spice
            ratio = (a.sta - f.sta) / sim if sim > 0 else float("nan")
            L.append(f"| {a.design} | {a.path.label()} | {1000 * (a.sta - f.sta):+.3f} | {1000 * sim:+.3f} | "
                     f"{ratio:.3f} | {'pass' if delta_passed(a, f) else 'FAIL'} |")
    L += ["", "Vectors (the other inputs):", ""]
    for r in rows:
        L.append(f"- {r.design}, {r.path.label()}: " + " ".join(f"{p}={v}" for p, v in r.vector.items()))
    L += ["", "False paths skipped on the way (no vector of the other inputs moves every net of the path):", ""]
    for r in rows:
        if r.false_paths:
            L += [f"- {r.design}, {label} ({arrival:.6f} ns)" for label, arrival in r.false_paths]
        else:
            L.append(f"- {r.design}, {r.path.start_edge} start: none, the longest path is sensitised")
    return "\n".join(L) + "\n"
