"""chardrift check sheet: OpenSTA reads the sheet back, and Icarus runs adder8 on its SDF and on its specify
delays; the simulated cin-to-cout delay must equal the sum of the delays along the path that carries it, and
on the SDF's maximum values OpenSTA's arrival of that path."""

import heapq
import re
import shlex
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import cells as cellmod
from . import kit, liberty, repo, verilog
from .errors import InputError, OptionError, RunFailed
from .netlist import design_ports, evaluate, library_functions, parse_netlist
from .sheet import (attribute_line, built_designs, library_kit, reference_point, require_char_library, run_tool,
                    sta_problems, tool)

PATH_LIMIT_NS = 0.001      # the simulated delay within 1 ps of the sum along its path, and of OpenSTA's arrival
TOP = "adder8"
TB = """`timescale 1ns/1fs
module tb;
  reg [7:0] a = 8'hff, b = 8'h00;
  reg cin = 1'b0;
  wire [7:0] sum;
  wire cout;
  real t_in;
  adder8 dut (.a(a), .b(b), .cin(cin), .sum(sum), .cout(cout));
  initial begin
@{annotate}
    #10 cin = 1'b1;
    t_in = $realtime;
    @(posedge cout) $display("DELAY rise %0.9f", $realtime - t_in);
    #10 cin = 1'b0;
    t_in = $realtime;
    @(negedge cout) $display("DELAY fall %0.9f", $realtime - t_in);
    #10 $finish;
  end
  initial #100 begin
    $display("TIMEOUT: cout did not follow cin");
    $finish;
  end
endmodule
"""


# ---- SDF and netlist text -------------------------------------------------------------------------

TRIPLE = {"min": (0, "minimum"), "typ": (1, "typical"), "max": (2, "maximum")}


def _value(triple, which="typ"):
    """One value of an SDF triple "min:typ:max"; a single value stands for all three."""
    parts = triple.split(":")
    if len(parts) == 1:
        return float(parts[0])
    position, word = TRIPLE[which]
    if len(parts) != 3 or parts[position] == "":
        raise ValueError(f"no {word} value in ({triple})")
    return float(parts[position])


@dataclass
class Sdf:
    iopath: dict = field(default_factory=dict)         # (instance, in pin, out pin) -> (rise, fall) ns
    interconnect: dict = field(default_factory=dict)   # (driver "inst/pin" or port, load) -> ns


def parse_sdf(text, source="SDF", which="typ"):
    sdf, instance = Sdf(), None
    for number, line in enumerate(text.splitlines(), 1):
        try:
            m = re.match(r"\s*\(INSTANCE\s*([^)\s]*)\)", line)
            if m:
                instance = m.group(1)
                continue
            m = re.match(r"\s*\(IOPATH (\S+) (\S+) \(([^)]*)\)(?: \(([^)]*)\))?", line)
            if m:
                rise = _value(m.group(3), which)
                fall = _value(m.group(4), which) if m.group(4) is not None else rise
                sdf.iopath[(instance, m.group(1), m.group(2))] = (rise, fall)
                continue
            m = re.match(r"\s*\(INTERCONNECT (\S+) (\S+) \(([^)]*)\)(?: \(([^)]*)\))?", line)
            if m:
                values = [_value(m.group(3), which)] + ([_value(m.group(4), which)] if m.group(4) is not None else [])
                sdf.interconnect[(m.group(1), m.group(2))] = max(values)
        except ValueError as e:
            raise InputError(source, number, "SDF", str(e)) from None
    if not sdf.iopath:
        raise InputError(source, 0, "SDF", "no IOPATH")
    return sdf


# ---- the path that carries cin to cout --------------------------------------------------------------

def _bits(vector, inputs):
    """Port bits of a vector {"a": 0xff, "cin": 1}: a[k] is bit k of a, a plain port its value."""
    out = {}
    for port in inputs:
        m = re.fullmatch(r"(\w+)\[(\d+)\]", port)
        out[port] = (vector[m.group(1)] >> int(m.group(2))) & 1 if m else vector[port]
    return out


