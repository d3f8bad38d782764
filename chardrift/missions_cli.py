"""`chardrift mission`: the PMOS threshold shift trace of one mission, as out/<mission>_<method>.csv
(out/<mission>_<method>_d<duty>.csv with --duty).

Columns: time_s, phase (index into the mission's phases), temperature_K, stress (1: end of a
stress half, 0: end of a recovery half), dvth_mV (PMOS |Vth| increase, positive). The header
names the trap set, seed, method and age, and says where the device models are extrapolated.
"""

from pathlib import Path

import numpy as np

from .errors import OptionError
from .limits import EXTRAPOLATION_NOTE, extrapolated
from .fileio import write_atomic
from .missions import (age_text, check_stress_voltage, load_mission, parse_duration, total_periods, with_age,
                       with_duty)
from .reference import FINE_LIMIT, last_stress_point, trap_trace
from .repo import mission_path, repo_path
from .cetmap import BINS_PER_DECADE, T_MAX_S, T_MIN_S
from .traps import default_traps_path, load_traps
from .transform import cet_trace, mean_energies

METHODS = ("trap", "ea", "perm", "pslut")
METHOD_TEXT = {
    "trap": " (switching-trap reference)",
    "ea": " (CET map; activation-energy transformation: one map at T0, times scaled by the "
          "mean activation energies)",
    "perm": " (CET map; permanent-shift transformation: one map per phase temperature, "
            "equal dVth_perm at each change)",
    "pslut": " (phase-space table at T0: 10-minute steps, each interpolated between the table's grid "
             "states and duties)",
}
DUTY_CHARS = 32
ROWS_PER_BLOCK = 65536


def duty_text(duty):
    """The duty as a file name and the header carry it: the shortest digits that read back as the
    same number, always with a decimal point.

    The point is kept on 0 and 1 (0.0, 1.0) so that byte order sorts the names by duty (a name
    _d0.csv would sort after _d0.5.csv). Very small duties would need hundreds of zeros, so a duty
    longer than DUTY_CHARS characters is refused."""
    text = np.format_float_positional(float(duty) + 0.0, trim="0")
    if len(text) > DUTY_CHARS:
        raise OptionError("--duty", f"{duty:.12g} takes {len(text)} characters in the file name, more than "
                                    f"{DUTY_CHARS}; round it or give 0")
    return text


def trace_name(mission_name, method, duty=None):
    return f"{mission_name}_{method}" + ("" if duty is None else f"_d{duty_text(duty)}") + ".csv"


def render(mission, traps, trace, method, seed, duty=None, table=None):
    age = mission.age_s if mission.age_s is not None else mission.cycle_s
    n = total_periods(mission)
    points = ("the end of every stress half and every recovery half" if n <= FINE_LIMIT else
              "the end of the stress half and of the recovery half of each phase instance's "
              "last period")
    if method == "pslut":
        points = "the end of every 10-minute step"
    lines = [
        f"# chardrift mission {mission.name} (group {mission.group}, file {mission.path})",
        f"# method: {method}" + METHOD_TEXT[method],
        f"# trap set: {traps.path} ({len(traps)} traps, T0 {traps.T0:g} K, "
        f"stress voltage {traps.stress_voltage_V:g} V)",
        f"# seed: {seed}" + ("" if method == "trap" else
                             " (not used: the phase-space table is deterministic)" if method == "pslut" else
                             " (not used: the CET map is deterministic)"),
        f"# age: {age:.12g} s ({age_text(age)}"
        + (", one pass of the phases)" if mission.age_s is None else ")"),
        f"# report points: {points} ({n} periods)",
    ]
    if duty is not None:
        lines.append(f"# duty: every phase's duty replaced by {duty_text(duty)} (--duty), as an aged view takes it "
                     "for a PMOS of that stress duty")
    if table is not None:
        lines += pslut_lines(*table)
    elif method != "trap":
        ea_c, ea_e = mean_energies(traps)
        lines.append(f"# CET map: {BINS_PER_DECADE} bins a decade in log tau_c and log tau_e, "
                     f"{T_MIN_S:g} s to {T_MAX_S:g} s, permanent and recoverable traps in separate bins"
                     + (f"; mean ea_c {ea_c:.4f} eV, mean ea_e {ea_e:.4f} eV" if method == "ea" else ""))
    if extrapolated(mission):
        lines.append("# " + EXTRAPOLATION_NOTE)
    lines.append("time_s,phase,temperature_K,stress,dvth_mV")

    # rows in blocks, so that a long trace never has a string object per row at once
    blocks = ["\n".join(lines) + "\n"]
    for start in range(0, len(trace.time_s), ROWS_PER_BLOCK):
        part = slice(start, start + ROWS_PER_BLOCK)
        blocks.append("".join(
            f"{t:.12g},{k},{T:g},{s},{v:.6f}\n" for t, k, T, s, v in
            zip(trace.time_s[part], trace.phase[part], trace.temperature_K[part], trace.stress[part],
                trace.dvth_mV[part])))
    return "".join(blocks)


