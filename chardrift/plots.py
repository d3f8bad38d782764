"""Delay-versus-age plots of a written library, and the CSV of their numbers."""

import dataclasses
import hashlib
import json
import math
import multiprocessing
import os
import re
import resource
import signal
import sys
import time
from pathlib import Path

import numpy as np

from . import cells as cellmod
from . import cetmap, char, devices, kit, liberty, missions, reference, repo, spice, transform, verilog
from . import traps as trapmod
from .arcs import arc_groups, group_arcs, when_of
from .decks import (DELAY_T0_NS, MIN_DRIVE_A, STEPS_PER_RESPONSE, STEPS_PER_WINDOW, channel_expression,
                    output_channels, run_deck)
from .errors import InputError, RunFailed
from .fileio import read_input, write_atomic
from .limits import EXTRAPOLATION_NOTE, extrapolated
from .repo import repo_path
from .sheet import kit_cells

AGES = ("1h", "1d", "1w", "1mo", "1y")
METHODS = ("trap", "ea", "perm")
FRESH_MISSION = "hot_cycle"
COLUMNS = ("cell", "pin", "out", "when", "timing_type", "edge", "age", "age_s", "method", "delay_ns")
STYLE = {"trap": ("black", "-", "o"), "ea": ("tab:blue", "--", "s"), "perm": ("tab:orange", "-.", "^")}


# ---- what the library says about its own aging -------------------------------------------------

@dataclasses.dataclass
class Aging:
    mission: missions.Mission
    traps: trapmod.TrapSet
    seed: int
    method: str         # the library's own method, "" for a fresh library
    notes: list         # how mission, trap set and seed were found
    corner: str = kit.KIT_CORNER


_AGED = re.compile(r"aged view (\S+): mission ([^\s,]+), age .*, method (\S+)$")
_TRAPS = re.compile(r"trap set (.+), seed (\S+), corner (\S+)$")
_FRESH = re.compile(r"fresh view at (\S+)$")


def header_lines(lib):
    """(line number, text) of the comment block that opens a library written by chardrift char."""
    lines = read_input(lib, "library", "missing").splitlines()
    if not lines or lines[0].strip() != "/*":
        raise InputError(lib, 1, "header", "no comment block at the top: not a library written by chardrift char")
    out = []
    for number, line in enumerate(lines[1:], start=2):
        if line.strip() == "*/":
            return out
        out.append((number, line.strip().lstrip("*").strip()))
    raise InputError(lib, 1, "header", "the comment block at the top is not closed")


def _first(lines, pattern):
    for number, text in lines:
        m = pattern.match(text)
        if m:
            return number, m
    return None, None


def library_aging(lib):
    """Mission, trap set and seed named in the library's header; for a fresh library, the
    repository's hot_cycle with the default trap set and seed."""
    lines = header_lines(lib)
    line, aged = _first(lines, _AGED)
    if aged is not None:
        _, name, method = aged.groups()
        if method not in METHODS:
            raise InputError(lib, line, "method", f"{method!r} is not one of {', '.join(METHODS)}")
        traps_line, found = _first(lines, _TRAPS)
        if found is None:
            raise InputError(lib, line, "trap set", "an aged view needs its line 'trap set ..., seed ..., corner ...'")
        traps_text, seed_text, corner_text = found.groups()
        try:
            seed = int(seed_text)
        except ValueError:
            raise InputError(lib, traps_line, "seed", f"{seed_text!r} is not an integer") from None
        if corner_text not in kit.active().corners:
            raise InputError(lib, traps_line, "corner", f"{corner_text} is not a corner chardrift characterises "
                             f"with the kit {kit.active().name}")
        corner = corner_text
        # a relative trap set is named from the repository's root
        traps_path = Path(traps_text)
        if not traps_path.is_absolute():
            traps_path = repo.ROOT / traps_path
        notes = [f"mission, trap set and seed as the library's header names them (its view's method {method})"]
        if not traps_path.is_file():
            # a library built in another checkout names that checkout's file
            local = repo.TRAPS.parent / traps_path.name
            if not local.is_file():
                raise InputError(lib, traps_line, "trap set", f"{traps_text}: no such file, nor {repo_path(local)}")
            notes.append(f"{traps_text} is not on this machine, so the repository's {repo_path(local)} is used")
            traps_path = local
        mission_path = repo.MISSIONS / f"{name}.yaml"
        if not mission_path.is_file():
            raise InputError(lib, line, "mission", f"{name}: the repository has no {mission_path}")
        mission = missions.load_mission(mission_path)
        if mission.name != name:
            raise InputError(mission_path, mission.lines.get("name", 0), "name",
                             f"{mission.name!r}, but {lib} names the mission {name!r}")
    else:
        line, fresh = _first(lines, _FRESH)
        if fresh is None:
            raise InputError(lib, 1, "header", "names neither an aged view ('aged view ...: mission ...') "
                             "nor a fresh one ('fresh view at ...')")
        corner = fresh.group(1)
        if corner not in kit.active().corners:
            raise InputError(lib, line, "corner", f"{corner} is not a corner chardrift characterises "
                             f"with the kit {kit.active().name}")
        method, seed, traps_path = "", reference.DEFAULT_SEED, trapmod.default_traps_path()
        mission = missions.load_mission(repo.MISSIONS / f"{FRESH_MISSION}.yaml")
        notes = [f"the library is fresh and names no mission, so the repository's {FRESH_MISSION} "
                 f"({repo_path(repo.MISSIONS / (FRESH_MISSION + '.yaml'))}), the default trap set "
                 f"{repo_path(traps_path)} and seed {seed} are used"]
    traps = trapmod.load_traps(traps_path)
    missions.check_stress_voltage(mission, traps)
    return Aging(mission, traps, seed, method, notes, corner)


