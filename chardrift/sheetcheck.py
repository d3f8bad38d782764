"""chardrift check sheet: OpenSTA reads the sheet back, and Icarus runs adder8 on its SDF and on its specify
delays; the simulated cin-to-cout delay must equal the sum of the delays along the path that carries it."""

import heapq
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import cells as cellmod
from . import liberty, repo, verilog
from .errors import InputError, OptionError, RunFailed
from .netlist import design_ports, evaluate, parse_netlist
from .sheet import REFERENCE_CELL, run_tool, sta_problems, tool

PATH_LIMIT_NS = 0.001      # the simulated delay within 1 ps of the sum along its path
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
    @(posedge cout) $display("DELAY %0.9f", $realtime - t_in);
    #10 $finish;
  end
  initial #100 begin
    $display("TIMEOUT: cout never rose");
    $finish;
  end
endmodule
"""


# ---- SDF and netlist text -------------------------------------------------------------------------

def _typ(triple):
    """The typical value of an SDF triple "min:typ:max" (or of a single value)."""
    parts = triple.split(":")
    if len(parts) == 1:
        return float(parts[0])
    if len(parts) != 3 or parts[1] == "":
        raise ValueError(f"no typical value in ({triple})")
    return float(parts[1])


@dataclass
class Sdf:
    iopath: dict = field(default_factory=dict)         # (instance, in pin, out pin) -> (rise, fall) ns
    interconnect: dict = field(default_factory=dict)   # (driver "inst/pin" or port, load) -> ns


def parse_sdf(text, source="SDF"):
    sdf, instance = Sdf(), None
    for number, line in enumerate(text.splitlines(), 1):
        try:
            m = re.match(r"\s*\(INSTANCE\s*([^)\s]*)\)", line)
            if m:
                instance = m.group(1)
                continue
            m = re.match(r"\s*\(IOPATH (\S+) (\S+) \(([^)]*)\)(?: \(([^)]*)\))?", line)
            if m:
                rise = _typ(m.group(3))
                fall = _typ(m.group(4)) if m.group(4) is not None else rise
                sdf.iopath[(instance, m.group(1), m.group(2))] = (rise, fall)
                continue
            m = re.match(r"\s*\(INTERCONNECT (\S+) (\S+) \(([^)]*)\)(?: \(([^)]*)\))?", line)
            if m:
                values = [_typ(m.group(3))] + ([_typ(m.group(4))] if m.group(4) is not None else [])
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


def icarus_delay(folder, run, annotate):
    """The cin-to-cout delay (ns) of adder8 in Icarus, with the SDF or on the specify delays alone."""
    run.mkdir(parents=True, exist_ok=True)
    tb = run / "tb.v"
    sdf = (folder / f"{TOP}.sdf").resolve()
    tb.write_text(TB.replace("@{annotate}", f'    $sdf_annotate("{sdf}", dut);' if annotate else ""))
    models = sorted((folder / "verilog").glob("*.v"))
    exe = run / "tb.vvp"
    run_tool([tool("iverilog"), "-gspecify", "-ginterconnect", "-o", str(exe), str(tb),
              str(folder / f"{TOP}.v"), *map(str, models)], run / "iverilog.log")
    text = run_tool([tool("vvp"), "-n", str(exe)], run / "vvp.log")
    bad = icarus_problems(text)
    if bad:
        raise RunFailed(f"Icarus: {bad[0]}", log=run / "vvp.log")
    m = re.findall(r"^DELAY ([0-9.eE+-]+)$", text, re.M)
    if len(m) != 1:
        raise RunFailed("Icarus printed no cin-to-cout delay", log=run / "vvp.log")
    return float(m[0])


def _specify_delays(lib_cells):
    """{(cell, pin, out): (rise, fall)} of the Verilog models' combinational paths."""
    out = {}
    for c in lib_cells:
        for when, pin, _, o, entries in verilog.specify_paths(c):
            if len(entries) == 2:
                out[(c.name, pin, o)] = (entries[0].value, entries[1].value)
    return out


