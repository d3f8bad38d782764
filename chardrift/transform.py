"""Temperature transformations of the CET map (`ea`, `perm`), and the traces and shifts they give.

The two methods are the project's formulation of the two transformations that "Mission Scenario
Aware Analysis of Threshold Voltage Degradation" names in Section 5.2.5.3 (Sections 5.2.5.1 and
5.2.5.2, which define them, are not in our copy). Equations: doc/method.md, "CET map" and the
sections after it.

ea   One CET map at T0. At temperature T every bin's capture time is multiplied by
     arrhenius(<ea_c>, T) and every emission time by arrhenius(<ea_e>, T), where <ea_x> is the
     eta-weighted mean activation energy of the whole trap set. Occupancies carry over bin by bin
     at a temperature change. The bins then evolve exactly as traps do, so the reference's
     kernels run on them (`reference.expected_trace`, `mission_map`, with the closed-form power
     of one mission cycle).

perm One CET map per phase temperature, binned from the trap set at that temperature (each trap
     scaled by its own energies), permanent and recoverable traps in separate bins (the trap's
     fixed flag). dVth_perm(p) = sum over permanent bins of A_k p_k. At a change T_a -> T_b the
     phase starts from the whole state of a fresh map at T_b under the new phase's stress after
     t_eq >= 0, where t_eq gives the same dVth_perm; t_eq = n_eq P is a real number of periods,
     with the fresh state after n periods p_k(n) = b_k (1 - a_k^n) / (1 - a_k), the exact state
     at the end of n whole periods and, between them, the same closed form (monotone in n).
     dVth_perm(t) of each phase kind (temperature, frequency, duty) is tabulated once on a log
     time grid; t_eq is bracketed in the table, narrowed by BISECTION_STEPS bisection steps on the
     exact dVth_perm, and read by linear interpolation in the last bracket (`invert_table`).
     dVth_perm 0: a fresh start. A target above the table's last value is a PermBeyondReach (a
     RunFailed) naming the mission, the phase and both values. perm steps every transition; at a phase change
     without a temperature change the state carries over bin by bin (the same map).

Public: cet_trace(traps, mission, method, age_s=None) -> reference.Trace, and
cet_shift(traps, mission, age_s, duty, method) -> float mV, called as reference.trap_shift is.
"""

import math
import weakref
from bisect import bisect_left, bisect_right
from typing import NamedTuple

import numpy as np

from .cetmap import BINS_PER_DECADE, T_MAX_S, T_MIN_S, as_trapset, cet_map
from .errors import RunFailed
from .missions import check_stress_voltage, segments, with_duty
from .reference import (Trace, compose, expected_shift, expected_trace, last_period_expectation,
                        period_map, phase_kinds, point_temperatures, power_map, recovery_half,
                        report_count, report_points, stress_half)

METHODS = ("ea", "perm")

TABLE_PER_DECADE = 64  # points a decade of the dVth_perm(t) table
TABLE_T_MIN_S = T_MIN_S  # the table spans the map's own time range, and t = 0
TABLE_T_MAX_S = T_MAX_S
BISECTION_STEPS = 4  # fixed count inside the table's bracketing interval
KINDS_KEPT = 32  # phase kinds kept per trap set (about 5 MB each)

# F(m) = sum w (1 - exp(-lam m)): where x = lam m < _X_LOW by the series of 1 - exp(-x) to x^20
# (the first term left out, x^21/21!, is below 2e-20 at x = 1); where x > _X_HIGH, 1 - exp(-x)
# is 1 in double precision (exp(-37) = 8.5e-17); in between, exp itself.
_X_LOW = 1.0
_X_HIGH = 37.0
_TERMS = 20
_CHUNK = 256


def _wsum(w, x):
    """sum w*x without BLAS (a threaded BLAS dot is slow on a loaded machine)."""
    return float(np.einsum("i,i->", w, x))