# ---- shifts at each age -------------------------------------------------------------------------

# where a shift came from: the closed form (trap, ea), the perm trace to the last age, or the age's own
SOURCES = ("closed", "long", "own")


def _perm_shifts(traps, mission, ages_s):
    """perm steps every transition, so one trace runs to the last age and each age is read from
    it where it reports that age's last stress half; any other age gets its own trace."""
    last = max(ages_s)
    trace = transform.cet_trace(traps, missions.with_age(mission, last, field="plot age"), "perm")
    stress_points = np.nonzero(trace.stress == 1)[0]
    stress_times = trace.time_s[stress_points]
    out = {}
    for age in ages_s:
        segments = list(missions.segments(mission, age))
        phase = mission.phases[segments[-1][0]]
        peak_time = age - (1.0 - phase.duty) * phase.period_s
        tolerance = 1e-9 * age
        j = int(np.searchsorted(stress_times, peak_time - tolerance))
        if j < len(stress_times) and abs(stress_times[j] - peak_time) <= tolerance:
            i = stress_points[j]
            if abs(trace.time_s[i + 1] - age) > tolerance:
                raise RunFailed(f"perm trace of mission {mission.name}: no report point at the age {age:g} s "
                                f"after the stress half that ends at {peak_time:g} s")
            out[age] = (float(trace.dvth_mV[i]), float(trace.dvth_mV[i + 1]), "long")
        else:
            peak, at_age = char.last_period_shift(traps, mission, age, None, "perm")
            out[age] = (peak, at_age, "own")
    return out


def read_shifts(traps, mission, method, seed, ages_s):
    """{age_s: (end of the last stress half, value at the age, source)} of one PMOS's mission, mV.

    trap and ea take every age from the closed form of the mission cycle (reference.last_period_draw,
    transform.ea_last_period), so a year costs what a day does; perm reads its trace."""
    if method == "trap":
        return {age: (*reference.last_period_draw(traps, mission, age, seed), "closed") for age in ages_s}
    if method == "ea":
        return {age: (*transform.ea_last_period(traps, mission, age), "closed") for age in ages_s}
    if method == "perm":
        return _perm_shifts(traps, mission, ages_s)
    raise ValueError(f"unknown method {method!r} (use one of {', '.join(METHODS)})")


def _quiet_worker():
    # the parent stops the workers itself
    signal.signal(signal.SIGINT, signal.SIG_DFL)
    signal.signal(signal.SIGTERM, signal.SIG_DFL)


def _shift_task(job):
    index, traps, mission, method, seed, ages_s = job
    try:
        return index, True, read_shifts(traps, mission, method, seed, ages_s)
    except (InputError, RunFailed, ValueError) as e:
        # sent back as text, because these exceptions do not rebuild from their pickled arguments
        return index, False, f"{type(e).__name__}: {e}"


def run_shift_tasks(jobs_list, workers, label):
    """read_shifts of each (traps, mission, method, seed, ages_s), in forked worker processes when
    workers > 1 (numpy work, not ngspice runs)."""
    results = [None] * len(jobs_list)
    indexed = [(k, *job) for k, job in enumerate(jobs_list)]

    def take(done, index, ok, value):
        if not ok:
            _, mission, method, _, _ = jobs_list[index]
            raise RunFailed(f"{method} shifts of mission {mission.name} (duties "
                            f"{', '.join(f'{p.duty:g}' for p in mission.phases)}): {value}")
        results[index] = value
        print(f"{label}: {done} of {len(jobs_list)} shift sets", file=sys.stderr, flush=True)

    if workers <= 1 or len(jobs_list) <= 1:
        for done, job in enumerate(indexed, start=1):
            take(done, *_shift_task(job))
        return results
    pool = multiprocessing.get_context("fork").Pool(min(workers, len(jobs_list)), initializer=_quiet_worker)
    try:
        for done, answer in enumerate(pool.imap_unordered(_shift_task, indexed), start=1):
            take(done, *answer)
        pool.close()
    except BaseException:
        pool.terminate()
        raise
    finally:
        pool.join()
    return results


def shift_signature(traps_path):
    """What a cached shift depends on besides its key: the trap set's text and the code that reads it."""
    digest = hashlib.sha256(Path(traps_path).read_bytes())
    for module in (reference, transform, cetmap, trapmod, missions, char, sys.modules[__name__]):
        digest.update(Path(module.__file__).read_bytes())
    return digest.hexdigest()