def adder_paths(lib, folder):
    """(sum along the SDF path, steps), (sum along the specify path, steps) of adder8 under a = 8'hff,
    b = 0 and a rising cin."""
    lib_cells = liberty.read_cells(lib)
    lib_outputs = {c.name: c.outputs for c in lib_cells}
    text = (folder / f"{TOP}.v").read_text()
    instances = parse_netlist(text, folder / f"{TOP}.v")
    inputs, _ = design_ports(text)
    sdf = parse_sdf((folder / f"{TOP}.sdf").read_text(), folder / f"{TOP}.sdf")
    specify = _specify_delays(lib_cells)

    def from_sdf(inst, pin, out, edge):
        key = (inst.name, pin, out)
        if key not in sdf.iopath:
            raise RunFailed(f"SDF: no IOPATH {pin} {out} of {inst.name}")
        return sdf.iopath[key][0 if edge == "rise" else 1]

    def from_specify(inst, pin, out, edge):
        return specify[(inst.cell, pin, out)][0 if edge == "rise" else 1]

    vectors = ({"a": 0xFF, "b": 0, "cin": 0}, {"a": 0xFF, "b": 0, "cin": 1})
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


def check_sheet(lib, out="out"):
    """The rows of one library's sheet: adder8 with its SDF and on its specify delays."""
    lib = Path(lib)
    name = liberty.library_name(lib)
    folder = Path(out) / "sheet" / name
    if not (folder / "sheet.md").is_file():
        raise InputError(folder, 0, "sheet", f"no sheet of {name}: run chardrift sheet --lib {lib} first")
    logs = folder / "check"
    logs.mkdir(exist_ok=True)
    built = [d for d in ("adder8", "bus2") if (folder / f"{d}.sdf").is_file()]
    for design in built:
        read_back(lib, folder, design, logs / f"sta_read_{design}.log")
    if TOP not in built:
        raise RunFailed(f"{name}: adder8 was not built (see {folder / 'sheet.md'})")
    (sdf_sum, sdf_steps), (spec_sum, spec_steps) = adder_paths(lib, folder)
    rows = [SheetRow(name, True, icarus_delay(folder, logs / "icarus_sdf", True), sdf_sum, len(sdf_steps)),
            SheetRow(name, False, icarus_delay(folder, logs / "icarus_specify", False), spec_sum, len(spec_steps))]
    return rows


def report(rows):
    lines = [f"{'library':24s} {'delays':8s} {'Icarus ns':>10s} {'path sum ns':>12s} {'stages':>6s}  result"]
    for r in rows:
        lines.append(f"{r.library:24s} {'SDF' if r.annotated else 'specify':8s} {r.simulated:10.6f} "
                     f"{r.path_sum:12.6f} {r.stages:6d}  {'pass' if r.passed else 'FAIL'}")
    return "\n".join(lines)


def cmd_check_sheet(args):
    from . import spice, timedpaths
    from .fileio import write_atomic
    if not args.lib:
        raise OptionError("--lib", "check sheet needs the library whose sheet it checks")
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

    # timed paths against transistor-level ngspice (accuracy gates)
    folder = Path(args.out) / "sheet" / liberty.library_name(args.lib)
    fresh_folder = Path(args.out) / "sheet" / liberty.library_name(args.fresh) if args.fresh else None
    timed, timed_fresh = [], []
    for design in ("adder8", "bus2"):
        if not (folder / f"{design}.sdf").is_file():
            continue
        if args.fresh and not (fresh_folder / f"{design}.sdf").is_file():
            raise InputError(fresh_folder, 0, design, f"the fresh sheet has no {design}; write both sheets alike")
        got, got_fresh = timedpaths.time_design(Path(args.lib), folder, design, args.build,
                                                args.jobs or spice.default_jobs(), args.fresh and Path(args.fresh),
                                                fresh_folder)
        timed += got
        timed_fresh += got_fresh or []
    if not timed:
        raise RunFailed(f"{folder}: no design to time (see sheet.md)")
    command = f"chardrift check sheet --lib {args.lib}" + (f" --fresh {args.fresh}" if args.fresh else "")
    write_atomic(folder / "timed_paths.md", timedpaths.report_md(timed, timed_fresh or None, command))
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