def path_delay(instances, lib_outputs, inputs, delay, interconnect, start, end, before, after):
    """Event simulation of the netlist with transport delays from the vector `before` to `after` (one
    port changes): (arrival of `end`'s last change, [steps]). delay(inst, pin, out, edge) gives a
    path delay, interconnect(driver, load) a net delay (driver "inst/pin" or a port, load "inst/pin").
    Each step is (instance, pin, output, edge, path delay, net delay); their sum is the arrival."""
    functions = {cell: {o: fn for o, (fn, _) in outs.items()} for cell, outs in lib_outputs.items()}
    bits_before, bits_after = _bits(before, inputs), _bits(after, inputs)
    values, known = evaluate(instances, lib_outputs, {p: np.array([bool(v)]) for p, v in bits_before.items()})
    unknown = sorted(n for n, k in known.items() if not k[0])
    if unknown:
        raise RunFailed(f"net {unknown[0]} has no known value in the vector before")
    initial = {n: int(v[0]) for n, v in values.items()}
    pins = {inst.name: {p: initial.get(n, 0) for p, n in inst.pins.items()} for inst in instances}
    drivers = {inst.pins[o]: f"{inst.name}/{o}" for inst in instances for o in functions[inst.cell]}
    loads = {}
    for inst in instances:
        for p, n in inst.pins.items():
            if p not in functions[inst.cell]:
                loads.setdefault(n, []).append((inst, p))
    net_value = dict(initial)
    scheduled = {}
    queue, order = [], 0
    cause = {}
    (port, value), = [(k, v) for k, v in bits_after.items() if bits_before[k] != v]
    if port != start:
        raise ValueError(f"the vectors change {port}, not {start}")
    heapq.heappush(queue, (0.0, order, "net", port, value, None))
    last = {}
    while queue:
        t, _, kind, key, value, why = heapq.heappop(queue)
        if kind == "net":
            if net_value.get(key) == value:
                continue
            net_value[key] = value
            last[key] = (t, why)
            for inst, pin in loads.get(key, []):
                order += 1
                wire = interconnect(drivers.get(key, key), f"{inst.name}/{pin}")
                heapq.heappush(queue, (t + wire, order, "pin", (inst, pin), value, (key, wire)))
        else:
            inst, pin = key
            pins[inst.name][pin] = value
            for out, fn in functions[inst.cell].items():
                new = cellmod.evaluate(fn, pins[inst.name])
                net = inst.pins[out]
                if scheduled.get(net, net_value.get(net)) == new:
                    continue
                scheduled[net] = new
                edge = "rise" if new else "fall"
                d = delay(inst, pin, out, edge)
                order += 1
                heapq.heappush(queue, (t + d, order, "net", net, new,
                                       (inst.name, pin, out, edge, d, why)))
    if end not in last:
        raise RunFailed(f"{end} never changes from the vector before to the vector after")
    steps, net = [], end
    while net != start:
        t, why = last[net]
        inst, pin, out, edge, d, (source, wire) = why
        steps.append((inst, pin, out, edge, d, wire))
        net = source
    return last[end][0], steps[::-1]


# ---- the checks ---------------------------------------------------------------------------------------

def read_back(lib, folder, design, log):
    """OpenSTA reads the library, the mapped netlist and its SDF: any warning or error fails."""
    env = {"LIB": str(Path(lib).resolve()), "NETLIST": str((folder / f"{design}.v").resolve()), "TOP": design,
           "SDF": str((folder / f"{design}.sdf").resolve())}
    text = run_tool([tool("sta"), "-no_init", "-exit", str(repo.TCL / "read_sdf.tcl")], log, env)
    bad = sta_problems(text)
    if bad:
        raise RunFailed(f"OpenSTA reading {design}.sdf: {bad[0]}", log=log)
    if "SDF READ" not in text:
        raise RunFailed("OpenSTA did not finish reading the SDF", log=log)


def icarus_problems(text):
    return [ln for ln in text.splitlines() if re.search(r"SDF ERROR|SDF WARNING|VPI error", ln)]