def shift_key(mission, method, seed, ages_s):
    phases = [[p.temperature_K, p.frequency_Hz, p.duty, p.duration_s] for p in mission.phases]
    return json.dumps({"method": method, "seed": seed, "phases": phases, "ages_s": list(ages_s)}, sort_keys=True)


def cached_shifts(path, signature):
    """Entries of the shift cache with this signature; {} for a missing file or another signature."""
    path = Path(path)
    if not path.is_file():
        return {}
    try:
        data = json.loads(path.read_text())
        if data["signature"] != signature:
            return {}
        entries = data["entries"]
        for value in entries.values():
            for age_s, peak, at_age, source in value:
                if not all(isinstance(x, float) for x in (age_s, peak, at_age)) or source not in SOURCES:
                    raise ValueError(f"entry {[age_s, peak, at_age, source]}")
    except (ValueError, KeyError, TypeError, AttributeError) as e:
        raise InputError(path, 0, "shift cache", f"does not parse ({e}); delete it to recompute") from None
    return entries


def save_shifts(path, signature, new):
    entries = cached_shifts(path, signature)
    entries.update(new)
    write_atomic(path, json.dumps({"signature": signature, "entries": dict(sorted(entries.items()))}, indent=1) + "\n")


# ---- the arcs of a cell at the named point -------------------------------------------------------

@dataclasses.dataclass
class PlotArc:
    pin: str
    out: str
    when: str
    timing_type: str
    group: object           # arcs.ArcGroup
    load: float             # pF: the named load, the first load for a disable arc
    expected: dict          # out_edge -> expected response (ns): delay plus transition from the library

    def label(self):
        text = f"{self.pin}->{self.out}"
        if self.when:
            text += f" when {self.when}"
        if self.timing_type != "combinational":
            text += " " + self.timing_type.replace("three_state_", "")
        return text


@dataclasses.dataclass
class CellPlan:
    cell: object            # cells.Cell
    slew: float             # ns
    load: float             # pF, the named load
    indices: tuple          # (i, j) of the named point
    largest_cap: float      # pF
    arcs: list              # [PlotArc] in the order of the specify paths


def _value(timing, table, i, j):
    index_1, index_2, values = timing.tables[table]
    if not index_1:
        return float(values[0][0]) if isinstance(values[0], list) else float(values[0])
    return float(values[i][j])


def cell_plan(lib, lib_cell, cell):
    """The cell's specify paths (verilog.specify_paths) as timing groups of cells.yaml, at the named point."""
    try:
        i, j = verilog.named_point(lib_cell)
        paths = verilog.specify_paths(lib_cell)
    except ValueError as e:
        raise InputError(lib, 0, lib_cell.name, str(e)) from None
    index_1, index_2, _ = next(t.tables["cell_rise"] for t in lib_cell.timings if "cell_rise" in t.tables)
    groups = {(g.out, g.pin, g.when, g.timing_type): g for g in arc_groups(cell)}
    timings = {(t.out, t.pin, t.when, t.timing_type): t for t in lib_cell.timings}
    plan = []
    for when, pin, _, out, entries in paths:
        kinds = [("combinational", when)] if len(entries) == 2 else \
            [("three_state_enable", ""), ("three_state_disable", "")]
        for timing_type, condition in kinds:
            key = (out, pin, condition, timing_type)
            if key not in groups:
                raise InputError(lib, 0, f"{lib_cell.name}/{out}/{pin}",
                                 f"{timing_type} group" + (f" when {condition}" if condition else "")
                                 + " is not a timing group of cells.yaml")
            timing = timings[key]
            disable = timing_type == "three_state_disable"
            column = 0 if disable else j
            expected = {}
            for edge in ("rise", "fall"):
                delay = _value(timing, f"cell_{edge}", i, column)
                slew = _value(timing, f"{edge}_transition", i, column) if f"{edge}_transition" in timing.tables else 0.0
                expected[edge] = max(max(delay, 0.0) + slew, 1e-3)
            plan.append(PlotArc(pin, out, condition, timing_type, groups[key],
                                index_2[column], expected))
    return CellPlan(cell, index_1[i], index_2[j], (i, j), max(lib_cell.inputs.values()), plan)


# ---- decks ----------------------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Variant:
    age: str          # "fresh" or an age such as "1d"
    age_s: float
    method: str       # "" for fresh


def copies_netlist(cell, dvts):
    """One subcircuit of the cell per copy, named <cell>_c<k>, each with its own dvt."""
    text = []
    for k, dvt in enumerate(dvts):
        body = cellmod.view_netlist(cell, dvt)
        body, count = re.subn(rf"^\.subckt\s+{re.escape(cell.name)}\b", f".subckt {cell.name}_c{k}", body,
                              count=1, flags=re.M | re.I)
        if count != 1:
            raise RunFailed(f"{cell.netlist}: no .subckt {cell.name} line to copy")
        text.append(body)
    return "".join(text)


def _copy_net(k):
    """The net of a port in copy k: a supply is shared, every other port carries the copy's tag."""
    return lambda p: p if p in cellmod.SUPPLIES else f"{p}_c{k}"


