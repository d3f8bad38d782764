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
that is not finite); the command lists such a mission and method as failed (exit 1). A perm run
that stops because a target lies beyond what the new temperature can reach (transform's
PermBeyondReach) is a finding too: listed as a miss with its message, exit 0. Exit 2: bad input;
exit 1: a run or a comparison failed (named). A mission with a phase above 398.15 K gets one
note under the per-mission table: past 125 C the trap model's Arrhenius scaling stands in for
device models that are not qualified there.

Trap sets: `--traps` is repeatable; every table shows the sets side by side, each under its name:
"default" for the repository's default set, else the file's stem after `traps_sky130_pfet_` (or
the whole stem), as `char` names a view from another set. A miss key carries the set's name after
the method, except for the default set, whose keys keep the form `mission:<name>:<method>:rms`.

Group tables follow the layout of Tables 5.3 to 5.5 of "Mission Scenario Aware Analysis of
Threshold Voltage Degradation", Section 5.2.5.3 (columns Ea, dVthPerm), and, for the constant
300 K suite, of Table 7.1 of its Section 7.1 (columns by duration, frequency, duty; a column
gathers the missions with that value). The document's figures come from the committed
doc/thesis_tables.csv and are printed beside ours for comparison only.
"""

import csv
import math
import re
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path
from typing import NamedTuple

import numpy as np

from . import repo
from .errors import InputError, OptionError, RunFailed
from .fileio import read_input
from .limits import EXTRAPOLATION_NOTE, MV_LIMIT, RMS_LIMIT_PCT, extrapolated
from .missions import check_stress_voltage, load_mission, segments, total_periods
from .reference import FINE_LIMIT, trap_trace
from .repo import THESIS_TABLES as DEFAULT_TABLES
from .spice import default_jobs
from .traps import DEFAULT_SET, default_traps_path, load_traps, set_name
from .transform import METHODS, PermBeyondReach, cet_trace

FLOOR_MV = 0.1
REFERENCES = ("trap",)
TABLE_COLUMNS = ("table", "section", "figure", "technology", "temperatures_K", "model",
                 "quantity", "column", "value")

# the document's tables beside our groups (the project's choice of what mirrors what)
DOC_TABLES = {"day_300_350K": ("5.3", "5.5"), "day_300_400K": ("5.4",), "const_300K": ("7.1",)}
TABLE_7_1_GROUPS = ("const_300K",)
DOC_COLUMN = {"ea": "Ea", "perm": "dVthPerm"}
METHOD_TITLE = {"ea": "Ea", "perm": "dVthPerm", "ps": "PS", "pslut": "PS LUT"}
PSLUT = "pslut"
FAMILY = "ps"  # the state family's own step, no table: printed beside the PS LUT, not gated
COMPARE_METHODS = METHODS + (PSLUT,)
PSLUT_DUTIES = Path("out") / "pslut" / "duties.txt"
PSLUT_BUILD = Path("build")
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
            raise ValueError(f"{what} point {int(bad[0])} is not a finite number: {float(x[bad[0]])}")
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


_SET_NAME = re.compile(r"[A-Za-z0-9_.+-]+")  # no ':' or blank: the name goes into miss keys


def trap_sets(paths):
    """[(name, path)] in the given order; OptionError (--traps) for a name that cannot go into a
    miss key, a name given twice, or 'default' for a file other than the default one."""
    out, seen = [], {}
    for path in paths:
        path = Path(path)
        name = set_name(path)
        if not _SET_NAME.fullmatch(name):
            raise OptionError("--traps", f"{path}: its name {name!r} (from the file name) may hold "
                                         "only letters, digits and _ . + -")
        if name == DEFAULT_SET and path.resolve() != default_traps_path().resolve():
            raise OptionError("--traps", f"{path}: named 'default' from its file name, the name of "
                                         "the repository's default set; rename the file")
        if name in seen:
            raise OptionError("--traps", f"two trap sets named {name!r}: {seen[name]} and {path}")
        seen[name] = path
        out.append((name, path))
    return out


def miss_key(scope, name, method, what, trap_set=DEFAULT_SET):
    """`scope:name:method[:set]:what`; the default set's keys carry no set name."""
    mid = "" if trap_set == DEFAULT_SET else f":{trap_set}"
    return f"{scope}:{name}:{method}{mid}:{what}"


