"""chardrift sheet: Verilog models of a written library, the designs mapped by Yosys, and their SDF."""

import os
import re
import shutil
import subprocess
from pathlib import Path

from . import cells as cellmod
from . import kit, liberty, repo, verilog
from .errors import InputError, RunFailed
from .fileio import write_atomic

# abc needs a buffer and a 2-input gate to map; bus2 instantiates its cells by name
NEEDS = {"adder8": ("sky130_fd_sc_hd__buf_1", "sky130_fd_sc_hd__nand2_1")}
STRUCTURAL = {"adder8": False, "bus2": True}
REFERENCE_CELL = "sky130_fd_sc_hd__inv_1"   # its middle slew and load drive and load the designs
SDF_NOTE = ("// Edited by chardrift sheet for Icarus, from OpenSTA's write_sdf -include_typ: the zero-delay\n"
            "// INTERCONNECT entries at bused ports are dropped (Icarus cannot place them), and the typical\n"
            "// value of VOLTAGE and TEMPERATURE is filled in from the equal minimum and maximum.\n")


def tool(name):
    exe = shutil.which(name)
    if exe is None:
        raise RunFailed(f"{name} is not on PATH")
    return exe


def run_tool(cmd, log, env=None, cwd=None):
    """Run a tool with its output in log; a non-zero exit fails the run naming the log."""
    log = Path(log)
    with open(log, "w") as fh:
        proc = subprocess.run(cmd, stdout=fh, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL,
                              env={**os.environ, "TMPDIR": "/tmp", **(env or {})}, cwd=cwd)
    text = log.read_text(errors="replace")
    if proc.returncode != 0:
        raise RunFailed(f"{Path(cmd[0]).name} exited {proc.returncode}", log=log)
    return text


def sta_problems(text):
    """OpenSTA log lines that report a warning or an error."""
    return [ln for ln in text.splitlines() if re.search(r"\b(warning|error)\b", ln, re.I)]


def yosys_problems(text):
    return [ln for ln in text.splitlines() if re.match(r"\s*ERROR\b", ln)]


def design_cells(path):
    """Cell names a structural design instantiates (the first word of each instance line)."""
    names = set()
    for line in Path(path).read_text().splitlines():
        m = re.match(r"\s*([A-Za-z_][A-Za-z0-9_]*)\s+[A-Za-z_\\][^\s(]*\s*\(", line)
        if m and m.group(1) not in ("module", "input", "output", "wire", "assign"):
            names.add(m.group(1))
    return names


def designs_for(lib_names):
    """{design: None if it is built with this library, else the reason it is not}."""
    out = {}
    for design in STRUCTURAL:
        path = repo.DESIGNS / f"{design}.v"
        needs = set(NEEDS.get(design, ())) | (design_cells(path) if STRUCTURAL[design] else set())
        missing = sorted(needs - set(lib_names))
        out[design] = None if not missing else "the library has no " + ", ".join(missing)
    return out