def copy_lines(cell, k, arc, state, vdd):
    tag = f"_c{k}"
    lines = []
    for pin in cell.inputs:
        if pin != arc.pin:
            lines.append(f"V{pin}{tag} {pin}{tag} 0 {vdd if state.get(pin, 0) else 0:g}")
    lines.append(f"VIN{tag} {arc.pin}{tag} 0 PWL(0 0 1n 0 1.1n {vdd:g})")
    ports = " ".join(map(_copy_net(k), cell.ports))
    lines.append(f"X{k} {ports} {cell.name}{tag}")
    lines.append(f"CLOAD{tag} {arc.out}{tag} 0 {arc.load:.8g}p")
    return lines


def edge_lines(cell, arc, in_edge, out_edge, kind, count, slew, levels, vdd):
    """One transient: every copy's input ramp, the step by count as decks.delay_points sets it, and
    one delay measure per copy (a disable arc: to the last fall of the output devices' channel current,
    as delay decks time it, decks.channel_expression)."""
    v0, v1 = (0.0, vdd) if in_edge == "rise" else (vdd, 0.0)
    ramp = levels.ramp(slew, in_edge)
    expected = arc.expected[out_edge]
    t0 = DELAY_T0_NS
    step = min((ramp + expected) / STEPS_PER_WINDOW, expected / STEPS_PER_RESPONSE)
    tstop = t0 + ramp + 4.0 * expected + 0.05
    vin = levels.input(in_edge) * vdd
    vout = levels.output(out_edge) * vdd
    fraction = cell.disable.get("current_pct", 0.0) / 100.0
    lines = [f"alter @VIN_c{k}[pwl] = [ 0 {v0:g} {t0:.9g}n {v0:g} {t0 + ramp:.9g}n {v1:g} ]" for k in range(count)]
    lines.append(f"tran {step:.9g}n {tstop:.9g}n 0 {step:.9g}n")
    values = []
    for k in range(count):
        tag = f"_c{k}"
        if kind == "disable":
            channel = channel_expression(cell, arc.out, f"x{k}", _copy_net(k))
            lines += [f"let ichan{k} = {channel}",
                      f"meas tran ion{k} find ichan{k} at={t0:.9g}n",
                      f"let idriven{k} = ichan{k} * ((ion{k} gt 0) - (ion{k} lt 0))",
                      f"let ionabs{k} = abs(ion{k})",
                      f"let ioff{k} = ionabs{k} * {fraction:.9g}",
                      f"meas tran ten{k} when v({arc.pin}{tag})={vin:.9g} {in_edge}=1",
                      f"meas tran toff{k} when idriven{k}=$&ioff{k} fall=LAST",
                      f"let dly{k} = toff{k} - ten{k}"]
            values += [f"$&dly{k}", f"$&ionabs{k}"]
        else:
            lines.append(f"meas tran dly{k} trig v({arc.pin}{tag}) val={vin:.9g} {in_edge}=1 "
                         f"targ v({arc.out}{tag}) val={vout:.9g} {out_edge}=1")
            values.append(f"$&dly{k}")
    lines.append(f'echo "EDGE {out_edge} {" ".join(values)}" >> results.txt')
    lines.append("destroy all")
    return lines


def age_deck(plan, arc, state, edges, variants, netlist, models_lines, devices_path, levels, corner):
    """The deck of one (cell, timing group, side state): edges are its (in_edge, out_edge, kind)."""
    cell = plan.cell
    vdd = corner.vdd
    kind = edges[0][2]
    copies = []
    for k, variant in enumerate(variants):
        copies.append(f"* copy {k}: {variant.age}" + (f" {variant.method}" if variant.method else ""))
        copies += copy_lines(cell, k, arc, state, vdd)
        if kind == "enable":
            copies.append(f".ic v({arc.out}_c{k})={0.0 if edges[0][1] == 'rise' else vdd:g}")
        elif kind == "disable":
            copies.append(f"VHOLD_c{k} {arc.out}_c{k} 0 {cell.disable['hold_vdd'] * vdd:.9g}")
            copies.append(".save all " + " ".join(v for _, v in output_channels(cell, arc.out, f"x{k}", _copy_net(k))))
    control = []
    for in_edge, out_edge, _ in edges:
        control += edge_lines(cell, arc, in_edge, out_edge, kind, len(variants), plan.slew, levels, vdd)
    return spice.fill(spice.template("age_delay.sp"), {
        "title": f"{cell.name} {arc.label()} when {when_of(state) or '-'}, {len(variants)} copies "
                 f"at {plan.slew:g} ns and {arc.load:g} pF",
        "models": "\n".join(models_lines),
        "devices": str(Path(devices_path).resolve()),
        "netlist": str(Path(netlist).resolve()),
        "temp": f"{corner.temp_c:g}",
        "vdd": f"{vdd:g}",
        "copies": "\n".join(copies),
        "edges": "\n".join(control),
    })