class ExpSum:
    """F(m) = sum_k w_k (1 - exp(-lam_k m)) for m >= 0, to rounding, at one m or at many.

    The terms are sorted by lam; at a given m only those with 1 <= lam m <= 37 need exp, the
    others are suffix sums of w (saturated) and prefix sums of w lam^j (the series to j = 20,
    summed by Horner's rule, so that no power of m is formed on its own). At many m the values
    are taken in chunks of sorted m spanning at most a factor 2, so that every exp term has
    lam m >= 0.5 and 1 - exp(-lam m) keeps its digits.
    """

    def __init__(self, w, lam):
        w = np.asarray(w, dtype=np.float64)
        lam = np.asarray(lam, dtype=np.float64)
        order = np.argsort(lam, kind="stable")
        self.lam = np.ascontiguousarray(lam[order])
        self.w = np.ascontiguousarray(w[order])
        self._lam_list = self.lam.tolist()
        n = self.lam.size
        # suffix sums: ws[i] = sum_{k >= i} w_k (from the right, so a short tail keeps its digits)
        self.ws = np.zeros(n + 1)
        self.ws[:n] = np.cumsum(self.w[::-1])[::-1]
        self._ws_list = self.ws.tolist()
        # series prefix sums, highest power first (Horner's rule):
        # P[i, TERMS - j] = (-1)^(j+1) / j! * sum_{k < i} w_k lam_k^j, j = 1 .. TERMS
        self.P = np.zeros((n + 1, _TERMS))
        pw = self.w.copy()
        with np.errstate(under="ignore"):
            for j in range(1, _TERMS + 1):
                pw = pw * self.lam
                self.P[1:, _TERMS - j] = np.cumsum(pw) * ((-1.0) ** (j + 1) / math.factorial(j))
        self._buf = np.empty(n)

    @property
    def limit(self):
        """F at m -> infinity: sum of w."""
        return float(self.ws[0])

    def __call__(self, m):
        m = float(m)
        if m <= 0.0:
            return 0.0
        i0 = bisect_left(self._lam_list, _X_LOW / m)
        i1 = bisect_right(self._lam_list, _X_HIGH / m)
        s = self._ws_list[i0]
        if i1 > i0:
            buf = self._buf[:i1 - i0]
            np.multiply(self.lam[i0:i1], -m, out=buf)
            np.exp(buf, out=buf)
            s -= float(np.dot(self.w[i0:i1], buf))
        if i0:
            acc = 0.0
            for c in self.P[i0].tolist():
                acc = acc * m + c
            s += acc * m
        return s

    def many(self, ms):
        """F at every m of an array (any order)."""
        ms = np.asarray(ms, dtype=np.float64)
        out = np.zeros(ms.shape)
        pos = ms > 0.0
        if not pos.any():
            return out
        mpos = ms[pos]
        order = np.argsort(mpos, kind="stable")
        mm = mpos[order]
        res = np.empty(mm.size)
        c0 = 0
        while c0 < mm.size:
            # a chunk spans at most a factor 2 in m, so that every exp term has lam m >= 0.5
            c1 = min(c0 + _CHUNK, int(np.searchsorted(mm, 2.0 * mm[c0], side="right")))
            c = mm[c0:c1]
            i0 = int(np.searchsorted(self.lam, _X_LOW / c[-1], side="left"))
            i1 = int(np.searchsorted(self.lam, _X_HIGH / c[0], side="right"))
            r = np.full(c.size, self.ws[i0])
            if i1 > i0:
                E = np.exp(np.multiply.outer(-c, self.lam[i0:i1]))
                r -= np.einsum("ij,j->i", E, self.w[i0:i1])
            if i0:
                acc = np.zeros(c.size)
                for coef in self.P[i0].tolist():
                    acc = acc * c + coef
                r += acc * c
            res[c0:c1] = r
            c0 = c1
        back = np.empty(mm.size)
        back[order] = res
        out[pos] = back
        return out


def invert_table(t_grid, v_grid, target, exact, steps=BISECTION_STEPS):
    """t with exact(t) = target, for a non-decreasing function tabulated as (t_grid, v_grid).

    The table brackets the target (v[i-1] < target <= v[i]); `steps` bisection steps on `exact`
    narrow the bracket; the result is the linear interpolation in the last bracket, monotone in
    the target. A target at or below v[0] gives t[0]; above v[-1] it is a ValueError (the caller
    names the case).
    """
    n = len(v_grid)
    i = bisect_left(v_grid, target)
    if i == 0:
        return float(t_grid[0])
    if i >= n:
        raise ValueError(f"target {target!r} above the table's last value {v_grid[-1]!r}")
    lo, hi = float(t_grid[i - 1]), float(t_grid[i])
    vlo, vhi = float(v_grid[i - 1]), float(v_grid[i])
    for _ in range(steps):
        mid = 0.5 * (lo + hi)
        vm = exact(mid)
        if vm < target:
            lo, vlo = mid, vm
        else:
            hi, vhi = mid, vm
    if vhi <= vlo:
        return hi
    return lo + (hi - lo) * min(1.0, max(0.0, (target - vlo) / (vhi - vlo)))


def table_grid(per_decade=TABLE_PER_DECADE, t_min_s=TABLE_T_MIN_S, t_max_s=TABLE_T_MAX_S):
    """t = 0, then a log grid from t_min_s to t_max_s with per_decade points a decade."""
    decades = math.log10(t_max_s / t_min_s)
    k = int(round(decades * per_decade))
    return np.concatenate([[0.0], t_min_s * 10.0 ** (np.arange(k + 1) / per_decade)])


