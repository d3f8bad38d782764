#!/usr/bin/env python3
"""Generate the assumed trap sets in tests/cases/ (seeded, reproducible).

    python3 tools/make_traps.py [--kit sky130|sg13g2] [--population default|barrier] [--out FILE]
                                [--count N] [--check]

--kit sky130 (the default) writes tests/cases/traps_sky130_pfet.csv, and with --population barrier
tests/cases/traps_sky130_pfet_barrier.csv (see the end of this text). --kit sg13g2 writes
tests/cases/traps_sg13g2_lv_pmos.csv, the set of the SG13G2 sg13_lv_pmos at -1.2 V: the same
distribution and the same scaling target as the sky130 set, with its own seed. The stress voltage
is the trap set's and goes into its header; missions name none.

The distribution is assumed, not fitted to any measurement (method description, "Trap set"):

- (log10 tau_c, log10 tau_e) at T0 = 300 K from two bivariate normal components: a recoverable
  one and a quasi-permanent one with long emission times; both truncated to 1e-6 s .. 1e14 s
  (a draw outside is drawn again).
- eta exponential; its mean is the one scaling constant, set so that the expectation of one day
  of DC stress (duty 1) at 400 K is DC_TARGET_MV.
- ea_c and ea_e normal per trap, independent, truncated to EA_RANGE_EV.

The barrier population has the same tau_c, tau_e and eta (same generator and seed, so the same
permanent flags) and ties each activation energy to its time through an attempt time, as a
thermal barrier does (assumed, not fitted):

    ea_x = k_B T0 ln(tau_x(T0) / tau0_x),  x in {c, e}

with log10 tau0_x normal (mean TAU0_LOG10_MEAN, sd TAU0_LOG10_SD) from its own generator
(TAU0_SEED), one draw for capture and one for emission per trap, and ea clipped to
BARRIER_EA_RANGE_EV; the clipped counts are printed and written in the header.

--check prints the expected shifts and the analytic seed-to-seed standard deviation of the
switching-trap reference at every report point of missions/hot_cycle.yaml, for the kit and
population chosen; it writes nothing.
"""

import argparse
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from chardrift.traps import K_B_EV, T0, TAU_PERM, TrapSet  # noqa: E402

COUNT = 25_000
DC_TARGET_MV = 35.0  # expectation of 1 d DC stress at 400 K
LOG_TAU_RANGE = (-6.0, 14.0)  # log10 s at T0
EA_RANGE_EV = (0.2, 1.2)

# components: weight, mean (log10 tau_c, log10 tau_e), standard deviations, correlation
COMPONENTS = (
    ("recoverable", 0.55, (3.0, 3.5), (3.5, 3.5), 0.8),
    ("quasi-permanent", 0.45, (8.5, 11.0), (2.5, 1.5), 0.3),
)
EA_C_EV = (0.70, 0.12)  # mean, standard deviation
EA_E_EV = (0.55, 0.12)

# barrier population: attempt times tau0 and the energy limits
TAU0_SEED = 20240917
TAU0_LOG10_MEAN = -12.0  # log10 s
TAU0_LOG10_SD = 1.0  # decades
BARRIER_EA_RANGE_EV = (0.1, 2.0)

CASES = ROOT / "tests" / "cases"


class Kit(NamedTuple):
    device: str
    stress_voltage_V: float
    seed: int
    out: Path


# SG13G2 keeps sky130's DC_TARGET_MV, an assumed scale and not a fit (method description,
# "The SG13G2 set")
KITS = {
    "sky130": Kit("sky130 pfet_01v8_hvt", -1.8, 20240611, CASES / "traps_sky130_pfet.csv"),
    "sg13g2": Kit("sg13g2 sg13_lv_pmos", -1.2, 130412, CASES / "traps_sg13g2_lv_pmos.csv"),
}
SEED = KITS["sky130"].seed
BARRIER_OUT = CASES / "traps_sky130_pfet_barrier.csv"


def _bivariate(rng, n, mean, sd, rho):
    """n draws of a bivariate normal, each coordinate truncated to LOG_TAU_RANGE."""
    out = np.empty((0, 2))
    lo, hi = LOG_TAU_RANGE
    while len(out) < n:
        m = 2 * (n - len(out)) + 16
        z0 = rng.standard_normal(m)
        z1 = rng.standard_normal(m)
        x = np.column_stack([mean[0] + sd[0] * z0,
                             mean[1] + sd[1] * (rho * z0 + np.sqrt(1.0 - rho * rho) * z1)])
        x = x[np.all((x >= lo) & (x <= hi), axis=1)]
        out = np.vstack([out, x])
    return out[:n]