def rms_miss_line(name, method, fig, limit=RMS_LIMIT_PCT, trap_set=DEFAULT_SET):
    key = miss_key("mission", name, method, "rms", trap_set)
    if fig.used == 0:
        count = f"{fig.below} of {fig.n} points below" if fig.n else "the trace has no points"
        return f"{key}  {NO_POINT} ({count}), limit {limit:g} %"
    return (f"{key}  {_digits(fig.rms_pct, limit, 2)} % over {fig.used} "
            f"points, limit {limit:g} %")


def group_miss_line(group, method, fig, column=None, limit=RMS_LIMIT_PCT, trap_set=DEFAULT_SET):
    """The miss line of a group figure with no usable mission (a column of Table 7.1's layout
    is named)."""
    where = f"column {column}: " if column else ""
    return (f"{miss_key('group', group, method, 'rms', trap_set)}  {where}{NO_MISSION} "
            f"({fig.below} of {fig.n} missions below), limit {limit:g} %")


def mv_miss_line(name, method, chk, limit=MV_LIMIT, trap_set=DEFAULT_SET):
    return (f"{miss_key('mission', name, method, '1mV', trap_set)}  {chk.beyond} of {chk.n} points "
            f"beyond {limit:g} mV, worst {_digits(chk.worst_mV, limit, 3)} mV")


def stop_miss_line(name, method, message, trap_set=DEFAULT_SET):
    """A perm run that stopped (a target beyond reach), with its message on the same line."""
    return f"{miss_key('mission', name, method, 'stop', trap_set)}  {' '.join(str(message).split())}"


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
        raise OptionError("--method", "no method given (ea, perm, pslut)")
    for x in methods:
        if x not in COMPARE_METHODS:
            raise OptionError("--method", f"unknown method {x!r} (use ea, perm, pslut or a list: ea,perm,pslut)")
    return list(dict.fromkeys(methods))


# ---- the phase-space table ----

class PslutPlan(NamedTuple):
    trap_set: str  # the set of the duty study, the one set the table is built for
    table: Path
    duties: Path
    members: list  # missions the table can step
    skipped: dict  # mission name -> why it is not a pslut mission


def plan_pslut(missions, sets, loaded, duties=PSLUT_DUTIES, build=PSLUT_BUILD):
    """Which missions the table steps, on which trap set; InputError for a missing or garbled duty
    study or table before any run starts."""
    from .pslut import Family, Table, mission_steps, read_duties, table_path

    study = read_duties(duties)
    names = [name for name, _ in sets]
    if study.trap_set not in names:
        raise OptionError("--method", f"pslut: the duty study {duties} is of the {study.trap_set} trap set, "
                                      f"which is not among the sets compared ({', '.join(names)})")
    family = Family(loaded[study.trap_set])
    path = table_path(build, family.trap_set)
    table = Table.open(path, family, duties, "chardrift compare --method pslut")
    members, skipped = [], {}
    for m in missions:
        try:
            for _ in mission_steps(m, family, table.frequencies):
                pass
        except InputError as e:
            skipped[m.name] = e.message
        else:
            members.append(m)
    return PslutPlan(study.trap_set, path, Path(duties), members, skipped)


def common_points(model_time, ref_time):
    """Indices (model, reference) of the model's points that fall on a reference point, matched to
    the microsecond; the last reference point of a time where two share it."""
    model_key = np.round(np.asarray(model_time) * 1e6).astype(np.int64)
    ref_key = np.round(np.asarray(ref_time) * 1e6).astype(np.int64)
    j = np.searchsorted(ref_key, model_key, side="right") - 1
    ok = (j >= 0) & (ref_key[np.maximum(j, 0)] == model_key)
    return np.flatnonzero(ok), j[ok]


# ---- runs ----

_TRAPS = {}  # set name -> TrapSet, in each worker