class PhaseKind:
    """One map (bins at one temperature) under one square stress (frequency, duty).

    a_k = exp(-lam_k), lam_k = d P / tau_c,k + (1 - d) P / tau_e,k (`reference.period_map`);
    the fresh state after m periods is p_k(m) = s_k (1 - exp(-lam_k m)), s_k = b_k / (1 - a_k).
    """

    def __init__(self, cmap, frequency_Hz, duty):
        self.map = cmap
        self.T_K = cmap.T_K
        self.frequency_Hz = float(frequency_Hz)
        self.duty = float(duty)
        P = 1.0 / self.frequency_Hz
        d = self.duty
        self.a, self.b = period_map(cmap.tau_c, cmap.tau_e, d, P)
        self.lam = d * P / cmap.tau_c + (1.0 - d) * P / cmap.tau_e  # the exponent of a
        one_minus_a = -np.expm1(-self.lam)
        with np.errstate(divide="ignore", invalid="ignore"):
            self.steady = np.where(one_minus_a > 0.0, self.b / one_minus_a, 0.0)
        A = cmap.eta_mV
        perm = cmap.permanent
        self.eta_mV = A
        self.permanent = perm
        self.perm_sum = ExpSum(A[perm] * self.steady[perm], self.lam[perm])
        self.end_sum = ExpSum(A * self.steady, self.lam)
        es, bs = stress_half(cmap.tau_c, d, P)  # exp(-x), 1 - exp(-x)
        self.stress_const = _wsum(A, bs)
        self.stress_sum = ExpSum(A * es * self.steady, self.lam)
        self.table_t = table_grid()
        v = self.perm_sum.many(self.table_t * self.frequency_Hz)
        self.table_v = np.maximum.accumulate(v)  # non-decreasing (rounding only)
        self._table_v_list = self.table_v.tolist()

    # fresh start after m periods (m real >= 0)
    def dvth_perm(self, m):
        return self.perm_sum(m)

    def end_value(self, m):
        """Total dVth after m periods (end of a recovery half)."""
        return self.end_sum(m)

    def fresh(self, m):
        """The whole state (every bin) after m periods from empty."""
        return self.steady * -np.expm1(-self.lam * float(m))

    def t_eq(self, target):
        """Time (s) of a fresh start with dVth_perm = target; ValueError above the table."""
        f = self.frequency_Hz
        return invert_table(self.table_t, self._table_v_list, target,
                            lambda t: self.perm_sum(t * f))


class Transition(NamedTuple):
    instance: int  # index of the phase instance that starts at the change
    phase: int  # its index in mission.phases
    T_from_K: float
    T_to_K: float
    dvth_perm_before_mV: float
    dvth_perm_after_mV: float
    t_eq_s: float


class _Model:
    """CET maps and phase kinds of one trap set, made once."""

    def __init__(self, traps, bins_per_decade):
        self.traps = traps
        self.bins_per_decade = bins_per_decade
        self._maps = {}
        self._kinds = {}
        self._ea = None

    def map_at(self, T_K):
        """The CET map at a temperature; the last KINDS_KEPT maps are kept."""
        T = float(T_K)
        m = self._maps.pop(T, None)
        if m is None:
            m = cet_map(self.traps, T, self.bins_per_decade)
        self._maps[T] = m  # most recent last
        while len(self._maps) > KINDS_KEPT:
            self._maps.pop(next(iter(self._maps)))
        return m

    def ea_trapset(self):
        if self._ea is None:
            t = self.traps
            ea_c, ea_e = mean_energies(t)
            self._ea = as_trapset(self.map_at(t.T0), ea_c, ea_e, t.T0, t.stress_voltage_V,
                                  f"{t.path} (CET map, ea)")
        return self._ea

    def kind(self, T_K, frequency_Hz, duty):
        """The phase kind (its table made once); the last KINDS_KEPT kinds are kept."""
        key = (float(T_K), float(frequency_Hz), float(duty))
        k = self._kinds.pop(key, None)
        if k is None:
            k = PhaseKind(self.map_at(T_K), frequency_Hz, duty)
        self._kinds[key] = k  # most recent last
        while len(self._kinds) > KINDS_KEPT:
            self._kinds.pop(next(iter(self._kinds)))
        return k


_MODELS = {}