def icarus_delays(folder, run, annotate, which="typ"):
    """{"rise": ns, "fall": ns}: the cin-to-cout delays of adder8 in Icarus for a rising and a falling
    cin, with the SDF (its minimum, typical or maximum values) or on the specify delays alone."""
    run = Path(run)
    run.mkdir(parents=True, exist_ok=True)
    tb = run / "tb.v"
    sdf = (Path(folder) / f"{TOP}.sdf").resolve()
    tb.write_text(TB.replace("@{annotate}", f'    $sdf_annotate("{sdf}", dut);' if annotate else ""))
    models = sorted((Path(folder) / "verilog").glob("*.v"))
    exe = run / "tb.vvp"
    run_tool([tool("iverilog"), f"-T{which}", "-gspecify", "-ginterconnect", "-o", str(exe), str(tb),
              str(Path(folder) / f"{TOP}.v"), *map(str, models)], run / "iverilog.log")
    text = run_tool([tool("vvp"), "-n", str(exe)], run / "vvp.log")
    bad = icarus_problems(text)
    if bad:
        raise RunFailed(f"Icarus: {bad[0]}", log=run / "vvp.log")
    out = {}
    for edge in ("rise", "fall"):
        m = re.findall(rf"^DELAY {edge} ([0-9.eE+-]+)$", text, re.M)
        if len(m) != 1:
            raise RunFailed(f"Icarus printed no cin-to-cout delay for a {edge} of cin", log=run / "vvp.log")
        out[edge] = float(m[0])
    return out


def icarus_delay(folder, run, annotate):
    """The cin-to-cout delay (ns) of adder8 in Icarus for a rising cin, on the SDF's typical values or on
    the specify delays alone."""
    return icarus_delays(folder, run, annotate)["rise"]


def _specify_delays(lib_cells):
    """{(cell, pin, out): (rise, fall)} of the Verilog models' combinational paths."""
    out = {}
    for c in lib_cells:
        for when, pin, _, o, entries in verilog.specify_paths(c):
            if len(entries) == 2:
                out[(c.name, pin, o)] = (entries[0].value, entries[1].value)
    return out


VECTORS = {"rise": ({"a": 0xFF, "b": 0, "cin": 0}, {"a": 0xFF, "b": 0, "cin": 1}),
           "fall": ({"a": 0xFF, "b": 0, "cin": 1}, {"a": 0xFF, "b": 0, "cin": 0})}


def adder_paths(lib, folder, which="typ", cin_edge="rise"):
    """(sum along the SDF path, steps), (sum along the specify path, steps) of adder8 under a = 8'hff,
    b = 0 and a rising or falling cin, on the SDF's typical, minimum or maximum values."""
    lib_cells = liberty.read_cells(lib)
    lib_outputs = library_functions(lib_cells, lib)
    text = (folder / f"{TOP}.v").read_text()
    instances = parse_netlist(text, folder / f"{TOP}.v")
    inputs, _ = design_ports(text)
    sdf = parse_sdf((folder / f"{TOP}.sdf").read_text(), folder / f"{TOP}.sdf", which)
    specify = _specify_delays(lib_cells)

    def from_sdf(inst, pin, out, edge):
        key = (inst.name, pin, out)
        if key not in sdf.iopath:
            raise RunFailed(f"SDF: no IOPATH {pin} {out} of {inst.name}")
        return sdf.iopath[key][0 if edge == "rise" else 1]

    def from_specify(inst, pin, out, edge):
        return specify[(inst.cell, pin, out)][0 if edge == "rise" else 1]

    vectors = VECTORS[cin_edge]
    with_sdf = path_delay(instances, lib_outputs, inputs, from_sdf, lambda d, l: sdf.interconnect.get((d, l), 0.0),
                          "cin", "cout", *vectors)
    with_specify = path_delay(instances, lib_outputs, inputs, from_specify, lambda d, l: 0.0, "cin", "cout", *vectors)
    return with_sdf, with_specify


@dataclass
class SheetRow:
    library: str
    annotated: bool
    simulated: float
    path_sum: float
    stages: int

    @property
    def passed(self):
        return abs(self.simulated - self.path_sum) <= PATH_LIMIT_NS


def sheet_folder(lib, out="out"):
    """(library name, sheet folder, [designs built]) of a library whose sheet holds adder8."""
    require_char_library(lib)
    name = liberty.library_name(lib)
    folder = Path(out) / "sheet" / name
    if not (folder / "sheet.md").is_file():
        raise InputError(folder, 0, "sheet", f"no sheet of {name}: run chardrift sheet --lib {lib} first")
    built = built_designs(folder)
    if built[TOP] is not None:
        raise RunFailed(f"{name}: adder8 was not built, {built[TOP]} (see {folder / 'sheet.md'})")
    (folder / "check").mkdir(exist_ok=True)
    return name, folder, [d for d, reason in built.items() if reason is None]


