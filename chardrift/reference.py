"""Switching-trap reference: every trap a two-state Markov chain, sampled exactly at report points.

Trap occupancy p (probability that the trap is charged). Stress (PMOS gate low) captures with
rate 1/tau_c and emits nothing; recovery (gate high) emits with rate 1/tau_e and captures nothing:

    stress  for t:  p <- 1 - (1 - p) exp(-t / tau_c)
    recover for t:  p <- p exp(-t / tau_e)

One period P = 1/f with duty d (stress first, for d P) is the affine map p <- a p + b (`period_map`),
and n periods are its closed-form power (`power_map`); maps compose (`compose`), so one pass of a
periodic mission is one map per trap and whole passes are its power. Times at temperature T are
tau(T0) * arrhenius(ea, T) with each trap's own activation energies.

The chain of one trap between two report points has the transition probabilities
P(full | empty) = B and P(full | full) = A + B of the interval's map p <- A p + B, drawn for every
trap independently with numpy Generator(PCG64(seed)).

Report points: for a mission of at most 10,000 periods the end of every stress half and of every
recovery half; otherwise the end of the stress half and of the recovery half of the last period
of every phase instance.
"""

from collections import OrderedDict
from typing import NamedTuple

import numpy as np

from .errors import RunFailed
from .missions import (check_stress_voltage, pass_segments, schedule_parts, segment_count, segments,
                       tail_segments, total_periods, with_duty)

DEFAULT_SEED = 11
FINE_LIMIT = 10_000  # periods: up to this, every half period is reported
_SERIES_X = 1e-4  # n (1 - a) below this: the geometric sum by its series


class Trace(NamedTuple):
    time_s: np.ndarray
    phase: np.ndarray  # index into mission.phases
    temperature_K: np.ndarray
    stress: np.ndarray  # 1: end of a stress half, 0: end of a recovery half
    dvth_mV: np.ndarray


def last_stress_point(trace, mission_name):
    """Index of the end of the last stress half, the point whose shift an aged view takes."""
    stressed = np.nonzero(trace.stress == 1)[0]
    if len(stressed) == 0:
        raise RunFailed(f"mission {mission_name}: the trace has no stress half before the age")
    return int(stressed[-1])


def _wsum(w, x):
    """sum w*x without BLAS (a threaded BLAS dot is slow on a loaded machine)."""
    return float(np.einsum("i,i->", w, x))


# ---- the shared kernel: affine maps p <- a p + b, elementwise over traps (or CET bins) ----

def period_map(tau_c, tau_e, duty, period):
    """One period of a square stress: stress for duty*period, then recovery for the rest.

    Returns (a, b) of p <- a p + b with
        a = exp(-d P / tau_c) exp(-(1 - d) P / tau_e)
        b = (1 - exp(-d P / tau_c)) exp(-(1 - d) P / tau_e),
    the factor 1 - exp(-x) taken as -expm1(-x), so that tau much larger than the period keeps
    its precision. duty 1 is pure stress, duty 0 pure recovery.
    """
    xc = duty * period / np.asarray(tau_c, dtype=np.float64)
    xe = (1.0 - duty) * period / np.asarray(tau_e, dtype=np.float64)
    keep = np.exp(-xe)
    return np.exp(-(xc + xe)), -np.expm1(-xc) * keep


def geometric_sum(a, n):
    """(1 - a^n) / (1 - a) = 1 + a + ... + a^(n-1), by its series where n (1 - a) is small."""
    a = np.asarray(a, dtype=np.float64)
    n = float(n)
    e = 1.0 - a  # exact for a in [0.5, 1]
    x = n * e
    with np.errstate(divide="ignore", invalid="ignore"):
        direct = -np.expm1(n * np.log1p(-e)) / e
    # (1 - (1 - e)^n) / e = n - C(n,2) e + C(n,3) e^2 - C(n,4) e^3 + ...
    c2 = n * (n - 1.0) / 2.0
    c3 = c2 * (n - 2.0) / 3.0
    c4 = c3 * (n - 3.0) / 4.0
    series = n - c2 * e + c3 * e * e - c4 * e * e * e
    return np.where(x < _SERIES_X, series, direct)


