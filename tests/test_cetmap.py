"""CET map: binning against a hand calculation, one trap's closed form, the binning error at T0, ea at 400 K."""

import math
from pathlib import Path

import numpy as np
import pytest

from chardrift import transform
from chardrift.cetmap import as_trapset, bin_times, cet_map, grid_cells
from chardrift.reference import expected_shift, expected_trace
from chardrift.traps import load_traps

from helpers import make_mission as _mission, make_traps as _traps  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
TRAPS = ROOT / "tests" / "cases" / "traps_sky130_pfet.csv"






def test_binning_hand_calculation():
    # 8 bins a decade from 1e-9 s: cell = floor((log10 tau + 9) * 8).
    #   tau_c 1.0 -> 72.00, 1.2 -> (0.0791812 + 9) * 8 = 72.63: cell 72 for both
    #   tau_e 2.0 -> (0.3010300 + 9) * 8 = 74.41, 2.2 -> (0.3424227 + 9) * 8 = 74.74: cell 74
    # traps 1 and 2 (recoverable), eta 1 and 3 mV, share one bin:
    #   A = 4 mV
    #   tau_c = 10^((1 * 0 + 3 * 0.0791812) / 4) = 1.2^0.75 = 1.1465314 s
    #   tau_e = 10^((1 * 0.3010300 + 3 * 0.3424227) / 4) = 2^0.25 * 2.2^0.75
    #         = 1.1892071 * 1.8064128 = 2.1481990 s
    # trap 3 has trap 1's times but is permanent: a bin of its own, which keeps its own times.
    # trap 4 (1e-12 s, 5e15 s) lies outside the grid: edge cells 0 and 191.
    m = bin_times([1.0, 1.2, 1.0, 1e-12], [2.0, 2.2, 2.0, 5e15], [1.0, 3.0, 2.0, 0.5],
                  [False, False, True, False], T_K=300.0)
    assert len(m) == 3
    rec = int(np.flatnonzero(~m.permanent & (m.cell_c == 72))[0])
    assert (m.cell_c[rec], m.cell_e[rec], m.count[rec]) == (72, 74, 2)
    assert m.eta_mV[rec] == pytest.approx(4.0, rel=1e-15)
    assert m.tau_c[rec] == pytest.approx(1.1465314, rel=1e-7)
    assert m.tau_e[rec] == pytest.approx(2.1481990, rel=1e-7)
    perm = int(np.flatnonzero(m.permanent)[0])
    assert (m.cell_c[perm], m.cell_e[perm]) == (72, 74)
    assert (m.tau_c[perm], m.tau_e[perm], m.eta_mV[perm]) == (1.0, 2.0, 2.0)
    edge = int(np.flatnonzero(m.cell_c == 0)[0])
    assert (m.cell_c[edge], m.cell_e[edge]) == (0, 191)
    assert (m.tau_c[edge], m.tau_e[edge]) == (1e-12, 5e15)  # the traps' own times
    cells, n = grid_cells([1e-9, 0.99999e-8, 1e-8, 1e15 * 0.999], 8)
    assert n == 192 and cells.tolist() == [0, 7, 8, 191]


def test_committed_set_in_separate_permanent_bins():
    traps = load_traps(TRAPS)
    m = cet_map(traps)
    assert m.eta_mV.sum() == pytest.approx(traps.eta_mV.sum(), rel=1e-12)
    assert m.count.sum() == len(traps)
    assert m.eta_mV[m.permanent].sum() == pytest.approx(traps.eta_mV[traps.permanent].sum(),
                                                       rel=1e-12)
    # the flag is the trap's own: at 400 K the same traps count as permanent
    hot = cet_map(traps, 400.0)
    assert hot.count[hot.permanent].sum() == traps.permanent.sum()
    for T in (300.0, 350.0, 400.0):
        mT = cet_map(traps, T)
        print(f"map at {T:g} K: {len(mT)} bins, {int(mT.permanent.sum())} of them permanent, "
              f"at most {int(mT.count.max())} traps a bin")
    assert hot.T_K == 400.0 and np.median(hot.tau_c) < np.median(m.tau_c)


def test_map_of_one_trap_is_its_closed_form(tmp_path):
    # One trap at T0, tau_c = 40 s, tau_e = 80 s, eta = 1 mV; one period of 100 s at duty 0.5,
    # three periods:
    #   end of stress 1:   p = 1 - exp(-50/40)           = 0.7134952
    #   end of recovery 1: p = 0.7134952 * exp(-50/80)   = 0.3819065
    # and so on by the same two steps.
    trap = _traps(40.0, 80.0, 1.0)
    mission = _mission(tmp_path, [(300, 0.01, 0.5, "300s")])
    hand = []
    p = 0.0
    for _ in range(3):
        p = 1.0 - (1.0 - p) * math.exp(-50.0 / 40.0)
        hand.append(p)
        p = p * math.exp(-50.0 / 80.0)
        hand.append(p)
    assert hand[:2] == pytest.approx([0.7134952, 0.3819065], abs=1e-7)
    ea = transform.cet_trace(trap, mission, "ea")
    perm = transform.cet_trace(trap, mission, "perm")
    ref = expected_trace(trap, mission)
    assert ea.dvth_mV.tolist() == ref.dvth_mV.tolist()  # the same numbers, the same kernel
    assert ea.dvth_mV == pytest.approx(hand, rel=1e-14)
    assert perm.dvth_mV == pytest.approx(hand, rel=1e-14)
    assert ea.time_s.tolist() == ref.time_s.tolist() == [50, 100, 150, 200, 250, 300]