def model(traps, bins_per_decade=BINS_PER_DECADE):
    """The maps of a trap set, kept while the trap set lives."""
    key = (id(traps), int(bins_per_decade))
    hit = _MODELS.get(key)
    if hit is not None and hit[0]() is traps:
        return hit[1]
    m = _Model(traps, int(bins_per_decade))
    _MODELS[key] = (weakref.ref(traps), m)
    for k in [k for k, (ref, _) in _MODELS.items() if ref() is None]:
        del _MODELS[k]
    return m


def mean_energies(traps):
    """Eta-weighted mean activation energies (ea_c, ea_e) of the whole trap set, eV."""
    w = traps.eta_mV
    total = float(np.sum(w))
    return _wsum(w, traps.ea_c) / total, _wsum(w, traps.ea_e) / total


# ---- perm: stepping every transition ----

class _Lazy:
    """A fresh start of `kind` after m periods (the state is p(m), never built unless needed)."""
    __slots__ = ("kind", "m")

    def __init__(self, kind, m):
        self.kind = kind
        self.m = m


class _Vector:
    """An explicit state over the bins of the map at temperature T."""
    __slots__ = ("map", "p")

    def __init__(self, cmap, p):
        self.map = cmap
        self.p = p


def _dvth_perm(state):
    if isinstance(state, _Lazy):
        return state.kind.dvth_perm(state.m)
    perm = state.map.permanent
    return _wsum(state.map.eta_mV[perm], state.p[perm])


class PermBeyondReach(RunFailed):
    """perm stopped: at a temperature change the dVth_perm to carry over lies above the last value
    of the new temperature's fresh-start table, so no equivalent time exists. A RunFailed (exit 1
    for `mission` and `char`); `compare` lists it as a miss of the mission and method."""


def _range_error(mission, k, T_from, kind, target):
    ph = mission.phases[k]
    return PermBeyondReach(
        f"perm: mission {mission.name}, phases[{k}] (line {ph.line}) at the change "
        f"{T_from:g} K -> {kind.T_K:g} K: dVth_perm {target:.6f} mV exceeds {kind.table_v[-1]:.6f} mV, "
        f"the last value of the table of a fresh map at {kind.T_K:g} K, {kind.frequency_Hz:g} Hz, "
        f"duty {kind.duty:g} (t up to {kind.table_t[-1]:g} s)")


class _Points:
    """What perm leaves at each report point: the fresh-start sum to take (kind number and m), or
    the value itself where the state was stepped bin by bin."""

    def __init__(self, count):
        self.kind = np.full(count, -1, dtype=np.int32)
        self.m = np.zeros(count)
        self.value = np.full(count, np.nan)
        self.kinds = {}  # (T, f, duty) -> kind number


def _perm_run(mdl, mission, age_s, report, record=False):
    """Step the mission under perm.

    Returns (state, transitions, points). With `report`, points is a _Points with a slot per
    report point, in the order of `reference.report_steps`. With `record`, transitions lists
    every temperature change.
    """
    fine, count = report_count(mission, age_s)
    rows = mission.phases.row
    kinds = phase_kinds(mission)
    state = None
    T_cur = None
    transitions = []
    points = _Points(count) if report else None
    pos = 0
    for inst, (k, n) in enumerate(segments(mission, age_s)):
        key = kinds[rows[k]]
        T, f, duty = key
        kind = mdl.kind(T, f, duty)
        if state is None:
            state = _Lazy(kind, 0.0)
        elif T != T_cur:
            before = _dvth_perm(state)
            if before <= 0.0:
                t_eq = 0.0
            else:
                try:
                    t_eq = kind.t_eq(before)
                except ValueError:
                    raise _range_error(mission, k, T_cur, kind, before) from None
            state = _Lazy(kind, t_eq * kind.frequency_Hz)
            if record:
                transitions.append(Transition(inst, k, T_cur, T, before, kind.dvth_perm(state.m), t_eq))
        elif isinstance(state, _Lazy) and state.kind is not kind:
            # same temperature, another stress: the state carries over bin by bin
            state = _Vector(kind.map, state.kind.fresh(state.m))
        T_cur = T
        if report and pos + (2 * n if fine else 2) > count:
            raise RunFailed(f"perm: mission {mission.name} has more report points than the {count} counted")

        if isinstance(state, _Lazy):
            m0 = state.m
            if report:
                number = points.kinds.setdefault(key, len(points.kinds))
                if fine:
                    j = np.arange(n, dtype=np.float64)
                    points.kind[pos:pos + 2 * n] = number
                    points.m[pos:pos + 2 * n:2] = m0 + j
                    points.m[pos + 1:pos + 2 * n:2] = m0 + j + 1.0
                else:
                    points.kind[pos:pos + 2] = number
                    points.m[pos] = m0 + n - 1.0
                    points.m[pos + 1] = m0 + n
            state.m = m0 + n
        else:
            p = state.p
            A = kind.eta_mV
            smap = stress_half(kind.map.tau_c, kind.duty, 1.0 / kind.frequency_Hz)
            rmap = recovery_half(kind.map.tau_e, kind.duty, 1.0 / kind.frequency_Hz)
            if fine:
                for i in range(n):
                    p = smap[0] * p + smap[1]
                    if report:
                        points.value[pos + 2 * i] = _wsum(A, p)
                    p = rmap[0] * p
                    if report:
                        points.value[pos + 2 * i + 1] = _wsum(A, p)
            else:
                a, b = compose(power_map(kind.a, kind.b, n - 1), smap)
                p = a * p + b
                if report:
                    points.value[pos] = _wsum(A, p)
                p = rmap[0] * p
                if report:
                    points.value[pos + 1] = _wsum(A, p)
            state.p = p
        pos += 2 * n if fine else 2
    if report and pos != count:
        raise RunFailed(f"perm: mission {mission.name} has {pos} report points, not the {count} counted")
    return state, transitions, points