def run_age_deck(folder, name, text, edges, count, kind):
    """{out_edge: [delay ns per copy]} of one deck; a missing edge, a short line or an undriven
    disable copy fails the run."""
    rows = run_deck(folder, name, text, "EDGE")
    deck = Path(folder) / f"{name}.sp"
    if [f[1] for f, _, _ in rows] != [out_edge for _, out_edge, _ in edges]:
        raise RunFailed(f"edges {[f[1] for f, _, _ in rows]} of {[e[1] for e in edges]}", deck)
    out = {}
    for f, d, log in rows:
        width = 2 if kind == "disable" else 1
        if len(f) != 2 + width * count:
            raise RunFailed(f"unparsed edge line {' '.join(f)!r}", d, log)
        numbers = [spice.parse_number(x, d, log) for x in f[2:]]
        if kind == "disable":
            for k, current in enumerate(numbers[1::2]):
                if not current > MIN_DRIVE_A:
                    raise RunFailed(f"copy {k}: {current:.3e} A of channel current before the pin moved "
                                    f"(at most {MIN_DRIVE_A:g} A): the output was not driven", d, log)
            numbers = numbers[0::2]
        out[f[1]] = [x * 1e9 for x in numbers]
    return out


def slowest_states(per_state):
    """Copy by copy, the largest delay over the side states: per_state is a list of delay lists."""
    if not per_state:
        raise ValueError("no side states")
    return [max(values) for values in zip(*per_state)]


# ---- output -----------------------------------------------------------------------------------------

def _clock():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return time.time(), own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def csv_text(rows, comments):
    lines = [f"# {c}" for c in comments] + [",".join(COLUMNS)]
    for row in rows:
        fields = [row[0], row[1], row[2], row[3], row[4], row[5], row[6], f"{row[7]:.10g}", row[8], f"{row[9]:.7f}"]
        if any("," in f for f in fields):
            raise ValueError(f"a field of {fields} holds a comma")
        lines.append(",".join(fields))
    return "\n".join(lines) + "\n"


def read_plot_csv(path):
    """(comment lines, rows) of a delay_vs_age CSV; rows are dicts of COLUMNS with age_s and delay_ns
    as numbers. A line that does not parse is an input error naming it."""
    text = read_input(path, "plot table", "missing")
    comments, rows, header_seen = [], [], False
    for number, line in enumerate(text.splitlines(), start=1):
        if line.startswith("#"):
            comments.append(line[1:].strip())
            continue
        if not header_seen:
            if tuple(line.split(",")) != COLUMNS:
                raise InputError(path, number, "columns", f"expected {','.join(COLUMNS)}")
            header_seen = True
            continue
        fields = line.split(",")
        if len(fields) != len(COLUMNS):
            raise InputError(path, number, "row", f"{len(fields)} fields, not {len(COLUMNS)}")
        row = dict(zip(COLUMNS, fields))
        for key in ("age_s", "delay_ns"):
            try:
                row[key] = float(row[key])
            except ValueError:
                raise InputError(path, number, key, f"not a number: {row[key]!r}") from None
            if not math.isfinite(row[key]):
                raise InputError(path, number, key, f"not a finite number: {row[key]!r}")
        if row["method"] not in METHODS:
            raise InputError(path, number, "method", f"{row['method']!r} is not one of {', '.join(METHODS)}")
        if row["edge"] not in ("rise", "fall"):
            raise InputError(path, number, "edge", f"{row['edge']!r} is not rise or fall")
        rows.append(row)
    if not rows:
        raise InputError(path, 0, "rows", "no rows")
    return comments, rows


# ---- figures ----------------------------------------------------------------------------------------

METHOD_LABELS = {"trap": "trap reference", "ea": "CET map, Ea scaling", "perm": "CET map, permanent shift"}
MIN_SPAN = 0.02


def delay_limits(values_ps, fresh_ps):
    """(low, high) of a panel's delay axis, or None to leave it to matplotlib.

    A panel spans at least MIN_SPAN of the fresh delay, centred on the data. Without this floor a
    change of a few femtoseconds would fill the panel and read like a large one."""
    values = [*values_ps, fresh_ps]
    if not values_ps or not all(math.isfinite(v) for v in values):
        raise ValueError(f"delays {values} are not all numbers")
    low, high = min(values_ps), max(values_ps)
    span = MIN_SPAN * abs(fresh_ps)
    if high - low >= span:
        return None
    middle = (low + high) / 2
    return middle - span / 2, middle + span / 2


def _delay_lines(ax, delays, ages, ages_s):
    fresh = 1000 * delays["fresh"]
    ax.axhline(fresh, color="0.45", linestyle=":", label="fresh (dotted line)")
    values = [fresh]
    for method in METHODS:
        color, line, marker = STYLE[method]
        aged = [1000 * delays[(age, method)] for age in ages]
        ax.plot(ages_s, aged, color=color, linestyle=line, marker=marker, label=METHOD_LABELS[method])
        values += aged
    limits = delay_limits(values, fresh)
    if limits is not None:
        ax.set_ylim(*limits)
    ax.ticklabel_format(axis="y", style="plain", useOffset=False)


def _age_axis(ax, ages, ages_s):
    from matplotlib.ticker import NullLocator

    ax.set_xscale("log")
    ax.set_xticks(ages_s)
    ax.set_xticklabels(ages)
    ax.xaxis.set_minor_locator(NullLocator())
    ax.set_xlabel("age")
    ax.set_ylabel("delay (ps)")
    ax.grid(True, alpha=0.3)


