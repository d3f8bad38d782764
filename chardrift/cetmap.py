"""CET map: the trap set binned on a log grid of capture and emission times.

A capture/emission-time (CET) map stands for a trap population by bins on a log grid of
(tau_c, tau_e): by default 8 bins a decade in each axis from 1e-9 s to 1e15 s (192 x 192 cells).
Permanent and recoverable traps (the trap's fixed flag, `TrapSet.permanent`) fall in separate
bins, so one grid cell holds up to two bins. A bin k holds

    A_k        = sum of eta_i over its traps                                    (mV)
    tau_c,k    = 10 ** (sum_i eta_i log10 tau_c,i / A_k)   eta-weighted log-mean (s)
    tau_e,k    = 10 ** (sum_i eta_i log10 tau_e,i / A_k)

A time outside the grid counts in the edge cell of its axis; the bin's mean is still that of
the traps' own times. A bin of one trap keeps that trap's own times (10 ** log10(x) can differ
from x in the last digit). Bins whose eta sum is zero carry nothing and are left out.

The bins evolve exactly as traps do: the same affine per-period map p <- a p + b
(`reference.period_map`, with expm1), its closed-form power and the mission-cycle power
(`reference.mission_map`). `as_trapset` gives a map the form of a TrapSet, so the reference's
kernels run on bins unchanged; at constant temperature the map differs from the trap
expectation (`reference.expected_trace`) only by binning.
"""

from dataclasses import dataclass

import numpy as np

from .traps import TrapSet

BINS_PER_DECADE = 8
T_MIN_S = 1e-9
T_MAX_S = 1e15


@dataclass(frozen=True, eq=False)
class CetMap:
    tau_c: np.ndarray  # s, eta-weighted log-mean of the bin
    tau_e: np.ndarray  # s
    eta_mV: np.ndarray  # summed eta of the bin
    permanent: np.ndarray  # bool: a bin of permanent traps
    cell_c: np.ndarray  # grid index along log tau_c
    cell_e: np.ndarray  # grid index along log tau_e
    count: np.ndarray  # traps in the bin
    T_K: float  # temperature of the times
    bins_per_decade: int
    t_min_s: float
    t_max_s: float

    def __len__(self):
        return int(self.eta_mV.size)


def grid_cells(tau, bins_per_decade=BINS_PER_DECADE, t_min_s=T_MIN_S, t_max_s=T_MAX_S):
    """Grid index of each time along one axis; times outside the grid go to the edge cells."""
    n = int(round(np.log10(t_max_s / t_min_s) * bins_per_decade))
    x = (np.log10(np.asarray(tau, dtype=np.float64)) - np.log10(t_min_s)) * bins_per_decade
    return np.clip(np.floor(x), 0, n - 1).astype(np.int64), n


def bin_times(tau_c, tau_e, eta_mV, permanent, T_K, bins_per_decade=BINS_PER_DECADE,
              t_min_s=T_MIN_S, t_max_s=T_MAX_S):
    """Bin traps given by their times at one temperature (see the module text)."""
    tau_c = np.asarray(tau_c, dtype=np.float64)
    tau_e = np.asarray(tau_e, dtype=np.float64)
    eta = np.asarray(eta_mV, dtype=np.float64)
    perm = np.asarray(permanent, dtype=bool)
    ic, n = grid_cells(tau_c, bins_per_decade, t_min_s, t_max_s)
    ie, _ = grid_cells(tau_e, bins_per_decade, t_min_s, t_max_s)
    key = (perm.astype(np.int64) * n + ic) * n + ie
    keys, inv = np.unique(key, return_inverse=True)
    inv = inv.ravel()
    A = np.bincount(inv, weights=eta, minlength=keys.size)
    cnt = np.bincount(inv, minlength=keys.size)
    sc = np.bincount(inv, weights=eta * np.log10(tau_c), minlength=keys.size)
    se = np.bincount(inv, weights=eta * np.log10(tau_e), minlength=keys.size)
    keep = A > 0
    with np.errstate(divide="ignore", invalid="ignore"):
        tc = 10.0 ** (sc / A)
        te = 10.0 ** (se / A)
    # a bin of one trap keeps the trap's own times
    single = cnt == 1
    if single.any():
        first = np.zeros(keys.size, dtype=np.int64)
        first[inv] = np.arange(inv.size)  # a trap of each bin (the only one where cnt == 1)
        tc[single] = tau_c[first[single]]
        te[single] = tau_e[first[single]]
    cell_e = keys % n
    cell_c = (keys // n) % n
    return CetMap(tau_c=tc[keep], tau_e=te[keep], eta_mV=A[keep],
                  permanent=(keys // (n * n))[keep].astype(bool), cell_c=cell_c[keep],
                  cell_e=cell_e[keep], count=cnt[keep], T_K=float(T_K),
                  bins_per_decade=int(bins_per_decade), t_min_s=float(t_min_s),
                  t_max_s=float(t_max_s))


def cet_map(traps, T_K=None, bins_per_decade=BINS_PER_DECADE, t_min_s=T_MIN_S, t_max_s=T_MAX_S):
    """The CET map of a trap set at temperature T_K (None: the set's T0).

    Each trap's times are scaled to T_K with its own activation energies (`TrapSet.times_at`,
    through `traps.arrhenius`); the permanent flag is the trap's own, fixed at T0.
    """
    T = traps.T0 if T_K is None else float(T_K)
    tc, te = traps.times_at(T)
    return bin_times(tc, te, traps.eta_mV, traps.permanent, T, bins_per_decade, t_min_s, t_max_s)


def as_trapset(cmap, ea_c_eV, ea_e_eV, T0, stress_voltage_V, path):
    """The map as a TrapSet of bins with the given activation energies (scalars or per bin).

    Its times are the map's, taken as the times at T0; `times_at(T)` then scales every bin with
    `traps.arrhenius` of the given energies. The reference's kernels (`period_map`,
    `mission_map`, `expected_trace`) run on it unchanged.
    """
    n = len(cmap)
    ea_c = np.broadcast_to(np.asarray(ea_c_eV, dtype=np.float64), (n,)).copy()
    ea_e = np.broadcast_to(np.asarray(ea_e_eV, dtype=np.float64), (n,)).copy()
    return TrapSet(tau_c=cmap.tau_c.copy(), tau_e=cmap.tau_e.copy(), eta_mV=cmap.eta_mV.copy(),
                   ea_c=ea_c, ea_e=ea_e, permanent=cmap.permanent.copy(), path=path,
                   T0=float(T0), stress_voltage_V=float(stress_voltage_V))