def pslut_lines(table, family, stepper):
    duties = " ".join(f"{100 * d:.2f}" for d in table.duties)
    return [
        f"# table: {repo_path(table.path)} ({table.computed} of {table.clamp.size} grid states computed, "
        f"{stepper.computed} of them by this run), on the CET map at T0 with {family.bins_per_decade} bins a "
        f"decade ({len(family)} bins)",
        f"# table duties (%): {duties}, from {table.meta['duties_file']}; duty 0 exact in the state family",
        f"# clamped: {stepper.clamped} steps used a grid state or entry beyond the state family's reach",
    ]


def cmd_mission(args):
    method = args.method
    if method not in METHODS:
        raise OptionError("--method", f"unknown method {method!r} (use one of {', '.join(METHODS)})")
    mission = load_mission(mission_path(args.mission, "mission"))
    if args.age is not None:
        try:
            age = parse_duration(args.age)
        except ValueError as e:
            raise OptionError("--age", str(e)) from None
        mission = with_age(mission, age, field="--age")
    duty = getattr(args, "duty", None)
    if duty is not None:
        if not 0.0 <= duty <= 1.0:
            raise OptionError("--duty", f"{duty:.12g} is outside 0 to 1")
        mission = with_duty(mission, duty)
    out = Path(args.out) / trace_name(mission.name, method, duty)
    traps = load_traps(args.traps if args.traps else default_traps_path())
    check_stress_voltage(mission, traps)

    if method == "pslut":
        return _mission_pslut(args, mission, traps, out, duty)
    if getattr(args, "table", None) is not None:
        raise OptionError("--table", "the table is read by --method pslut only")
    if method == "trap":
        trace = trap_trace(traps, mission, seed=args.seed)
    else:
        trace = cet_trace(traps, mission, method)
    peak = last_stress_point(trace, mission.name)
    write_atomic(out, render(mission, traps, trace, method, args.seed, duty))
    print(f"wrote {out}: {len(trace.time_s)} points")
    print(f"dVth {trace.dvth_mV[peak]:.3f} mV at the end of the last stress half ({trace.time_s[peak]:.12g} s), "
          "the shift an aged view takes")
    print(f"dVth {trace.dvth_mV[-1]:.3f} mV at the age ({trace.time_s[-1]:.12g} s)")
    return 0


def _mission_pslut(args, mission, traps, out, duty):
    from .fileio import check_folder
    from .pslut import Family, Table, table_path, table_trace

    family = Family(traps)
    given = getattr(args, "table", None)
    path = Path(given) if given is not None else table_path("build", family.trap_set)
    duties = Path(args.out) / "pslut" / "duties.txt"
    table = Table.open(path, family, duties, f"chardrift mission {mission.name} --method pslut")
    check_folder(path.parent, "--table")
    trace, stepper = table_trace(family, mission, table)
    if table.added:
        table.save(family)
    write_atomic(out, render(mission, traps, trace, "pslut", args.seed, duty, (table, family, stepper)))
    print(f"wrote {out}: {len(trace.time_s)} points")
    if table.added:
        print(f"table {path}: {stepper.computed} grid states computed and written back")
    if stepper.clamped:
        print(f"{stepper.clamped} steps used a grid state or entry beyond the state family's reach")
    print(f"dVth {trace.dvth_mV[-1]:.3f} mV at the age ({trace.time_s[-1]:.12g} s), the end of the last "
          "10-minute step (the table gives no point inside a step)")
    return 0