def reference_point(lib_cells, source):
    """(slew ns, load pF): the middle index of each axis of the kit's grid of inv_1 at the library's
    corner; the library must hold inv_1's twin."""
    if REFERENCE_CELL not in {c.name for c in lib_cells}:
        raise InputError(source, 0, REFERENCE_CELL, "the library has no inv_1, whose kit grid sets the designs' "
                         "slew and load")
    corner = liberty.library_corner(source)
    if corner not in kit.CORNERS:
        raise InputError(source, 0, "default_operating_conditions", f"{corner} is not a corner chardrift "
                         "characterises")
    index_1, index_2 = kit.kit_grid(REFERENCE_CELL, kit.kit_liberty(corner))
    return index_1[len(index_1) // 2], index_2[len(index_2) // 2]


def icarus_sdf(text):
    """OpenSTA's SDF as Icarus can annotate it: zero-delay INTERCONNECT entries at a bused port
    dropped, VOLTAGE and TEMPERATURE given their typical value; a non-zero one at a bused port fails."""
    out = []
    for line in text.splitlines():
        m = re.match(r"\s*\(INTERCONNECT (\S+) (\S+) (.*)\)\s*$", line)
        if m and ("[" in m.group(1) or "[" in m.group(2)):
            values = [float(v) for v in re.findall(r"-?[0-9.]+(?:e-?\d+)?", m.group(3))]
            if not values or any(v != 0.0 for v in values):
                raise RunFailed(f"SDF: a non-zero INTERCONNECT at a bused port cannot be dropped: {line.strip()}")
            continue
        line = re.sub(r"\((VOLTAGE|TEMPERATURE) ([-0-9.]+)::([-0-9.]+)\)",
                      lambda m: f"({m.group(1)} {m.group(2)}:{m.group(2)}:{m.group(3)})"
                      if m.group(2) == m.group(3) else m.group(0), line)
        out.append(line)
    return SDF_NOTE + "\n".join(out) + "\n"


def _map(design, lib, work, logs):
    netlist = work / f"{design}.v"
    log = logs / f"yosys_{design}.log"
    env = {"LIB": str(Path(lib).resolve()), "DESIGN": str(repo.DESIGNS / f"{design}.v"), "TOP": design,
           "STRUCTURAL": "1" if STRUCTURAL[design] else "0", "NETLIST": str(netlist.resolve())}
    text = run_tool([tool("yosys"), "-q", "-l", str(log.resolve()), "-c", str(repo.TCL / "map.tcl")],
                    logs / f"yosys_{design}.out", env, cwd=work)
    full = text + log.read_text(errors="replace")
    bad = yosys_problems(full)
    if bad or not netlist.is_file():
        raise RunFailed(f"yosys: {bad[0] if bad else 'no netlist written'}", log=log)
    return netlist, re.findall(r"ABC RESULTS:\s+(\S+) cells:\s+(\d+)", full)


def _sdf(design, lib, netlist, slew, load, work, logs):
    raw = logs / f"{design}.opensta.sdf"
    log = logs / f"sta_{design}.log"
    env = {"LIB": str(Path(lib).resolve()), "NETLIST": str(netlist.resolve()), "TOP": design,
           "SLEW": f"{slew:.10g}", "LOAD": f"{load:.10g}", "SDF": str(raw.resolve())}
    text = run_tool([tool("sta"), "-no_init", "-exit", str(repo.TCL / "sdf.tcl")], log, env, cwd=work)
    bad = sta_problems(text)
    if bad or not raw.is_file():
        raise RunFailed(f"OpenSTA: {bad[0] if bad else 'no SDF written'}", log=log)
    (work / f"{design}.sdf").write_text(icarus_sdf(raw.read_text()))


def write_sheet(lib, out="out", cells_dir=None, build="build", jobs=None, plots=True):
    """Write out/sheet/<library>/ whole: a failed run leaves its work in out/sheet/<library>.failed/,
    whose logs the error names, and nothing under the final name."""
    lib = Path(lib)
    lib_cells = liberty.read_cells(lib)
    name = liberty.library_name(lib)
    if not re.fullmatch(r"[A-Za-z0-9_+-][A-Za-z0-9_.+-]*", name):
        raise InputError(lib, 0, "library", f"the name {name!r} cannot name a folder of out/sheet")
    cells = {c.name: c for c in cellmod.load_cells(cells_dir or repo.CELLS)}
    for c in lib_cells:
        if c.name not in cells:
            raise InputError(lib, 0, c.name, "cell missing from cells.yaml")
    slew, load = reference_point(lib_cells, lib)
    root = Path(out) / "sheet"
    final, work, failed = root / name, root / f".{name}.work", root / f"{name}.failed"
    for folder in (work, failed):
        if folder.exists():
            shutil.rmtree(folder)
    (work / "verilog").mkdir(parents=True)
    logs = work / "logs"
    logs.mkdir()
    try:
        for c in lib_cells:
            write_atomic(work / "verilog" / f"{c.name}.v", verilog.module(cells[c.name], c, name, lib))
        built = designs_for([c.name for c in lib_cells])
        used = {}
        for design, reason in built.items():
            if reason is None:
                netlist, used[design] = _map(design, lib, work, logs)
                _sdf(design, lib, netlist, slew, load, work, logs)
        if plots:
            from . import plots as plotmod
            plotmod.write_plots(lib, work, build, jobs, lib_cells=lib_cells, cells_dir=cells_dir)
        lines = [f"# Sheet of {name}", "", f"Written by `chardrift sheet --lib {lib}`.", "",
                 f"Designs driven by {slew:g} ns ramps and loaded by {load:g} pF on every output (the middle "
                 f"of the kit's grid of inv_1 at {liberty.library_corner(lib)}).", "", "| design | built |", "|---|---|"]
        lines += [f"| {d} | {'yes' if r is None else 'no: ' + r} |" for d, r in built.items()]
        lines += ["", "Delay-versus-age plots: " + ("delay_vs_age_<cell>.png with its CSV." if plots else
                                                    "not written (--no-plots).")]
        if used.get("adder8"):
            names = {c.name for c in lib_cells}
            lines += ["", "Cells abc chose for adder8: "
                      + ", ".join(f"{n} {c}" for c, n in used["adder8"] if c in names) + "."]
        write_atomic(work / "sheet.md", "\n".join(lines) + "\n")
    except BaseException as e:
        work.rename(failed)
        if isinstance(e, RunFailed) and e.log is not None:
            raise RunFailed(e.message, log=failed / Path(e.log).relative_to(work)) from None
        raise
    if final.exists():
        old = root / f".{name}.old"
        if old.exists():
            shutil.rmtree(old)
        final.rename(old)
        work.rename(final)
        shutil.rmtree(old)
    else:
        work.rename(final)
    return final, built


def cmd_sheet(args):
    final, built = write_sheet(args.lib, args.out, args.cells_dir, args.build, args.jobs, not args.no_plots)
    for design, reason in built.items():
        print(f"{design}: " + ("mapped, SDF written" if reason is None else f"not built ({reason})"))
    print(f"wrote {final}")
    return 0
