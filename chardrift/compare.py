"""`chardrift compare`: the CET map under ea and perm against the switching-trap reference.

For model m and reference r over a set of points (a mission's report points, or, for a group,
each mission's final value, as the document does):

    e_j = (m_j - r_j) / r_j                 over the points with r_j >= 0.1 mV
    RMS of rel. error [%] = 100 sqrt(mean e_j^2)
    Underestimation [%]   = 100 * share of those points with m_j < r_j

Points with r_j < 0.1 mV are counted and printed, not used. Gates, per mission and method:
RMS <= 10 % over the mission's report points, and every report point within 1 mV of the
reference (a point at exactly 1 mV passes). An RMS that cannot be formed (no point with a
reference of at least 0.1 mV, or no points) is NaN, and NaN fails the gate; so does a group
figure with no usable mission. A miss is a finding of the method: it is listed at the end in a
form for signoff/pending, and the run still exits 0. The 1 mV check and the figures raise
ValueError on input they cannot judge (no points for the 1 mV check, unequal lengths, a value
that is not finite); the command lists such a mission and method as failed (exit 1). Exit 2:
bad input; exit 1: a run or a comparison failed (named).

Group tables follow the layout of Tables 5.3 to 5.5 of "Mission Scenario Aware Analysis of
Threshold Voltage Degradation", Section 5.2.5.3 (columns Ea, dVthPerm), and, for the constant
300 K suite, of Table 7.1 of its Section 7.1 (columns by duration, frequency, duty; a column
gathers the missions with that value). The document's figures come from the committed
doc/thesis_tables.csv and are printed beside ours for comparison only.
"""

import csv
import math
import os
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path
from typing import NamedTuple

import numpy as np

from .errors import InputError, RunFailed
from .fileio import read_input
from .missions import check_stress_voltage, load_mission, segments, total_periods
from .reference import FINE_LIMIT, trap_trace
from .traps import default_traps_path, load_traps
from .transform import METHODS, cet_trace

FLOOR_MV = 0.1
from .limits import MV_LIMIT, RMS_LIMIT_PCT
REFERENCES = ("trap",)
from .repo import THESIS_TABLES as DEFAULT_TABLES
TABLE_COLUMNS = ("table", "section", "figure", "technology", "temperatures_K", "model",
                 "quantity", "column", "value")

# the document's tables beside our groups (the project's choice of what mirrors what)
DOC_TABLES = {"day_300_350K": ("5.3", "5.5"), "day_300_400K": ("5.4",), "const_300K": ("7.1",)}
TABLE_7_1_GROUPS = ("const_300K",)
DOC_COLUMN = {"ea": "Ea", "perm": "dVthPerm"}
METHOD_TITLE = {"ea": "Ea", "perm": "dVthPerm"}
LAYOUT_7_1 = (("Duration", ("1d", "1w", "1m")), ("Frequency", ("1Hz", "10Hz")),
              ("Duty cycle", ("10%", "50%", "90%")))
_DURATION_COLUMN = {86400.0: "1d", 7 * 86400.0: "1w", 30 * 86400.0: "1m"}
NOTE = ("note: the document's figures are for its 22 nm and 130 nm technologies and ours for the "
        "sky130 trap set;\n      they are printed for comparison only, never as a pass mark.")


class Figures(NamedTuple):
    n: int  # points
    used: int  # points with r >= 0.1 mV
    below: int  # points with r < 0.1 mV (counted, not used)
    rms_pct: float  # nan when no point is used
    under_pct: float


NO_POINT = f"no point with a reference of at least {FLOOR_MV:g} mV"
NO_MISSION = f"no mission with a final reference of at least {FLOOR_MV:g} mV"


class MvCheck(NamedTuple):
    n: int
    beyond: int  # points with |m - r| > 1 mV
    worst_mV: float  # largest |m - r|


def _pair(model, ref):
    """model and reference as float arrays of one length; ValueError if they cannot be compared."""
    m = np.asarray(model, dtype=np.float64)
    r = np.asarray(ref, dtype=np.float64)
    if m.ndim != 1 or m.shape != r.shape:
        raise ValueError(f"model and reference differ in length: {m.shape} and {r.shape}")
    for what, x in (("model", m), ("reference", r)):
        bad = np.flatnonzero(~np.isfinite(x))
        if bad.size:
            raise ValueError(f"{what} point {int(bad[0])} is not a finite number: {x[bad[0]]!r}")
    return m, r