def _init_worker(sets):
    global _TRAPS
    _TRAPS = {name: load_traps(path) for name, path in sets}


def _run(job):
    """One trace: ('trap' | 'ea' | 'perm', mission, seed, set name) -> ([(key, dvth or None, time or
    None, error text or None, True if perm stopped beyond reach)], {}). A 'pslut' or 'ps' job
    carries its PslutPlan in place of the mission and gives a row per member mission, with its
    counts."""
    method, mission, seed, tset = job
    if method in (PSLUT, FAMILY):
        return _run_pslut(method, mission, tset)
    key = (mission.name, method, tset)
    traps = _TRAPS[tset]
    try:
        if method == "trap":
            tr = trap_trace(traps, mission, seed=seed)
        else:
            tr = cet_trace(traps, mission, method)
        return [(key, tr.dvth_mV, tr.time_s, None, False)], {}
    except PermBeyondReach as e:  # a finding of the method, listed as a miss
        return [(key, None, None, str(e), True)], {}
    except (RunFailed, InputError) as e:
        return [(key, None, None, str(e), False)], {}
    except Exception as e:  # a crash is a failed run, named, never a missing figure
        return [(key, None, None, f"{type(e).__name__}: {e}", False)], {}


def _run_pslut(method, plan, tset):
    """Every pslut mission through the table (one table, written back once), or through the state
    family's own step (all missions side by side)."""
    from .pslut import Family, Table, family_traces, table_trace

    start = time.process_time()
    family = Family(_TRAPS[tset])
    rows, info = [], {"clamped": {}, "computed": 0}
    try:
        if method == PSLUT:
            table = Table.open(plan.table, family, plan.duties, "chardrift compare --method pslut")
            for m in plan.members:
                key = (m.name, method, tset)
                try:
                    tr, stepper = table_trace(family, m, table)
                except (RunFailed, InputError) as e:
                    rows.append((key, None, None, str(e), False))
                    continue
                rows.append((key, tr.dvth_mV, tr.time_s, None, False))
                info["clamped"][m.name] = stepper.clamped
                info["computed"] += stepper.computed
            if table.added:
                try:
                    table.save(family)
                except (OSError, InputError) as e:  # the traces stand; the run still fails, naming the file
                    rows.append(((f"(table {plan.table})", method, tset), None, None,
                                 f"writing the table: {e}", False))
            info["states"] = table.computed
        else:
            for m, (tr, clamped) in zip(plan.members, family_traces(family, plan.members)):
                rows.append(((m.name, method, tset), tr.dvth_mV, tr.time_s, None, False))
                info["clamped"][m.name] = clamped
    except (RunFailed, InputError) as e:
        done = {row[0] for row in rows}
        rows += [((m.name, method, tset), None, None, str(e), False) for m in plan.members
                 if (m.name, method, tset) not in done]
    except Exception as e:
        done = {row[0] for row in rows}
        rows += [((m.name, method, tset), None, None, f"{type(e).__name__}: {e}", False) for m in plan.members
                 if (m.name, method, tset) not in done]
    info["cpu_s"] = time.process_time() - start
    return rows, info


def _points(mission):
    """Number of report points of a mission's trace ("chardrift: architecture", section 4)."""
    n = total_periods(mission)
    if n <= FINE_LIMIT:
        return 2 * n
    return 2 * sum(1 for _ in segments(mission))