def test_map_equals_trap_expectation_to_binning_error_at_T0(tmp_path):
    # constant 300 K, 1 Hz, duty 0.5, 10-minute phases for a day: 288 report points.
    # Measured: largest relative difference 2.0e-5 at 8 bins a decade, 3.1e-7 at 32.
    traps = load_traps(TRAPS)
    mission = _mission(tmp_path, [(300, 1, 0.5, "10min")], age="1d")
    ref = expected_trace(traps, mission).dvth_mV
    err = {}
    for bpd in (8, 32):
        ea = transform.cet_trace(traps, mission, "ea", bins_per_decade=bpd).dvth_mV
        perm = transform.cet_trace(traps, mission, "perm", bins_per_decade=bpd).dvth_mV
        assert np.abs(ea - perm).max() < 1e-9  # one map at T0: ea and perm coincide
        err[bpd] = float(np.max(np.abs(ea / ref - 1.0)))
    print(f"map against the trap expectation: largest relative difference {err[8]:.2e} at 8 "
          f"bins a decade, {err[32]:.2e} at 32")
    assert err[8] < 1e-4
    assert err[32] < err[8] / 10.0  # the difference is the binning: it shrinks with the bins


def test_ea_and_perm_same_trace_at_T0(tmp_path):
    # no temperature change, several stresses at 300 K: a fine trace (every half period) and a
    # coarse one; the second phase changes duty at the same temperature (the state carries over)
    traps = load_traps(TRAPS)
    for phases, age in (([(300, 1, 0.5, "10s"), (300, 1, 0.9, "20s"), (300, 2, 0.3, "5s")], "200s"),
                        ([(300, 1, 0.5, "1h"), (300, 10, 0.9, "2h")], "30h")):
        mission = _mission(tmp_path, phases, age=age)
        ea = transform.cet_trace(traps, mission, "ea")
        perm = transform.cet_trace(traps, mission, "perm")
        assert ea.time_s.tolist() == perm.time_s.tolist()
        assert ea.stress.tolist() == perm.stress.tolist()
        assert np.abs(ea.dvth_mV - perm.dvth_mV).max() < 1e-9
        assert transform.cet_shift(traps, mission, None, None, "perm") == pytest.approx(
            float(ea.dvth_mV[-1]), abs=1e-9)


def test_perm_at_constant_temperature_is_the_exact_map_at_that_temperature(tmp_path):
    traps = load_traps(TRAPS)
    mission = _mission(tmp_path, [(375, 1, 0.5, "1h"), (375, 1, 0.9, "2h")], age="30h")
    perm = transform.cet_trace(traps, mission, "perm")
    at_T = as_trapset(cet_map(traps, 375.0), 0.0, 0.0, 300.0, -1.8, "(map at 375 K)")
    exact = expected_trace(at_T, mission)
    assert np.abs(perm.dvth_mV - exact.dvth_mV).max() < 1e-9


def test_ea_at_400K_scales_a_bin_by_the_hand_arrhenius_factor(tmp_path):
    # two traps, eta 1 and 3 mV; ea_c 0.6 and 0.8 eV, ea_e 0.5 and 0.3 eV:
    #   eta-weighted means <ea_c> = (0.6 + 3 * 0.8) / 4 = 0.75 eV, <ea_e> = (0.5 + 3 * 0.3) / 4 = 0.35 eV
    # at 400 K: 1/400 - 1/300 = -1/1200 per K
    #   capture:  0.75 / 8.617333262e-5 = 8703.3886 K; / 1200 = 7.2528238; exp(-7.2528238) = 7.0817181e-4
    #   emission: 0.35 / 8.617333262e-5 = 4061.5813 K; / 1200 = 3.3846511; exp(-3.3846511) = 3.3889464e-2
    traps = _traps([1.0, 1e3], [2.0, 1e5], [1.0, 3.0], [0.6, 0.8], [0.5, 0.3])
    assert transform.mean_energies(traps) == pytest.approx((0.75, 0.35), rel=1e-15)
    ea_set = transform.model(traps).ea_trapset()
    tc, te = ea_set.times_at(400.0)
    for j in range(2):
        assert tc[j] / ea_set.tau_c[j] == pytest.approx(7.0817181e-4, rel=1e-7)
        assert te[j] / ea_set.tau_e[j] == pytest.approx(3.3889464e-2, rel=1e-7)
    # the trace at 400 K: each bin (here one trap each) with the scaled times, from the map at T0
    mission = _mission(tmp_path, [(400, 0.01, 0.5, "100s")])
    tr = transform.cet_trace(traps, mission, "ea")
    hand = 0.0
    for k, (tau_c, tau_e, eta) in enumerate(((1.0, 2.0, 1.0), (1e3, 1e5, 3.0))):
        p = 1.0 - math.exp(-50.0 / (tau_c * 7.0817181e-4))
        hand += eta * p * math.exp(-50.0 / (tau_e * 3.3889464e-2))
    assert tr.dvth_mV[-1] == pytest.approx(hand, rel=1e-6)
    # trap 2 on its own energies (0.8, 0.3) would differ: the mean is what ea uses
    own = expected_shift(traps, mission)
    assert abs(own - tr.dvth_mV[-1]) > 1e-3