def power_map(a, b, n):
    """n applications of p <- a p + b: (a^n, b (1 - a^n) / (1 - a))."""
    a = np.asarray(a, dtype=np.float64)
    b = np.asarray(b, dtype=np.float64)
    if n == 0:
        return np.ones_like(a), np.zeros_like(b)
    with np.errstate(divide="ignore"):
        an = np.exp(float(n) * np.log1p(-(1.0 - a)))
    return an, b * geometric_sum(a, n)


def compose(first, second):
    """The map of `first` followed by `second`."""
    a1, b1 = first
    a2, b2 = second
    return a2 * a1, a2 * b1 + b2


def stress_half(tau_c, duty, period):
    """Stress for duty*period: (exp(-x), 1 - exp(-x)), x = duty*period/tau_c."""
    x = duty * period / np.asarray(tau_c, dtype=np.float64)
    return np.exp(-x), -np.expm1(-x)


def recovery_half(tau_e, duty, period):
    """Recovery for (1 - duty)*period: (exp(-x), 0), x = (1 - duty)*period/tau_e."""
    x = (1.0 - duty) * period / np.asarray(tau_e, dtype=np.float64)
    a = np.exp(-x)
    return a, np.zeros_like(a)


# ---- missions ----

MAP_BUDGET_BYTES = 64 << 20  # maps kept between steps
MAPS_KEPT_MIN = 4


class PhaseMaps:
    """The maps of each phase kind (temperature, frequency, duty), made when first asked for.

    Maps are kept per kind, never per listed phase, up to MAP_BUDGET_BYTES (at least
    MAPS_KEPT_MIN of them), the least recently used dropped first; a dropped map is made again
    to the same bits.
    """

    def __init__(self, traps, budget=None):
        self.traps = traps
        self.budget = MAP_BUDGET_BYTES if budget is None else budget
        self._kept = OrderedDict()
        self._bytes = 0

    def _get(self, key, make):
        hit = self._kept.get(key)
        if hit is not None:
            self._kept.move_to_end(key)
            return hit
        value = make()
        self._kept[key] = value
        self._bytes += sum(x.nbytes for x in value)
        while self._bytes > self.budget and len(self._kept) > MAPS_KEPT_MIN:
            _, old = self._kept.popitem(last=False)
            self._bytes -= sum(x.nbytes for x in old)
        return value

    def times(self, T):
        return self._get(("t", T), lambda: self.traps.times_at(T))

    def period(self, kind):
        T, f, duty = kind
        return self._get(("p", kind), lambda: period_map(*self.times(T), duty, 1.0 / f))

    def periods(self, kind, n):
        return self._get(("n", kind, n), lambda: power_map(*self.period(kind), n))

    def stress(self, kind):
        T, f, duty = kind
        return self._get(("s", kind), lambda: stress_half(self.times(T)[0], duty, 1.0 / f))

    def recovery(self, kind):
        T, f, duty = kind
        return self._get(("r", kind), lambda: recovery_half(self.times(T)[1], duty, 1.0 / f))

    def to_last_stress(self, kind, n):
        """n - 1 whole periods, then the stress half of the last one."""
        return self._get(("ls", kind, n),
                         lambda: compose(self.periods(kind, n - 1), self.stress(kind)))

    def step(self, key):
        """The map of a report step's key: ("s", kind), ("r", kind) or ("ls", kind, n)."""
        if key[0] == "s":
            return self.stress(key[1])
        if key[0] == "r":
            return self.recovery(key[1])
        return self.to_last_stress(key[1], key[2])

    def draw(self, key):
        """The step's transition probabilities as (B, min(A + B, 1) - B): from empty the first,
        from full the sum of the two."""
        def make():
            a, b = self.step(key)
            return b, np.minimum(a + b, 1.0) - b
        return self._get(("q",) + key, make)


def phase_kinds(mission):
    """(temperature_K, frequency_Hz, duty) of each row of the mission's phase table."""
    return [(r[0], r[1], r[2]) for r in mission.phases.rows]


def _identity(n):
    return np.ones(n), np.zeros(n)