def run_all(missions, methods, sets, seed, jobs, pslut=None):
    """Every trace of every trap set of `sets` ([(name, path)]): {(mission, method, set): (dvth,
    time)}, {key: error}, {key: message} of perm runs stopped beyond reach, and the counts of the
    pslut and ps jobs by method; 'trap' is the reference. With a PslutPlan, its missions go
    through the table and through the state family's own step, on its trap set."""
    work = []
    for m in missions:
        pts = _points(m)
        for name, _ in sets:
            work.append((pts * 4.0, ("trap", m, seed, name)))
            for x in methods:
                work.append((pts * (1.0 if x == "ea" else 0.5), (x, m, seed, name)))
    if pslut is not None and pslut.members:
        # the two long jobs first
        work += [(math.inf, (PSLUT, pslut, seed, pslut.trap_set)), (math.inf, (FAMILY, pslut, seed, pslut.trap_set))]
    work.sort(key=lambda w: -w[0])  # stable: equal costs keep the order above
    jobs_list = [j for _, j in work]
    sets_arg = tuple((name, str(path)) for name, path in sets)
    results, errors, stops, extra = {}, {}, {}, {}
    if jobs <= 1:
        _init_worker(sets_arg)
        outs = list(map(_run, jobs_list))
    else:
        with ProcessPoolExecutor(max_workers=jobs, initializer=_init_worker,
                                 initargs=(sets_arg,)) as pool:
            outs = list(pool.map(_run, jobs_list, chunksize=1))
    for job, (rows, info) in zip(jobs_list, outs):
        if info:
            extra[job[0]] = info
        for key, dv, t, err, stopped in rows:
            if stopped:
                stops[key] = err
            elif err:
                errors[key] = err
            else:
                results[key] = (dv, t)
    return results, errors, stops, extra


# ---- printing ----

def _fmt(x, decimals=2):
    return "-" if x is None or (isinstance(x, float) and math.isnan(x)) else f"{x:.{decimals}f}"


def _group_figure(names, method, finals, trap_set=DEFAULT_SET):
    """Figures over the final values of the named missions that have both runs on the trap set;
    None if none has."""
    names = [x for x in names
             if (x, method, trap_set) in finals and (x, "trap", trap_set) in finals]
    if not names:
        return None
    return figures([finals[(x, method, trap_set)] for x in names],
                   [finals[(x, "trap", trap_set)] for x in names])


def _cell(fig, qty):
    """A group table cell: '-' without a figure, 'none' when no mission is usable, else the value."""
    if fig is None:
        return "-"
    if fig.used == 0:
        return "none"
    return _fmt(fig.rms_pct if qty.startswith("rms") else fig.under_pct)


NONE_NOTE = f"none: {NO_MISSION}; listed at the end as a miss."


def _labels(snames):
    """Column names of the sets: 'ours' for the default set alone (the one-set layout), else each
    set's name."""
    return ["ours"] if list(snames) == [DEFAULT_SET] else list(snames)


def _left_out_note(members, methods, snames, finals, stops, ran=None):
    """One line naming each mission and method (and set) of the group without a final value, so
    that a figure over fewer missions says so; None when every one has its value. `ran`: the
    (method, set) pairs that were run, where not every pair was."""
    show = _labels(snames) != ["ours"]
    out = []
    for mm in members:
        for s in snames:
            for x in methods:
                if ran is not None and (x, s) not in ran:
                    continue
                if (mm.name, x, s) in finals and (mm.name, "trap", s) in finals:
                    continue
                why = "perm stopped" if (mm.name, x, s) in stops else "run failed"
                out.append(f"{mm.name} {METHOD_TITLE[x]}{' ' + s if show else ''} ({why})")
    if not out:
        return None
    return "left out of the figures, no value (listed at the end): " + ", ".join(out)


def _table_7_1_column(mission):
    """(duration, frequency, duty) column names of a constant mission, None where mixed."""
    age = mission.age_s if mission.age_s is not None else mission.cycle_s
    dur = next((c for s, c in _DURATION_COLUMN.items() if abs(age - s) <= 1e-9 * s), None)
    fs = {p.frequency_Hz for p in mission.phases}
    ds = {p.duty for p in mission.phases}
    f = f"{fs.pop():g}Hz" if len(fs) == 1 else None
    d = f"{round(ds.pop() * 100):d}%" if len(ds) == 1 else None
    return dur, f, d


