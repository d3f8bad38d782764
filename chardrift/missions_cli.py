"""`chardrift mission`: the PMOS threshold shift trace of one mission, as out/<mission>_<method>.csv.

Columns: time_s, phase (index into the mission's phases), temperature_K, stress (1: end of a
stress half, 0: end of a recovery half), dvth_mV (PMOS |Vth| increase, positive). The header
names the trap set, seed, method and age, and says where the device models are extrapolated.
"""

from pathlib import Path

from .errors import OptionError
from .limits import EXTRAPOLATION_NOTE, extrapolated
from .fileio import write_atomic
from .missions import (age_text, check_stress_voltage, load_mission, parse_duration, total_periods, with_age,
                       with_duty)
from .reference import FINE_LIMIT, trap_trace
from .repo import mission_path
from .cetmap import BINS_PER_DECADE, T_MAX_S, T_MIN_S
from .traps import default_traps_path, load_traps
from .transform import cet_trace, mean_energies

METHODS = ("trap", "ea", "perm")
METHOD_TEXT = {
    "trap": " (switching-trap reference)",
    "ea": " (CET map; activation-energy transformation: one map at T0, times scaled by the "
          "mean activation energies)",
    "perm": " (CET map; permanent-shift transformation: one map per phase temperature, "
            "equal dVth_perm at each change)",
}


def render(mission, traps, trace, method, seed, duty=None):
    age = mission.age_s if mission.age_s is not None else mission.cycle_s
    n = total_periods(mission)
    points = ("the end of every stress half and every recovery half" if n <= FINE_LIMIT else
              "the end of the stress half and of the recovery half of each phase instance's "
              "last period")
    lines = [
        f"# chardrift mission {mission.name} (group {mission.group}, file {mission.path})",
        f"# method: {method}" + METHOD_TEXT[method],
        f"# trap set: {traps.path} ({len(traps)} traps, T0 {traps.T0:g} K, "
        f"stress voltage {traps.stress_voltage_V:g} V)",
        f"# seed: {seed}" + ("" if method == "trap" else " (not used: the CET map is deterministic)"),
        f"# age: {age:.12g} s ({age_text(age)}"
        + (", one pass of the phases)" if mission.age_s is None else ")"),
        f"# report points: {points} ({n} periods)",
    ]
    if duty is not None:
        lines.append(f"# duty: every phase's duty replaced by {duty:g} (--duty), as an aged view takes it "
                     "for a PMOS of that stress duty")
    if method != "trap":
        ea_c, ea_e = mean_energies(traps)
        lines.append(f"# CET map: {BINS_PER_DECADE} bins a decade in log tau_c and log tau_e, "
                     f"{T_MIN_S:g} s to {T_MAX_S:g} s, permanent and recoverable traps in separate bins"
                     + (f"; mean ea_c {ea_c:.4f} eV, mean ea_e {ea_e:.4f} eV" if method == "ea" else ""))
    if extrapolated(mission):
        lines.append("# " + EXTRAPOLATION_NOTE)
    lines.append("time_s,phase,temperature_K,stress,dvth_mV")
    rows = [f"{t:.12g},{k},{T:g},{s},{v:.6f}" for t, k, T, s, v in
            zip(trace.time_s, trace.phase, trace.temperature_K, trace.stress, trace.dvth_mV)]
    return "\n".join(lines + rows) + "\n"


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
    traps = load_traps(args.traps if args.traps else default_traps_path())
    check_stress_voltage(mission, traps)

    if method == "trap":
        trace = trap_trace(traps, mission, seed=args.seed)
    else:
        trace = cet_trace(traps, mission, method)
    out = Path(args.out) / f"{mission.name}_{method}.csv"
    write_atomic(out, render(mission, traps, trace, method, args.seed, duty))
    print(f"wrote {out}: {len(trace.time_s)} points, dVth {trace.dvth_mV[-1]:.3f} mV at "
          f"{trace.time_s[-1]:.12g} s")
    return 0
