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

from typing import NamedTuple

import numpy as np

from .errors import RunFailed
from .missions import check_stress_voltage, schedule, with_duty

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

class _Phases:
    """Per phase: the trap times at its temperature and its maps, computed once."""

    def __init__(self, traps, mission):
        self.traps = traps
        self.mission = mission
        self._times = {}
        self._maps = {}

    def times(self, k):
        T = self.mission.phases[k].temperature_K
        if T not in self._times:
            self._times[T] = self.traps.times_at(T)
        return self._times[T]

    def period(self, k):
        if ("p", k) not in self._maps:
            ph = self.mission.phases[k]
            tc, te = self.times(k)
            self._maps[("p", k)] = period_map(tc, te, ph.duty, ph.period_s)
        return self._maps[("p", k)]

    def periods(self, k, n):
        key = ("n", k, n)
        if key not in self._maps:
            self._maps[key] = power_map(*self.period(k), n)
        return self._maps[key]

    def stress(self, k):
        if ("s", k) not in self._maps:
            ph = self.mission.phases[k]
            self._maps[("s", k)] = stress_half(self.times(k)[0], ph.duty, ph.period_s)
        return self._maps[("s", k)]

    def recovery(self, k):
        if ("r", k) not in self._maps:
            ph = self.mission.phases[k]
            self._maps[("r", k)] = recovery_half(self.times(k)[1], ph.duty, ph.period_s)
        return self._maps[("r", k)]

    def to_last_stress(self, k, n):
        """n - 1 whole periods, then the stress half of the last one."""
        key = ("ls", k, n)
        if key not in self._maps:
            self._maps[key] = compose(self.periods(k, n - 1), self.stress(k))
        return self._maps[key]


def mission_map(traps, mission, age_s=None):
    """The whole mission up to the age as one map per trap, with one pass raised to its power."""
    ph = _Phases(traps, mission)
    cycle, m, tail = schedule(mission, age_s)
    one = np.ones(len(traps))
    M = (one, np.zeros(len(traps)))
    for k, n in cycle:
        M = compose(M, ph.periods(k, n))
    M = power_map(*M, m)
    for k, n in tail:
        M = compose(M, ph.periods(k, n))
    return M


def occupancy(traps, mission, age_s=None):
    """Exact probability that each trap is charged at the age, from empty at time 0."""
    return mission_map(traps, mission, age_s)[1]


def _plan(mission, age_s):
    """Report points: (time_s, phase, stress, map key) in order."""
    cycle, m, tail = schedule(mission, age_s)
    total = m * sum(n for _, n in cycle) + sum(n for _, n in tail)
    fine = total <= FINE_LIMIT
    instances = [seg for _ in range(m) for seg in cycle] + list(tail)
    times, phases, stress, keys = [], [], [], []
    t = 0.0
    for k, n in instances:
        p = mission.phases[k]
        P = p.period_s
        if fine:
            for i in range(n):
                times += [t + (i + p.duty) * P, t + (i + 1) * P]
                phases += [k, k]
                stress += [1, 0]
                keys += [("s", k), ("r", k)]
        else:
            times += [t + (n - 1 + p.duty) * P, t + n * P]
            phases += [k, k]
            stress += [1, 0]
            keys += [("ls", k, n), ("r", k)]
        t += n * P
    return (np.array(times), np.array(phases, dtype=np.int64), np.array(stress, dtype=np.int8),
            keys)


def _step_maps(ph, keys):
    maps = {}
    for key in keys:
        if key in maps:
            continue
        if key[0] == "s":
            maps[key] = ph.stress(key[1])
        elif key[0] == "r":
            maps[key] = ph.recovery(key[1])
        else:
            maps[key] = ph.to_last_stress(key[1], key[2])
    return maps


def _trace(traps, mission, age_s, seed):
    check_stress_voltage(mission, traps)
    times, phases, stress, keys = _plan(mission, age_s)
    ph = _Phases(traps, mission)
    maps = _step_maps(ph, keys)
    temps = np.array([p.temperature_K for p in mission.phases])[phases]
    eta = traps.eta_mV
    dv = np.empty(len(keys))
    if seed is None:  # expectation
        p = np.zeros(len(traps))
        for j, key in enumerate(keys):
            a, b = maps[key]
            p = a * p + b
            dv[j] = _wsum(eta, p)
    else:
        # transition probabilities: from empty B, from full A + B
        probs = {key: (b, np.minimum(a + b, 1.0) - b) for key, (a, b) in maps.items()}
        rng = np.random.Generator(np.random.PCG64(seed))
        n = len(traps)
        full = np.zeros(n, dtype=bool)
        state = np.zeros(n)  # 1.0 charged, 0.0 empty
        u = np.empty(n)
        q = np.empty(n)
        for j, key in enumerate(keys):
            q0, dq = probs[key]
            np.multiply(state, dq, out=q)
            np.add(q, q0, out=q)  # B, or A + B where charged
            rng.random(out=u)
            np.less(u, q, out=full)
            np.copyto(state, full)
            dv[j] = _wsum(eta, state)
    return Trace(times, phases, temps, stress, dv)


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
    ph = _Phases(traps, mission)
    cycle, passes, tail = schedule(mission, age_s)
    rest = list(tail)
    if not rest:
        passes -= 1
        rest = list(cycle)
    one = np.ones(len(traps))
    M = (one, np.zeros(len(traps)))
    for k, n in cycle:
        M = compose(M, ph.periods(k, n))
    M = power_map(*M, passes)
    for k, n in rest[:-1]:
        M = compose(M, ph.periods(k, n))
    k, n = rest[-1]
    return compose(M, ph.to_last_stress(k, n)), ph.recovery(k)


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