def check_sheet(lib, out="out"):
    """The rows of one library's sheet: adder8 with its SDF and on its specify delays."""
    lib = Path(lib)
    name, folder, built = sheet_folder(lib, out)
    logs = folder / "check"
    for design in built:
        read_back(lib, folder, design, logs / f"sta_read_{design}.log")
    (sdf_sum, sdf_steps), (spec_sum, spec_steps) = adder_paths(lib, folder)
    rows = [SheetRow(name, True, icarus_delay(folder, logs / "icarus_sdf", True), sdf_sum, len(sdf_steps)),
            SheetRow(name, False, icarus_delay(folder, logs / "icarus_specify", False), spec_sum, len(spec_steps))]
    return rows


@dataclass
class ArrivalRow:
    library: str
    edge: str               # of cin
    simulated: float        # Icarus on the SDF's maximum values, ns
    arrival: float          # OpenSTA, ns
    stages: int

    @property
    def passed(self):
        return abs(self.simulated - self.arrival) <= PATH_LIMIT_NS


EDGES = {"^": "rise", "v": "fall"}
NUMBER = r"-?\d+\.\d+"
REPORT_LINES = {
    "start": re.compile(r"Startpoint: (\S+) \(input port\)"),
    "end": re.compile(r"Endpoint: (\S+) \(output port\)"),
    "group": re.compile(r"Path Group: unconstrained"),
    "type": re.compile(r"Path Type: max"),
    "columns": re.compile(r"\s*Cap\s+Slew\s+Delay\s+Time\s+Description"),
    "rule": re.compile(r"-+"),
    "blank": re.compile(r"\s*"),
    "external": re.compile(rf"\s+{NUMBER}\s+({NUMBER}) [\^v] input external delay"),
    "pin": re.compile(rf"((?:\s+{NUMBER}){{3,4}}) ([\^v]) (\S+) \((\w+)\)"),
    "arrival": re.compile(rf"\s+({NUMBER})\s+data arrival time"),
    "unconstrained": re.compile(r"\(Path is unconstrained\)"),
}


def parse_arrival(text, source="OpenSTA report"):
    """(arrival ns, [(pin, edge)]) of a report_checks -format full text that holds one path. A line of
    any other kind, a second path, a missing start, end, path type, pin or arrival, or a time that is not
    the one before plus the delay fails."""
    found, pins, times = {}, [], []
    for number, line in enumerate(text.splitlines(), 1):
        kind = next((k for k, pattern in REPORT_LINES.items() if pattern.fullmatch(line)), None)
        if kind is None:
            raise RunFailed(f"{source}:{number}: a line OpenSTA's path report does not hold: {line.strip()!r}")
        if kind in ("start", "end", "type", "external", "arrival") and kind in found:
            raise RunFailed(f"{source}:{number}: a second path in a report of one path")
        m = REPORT_LINES[kind].fullmatch(line)
        if kind == "external":
            times.append(float(m.group(1)))
        if kind == "pin":
            *_, delay, time = (float(v) for v in m.group(1).split())
            # each column is rounded to the report's 6 digits on its own
            if not times or abs(times[-1] + delay - time) > 2e-6:
                raise RunFailed(f"{source}:{number}: the time at {m.group(3)} is not the time before plus its delay")
            pins.append((m.group(3), EDGES[m.group(2)]))
            times.append(time)
        found.setdefault(kind, m)
    for kind, what in (("start", "Startpoint"), ("end", "Endpoint"), ("type", "Path Type: max"),
                       ("arrival", "data arrival time")):
        if kind not in found:
            raise RunFailed(f"{source}: OpenSTA's path report has no {what} line")
    if len(pins) < 2 or pins[0][0] != found["start"].group(1) or pins[-1][0] != found["end"].group(1):
        raise RunFailed(f"{source}: the pins of OpenSTA's path report do not run from its start to its end")
    middle = [p for p, _ in pins[1:-1]]
    if len(middle) % 2 or any("/" not in a or a.rsplit("/", 1)[0] != b.rsplit("/", 1)[0]
                              for a, b in zip(middle[::2], middle[1::2])):
        raise RunFailed(f"{source}: the path in OpenSTA's report does not pass each cell in and out")
    arrival = float(found["arrival"].group(1))
    if arrival != times[-1]:
        raise RunFailed(f"{source}: the data arrival time {arrival} is not the time at {pins[-1][0]}, {times[-1]}")
    return arrival, pins