def figures(model, ref, floor=FLOOR_MV):
    """RMS of the relative error and underestimation (percent) over points with ref >= floor.

    No such point (or no points at all): both figures are NaN, which fails the gate. ValueError
    if the two differ in length or hold a value that is not finite.
    """
    m, r = _pair(model, ref)
    use = r >= floor
    used = int(use.sum())
    if used == 0:
        return Figures(m.size, 0, m.size, math.nan, math.nan)
    e = (m[use] - r[use]) / r[use]
    rms = math.sqrt(float(np.mean(e * e))) * 100.0
    under = 100.0 * float(np.mean(m[use] < r[use]))
    return Figures(m.size, used, m.size - used, rms, under)


def mv_check(model, ref, limit=MV_LIMIT):
    """Points with |m - r| beyond the limit (exactly at it passes) and the largest |m - r|.

    ValueError if there is no point, the two differ in length or a value is not finite: a check
    with nothing to judge is never a pass.
    """
    m, r = _pair(model, ref)
    if m.size == 0:
        raise ValueError("no point to compare (the 1 mV check needs at least one)")
    d = np.abs(m - r)
    return MvCheck(d.size, int((d > limit).sum()), float(d.max()))


def rms_passes(fig, limit=RMS_LIMIT_PCT):
    """The 10 % gate: passes at or below the limit; a NaN RMS (no usable point) fails."""
    return bool(fig.rms_pct <= limit)


def _digits(x, limit, decimals):
    """x with enough decimals that a value beyond the limit never prints as the limit."""
    s = f"{x:.{decimals}f}"
    while x > limit and float(s) <= limit and decimals < 12:
        decimals += 1
        s = f"{x:.{decimals}f}"
    return s


def rms_miss_line(name, method, fig, limit=RMS_LIMIT_PCT):
    if fig.used == 0:
        count = f"{fig.below} of {fig.n} points below" if fig.n else "the trace has no points"
        return f"mission:{name}:{method}:rms  {NO_POINT} ({count}), limit {limit:g} %"
    return (f"mission:{name}:{method}:rms  {_digits(fig.rms_pct, limit, 2)} % over {fig.used} "
            f"points, limit {limit:g} %")


def group_miss_line(group, method, fig, column=None, limit=RMS_LIMIT_PCT):
    """The miss line of a group figure with no usable mission (a column of Table 7.1's layout
    is named)."""
    where = f"column {column}: " if column else ""
    return (f"group:{group}:{method}:rms  {where}{NO_MISSION} ({fig.below} of {fig.n} missions "
            f"below), limit {limit:g} %")


def mv_miss_line(name, method, chk, limit=MV_LIMIT):
    return (f"mission:{name}:{method}:1mV  {chk.beyond} of {chk.n} points beyond {limit:g} mV, "
            f"worst {_digits(chk.worst_mV, limit, 3)} mV")


# ---- inputs ----

def load_doc_tables(path):
    """{(table, model, quantity, column): row dict} from the committed CSV; InputError if bad."""
    path = Path(path)
    text = read_input(path, "tables", "the document's tables file is missing (it is "
                      "written by tools/thesis_tables.py and committed)")
    lines = [(i, ln) for i, ln in enumerate(text.splitlines(), start=1)
             if ln.strip() and not ln.startswith("#")]
    if not lines:
        raise InputError(path, 0, "tables", "no column line")
    hline, header = lines[0]
    cols = next(csv.reader([header]))
    if tuple(cols) != TABLE_COLUMNS:
        raise InputError(path, hline, "columns", "expected " + ",".join(TABLE_COLUMNS))
    out = {}
    for i, ln in lines[1:]:
        cells = next(csv.reader([ln]))
        if len(cells) != len(TABLE_COLUMNS):
            raise InputError(path, i, "columns", f"{len(cells)} fields, expected {len(TABLE_COLUMNS)}")
        row = dict(zip(TABLE_COLUMNS, cells))
        try:
            v = float(row["value"])
        except ValueError:
            raise InputError(path, i, "value", f"not a number: {row['value']!r}") from None
        if not math.isfinite(v):
            raise InputError(path, i, "value", f"not a finite number: {row['value']!r}")
        out[(row["table"], row["model"], row["quantity"], row["column"])] = row
    if not out:
        raise InputError(path, hline, "tables", "no rows")
    return out