def mission_map(traps, mission, age_s=None):
    """The whole mission up to the age as one map per trap, with one pass raised to its power."""
    maps = PhaseMaps(traps)
    kinds = phase_kinds(mission)
    rows = mission.phases.row
    parts = schedule_parts(mission, age_s)
    M = _identity(len(traps))
    for k, n in pass_segments(mission):
        M = compose(M, maps.periods(kinds[rows[k]], n))
    M = power_map(*M, parts.passes)
    for k, n in tail_segments(mission, parts):
        M = compose(M, maps.periods(kinds[rows[k]], n))
    return M


def occupancy(traps, mission, age_s=None):
    """Exact probability that each trap is charged at the age, from empty at time 0."""
    return mission_map(traps, mission, age_s)[1]


def report_count(mission, age_s=None):
    """(fine, number of report points): fine when every half period is reported."""
    total = total_periods(mission, age_s)
    if total <= FINE_LIMIT:
        return True, 2 * total
    return False, 2 * segment_count(mission, age_s)


def report_steps(mission, age_s=None):
    """Report points in order, as (time_s, phase, stress, key) with the key of the step's map."""
    fine, _ = report_count(mission, age_s)
    kinds = phase_kinds(mission)
    rows = mission.phases.row
    t = 0.0
    for k, n in segments(mission, age_s):
        kind = kinds[rows[k]]
        duty = kind[2]
        P = 1.0 / kind[1]
        if fine:
            for i in range(n):
                yield t + (i + duty) * P, k, 1, ("s", kind)
                yield t + (i + 1) * P, k, 0, ("r", kind)
        else:
            yield t + (n - 1 + duty) * P, k, 1, ("ls", kind, n)
            yield t + n * P, k, 0, ("r", kind)
        t += n * P


def report_points(mission, age_s=None):
    """time_s, phase and stress of every report point, as arrays."""
    _, count = report_count(mission, age_s)
    times = np.empty(count)
    phases = np.empty(count, dtype=np.int64)
    stress = np.empty(count, dtype=np.int8)
    steps = report_steps(mission, age_s)
    j = -1
    for j, (t, k, s, _) in zip(range(count), steps):
        times[j] = t
        phases[j] = k
        stress[j] = s
    _check_count(mission, count, j, steps)
    return times, phases, stress


def _check_count(mission, count, last, steps):
    """The walk must end exactly at the counted number of points."""
    if last + 1 != count or next(steps, None) is not None:
        raise RunFailed(f"mission {mission.name}: the report points differ from the {count} counted")


def point_temperatures(mission, phases):
    """The temperature of each report point's phase."""
    return mission.phases.column("temperature_K")[phases]


def _trace(traps, mission, age_s, seed):
    check_stress_voltage(mission, traps)
    _, count = report_count(mission, age_s)
    times = np.empty(count)
    phases = np.empty(count, dtype=np.int64)
    stress = np.empty(count, dtype=np.int8)
    dv = np.empty(count)
    maps = PhaseMaps(traps)
    eta = traps.eta_mV
    n = len(traps)
    steps = report_steps(mission, age_s)
    j = -1
    if seed is None:  # expectation
        p = np.zeros(n)
        for j, (t, k, s, key) in zip(range(count), steps):
            a, b = maps.step(key)
            p = a * p + b
            times[j], phases[j], stress[j] = t, k, s
            dv[j] = _wsum(eta, p)
    else:
        rng = np.random.Generator(np.random.PCG64(seed))
        full = np.zeros(n, dtype=bool)
        state = np.zeros(n)  # 1.0 charged, 0.0 empty
        u = np.empty(n)
        q = np.empty(n)
        for j, (t, k, s, key) in zip(range(count), steps):
            q0, dq = maps.draw(key)
            np.multiply(state, dq, out=q)
            np.add(q, q0, out=q)  # B, or A + B where charged
            rng.random(out=u)
            np.less(u, q, out=full)
            np.copyto(state, full)
            times[j], phases[j], stress[j] = t, k, s
            dv[j] = _wsum(eta, state)
    _check_count(mission, count, j, steps)
    return Trace(times, phases, point_temperatures(mission, phases), stress, dv)