def delay_panel(ax, arc, edge, delays, ages, ages_s, slew):
    """A combinational or enable arc at the cell's named slew and load."""
    _delay_lines(ax, delays, ages, ages_s)
    _age_axis(ax, ages, ages_s)
    ax.set_title(f"{arc.label()}, cell_{edge}\ninput slew {slew:g} ns, load {1000 * arc.load:.3g} fF", fontsize=9)


def disable_panel(ax, arc, edge, delays, ages, ages_s, slew):
    """A disable arc. Its output is held by a source while it turns off, so the load plays no part
    and the title names none."""
    _delay_lines(ax, delays, ages, ages_s)
    _age_axis(ax, ages, ages_s)
    ax.set_title(f"{arc.label()}, cell_{edge}\ninput slew {slew:g} ns, the disable delay does not depend "
                 "on the load", fontsize=9)


PANELS = {"three_state_disable": disable_panel}


def delay_figure(plan, arcs_delays, ages, ages_s, title):
    """One row of panels per arc (rising and falling output), the three methods against age."""
    from matplotlib.backends.backend_agg import FigureCanvasAgg
    from matplotlib.figure import Figure

    figure = Figure(figsize=(11, 1.5 + 3.0 * len(plan.arcs)), layout="constrained")
    FigureCanvasAgg(figure)
    axes = figure.subplots(len(plan.arcs), 2, squeeze=False)
    for row, arc in enumerate(plan.arcs):
        panel = PANELS.get(arc.timing_type, delay_panel)
        for column, edge in enumerate(("rise", "fall")):
            panel(axes[row][column], arc, edge, arcs_delays[row][edge], ages, ages_s, plan.slew)
    handles, labels = axes[0][0].get_legend_handles_labels()
    figure.legend(handles, labels, loc="outside lower center", ncols=len(labels), fontsize=8)
    figure.suptitle(title, fontsize=9)
    return figure


def save_png(path, figure):
    path = Path(path)
    temporary = path.parent / f".{path.name}.{os.getpid()}.tmp"
    try:
        figure.savefig(temporary, format="png", dpi=90)
        os.replace(temporary, path)
    except BaseException:
        temporary.unlink(missing_ok=True)
        raise


# ---- the whole run ----------------------------------------------------------------------------------

@dataclasses.dataclass
class PlotRun:
    files: list
    wall_s: float
    cpu_s: float            # this process and every child it waited for (ngspice, shift workers)
    stages: dict            # stage -> (wall s, cpu s)
    computed: int           # shift sets (method, duty) computed here, the others from build/plots/shifts.json
    shifts: dict            # (cell, device) -> {(age, method): (dVth mV, dvt V)}


@dataclasses.dataclass
class Bench:
    """What every ngspice run of one plot run shares."""
    name: str               # the library's
    corner: object          # kit.Corner
    pool: object            # spice.Pool
    work: Path              # build/plots/<library>
    devices_path: Path
    models_lines: list
    levels: object


@dataclasses.dataclass
class Stressed:
    """One PMOS of a plotted cell at its own stress duty."""
    cell: object
    device: object
    key: tuple              # the duty of each phase, the key of its shift set
    duty: float             # that duty where all phases agree, else nan


def stress_duties(bench, cell_list, mission):
    """Each PMOS's stress duties from the fresh .op, and the mission as each distinct set of them sees it."""
    netlists = {}
    for cell in cell_list:
        netlists[cell.name] = write_atomic(bench.work / "fresh" / f"{cell.name}.spice",
                                           f"* {cell.name} fresh: written by chardrift sheet\n"
                                           + cellmod.view_netlist(cell, {}))
    ops = char.run_ops(bench.pool, cell_list, f"plots_{bench.name}", bench.corner, netlists, bench.models_lines,
                       bench.devices_path)
    duty_missions, stressed = {}, []
    for cell in cell_list:
        flags = char.pmos_duties(cell, ops[cell.name], bench.corner.vdd)
        for device in cell.pmos():
            duty_mission, duty = char.duty_mission(mission, flags[device.name])
            key = duty_mission.phases.column("duty").tobytes()
            duty_missions[key] = duty_mission
            stressed.append(Stressed(cell, device, key, duty))
    return duty_missions, stressed


def shift_sets(aging, duty_missions, ages_s, build, jobs, label):
    """{(method, key): {age_s: (peak, at_age, source)}} of every method and stress duty, and how many
    sets were computed here. Sets are kept in build/plots/shifts.json; perm goes first because its
    traces take longest."""
    cache = build / "plots" / "shifts.json"
    signature = shift_signature(aging.traps.path)
    known = cached_shifts(cache, signature)
    task_keys = [(method, key) for method in ("perm", "trap", "ea") for key in duty_missions]
    keys = {tk: shift_key(duty_missions[tk[1]], tk[0], aging.seed, ages_s) for tk in task_keys}
    missing = [tk for tk in task_keys if keys[tk] not in known]
    tasks = [(aging.traps, duty_missions[key], method, aging.seed, ages_s) for method, key in missing]
    answers = run_shift_tasks(tasks, jobs, label)
    new = {keys[tk]: [[age, *answer[age]] for age in ages_s] for tk, answer in zip(missing, answers)}
    if new:
        save_shifts(cache, signature, new)
    known.update(new)
    shifts = {tk: {age: (peak, at_age, source) for age, peak, at_age, source in known[keys[tk]]}
              for tk in task_keys}
    return shifts, len(missing)