def _normal(rng, n, mean, sd, lo, hi):
    out = np.empty(0)
    while len(out) < n:
        x = rng.normal(mean, sd, size=2 * (n - len(out)) + 16)
        out = np.concatenate([out, x[(x >= lo) & (x <= hi)]])
    return out[:n]


def generate(count=COUNT, seed=SEED, eta_mean_mV=1.0):
    """Raw trap arrays (eta with the given mean; scale afterwards)."""
    rng = np.random.Generator(np.random.PCG64(seed))
    weights = np.array([c[1] for c in COMPONENTS])
    counts = rng.multinomial(count, weights / weights.sum())
    logs = np.vstack([_bivariate(rng, n, c[2], c[3], c[4]) for n, c in zip(counts, COMPONENTS)])
    order = rng.permutation(count)
    logs = logs[order]
    eta = rng.exponential(eta_mean_mV, size=count)
    ea_c = _normal(rng, count, *EA_C_EV, *EA_RANGE_EV)
    ea_e = _normal(rng, count, *EA_E_EV, *EA_RANGE_EV)
    return 10.0 ** logs[:, 0], 10.0 ** logs[:, 1], eta, ea_c, ea_e


def trap_set(arrays, path="(generated)", kit="sky130"):
    tau_c, tau_e, eta, ea_c, ea_e = arrays
    return TrapSet(tau_c=tau_c, tau_e=tau_e, eta_mV=eta, ea_c=ea_c, ea_e=ea_e,
                   permanent=tau_e > TAU_PERM, path=path, T0=T0,
                   stress_voltage_V=KITS[kit].stress_voltage_V)


def dc_mission(T, age_s, duty=1.0):
    from chardrift.missions import Mission, Phase
    ph = Phase(temperature_K=T, frequency_Hz=1.0, duty=duty, duration_s=age_s,
               n_periods=int(round(age_s)), line=0)
    return Mission(name=f"dc_{T:g}K", group="dc", stress_voltage_V=None,
                   phases=(ph,), age_s=age_s, path="(generated)")


def scaled(count=COUNT, seed=SEED, kit="sky130"):
    """The trap set with eta scaled to DC_TARGET_MV for 1 d DC stress at 400 K."""
    from chardrift.reference import expected_shift
    arrays = generate(count, seed)
    raw = expected_shift(trap_set(arrays, kit=kit), dc_mission(400.0, 86400.0))
    tau_c, tau_e, eta, ea_c, ea_e = arrays
    return tau_c, tau_e, eta * (DC_TARGET_MV / raw), ea_c, ea_e


def _g6(x):
    return f"{x:.6g}"


def _components_text():
    """Header lines of the time distribution, shared by both populations."""
    lines = [f"#     {name}: weight {w}, mean ({mean[0]}, {mean[1]}), sd ({sd[0]}, {sd[1]}), correlation {rho}"
             for name, w, mean, sd, rho in COMPONENTS]
    return lines + [f"#   truncated to 1e{LOG_TAU_RANGE[0]:g} s .. 1e{LOG_TAU_RANGE[1]:g} s;"]


def _write_file(path, head, arrays, kit="sky130"):
    """The header lines, then the lines the loader reads, the column line and one row per trap."""
    tau_c, tau_e, eta, ea_c, ea_e = arrays
    lines = head + [
        f"# device: {KITS[kit].device}, NBTI (PMOS gate low)",
        f"# T0_K: {T0:g}",
        f"# stress_voltage_V: {KITS[kit].stress_voltage_V:g}",
        f"# tau_perm_s: {TAU_PERM:g}",
        "# a trap is permanent when tau_e at T0 exceeds tau_perm (a fixed flag of the trap)",
        "tau_c_s,tau_e_s,eta_mV,ea_c_eV,ea_e_eV",
    ]
    rows = "\n".join(",".join(map(_g6, r)) for r in zip(tau_c, tau_e, eta, ea_c, ea_e))
    from chardrift.fileio import write_atomic
    write_atomic(path, "\n".join(lines) + "\n" + rows + "\n")