# tools/make_traps.py reads a short mission's steps through these three
def _plan(mission, age_s):
    times, phases, stress = report_points(mission, age_s)
    return times, phases, stress, [key for *_, key in report_steps(mission, age_s)]


def _Phases(traps, mission):
    return PhaseMaps(traps)


def _step_maps(maps, keys):
    return {key: maps.step(key) for key in keys}


def trap_trace(traps, mission, age_s=None, seed=DEFAULT_SEED):
    """The reference trace: one exact draw per trap and report point, seeded."""
    return _trace(traps, mission, age_s, int(seed))


def expected_trace(traps, mission, age_s=None):
    """The expectation sum eta*p at every report point (no draws)."""
    return _trace(traps, mission, age_s, None)


# ---- the last period before an age, without a trace ----

def last_period_maps(traps, mission, age_s=None):
    """Maps from empty at time 0 to the end of the last stress half before the age, and of the
    recovery half after it, with the whole passes but the last one by the closed-form power."""
    maps = PhaseMaps(traps)
    kinds = phase_kinds(mission)
    rows = mission.phases.row
    parts = schedule_parts(mission, age_s)
    passes = parts.passes
    rest = tail_segments(mission, parts)
    if not parts.whole and not parts.cut:
        passes -= 1
        rest = pass_segments(mission)
    M = _identity(len(traps))
    for k, n in pass_segments(mission):
        M = compose(M, maps.periods(kinds[rows[k]], n))
    M = power_map(*M, passes)
    last = next(rest)
    for k, n in rest:
        M = compose(M, maps.periods(kinds[rows[last[0]]], last[1]))
        last = (k, n)
    k, n = last
    return compose(M, maps.to_last_stress(kinds[rows[k]], n)), maps.recovery(kinds[rows[k]])


def last_period_expectation(traps, mission, age_s=None):
    """(end of the last stress half, value at the age) of sum eta*p in mV, as expected_trace
    reports them at those two points."""
    check_stress_voltage(mission, traps)
    (_, peak), (keep, _) = last_period_maps(traps, mission, age_s)
    return _wsum(traps.eta_mV, peak), _wsum(traps.eta_mV, keep * peak)


def last_period_draw(traps, mission, age_s=None, seed=DEFAULT_SEED):
    """(end of the last stress half, value at the age) in mV, each trap drawn once.

    The first uniform number of each trap decides whether it is charged at the end of the stress
    half (its exact occupancy there), the second whether a charged trap stays charged through
    the recovery half, so the value at the age never exceeds the peak. Both sets of numbers
    come from Generator(PCG64(seed)) and are the same at every age and duty.
    """
    check_stress_voltage(mission, traps)
    (_, peak), (keep, _) = last_period_maps(traps, mission, age_s)
    rng = np.random.Generator(np.random.PCG64(int(seed)))
    charged = rng.random(len(traps)) < peak
    held = charged & (rng.random(len(traps)) < keep)
    return _wsum(traps.eta_mV, charged.astype(np.float64)), _wsum(traps.eta_mV, held.astype(np.float64))


def trap_shift(traps, mission, age_s, duty, seed=DEFAULT_SEED):
    """Reference dVth (mV) at the age for a PMOS whose stress duty is `duty`.

    Every phase takes this duty (duty None: each phase keeps its own, for a PMOS whose duty
    differs from phase to phase). age_s None: the mission's own age. Each trap is drawn once from
    its exact occupancy at the age, with one uniform number per trap from Generator(PCG64(seed)),
    the same numbers for every duty (common random numbers): occupancy rises with the duty of
    every phase, so the shift never falls with it.
    """
    check_stress_voltage(mission, traps)
    if duty is not None:
        mission = with_duty(mission, duty)
    p = occupancy(traps, mission, age_s)
    u = np.random.Generator(np.random.PCG64(int(seed))).random(len(traps))
    return _wsum(traps.eta_mV, (u < p).astype(np.float64))


def expected_shift(traps, mission, age_s=None, duty=None):
    """The expectation sum eta*p at the age (mV); duty None keeps the mission's duties."""
    if duty is not None:
        mission = with_duty(mission, duty)
    return _wsum(traps.eta_mV, occupancy(traps, mission, age_s))