def calibrated_dvts(bench, build, cell_list, stressed, shifts, variants):
    """char.Shift rows of every PMOS at every aged variant, with their calibrated dvt, and each
    cell's {device: dvt} for every variant (fresh first, all zero)."""
    rows = {}
    for variant in variants[1:]:
        for item in stressed:
            peak, at_age, _ = shifts[(variant.method, item.key)][variant.age_s]
            reference_peak = shifts[("trap", item.key)][variant.age_s][0]
            w, l = char.device_size(item.cell, item.device)
            rows[(variant, item.cell.name, item.device.name)] = char.Shift(
                item.cell.name, item.device.name, item.device.g, w, l, item.duty, peak, at_age, reference_peak)
    char.calibrate_shifts(cell_list, list(rows.values()), bench.corner, build, bench.devices_path,
                          bench.models_lines, bench.pool)
    dvts = {c.name: [{d.name: 0.0 for d in c.devices} for _ in variants] for c in cell_list}
    for (variant, cell_name, device_name), row in rows.items():
        dvts[cell_name][variants.index(variant)][device_name] = row.dvt_V
    return rows, dvts


def run_decks(bench, plans, dvts, variants):
    """{(cell, arc index, side state index): {out_edge: [delay ns per copy]}}: one deck per cell,
    timing group and side state, every variant a copy in it."""
    deck_tasks, meta = [], []
    for plan in plans:
        cell = plan.cell
        netlist = write_atomic(bench.work / f"{cell.name}_copies.spice",
                               f"* {cell.name}: one subcircuit per age and method, written by chardrift sheet\n"
                               + copies_netlist(cell, dvts[cell.name]))
        for a, arc in enumerate(plan.arcs):
            for s, state in enumerate(arc.group.states):
                edges = [(i, o, k) for st, i, o, k in group_arcs(cell, arc.group) if st == state]
                text = age_deck(plan, arc, state, edges, variants, netlist, bench.models_lines, bench.devices_path,
                                bench.levels, bench.corner)
                deck_name = f"age_{cell.name}_{a}_{s}"

                def task(run_folder, deck_name=deck_name, text=text, edges=edges):
                    return run_age_deck(run_folder, deck_name, text, edges, len(variants), edges[0][2])
                weight = len(edges) * len(variants)
                deck_tasks.append((weight * len(cell.devices), task, weight))
                meta.append((cell.name, a, s))
    order = sorted(range(len(deck_tasks)), key=lambda n: -deck_tasks[n][0])
    outs = bench.pool.map([deck_tasks[n][1] for n in order], label=f"plots {bench.name}",
                          weights=[deck_tasks[n][2] for n in order])
    return {meta[n]: out for n, out in zip(order, outs)}


def cell_delays(plan, results, variants):
    """Per arc, {edge: {"fresh" or (age, method): delay ns}} of the slowest side state, and the CSV rows."""
    cell = plan.cell
    arcs_delays, table = [], []
    for a, arc in enumerate(plan.arcs):
        per_edge = {}
        for edge in ("rise", "fall"):
            per_state = [results[(cell.name, a, s)][edge] for s in range(len(arc.group.states))
                         if edge in results[(cell.name, a, s)]]
            if not per_state:
                raise RunFailed(f"{cell.name} {arc.label()}: no {edge} edge in any side state")
            worst = slowest_states(per_state)
            delays = {"fresh": worst[0]}
            delays.update({(v.age, v.method): worst[k] for k, v in enumerate(variants) if k})
            per_edge[edge] = delays
            for method in METHODS:
                table.append((cell.name, arc.pin, arc.out, arc.when, arc.timing_type, edge, "fresh", 0.0,
                              method, delays["fresh"]))
            for v in variants[1:]:
                table.append((cell.name, arc.pin, arc.out, arc.when, arc.timing_type, edge, v.age, v.age_s,
                              v.method, delays[(v.age, v.method)]))
        arcs_delays.append(per_edge)
    return arcs_delays, table