def path_pins(steps, cin_edge):
    """[(pin, edge)] of a path from cin through the steps of path_delay to cout, as OpenSTA names them."""
    pins, edge = [("cin", cin_edge)], cin_edge
    for inst, pin, out, out_edge, _, _ in steps:
        pins += [(f"{inst}/{pin}", edge), (f"{inst}/{out}", out_edge)]
        edge = out_edge
    return pins + [("cout", edge)]


def sta_arrival(lib, folder, pins, slew, load, logs):
    """OpenSTA's arrival (ns) at the end of exactly the path `pins`, under the slew and load of the SDF."""
    (start, start_edge), (end, end_edge) = pins[0], pins[-1]
    report = Path(logs) / f"sta_arrival_{start_edge}.txt"
    log = Path(logs) / f"sta_arrival_{start_edge}.log"
    if report.exists():
        report.unlink()
    env = {"LIB": str(Path(lib).resolve()), "NETLIST": str((Path(folder) / f"{TOP}.v").resolve()), "TOP": TOP,
           "SLEW": f"{slew:.10g}", "LOAD": f"{load:.10g}", "FROM": start, "EDGE": start_edge, "TO": end,
           "END_EDGE": end_edge, "THROUGH": " ".join(f"{p} {e}" for p, e in pins[1:-1]),
           "REPORT": str(report.resolve())}
    text = run_tool([tool("sta"), "-no_init", "-exit", str(repo.TCL / "arrival.tcl")], log, env)
    bad = sta_problems(text)
    if bad:
        raise RunFailed(f"OpenSTA: {bad[0]}", log=log)
    if not report.is_file():
        raise RunFailed(f"OpenSTA wrote no report of the {start}-to-{end} path", log=log)
    arrival, got = parse_arrival(report.read_text(errors="replace"), report)
    if got != pins:
        raise RunFailed(f"OpenSTA reported another {start}-to-{end} path than the one Icarus runs", log=report)
    return arrival


def check_arrivals(lib, out="out"):
    """Icarus on the SDF's maximum values against OpenSTA's arrival of the same cin-to-cout path, for a
    rising and a falling cin."""
    lib = Path(lib)
    name, folder, _ = sheet_folder(lib, out)
    logs = folder / "check"
    slew, load = reference_point(liberty.read_cells(lib), lib)
    simulated = icarus_delays(folder, logs / "icarus_sdf_max", True, "max")
    rows = []
    for edge in ("rise", "fall"):
        (_, steps), _ = adder_paths(lib, folder, "max", edge)
        arrival = sta_arrival(lib, folder, path_pins(steps, edge), slew, load, logs)
        rows.append(ArrivalRow(name, edge, simulated[edge], arrival, len(steps)))
    return rows


def report_arrivals(rows):
    lines = [f"{'library':24s} {'cin':4s} {'Icarus -Tmax ns':>15s} {'OpenSTA ns':>11s} {'difference ps':>13s} "
             f"{'stages':>6s}  result"]
    for r in rows:
        lines.append(f"{r.library:24s} {r.edge:4s} {r.simulated:15.6f} {r.arrival:11.6f} "
                     f"{1000 * (r.simulated - r.arrival):+13.3f} {r.stages:6d}  {'pass' if r.passed else 'FAIL'}")
    return "\n".join(lines)


def report(rows):
    lines = [f"{'library':24s} {'delays':8s} {'Icarus ns':>10s} {'path sum ns':>12s} {'stages':>6s}  result"]
    for r in rows:
        lines.append(f"{r.library:24s} {'SDF' if r.annotated else 'specify':8s} {r.simulated:10.6f} "
                     f"{r.path_sum:12.6f} {r.stages:6d}  {'pass' if r.passed else 'FAIL'}")
    return "\n".join(lines)


def cmd_check_sheet(args):
    """Every check runs with the kit of the library's corner; a fresh library of another kit fails."""
    if not args.lib:
        raise OptionError("--lib", "check sheet needs the library whose sheet it checks")
    require_char_library(args.lib)
    chosen = library_kit(args.lib)
    if args.fresh:
        require_char_library(args.fresh)
        other = library_kit(args.fresh)
        if other.name != chosen.name:
            raise InputError(args.fresh, attribute_line(args.fresh, "default_operating_conditions"),
                             "default_operating_conditions",
                             f"a corner of the kit {other.name}, but {args.lib} is of the kit {chosen.name}")
    with kit.using(chosen.name):
        return _check_sheet_command(args)