def load_suite(folder):
    """Every mission file (*.yaml) of a folder, in name order; InputError if none or bad."""
    folder = Path(folder)
    if not folder.is_dir():
        raise InputError(folder, 0, "missions", "not a folder of mission files")
    files = sorted(folder.glob("*.yaml"))
    if not files:
        raise InputError(folder, 0, "missions", "no mission files (*.yaml) in the folder")
    missions = [load_mission(f) for f in files]
    seen = {}
    for m in missions:
        if m.name in seen:
            raise InputError(m.path, m.lines.get("name", 0), "name",
                             f"mission name {m.name!r} also in {seen[m.name]}")
        seen[m.name] = m.path
    return missions


def _parse_methods(text):
    methods = [x.strip() for x in text.split(",") if x.strip()]
    if not methods:
        raise InputError("command line", 0, "--method", "no method given (ea, perm)")
    for x in methods:
        if x not in METHODS:
            raise InputError("command line", 0, "--method",
                             f"unknown method {x!r} (use ea, perm or both: ea,perm)")
    return list(dict.fromkeys(methods))


# ---- runs ----

_TRAPS = None


def _init_worker(traps_path):
    global _TRAPS
    _TRAPS = load_traps(traps_path)


def _run(job):
    """One trace: ('trap' | 'ea' | 'perm', mission, seed) -> (key, dvth or None, error text)."""
    method, mission, seed = job
    key = (mission.name, method)
    try:
        if method == "trap":
            tr = trap_trace(_TRAPS, mission, seed=seed)
        else:
            tr = cet_trace(_TRAPS, mission, method)
        return key, tr.dvth_mV, tr.time_s, None
    except (RunFailed, InputError) as e:
        return key, None, None, str(e)
    except Exception as e:  # a crash is a failed run, named, never a missing figure
        return key, None, None, f"{type(e).__name__}: {e}"


def _points(mission):
    """Number of report points of a mission's trace (plan section 4)."""
    n = total_periods(mission)
    if n <= FINE_LIMIT:
        return 2 * n
    return 2 * sum(1 for _ in segments(mission))


def run_all(missions, methods, traps_path, seed, jobs):
    """{(mission, method): (dvth, time)} and {(mission, method): error}; 'trap' is the reference."""
    work = []
    for m in missions:
        pts = _points(m)
        work.append((pts * 4.0, ("trap", m, seed)))
        for x in methods:
            work.append((pts * (1.0 if x == "ea" else 0.5), (x, m, seed)))
    work.sort(key=lambda w: -w[0])
    jobs_list = [j for _, j in work]
    results, errors = {}, {}
    if jobs <= 1:
        _init_worker(traps_path)
        outs = list(map(_run, jobs_list))
    else:
        with ProcessPoolExecutor(max_workers=jobs, initializer=_init_worker,
                                 initargs=(str(traps_path),)) as pool:
            outs = list(pool.map(_run, jobs_list, chunksize=1))
    for key, dv, t, err in outs:
        if err:
            errors[key] = err
        else:
            results[key] = (dv, t)
    return results, errors


# ---- printing ----

def _fmt(x, decimals=2):
    return "-" if x is None or (isinstance(x, float) and math.isnan(x)) else f"{x:.{decimals}f}"


def _group_figure(names, method, finals):
    """Figures over the final values of the named missions that have both runs; None if none has."""
    names = [x for x in names if (x, method) in finals and (x, "trap") in finals]
    if not names:
        return None
    return figures([finals[(x, method)] for x in names], [finals[(x, "trap")] for x in names])


def _cell(fig, qty):
    """A group table cell: '-' without a figure, 'none' when no mission is usable, else the value."""
    if fig is None:
        return "-"
    if fig.used == 0:
        return "none"
    return _fmt(fig.rms_pct if qty.startswith("rms") else fig.under_pct)


NONE_NOTE = f"none: {NO_MISSION}; listed at the end as a miss."


def _table_7_1_column(mission):
    """(duration, frequency, duty) column names of a constant mission, None where mixed."""
    age = mission.age_s if mission.age_s is not None else mission.cycle_s
    dur = next((c for s, c in _DURATION_COLUMN.items() if abs(age - s) <= 1e-9 * s), None)
    fs = {p.frequency_Hz for p in mission.phases}
    ds = {p.duty for p in mission.phases}
    f = f"{fs.pop():g}Hz" if len(fs) == 1 else None
    d = f"{round(ds.pop() * 100):d}%" if len(ds) == 1 else None
    return dur, f, d