def _group_table_5(group, members, methods, snames, finals, doc, stops=None):
    """The group's table (lines) and the miss lines of its figures with no usable mission; the
    sets side by side under each method."""
    lines = []
    names = [mm.name for mm in members]
    figs = {(x, s): _group_figure(names, x, finals, s) for x in methods for s in snames}
    misses = [group_miss_line(group, x, figs[(x, s)], trap_set=s) for x in methods for s in snames
              if figs[(x, s)] is not None and figs[(x, s)].used == 0]
    tables = DOC_TABLES.get(group, ())
    labels = _labels(snames)
    widths = [max(8, len(lab)) for lab in labels]
    n = len(members)
    lines.append(f"Group {group}: {n} mission{'s' if n != 1 else ''}, each mission's final value "
                 "(layout of Tables 5.3 to 5.5, Section 5.2.5.3)")
    head1 = f"{'':30s}"
    head2 = f"{'':30s}"
    doc_cols = [(t, doc.get((t, 'CET', 'rms_rel_error_pct', 'Ea'))) for t in tables]
    block = sum(w + 2 for w in widths) + 16 * len(tables)
    for x in methods:
        head1 += f"| {METHOD_TITLE[x]:<{block}s}"
        head2 += "| " + "".join(f"{lab:>{w}s}  " for lab, w in zip(labels, widths)) + "".join(
            f"{'T' + t + ' ' + (r['technology'] if r else ''):>14s}  " for t, r in doc_cols)
    lines += [head1.rstrip(), head2.rstrip()]
    for qty, title in (("rms_rel_error_pct", "CET RMS of rel. error [%]"),
                       ("underestimation_pct", "CET Underestimation [%]")):
        row = f"{title:30s}"
        for x in methods:
            row += "| " + "".join(f"{_cell(figs[(x, s)], qty):>{w}s}  "
                                  for s, w in zip(snames, widths))
            for t, _ in doc_cols:
                d = doc.get((t, "CET", qty, DOC_COLUMN[x]))
                row += f"{(d['value'] if d else '-'):>14s}  "
        lines.append(row.rstrip())
    left = _left_out_note(members, methods, snames, finals, stops or {})
    if left:
        lines.append(left)
    if misses:
        lines.append(NONE_NOTE)
    if tables:
        lines.append(NOTE)
    else:
        lines.append("note: the document gives no table for this group; ours only.")
    return lines, misses


def _row_title(method, title):
    return f"{'CET ' if method in METHODS else ''}{METHOD_TITLE[method]} {title}"


def _group_table_7_1(group, members, methods, snames, finals, doc, stops=None, pslut_set=None):
    """The group's table (lines) and the miss lines of its columns with no usable mission; each
    column holds the sets side by side. The table's methods (ps, pslut) run on pslut_set only."""
    lines = []
    ran = [(x, s) for x in methods for s in snames if x in METHODS or s == pslut_set]
    models = [x for x in ("CET", "PS", "PS LUT") if x == "CET" or any(m in methods for m in (FAMILY, PSLUT))]
    width = max([38] + [len(_row_title(x, "Underestimation [%]")) + 1 for x in methods]
                + [len(f"T7.1 22 nm {x} RMS of rel. error [%]") + 1 for x in models])
    n = len(members)
    labels = _labels(snames)
    show = labels != ["ours"]
    ws = max([7] + [len(lab) for lab in labels]) if show else 7
    span = len(snames) * (ws + 1)  # one layout column: a sub-column per set
    lines.append(f"Group {group}: {n} missions, each mission's final value; a column gathers the "
                 "missions with that value (layout of Table 7.1, Section 7.1)")
    head1 = f"{'':{width}s}" + "".join(f"| {title:<{span * len(cs)}s}" for title, cs in LAYOUT_7_1)
    head2 = f"{'':{width}s}" + "".join("| " + "".join(f"{c:>{span - 1}s} " for c in cs)
                                       for _, cs in LAYOUT_7_1)
    lines += [head1.rstrip(), head2.rstrip()]
    if show:
        lines.append((f"{'':{width}s}" + "".join("| " + "".join(f"{lab:>{ws}s} " for _ in cs
                                                                  for lab in labels)
                                                  for _, cs in LAYOUT_7_1)).rstrip())
    member_cols = {mm.name: _table_7_1_column(mm) for mm in members}
    figs = {(x, c, s): _group_figure([mm.name for mm in members if c in member_cols[mm.name]],
                                     x, finals, s) if (x, s) in ran else None
            for x in methods for _, cs in LAYOUT_7_1 for c in cs for s in snames}
    misses = [group_miss_line(group, x, figs[(x, c, s)], column=c, trap_set=s)
              for x in methods if x != FAMILY for s in snames for _, cs in LAYOUT_7_1 for c in cs
              if figs[(x, c, s)] is not None and figs[(x, c, s)].used == 0]

    for qty, title in (("rms_rel_error_pct", "RMS of rel. error [%]"),
                       ("underestimation_pct", "Underestimation [%]")):
        for x in methods:
            row = f"{_row_title(x, title):{width}s}"
            for _, cs in LAYOUT_7_1:
                row += "| " + "".join(f"{_cell(figs[(x, c, s)], qty):>{ws}s} "
                                      for c in cs for s in snames)
            lines.append(row.rstrip())
        for model in models:
            row = f"{f'T7.1 22 nm {model} {title}':{width}s}"
            for _, cs in LAYOUT_7_1:
                row += "| " + "".join(
                    f"{(doc.get(('7.1', model, qty, c)) or {'value': '-'})['value']:>{span - 1}s} "
                    for c in cs)
            lines.append(row.rstrip())
    lines.append("      (at 300 K = T0 the two methods use the same map and coincide)")
    if models != ["CET"]:
        lines.append(f"      (PS: the state family's own step, no table; PS LUT: the table; both on the "
                     f"{pslut_set} set)")
    left = _left_out_note(members, methods, snames, finals, stops or {}, ran)
    if left:
        lines.append(left)
    if misses:
        lines.append(NONE_NOTE)
    lines.append(NOTE)
    return lines, misses