def _final_value(state):
    if isinstance(state, _Lazy):
        return state.kind.end_value(state.m)
    return _wsum(state.map.eta_mV, state.p)


def perm_transitions(traps, mission, age_s=None, bins_per_decade=BINS_PER_DECADE):
    """Every temperature change of a perm run: dVth_perm before and after, and t_eq."""
    check_stress_voltage(mission, traps)
    _, transitions, _ = _perm_run(model(traps, bins_per_decade), mission, age_s, report=False,
                                  record=True)
    return transitions


def _perm_trace(traps, mission, age_s, bins_per_decade):
    mdl = model(traps, bins_per_decade)
    times, phases, stress = report_points(mission, age_s)
    _, _, points = _perm_run(mdl, mission, age_s, report=True)
    dv = points.value

    # fresh-start sums of each kind in one call, the points in their order
    order = np.argsort(points.kind, kind="stable")
    bounds = np.searchsorted(points.kind[order], np.arange(len(points.kinds) + 1))
    for (T, f, duty), number in points.kinds.items():
        kind = mdl.kind(T, f, duty)
        idx = order[bounds[number]:bounds[number + 1]]
        is_s = stress[idx] == 1
        if is_s.any():
            dv[idx[is_s]] = kind.stress_const + kind.stress_sum.many(points.m[idx[is_s]])
        if (~is_s).any():
            dv[idx[~is_s]] = kind.end_sum.many(points.m[idx[~is_s]])
    if np.isnan(dv).any():
        raise RunFailed(f"perm: a report point of mission {mission.name} was not computed")
    return Trace(times, phases, point_temperatures(mission, phases), stress, dv)


def _check_method(method):
    if method not in METHODS:
        raise ValueError(f"unknown CET method {method!r} (use one of {', '.join(METHODS)})")


def cet_trace(traps, mission, method, age_s=None, bins_per_decade=BINS_PER_DECADE):
    """The CET map's trace of a mission under `method` ('ea' or 'perm'), at the report points of
    the reference (`reference.trap_trace`): the same Trace namedtuple. age_s None: the
    mission's own age."""
    _check_method(method)
    check_stress_voltage(mission, traps)
    if method == "ea":
        return expected_trace(model(traps, bins_per_decade).ea_trapset(), mission, age_s)
    return _perm_trace(traps, mission, age_s, bins_per_decade)


def cet_shift(traps, mission, age_s, duty, method, bins_per_decade=BINS_PER_DECADE):
    """dVth (mV) of the CET map under `method` at the age, called as `reference.trap_shift` is.

    duty None: every phase keeps its own duty; a number: every phase's duty is replaced by it
    (a PMOS's own stress duty, 0 to 1). age_s None: the mission's own age.
    """
    _check_method(method)
    check_stress_voltage(mission, traps)
    if duty is not None:
        mission = with_duty(mission, duty)
    mdl = model(traps, bins_per_decade)
    if method == "ea":
        return expected_shift(mdl.ea_trapset(), mission, age_s)
    state, _, _ = _perm_run(mdl, mission, age_s, report=False)
    return _final_value(state)


def ea_last_period(traps, mission, age_s=None, bins_per_decade=BINS_PER_DECADE):
    """(end of the last stress half, value at the age) of the ea map in mV, by the closed form of
    the mission cycle, with no report points in between."""
    check_stress_voltage(mission, traps)
    return last_period_expectation(model(traps, bins_per_decade).ea_trapset(), mission, age_s)