def write(path, arrays, count, seed, kit="sky130"):
    eta = arrays[2]
    command = "tools/make_traps.py" + ("" if kit == "sky130" else f" --kit {kit}")
    target = f"1 d DC stress at 400 K expects {DC_TARGET_MV:g} mV"
    if kit == "sky130":
        scale = [f"#   eta exponential, mean {eta.mean():.6g} mV (scaled: {target});"]
    else:
        scale = [f"#   eta exponential, mean {eta.mean():.6g} mV (scaled to the sky130 set's target, an assumed",
                 f"#   scale: {target});"]
    lines = [
        f"# Trap set for NBTI of {KITS[kit].device}: generated by {command}",
        f"# (numpy Generator(PCG64({seed})), {count} traps). Not to be edited: run the tool to write it again.",
        "# ASSUMED distribution, not fitted to any measurement (method description, Trap set):",
        "#   (log10 tau_c, log10 tau_e) at T0 from two bivariate normal components,",
    ] + _components_text() + scale + [
        f"#   ea_c normal ({EA_C_EV[0]}, sd {EA_C_EV[1]}) eV, ea_e normal ({EA_E_EV[0]}, sd {EA_E_EV[1]}) eV,"
        f" truncated to {EA_RANGE_EV[0]}..{EA_RANGE_EV[1]} eV.",
    ]
    _write_file(path, lines, arrays, kit)


def barrier_energy(tau_s, log10_tau0, T=T0):
    """Barrier height k_B T ln(tau / tau0) in eV of a time tau_s (s) at T with attempt time
    10 ** log10_tau0 (s); not clipped."""
    return K_B_EV * T * (np.log(tau_s) - np.log(10.0) * np.asarray(log10_tau0))


def tau0_draws(count=COUNT, seed=TAU0_SEED):
    """log10 tau0 for capture and for emission, one draw each per trap, from their own generator."""
    rng = np.random.Generator(np.random.PCG64(seed))
    log_c = rng.normal(TAU0_LOG10_MEAN, TAU0_LOG10_SD, size=count)
    log_e = rng.normal(TAU0_LOG10_MEAN, TAU0_LOG10_SD, size=count)
    return log_c, log_e


def barrier(arrays, tau0_seed=TAU0_SEED):
    """The barrier population from the default arrays: same times and steps, energies from the
    times and drawn attempt times, clipped. Returns (arrays, clipped), clipped[x] = (low, high)
    counts for x in ("ea_c", "ea_e")."""
    tau_c, tau_e, eta, _, _ = arrays
    log_c, log_e = tau0_draws(tau_c.size, tau0_seed)
    out, clipped = [], {}
    for name, tau, log_tau0 in (("ea_c", tau_c, log_c), ("ea_e", tau_e, log_e)):
        ea, n_lo, n_hi = clip_energies(barrier_energy(tau, log_tau0))
        clipped[name] = (n_lo, n_hi)
        out.append(ea)
    return (tau_c, tau_e, eta, out[0], out[1]), clipped


def clip_energies(ea, limits=BARRIER_EA_RANGE_EV):
    """ea clipped to the limits, and the counts below and above them."""
    lo, hi = limits
    ea = np.asarray(ea, dtype=float)
    return np.clip(ea, lo, hi), int(np.sum(ea < lo)), int(np.sum(ea > hi))


def clipped_text(clipped, count):
    """One line per energy: counts and shares clipped at each end."""
    lo, hi = BARRIER_EA_RANGE_EV
    return [f"{name} clipped: {n_lo} below {lo:.1f} eV ({100.0 * n_lo / count:.3f}%), "
            f"{n_hi} above {hi:.1f} eV ({100.0 * n_hi / count:.3f}%), of {count} traps"
            for name, (n_lo, n_hi) in clipped.items()]


def write_barrier(path, arrays, clipped, count, seed, tau0_seed=TAU0_SEED):
    eta = arrays[2]
    lines = [
        "# Trap set for NBTI of sky130 pfet_01v8_hvt, barrier population: generated by",
        "# tools/make_traps.py --population barrier",
        f"# (times and steps: numpy Generator(PCG64({seed})), {count} traps, as the default set;",
        f"# attempt times: numpy Generator(PCG64({tau0_seed}))).",
        "# Not to be edited: run the tool to write it again.",
        "# ASSUMED relation and distribution, not fitted to any measurement (method description, Trap set):",
        "#   tau_c, tau_e, eta at T0 as in the default set (same generator and seed, same permanent flags):",
        "#   (log10 tau_c, log10 tau_e) at T0 from two bivariate normal components,",
    ] + _components_text() + [
        f"#   eta exponential, mean {eta.mean():.6g} mV (scaled with the default set's energies: there "
        f"1 d DC stress at 400 K expects {DC_TARGET_MV:g} mV);",
        "#   energies tied to the times through an attempt time, as a thermal barrier does:",
        "#     ea_x = k_B T0 ln(tau_x(T0) / tau0_x), x in {c, e},",
        f"#     log10 tau0_x normal (mean {TAU0_LOG10_MEAN:g}, sd {TAU0_LOG10_SD:g} decade), "
        "one draw for capture and one for emission per trap,",
        f"#     ea kept within {BARRIER_EA_RANGE_EV[0]:.1f}..{BARRIER_EA_RANGE_EV[1]:.1f} eV (clipped):",
    ]
    lines += ["#     " + t for t in clipped_text(clipped, count)]
    _write_file(path, lines, arrays)