def _group_table_5(group, members, methods, finals, doc):
    """The group's table (lines) and the miss lines of its figures with no usable mission."""
    lines = []
    figs = {x: _group_figure([mm.name for mm in members], x, finals) for x in methods}
    misses = [group_miss_line(group, x, figs[x]) for x in methods
              if figs[x] is not None and figs[x].used == 0]
    tables = DOC_TABLES.get(group, ())
    n = len(members)
    lines.append(f"Group {group}: {n} mission{'s' if n != 1 else ''}, each mission's final value "
                 "(layout of Tables 5.3 to 5.5, Section 5.2.5.3)")
    head1 = f"{'':30s}"
    head2 = f"{'':30s}"
    doc_cols = [(t, doc.get((t, 'CET', 'rms_rel_error_pct', 'Ea'))) for t in tables]
    for x in methods:
        head1 += f"| {METHOD_TITLE[x]:<{10 + 16 * len(tables)}s}"
        head2 += f"| {'ours':>8s}  " + "".join(
            f"{'T' + t + ' ' + (r['technology'] if r else ''):>14s}  " for t, r in doc_cols)
    lines += [head1.rstrip(), head2.rstrip()]
    for qty, title in (("rms_rel_error_pct", "CET RMS of rel. error [%]"),
                       ("underestimation_pct", "CET Underestimation [%]")):
        row = f"{title:30s}"
        for x in methods:
            row += f"| {_cell(figs[x], qty):>8s}  "
            for t, _ in doc_cols:
                d = doc.get((t, "CET", qty, DOC_COLUMN[x]))
                row += f"{(d['value'] if d else '-'):>14s}  "
        lines.append(row.rstrip())
    if misses:
        lines.append(NONE_NOTE)
    if tables:
        lines.append(NOTE)
    else:
        lines.append("note: the document gives no table for this group; ours only.")
    return lines, misses


def _group_table_7_1(group, members, methods, finals, doc):
    """The group's table (lines) and the miss lines of its columns with no usable mission."""
    lines = []
    n = len(members)
    lines.append(f"Group {group}: {n} missions, each mission's final value; a column gathers the "
                 "missions with that value (layout of Table 7.1, Section 7.1)")
    head1 = f"{'':38s}" + "".join(f"| {title:<{8 * len(cs)}s}" for title, cs in LAYOUT_7_1)
    head2 = f"{'':38s}" + "".join("| " + "".join(f"{c:>7s} " for c in cs) for _, cs in LAYOUT_7_1)
    lines += [head1.rstrip(), head2.rstrip()]
    member_cols = {mm.name: _table_7_1_column(mm) for mm in members}
    figs = {(x, c): _group_figure([mm.name for mm in members if c in member_cols[mm.name]],
                                  x, finals)
            for x in methods for _, cs in LAYOUT_7_1 for c in cs}
    misses = [group_miss_line(group, x, figs[(x, c)], column=c)
              for x in methods for _, cs in LAYOUT_7_1 for c in cs
              if figs[(x, c)] is not None and figs[(x, c)].used == 0]

    for qty, title in (("rms_rel_error_pct", "RMS of rel. error [%]"),
                       ("underestimation_pct", "Underestimation [%]")):
        for x in methods:
            row = f"{'CET ' + METHOD_TITLE[x] + ' ' + title:38s}"
            for _, cs in LAYOUT_7_1:
                row += "| " + "".join(f"{_cell(figs[(x, c)], qty):>7s} " for c in cs)
            lines.append(row.rstrip())
        row = f"{'T7.1 22 nm CET ' + title:38s}"
        for _, cs in LAYOUT_7_1:
            row += "| " + "".join(
                f"{(doc.get(('7.1', 'CET', qty, c)) or {'value': '-'})['value']:>7s} " for c in cs)
        lines.append(row.rstrip())
    lines.append("      (at 300 K = T0 the two methods use the same map and coincide)")
    if misses:
        lines.append(NONE_NOTE)
    lines.append(NOTE)
    return lines, misses