def _check_sheet_command(args):
    from . import spice, timedpaths
    from .fileio import write_atomic
    cells_dir = args.cells_dir

    # the cell folder of the timed paths, checked before the Icarus runs
    for lib in filter(None, (args.lib, args.fresh)):
        timedpaths.netlist_cells(Path(lib), cells_dir)

    rows = check_sheet(args.lib, args.out)
    if args.fresh:
        rows += check_sheet(args.fresh, args.out)
    print(f"check sheet: adder8, a = 8'hff, b = 0, cin rising, cin to cout (limit {PATH_LIMIT_NS * 1000:g} ps)")
    print(report(rows))
    if args.fresh:
        aged = next(r for r in rows if r.annotated)
        fresh = next(r for r in rows[2:] if r.annotated)
        print(f"aged minus fresh on the SDF: {1000 * (aged.simulated - fresh.simulated):+.3f} ps")
    failed = [f"Icarus {r.library} {'SDF' if r.annotated else 'specify'}" for r in rows if not r.passed]

    # Icarus on the SDF's maximum values against OpenSTA's arrival
    arrivals = check_arrivals(args.lib, args.out) + (check_arrivals(args.fresh, args.out) if args.fresh else [])
    print(f"check sheet: adder8 cin to cout, Icarus on the SDF's maximum values against OpenSTA's arrival of the "
          f"same path (limit {PATH_LIMIT_NS * 1000:g} ps)")
    print(report_arrivals(arrivals))
    failed += [f"Icarus -Tmax against OpenSTA {r.library} cin {r.edge}" for r in arrivals if not r.passed]

    # timed paths against transistor-level ngspice (accuracy gates)
    folder = Path(args.out) / "sheet" / liberty.library_name(args.lib)
    fresh_folder = Path(args.out) / "sheet" / liberty.library_name(args.fresh) if args.fresh else None
    built = built_designs(folder)
    fresh_built = built_designs(fresh_folder) if args.fresh else {}
    timed, timed_fresh = [], []
    for design in ("adder8", "bus2"):
        if built[design] is not None:
            continue
        if args.fresh and fresh_built[design] is not None:
            raise InputError(fresh_folder, 0, design, f"the fresh sheet has no {design}; write both sheets alike")
        got, got_fresh = timedpaths.time_design(Path(args.lib), folder, design, args.build,
                                                args.jobs or spice.default_jobs(), args.fresh and Path(args.fresh),
                                                fresh_folder, cells_dir)
        timed += got
        timed_fresh += got_fresh or []
    if not timed:
        raise RunFailed(f"{folder}: no design to time (see sheet.md)")
    command = ["chardrift", "check", "sheet", "--lib", str(args.lib)]
    command += ["--fresh", str(args.fresh)] if args.fresh else []
    command += ["--cells-dir", str(cells_dir)] if cells_dir else []
    write_atomic(folder / "timed_paths.md", timedpaths.report_md(timed, timed_fresh or None,
                                                                 shlex.join(command)))
    for r in timed + timed_fresh:
        print(f"timed path {r.library} {r.design} {r.path.label()}: OpenSTA {r.sta:.6f} ns, ngspice "
              f"{r.spice:.6f} ns, {100 * r.error:+.2f}% ({'pass' if r.passed else 'FAIL'})")
        if not r.passed:
            failed.append(f"timed path {r.library} {r.design} {r.path.label()}")
    w = timedpaths.worst(timed + timed_fresh)
    print(f"worst timed-path error: {100 * w.error:+.2f}% ({w.library} {w.design} {w.path.label()}), "
          f"limit {100 * timedpaths.PATH_LIMIT:g}%")
    for a, f in zip(timed, timed_fresh):
        ok = timedpaths.delta_passed(a, f)
        print(f"aged minus fresh {a.design} {a.path.label()}: OpenSTA {1000 * (a.sta - f.sta):+.3f} ps, "
              f"ngspice {1000 * (a.spice - f.spice):+.3f} ps ({'pass' if ok else 'FAIL'})")
        if not ok:
            failed.append(f"aged minus fresh {a.design} {a.path.label()}")
    print(f"wrote {folder / 'timed_paths.md'}")
    if failed:
        print(f"check sheet: {len(failed)} miss: " + "; ".join(failed))
        return 1
    print("check sheet: every run passes")
    return 0