def check(traps):
    from chardrift.missions import load_mission, with_duty
    from chardrift.reference import _Phases, _plan, _step_maps, expected_shift, trap_shift
    hot = load_mission(ROOT / "missions" / "hot_cycle.yaml")
    print(f"traps {len(traps)}, permanent {int(traps.permanent.sum())}, "
          f"sum eta {traps.eta_mV.sum():.4g} mV, mean eta {traps.eta_mV.mean():.4g} mV")
    for T in (300.0, 350.0, 400.0):
        dc = dc_mission(T, 86400.0)
        print(f"DC 1 d at {T:g} K: expected {expected_shift(traps, dc):.3f} mV, "
              f"trap_shift seed 11 {trap_shift(traps, dc, None, 1.0, seed=11):.3f} mV")
    for age, text in ((3600.0, "1 h"), (7 * 86400.0, "1 w"), (30 * 86400.0, "1 mo"),
                      (365 * 86400.0, "1 y")):
        print(f"DC {text} at 300 K: expected {expected_shift(traps, dc_mission(300.0, age)):.3f} mV")
    for d in (0.9, 0.5, 0.1):
        print(f"hot_cycle 1 d duty {d}: expected {expected_shift(traps, with_duty(hot, d)):.3f} mV, "
              f"trap_shift seed 11 {trap_shift(traps, hot, None, d, seed=11):.3f} mV")
    warm = load_mission(ROOT / "missions" / "warm_cycle.yaml")
    print(f"warm_cycle 1 d: expected {expected_shift(traps, warm):.3f} mV")
    # analytic seed-to-seed standard deviation at each hot_cycle report point
    times, phases, stress, keys = _plan(hot, None)
    maps = _step_maps(_Phases(traps, hot), keys)
    p = np.zeros(len(traps))
    eta2 = traps.eta_mV ** 2
    sd = np.empty(len(keys))
    for j, key in enumerate(keys):
        a, b = maps[key]
        p = a * p + b
        sd[j] = np.sqrt(np.einsum("i,i->", eta2, p * (1.0 - p)))
    j = int(np.argmax(sd))
    print(f"hot_cycle analytic seed-to-seed sd: max {sd.max():.4f} mV at t = {times[j]:g} s, "
          f"final {sd[-1]:.4f} mV")
    return sd


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--kit", choices=tuple(KITS), default="sky130",
                    help="the device and stress voltage of the set (default sky130)")
    ap.add_argument("--population", choices=("default", "barrier"), default="default",
                    help="default: energies drawn independently of the times; barrier: energies "
                         "from the times through an attempt time (sky130 only)")
    ap.add_argument("--out", default=None,
                    help="default: tests/cases/traps_sky130_pfet[_barrier].csv, or "
                         "tests/cases/traps_sg13g2_lv_pmos.csv with --kit sg13g2")
    ap.add_argument("--count", type=int, default=COUNT)
    ap.add_argument("--seed", type=int, default=None, help="default: the kit's own seed")
    ap.add_argument("--tau0-seed", type=int, default=TAU0_SEED,
                    help="seed of the attempt-time draws (barrier population)")
    ap.add_argument("--check", action="store_true", help="print expected shifts, do not write")
    args = ap.parse_args(argv)
    if args.population == "barrier" and args.kit != "sky130":
        ap.error("--population barrier: the barrier population is made for sky130 only")
    kit = KITS[args.kit]
    seed = kit.seed if args.seed is None else args.seed
    out = args.out or str(BARRIER_OUT if args.population == "barrier" else kit.out)
    arrays = scaled(args.count, seed, args.kit)
    clipped = None
    if args.population == "barrier":
        arrays, clipped = barrier(arrays, args.tau0_seed)
        for t in clipped_text(clipped, args.count):
            print(t)
    if args.check:
        check(trap_set(arrays, kit=args.kit))
        return 0
    if clipped is None:
        write(out, arrays, args.count, seed, args.kit)
    else:
        write_barrier(out, arrays, clipped, args.count, seed, args.tau0_seed)
    print(f"wrote {out}: {args.count} traps")
    return 0


if __name__ == "__main__":
    sys.exit(main())