def plot_comments(plan, name, lib, aging, ages, last_age, own_traces, stressed, shift_table):
    cell = plan.cell
    mission = aging.mission
    i, j = plan.indices
    disable = any(a.timing_type == "three_state_disable" for a in plan.arcs)
    comments = [f"delay versus age of {cell.name} in the library {name} ({repo_path(lib)}); generated by chardrift "
                "sheet",
                f"point: index_1[{i}] = {plan.slew:g} ns, index_2[{j}] = {plan.load:g} pF (the load index nearest "
                f"{verilog.LOAD_FACTOR:g} x the largest input capacitance, {plan.largest_cap:g} pF)"
                + ("; a disable arc at the first load, as char simulates it" if disable else ""),
                f"mission {mission.name} ({repo_path(mission.path)}), trap set {repo_path(aging.traps.path)}, "
                f"seed {aging.seed}"]
    comments += aging.notes
    comments += ["each PMOS carries its shift at its own stress duty at the end of the last stress half at or "
                 "before the age, by its calibrated dvt (chardrift.calib); the slowest side state of each "
                 "timing group; delays from chardrift's own ngspice runs",
                 "the fresh rows of the three methods are one simulation",
                 f"trap: each trap drawn once from its exact occupancy at that point, with Generator(PCG64("
                 f"{aging.seed})), the occupancy by the closed-form power of the mission cycle and the "
                 "remaining phases from an empty start (no trace)",
                 "ea: the expectation of the ea CET map at the same point by the same closed form (no trace)",
                 f"perm: read from one perm trace a stress duty, run to {last_age}"
                 + (f", except {', '.join(own_traces)}, each from its own perm trace" if own_traces else "")]
    for item in stressed:
        if item.cell is not cell:
            continue
        values = shift_table[(cell.name, item.device.name)]
        for method in METHODS:
            comments.append(f"{item.device.name} duty {item.duty:.6f} {method}: dVth mV / dvt V "
                            + ", ".join(f"{age} {values[(age, method)][0]:.6f} / {values[(age, method)][1]:.6e}"
                                        for age in ages))
    if extrapolated(mission):
        comments.append(EXTRAPOLATION_NOTE)
    return comments


def write_plots(lib, folder, build="build", jobs=None, lib_cells=None, only=None, ages=AGES, cells_dir=None):
    """delay_vs_age_<cell>.png and .csv for every cell of the library (or those named in `only`) in
    folder. lib_cells: the library as liberty.read_cells gave it, if already read."""
    start = _clock()
    stages = {}
    mark = [start]

    def stage(name):
        now = _clock()
        stages[name] = (now[0] - mark[0][0], now[1] - mark[0][1])
        mark[0] = now

    # library, mission and cells
    lib = Path(lib)
    folder = Path(folder)
    build = Path(build)
    jobs = jobs or spice.default_jobs()
    lib_cells = liberty.read_cells(lib) if lib_cells is None else lib_cells
    if only is not None:
        missing = sorted(set(only) - {c.name for c in lib_cells})
        if missing:
            raise InputError(lib, 0, missing[0], "no such cell in the library")
        lib_cells = [c for c in lib_cells if c.name in set(only)]
    name = liberty.library_name(lib)
    aging = library_aging(lib)
    mission = aging.mission
    ages = list(ages)
    ages_s = [missions.parse_duration(a) for a in ages]
    for age, seconds in zip(ages, ages_s):
        missions.schedule_parts(mission, seconds, field=f"plot age {age}")
    cells = {c.name: c for c in cellmod.load_cells(cells_dir or kit_cells(), [c.name for c in lib_cells])}
    plans = [cell_plan(lib, c, cells[c.name]) for c in lib_cells]
    cell_list = [p.cell for p in plans]

    corner = kit.corner(aging.corner)
    bench = Bench(name, corner, spice.Pool(build / "runs" / f"plots_{name}", jobs), build / "plots" / name,
                  devices.write_devices(build, corner.process), kit.model_lines(corner.process),
                  kit.levels(kit.kit_header(kit.kit_liberty(corner.name))))

    duty_missions, stressed = stress_duties(bench, cell_list, mission)
    stage("fresh .op")
    shifts, computed = shift_sets(aging, duty_missions, ages_s, build, jobs, f"plots {name}")
    stage("shifts")
    variants = [Variant("fresh", 0.0, "")] + [Variant(a, s, m) for a, s in zip(ages, ages_s) for m in METHODS]
    rows, dvts = calibrated_dvts(bench, build, cell_list, stressed, shifts, variants)
    stage("calibration")
    results = run_decks(bench, plans, dvts, variants)
    stage("ngspice")

    # one CSV and one PNG a cell
    shift_table = {}
    for item in stressed:
        key = (item.cell.name, item.device.name)
        shift_table[key] = {(v.age, v.method): (rows[(v, *key)].dvth_mV, rows[(v, *key)].dvt_V) for v in variants[1:]}
    last_age = ages[ages_s.index(max(ages_s))]
    own_traces = [a for a, s in zip(ages, ages_s)
                  if any(answer[s][2] == "own" for (method, _), answer in shifts.items() if method == "perm")]
    files = []
    folder.mkdir(parents=True, exist_ok=True)
    for plan in plans:
        cell = plan.cell
        arcs_delays, table = cell_delays(plan, results, variants)
        comments = plot_comments(plan, name, lib, aging, ages, last_age, own_traces, stressed, shift_table)
        csv_path = write_atomic(folder / f"delay_vs_age_{cell.name}.csv", csv_text(table, comments))
        title = (f"{cell.name} in {name}: delay against age\n"
                 f"mission {mission.name}, trap set {trapmod.set_name(aging.traps.path)}, seed {aging.seed}")
        png_path = folder / f"delay_vs_age_{cell.name}.png"
        save_png(png_path, delay_figure(plan, arcs_delays, ages, ages_s, title))
        files += [png_path, csv_path]
    stage("writing")
    end = _clock()
    return PlotRun(files, end[0] - start[0], end[1] - start[1], stages, computed, shift_table)