def _paired(model, ref, method):
    """The model's and the reference's values at the same points: all of them for the CET map,
    the common ones (the ends of the 10-minute steps) for the table and the state family."""
    mv, mt = model
    r, rt = ref
    if method not in (PSLUT, FAMILY):
        return mv, r
    i, j = common_points(mt, rt)
    if i.size == 0:
        raise ValueError("no point of the model falls on a report point of the reference")
    return np.asarray(mv)[i], np.asarray(r)[j]


def _print_pslut(pslut, missions, results, errors, finals, extra):
    """The table's counts, the state family's own step beside it (not gated), and the missions that
    are not pslut missions (not misses)."""
    table, family = extra.get(PSLUT, {}), extra.get(FAMILY, {})
    s = pslut.trap_set
    print()
    print(f"Phase-space table (pslut) on the {s} set: {repo.repo_path(pslut.table)}, duties of "
          f"{repo.repo_path(pslut.duties)}; {len(pslut.members)} missions in 10-minute steps at T0")
    if table:
        print(f"pslut: {table.get('computed', 0)} grid states computed by this run, {table.get('states', 0)} in "
              f"the table; {table['cpu_s']:.1f} s CPU")
    if family:
        print(f"ps: the state family's own step for the same missions, {family['cpu_s']:.1f} s CPU")
    print("State family's own step, no table (ps): the abstraction's error without interpolation, "
          "not gated")
    print(f"{'mission':30s} {'points':>6s} {'RMS [%]':>8s} {'under [%]':>9s} {'ref [mV]':>9s} "
          f"{'PS [mV]':>9s} {f'>{MV_LIMIT:g} mV':>6s} {'worst [mV]':>10s}")
    for m in pslut.members:
        key, rkey = (m.name, FAMILY, s), (m.name, "trap", s)
        if key not in results or rkey not in results:
            print(f"{m.name:30s} run failed: {errors.get(key) or errors.get(rkey)}")
            continue
        try:
            mv, r = _paired(results[key], results[rkey], FAMILY)
            fig, chk = figures(mv, r), mv_check(mv, r)
        except ValueError as e:
            errors[key] = f"comparison against the reference: {e}"
            print(f"{m.name:30s} comparison failed: {e}")
            continue
        finals[key] = float(mv[-1])
        print(f"{m.name:30s} {fig.n:6d} {_fmt(fig.rms_pct):>8s} {_fmt(fig.under_pct, 1):>9s} {r[-1]:9.3f} "
              f"{mv[-1]:9.3f} {chk.beyond:6d} {chk.worst_mV:10.3f}")
    for m in missions:
        if m.name in pslut.skipped:
            print(f"not a pslut mission: {m.name}: {pslut.skipped[m.name]}")