def cmd_compare(args):
    t_start = time.perf_counter()
    ref = args.ref
    if ref not in REFERENCES:
        raise InputError("command line", 0, "--ref",
                         f"unknown reference {ref!r} (the one reference is trap, the "
                         "switching-trap model)")
    methods = _parse_methods(args.method)
    doc = load_doc_tables(args.tables if args.tables else DEFAULT_TABLES)
    missions = load_suite(args.missions_dir)
    groups = {}
    for m in missions:
        groups.setdefault(m.group, []).append(m)
    if args.group:
        for g in args.group:
            if g not in groups:
                raise InputError(args.missions_dir, 0, "--group",
                                 f"group {g!r} has no missions in the folder (groups there: "
                                 + ", ".join(sorted(groups)) + ")")
        groups = {g: groups[g] for g in args.group}
        missions = [m for g in groups.values() for m in g]
    traps_path = Path(args.traps) if args.traps else default_traps_path()
    traps = load_traps(traps_path)
    for m in missions:
        check_stress_voltage(m, traps)
    jobs = args.jobs if args.jobs and args.jobs > 0 else len(os.sched_getaffinity(0))

    print(f"chardrift compare {args.missions_dir}: {len(missions)} missions in {len(groups)} groups; "
          f"reference: trap (switching-trap model, seed {args.seed}); CET map ({', '.join(methods)})")
    print(f"trap set: {traps.path} ({len(traps)} traps); {jobs} worker{'s' if jobs != 1 else ''}")
    print(f"figures over points with reference >= {FLOOR_MV:g} mV; gates per mission and method: "
          f"RMS <= {RMS_LIMIT_PCT:g} %, every point within {MV_LIMIT:g} mV")
    print()
    sys.stdout.flush()

    results, errors = run_all(missions, methods, traps_path, args.seed, jobs)

    # per mission and method
    finals = {}
    rms_misses, mv_misses = [], []
    hdr = (f"{'mission':30s} {'method':6s} {'points':>6s} {'<0.1mV':>6s} {'RMS [%]':>8s} "
           f"{'under [%]':>9s} {'ref [mV]':>9s} {'CET [mV]':>9s} {f'>{MV_LIMIT:g} mV':>6s} "
           f"{'worst [mV]':>10s}  {f'{RMS_LIMIT_PCT:g}% gate':8s} {f'{MV_LIMIT:g} mV':4s}")
    print("Per mission and method (report points)")
    print(hdr)
    for m in missions:
        rkey = (m.name, "trap")
        if rkey in results and len(results[rkey][0]):
            finals[rkey] = float(results[rkey][0][-1])
        for x in methods:
            key = (m.name, x)
            if key not in results or rkey not in results:
                why = errors.get(key) or errors.get(rkey)
                print(f"{m.name:30s} {x:6s} run failed: {why}")
                continue
            mv, r = results[key][0], results[rkey][0]
            try:
                fig = figures(mv, r)
                chk = mv_check(mv, r)
            except ValueError as e:  # nothing to judge is a failed comparison, never a pass
                errors[key] = f"comparison against the reference: {e}"
                print(f"{m.name:30s} {x:6s} comparison failed: {e}")
                continue
            finals[key] = float(mv[-1])
            ok_rms = rms_passes(fig)
            ok_mv = chk.beyond == 0
            why = f"  {NO_POINT}" if fig.used == 0 else ""
            print(f"{m.name:30s} {x:6s} {fig.n:6d} {fig.below:6d} {_fmt(fig.rms_pct):>8s} "
                  f"{_fmt(fig.under_pct, 1):>9s} {r[-1]:9.3f} {mv[-1]:9.3f} {chk.beyond:6d} "
                  f"{chk.worst_mV:10.3f}  {'pass' if ok_rms else 'MISS':8s} "
                  f"{'pass' if ok_mv else 'MISS'}{why}")
            if not ok_rms:
                rms_misses.append(rms_miss_line(m.name, x, fig))
            if not ok_mv:
                mv_misses.append(mv_miss_line(m.name, x, chk))
    print()

    group_misses = []
    for g in sorted(groups):
        members = groups[g]
        if g in TABLE_7_1_GROUPS:
            lines, misses = _group_table_7_1(g, members, methods, finals, doc)
        else:
            lines, misses = _group_table_5(g, members, methods, finals, doc)
        group_misses += misses
        print("\n".join(lines))
        print()

    rms_misses += group_misses
    n_runs = len(missions) * (1 + len(methods))
    print(f"runs: {n_runs - len(errors)} of {n_runs} done; {len(rms_misses)} misses of the "
          f"{RMS_LIMIT_PCT:g} % gate and {len(mv_misses)} of the {MV_LIMIT:g} mV check "
          f"(findings of the method, for signoff/pending); {time.perf_counter() - t_start:.1f} s")
    for key, err in sorted(errors.items()):
        print(f"run failed: mission {key[0]}, {key[1]}: {err}")
    for line in rms_misses + mv_misses:
        print(line)
    return 1 if errors else 0