def _traps_paths(arg):
    """--traps as given: None (the default set), one path, or a list of paths (repeatable)."""
    if arg is None:
        return [default_traps_path()]
    if isinstance(arg, (str, Path)):
        return [Path(arg)]
    return [Path(x) for x in arg]


def cmd_compare(args):
    t_start = time.perf_counter()
    ref = args.ref
    if ref not in REFERENCES:
        raise OptionError("--ref", f"unknown reference {ref!r} (the one reference is trap, the "
                                   "switching-trap model)")
    methods = _parse_methods(args.method)
    cet = [x for x in methods if x in METHODS]
    doc = load_doc_tables(args.tables if args.tables else DEFAULT_TABLES)
    folder = (Path(args.missions_dir) if args.missions_dir
              else repo.default(repo.MISSIONS, "missions_dir", "missions folder"))
    missions = load_suite(folder)
    groups = {}
    for m in missions:
        groups.setdefault(m.group, []).append(m)
    if args.group:
        for g in args.group:
            if g not in groups:
                raise OptionError("--group", f"group {g!r} has no missions in {folder} (groups there: "
                                             + ", ".join(sorted(groups)) + ")")
        groups = {g: groups[g] for g in args.group}
        missions = [m for g in groups.values() for m in g]
    sets = trap_sets(_traps_paths(args.traps))
    snames = [name for name, _ in sets]
    loaded = {}
    for name, path in sets:
        loaded[name] = load_traps(path)
        for m in missions:
            check_stress_voltage(m, loaded[name])
    show_sets = _labels(snames) != ["ours"]
    jobs = args.jobs if args.jobs and args.jobs > 0 else default_jobs()
    pslut = plan_pslut(missions, sets, loaded) if PSLUT in methods else None

    models = [f"CET map ({', '.join(cet)})"] if cet else []
    if pslut is not None:
        models.append(f"phase-space table (pslut) on the {pslut.trap_set} set")
    print(f"chardrift compare {folder}: {len(missions)} missions in {len(groups)} groups; "
          f"reference: trap (switching-trap model, seed {args.seed}); {'; '.join(models)}")
    workers = f"{jobs} worker{'s' if jobs != 1 else ''}"
    if not show_sets:
        t = loaded[DEFAULT_SET]
        print(f"trap set: {t.path} ({len(t)} traps); {workers}")
    else:
        for name in snames:
            t = loaded[name]
            print(f"trap set {name}: {t.path} ({len(t)} traps)")
        print(f"{len(sets)} trap set{'s' if len(sets) != 1 else ''} side by side; {workers}")
    print(f"figures over points with reference >= {FLOOR_MV:g} mV; gates per mission and method: "
          f"RMS <= {RMS_LIMIT_PCT:g} %, every point within {MV_LIMIT:g} mV")
    print()
    sys.stdout.flush()

    results, errors, stops, extra = run_all(missions, cet, sets, args.seed, jobs, pslut)

    # per mission, method and set
    finals = {}
    rms_misses, mv_misses = [], []
    wset = max([3] + [len(s) for s in snames])
    set_col = (lambda s: f" {s:{wset}s}") if show_sets else (lambda s: "")
    model_mv = "CET [mV]" if pslut is None else "model [mV]"
    hdr = (f"{'mission':30s} {'method':6s}{set_col('set')} {'points':>6s} {'<0.1mV':>6s} "
           f"{'RMS [%]':>8s} {'under [%]':>9s} {'ref [mV]':>9s} {model_mv:>9s} "
           f"{f'>{MV_LIMIT:g} mV':>6s} {'worst [mV]':>10s}  {f'{RMS_LIMIT_PCT:g}% gate':8s} "
           f"{f'{MV_LIMIT:g} mV':4s}")
    print("Per mission and method (report points)" + (", each trap set" if show_sets else ""))
    print(hdr)
    for m in missions:
        for s in snames:
            rkey = (m.name, "trap", s)
            if rkey in results and len(results[rkey][0]):
                finals[rkey] = float(results[rkey][0][-1])
        runs = [(x, s) for x in cet for s in snames]
        if pslut is not None and m in pslut.members:
            runs.append((PSLUT, pslut.trap_set))
        for x, s in runs:
            key = (m.name, x, s)
            rkey = (m.name, "trap", s)
            head = f"{m.name:30s} {x:6s}{set_col(s)}"
            if key in stops:
                print(f"{head} stopped (listed as a miss): {stops[key]}")
                continue
            if key not in results or rkey not in results:
                why = errors.get(key) or errors.get(rkey)
                print(f"{head} run failed: {why}")
                continue
            try:
                mv, r = _paired(results[key], results[rkey], x)
                fig = figures(mv, r)
                chk = mv_check(mv, r)
            except ValueError as e:  # nothing to judge is a failed comparison, never a pass
                errors[key] = f"comparison against the reference: {e}"
                print(f"{head} comparison failed: {e}")
                continue
            finals[key] = float(mv[-1])
            ok_rms = rms_passes(fig)
            ok_mv = chk.beyond == 0
            why = f"  {NO_POINT}" if fig.used == 0 else ""
            clamped = extra.get(PSLUT, {}).get("clamped", {}).get(m.name, 0) if x == PSLUT else 0
            why += f"  ({clamped} steps used clamped states)" if clamped else ""
            print(f"{head} {fig.n:6d} {fig.below:6d} {_fmt(fig.rms_pct):>8s} "
                  f"{_fmt(fig.under_pct, 1):>9s} {r[-1]:9.3f} {mv[-1]:9.3f} {chk.beyond:6d} "
                  f"{chk.worst_mV:10.3f}  {'pass' if ok_rms else 'MISS':8s} "
                  f"{'pass' if ok_mv else 'MISS'}{why}")
            if not ok_rms:
                rms_misses.append(rms_miss_line(m.name, x, fig, trap_set=s))
            if not ok_mv:
                mv_misses.append(mv_miss_line(m.name, x, chk, trap_set=s))
    if pslut is not None:
        _print_pslut(pslut, missions, results, errors, finals, extra)
    for m in missions:
        if extrapolated(m):
            print(f"note for {m.name}: {EXTRAPOLATION_NOTE}")
    print()

    group_misses = []
    table_methods = cet + ([FAMILY, PSLUT] if pslut is not None else [])
    for g in sorted(groups):
        members = groups[g]
        if g in TABLE_7_1_GROUPS:
            lines, misses = _group_table_7_1(g, members, table_methods, snames, finals, doc, stops,
                                             pslut.trap_set if pslut is not None else None)
        else:
            lines, misses = _group_table_5(g, members, cet, snames, finals, doc, stops)
        group_misses += misses
        print("\n".join(lines))
        print()

    rms_misses += group_misses
    stop_misses = [stop_miss_line(m.name, x, stops[(m.name, x, s)], trap_set=s)
                   for m in missions for x in cet for s in snames if (m.name, x, s) in stops]
    n_runs = len(missions) * (1 + len(cet)) * len(sets) + (2 * len(pslut.members) if pslut is not None else 0)
    stopped = f", {len(stops)} stopped (perm: a target beyond reach)" if stops else ""
    print(f"runs: {n_runs - len(errors) - len(stops)} of {n_runs} done{stopped}; "
          f"{len(rms_misses)} misses of the {RMS_LIMIT_PCT:g} % gate and {len(mv_misses)} of the "
          f"{MV_LIMIT:g} mV check (findings of the method, for signoff/pending)")
    for key, err in sorted(errors.items()):
        on = f", set {key[2]}" if show_sets else ""
        print(f"run failed: mission {key[0]}, {key[1]}{on}: {err}")
    for line in rms_misses + mv_misses + stop_misses:
        print(line)
    sys.stdout.flush()
    print(f"chardrift compare: {time.perf_counter() - t_start:.1f} s", file=sys.stderr)
    return 1 if errors else 0
