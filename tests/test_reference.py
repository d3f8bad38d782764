"""Switching-trap reference: closed forms, hand calculations, sampling statistics, budgets."""

import dataclasses
import math
import os
import time
from concurrent.futures import ProcessPoolExecutor
from decimal import Decimal, getcontext
from pathlib import Path

import numpy as np
import pytest

from chardrift import char
from chardrift.errors import InputError
from chardrift.missions import load_mission, parse_duration, with_duty
from chardrift.reference import (expected_shift, expected_trace, geometric_sum, last_period_draw,
                                 last_period_expectation, occupancy, period_map, power_map, trap_shift,
                                 trap_trace)
from chardrift.traps import K_B_EV, TrapSet, load_traps

from helpers import make_mission as _mission, make_traps as _traps  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
TRAPS = ROOT / "tests" / "cases" / "traps_sky130_pfet.csv"
HOT = ROOT / "missions" / "hot_cycle.yaml"






# ---- the kernel ----

def test_period_map_expm1_precision_tau_1e12():
    # tau_c = tau_e = 1e12 s, period 1 s, duty 0.5: x = 0.5 / 1e12 = 5e-13 on each side.
    # b = (1 - exp(-5e-13)) exp(-5e-13) = 4.99999999999625e-13 (50-digit decimal below);
    # 1 - exp(-5e-13) in plain float is 5.0004e-13, 9e-5 off: expm1 keeps the digits.
    getcontext().prec = 50
    x = Decimal("5e-13")
    b_exact = (1 - (-x).exp()) * (-x).exp()
    a_exact = (-(2 * x)).exp()
    a, b = period_map(1e12, 1e12, 0.5, 1.0)
    assert float(b) == pytest.approx(float(b_exact), rel=1e-14)
    assert float(a) == pytest.approx(float(a_exact), rel=1e-15)
    naive = (1 - math.exp(-5e-13)) * math.exp(-5e-13)
    assert abs(naive / float(b_exact) - 1) > 1e-5  # the precision the kernel avoids losing
    # 1e6 periods from empty: p = b (1 - a^n) / (1 - a) = 4.99999750000e-7 (series branch)
    n = 10 ** 6
    p_exact = b_exact * (1 - a_exact ** n) / (1 - a_exact)
    an, bn = power_map(a, b, n)
    assert float(bn) == pytest.approx(float(p_exact), rel=1e-12)
    # a is a float next to 1 (resolution 1.1e-16), so a^n carries up to n x 1.1e-16 = 1.1e-10
    assert abs(float(an) - float(a_exact ** n)) < 1.2e-10


def test_geometric_sum_both_branches_agree():
    # where n (1 - a) crosses the series limit both forms give 1 + a + ... + a^(n-1)
    n = 1000
    for e in (1e-9, 9.9e-8, 1.01e-7, 1e-6, 1e-3, 0.5):
        a = 1.0 - e
        exact = sum(Decimal(a) ** k for k in range(n))
        assert float(geometric_sum(a, n)) == pytest.approx(float(exact), rel=1e-12)
    assert float(geometric_sum(0.0, 5)) == 1.0


def test_power_map_against_stepping():
    rng = np.random.default_rng(3)
    tc, te = 10 ** rng.uniform(-3, 6, 50), 10 ** rng.uniform(-3, 6, 50)
    a, b = period_map(tc, te, 0.3, 0.1)
    p = np.zeros(50)
    for _ in range(2000):
        p = a * p + b
    assert np.allclose(power_map(a, b, 2000)[1], p, rtol=1e-10, atol=1e-15)


# ---- one trap, sampled: the mean of many seeded runs against the hand-calculated forms ----

def test_one_trap_mean_of_seeded_runs(tmp_path):
    # One period of 100 s (0.01 Hz), duty 0.5, at T0: stress 50 s, then recovery 50 s.
    # tau_c = 40 s, tau_e = 80 s, eta = 1 mV, so dVth is the trap's state.
    #   end of stress:   p1 = 1 - exp(-50/40) = 1 - 0.2865048 = 0.7134952
    #   end of recovery: p2 = p1 exp(-50/80) = 0.7134952 * 0.5352614 = 0.3819064
    traps = _traps(40.0, 80.0, 1.0)
    mission = _mission(tmp_path, [(300, 0.01, 0.5, "100s")])
    runs = np.array([trap_trace(traps, mission, seed=s).dvth_mV for s in range(1, 4001)])
    n = len(runs)
    for j, p in ((0, 0.7134952), (1, 0.3819064)):
        four_sigma = 4.0 * math.sqrt(p * (1 - p) / n)  # 4 x 0.0072 / 0.0077
        assert abs(runs[:, j].mean() - p) < four_sigma, (j, runs[:, j].mean(), p)
    # of the runs charged at the end of stress, the share still charged is exp(-50/80)
    kept = runs[runs[:, 0] == 1.0, 1]
    q = 0.5352614
    assert abs(kept.mean() - q) < 4.0 * math.sqrt(q * (1 - q) / len(kept))
    # never charged by recovery alone
    assert not np.any((runs[:, 0] == 0.0) & (runs[:, 1] == 1.0))
    # the expectation is the hand value
    ex = expected_trace(traps, mission).dvth_mV
    assert ex == pytest.approx([0.7134952, 0.3819064], rel=1e-6)


def test_two_phase_expectation_hand_stepped(tmp_path):
    # One trap, tau_c = 2 s, tau_e = 4 s at 300 K, eta = 2 mV, ea_c = ea_e = ln2 k_B 1200 K
    # = 0.0716770 eV, so that at 400 K: exp(ea/k_B (1/400 - 1/300)) = exp(-ln 2) = 0.5,
    # tau_c = 1 s and tau_e = 2 s.
    # Phase 0: 300 K, 0.5 Hz (2 s period), duty 0.5, 4 s = 2 periods; half periods of 1 s.
    # Phase 1: 400 K, 1 Hz, duty 0.5, 2 s = 2 periods; half periods of 0.5 s.
    # exp(-1/2) = exp(-0.5/1) = 0.6065307 (stress factor), exp(-1/4) = exp(-0.5/2) = 0.7788008.
    #   t=1   stress  p = 1 - (1 - 0)        * 0.6065307 = 0.393469
    #   t=2   recover p = 0.393469 * 0.7788008            = 0.306434
    #   t=3   stress  p = 1 - (1 - 0.306434) * 0.6065307 = 0.579331
    #   t=4   recover p = 0.579331 * 0.7788008            = 0.451184
    #   t=4.5 stress  p = 1 - (1 - 0.451184) * 0.6065307 = 0.667126
    #   t=5   recover p = 0.667126 * 0.7788008            = 0.519558
    #   t=5.5 stress  p = 1 - (1 - 0.519558) * 0.6065307 = 0.708597
    #   t=6   recover p = 0.708597 * 0.7788008            = 0.551856
    # dVth = 2 mV * p.
    ea = math.log(2) * K_B_EV * 1200.0
    traps = _traps(2.0, 4.0, 2.0, ea, ea)
    mission = _mission(tmp_path, [(300, 0.5, 0.5, "4s"), (400, 1, 0.5, "2s")])
    tr = expected_trace(traps, mission)
    hand = [0.393469, 0.306434, 0.579331, 0.451184, 0.667126, 0.519558, 0.708597, 0.551856]
    assert tr.time_s.tolist() == pytest.approx([1, 2, 3, 4, 4.5, 5, 5.5, 6])
    assert tr.phase.tolist() == [0, 0, 0, 0, 1, 1, 1, 1]
    assert tr.stress.tolist() == [1, 0, 1, 0, 1, 0, 1, 0]
    assert tr.temperature_K.tolist() == [300] * 4 + [400] * 4
    assert tr.dvth_mV == pytest.approx([2 * p for p in hand], abs=2e-6)
    assert expected_shift(traps, mission) == pytest.approx(2 * 0.551856, abs=2e-6)


def test_cycle_power_equals_stepping_every_period(tmp_path):
    # 300 K / 400 K, 7 periods of 1 Hz each, for 1 h + 11 s: 257 whole cycles, then 7 periods
    # at 300 K and 4 of the 400 K phase (cut at the age). Closed form against a plain loop.
    traps = load_traps(TRAPS)
    sub = TrapSet(*(getattr(traps, f)[::500] for f in ("tau_c", "tau_e", "eta_mV", "ea_c", "ea_e",
                                                        "permanent")), path="(sub)", T0=300.0,
                  stress_voltage_V=-1.8)
    mission = _mission(tmp_path, [(300, 1, 0.7, "7s"), (400, 1, 0.7, "7s")], age="3611s")
    p = np.zeros(len(sub))
    maps = [period_map(*sub.times_at(T), 0.7, 1.0) for T in (300.0, 400.0)]
    seq = [0] * 7 + [1] * 7
    for i in range(3611):
        a, b = maps[seq[i % 14]]
        p = a * p + b
    assert np.allclose(occupancy(sub, mission), p, rtol=1e-9, atol=1e-14)
    # the coarse trace (more than 10,000 periods) ends at the same expectation
    long = _mission(tmp_path, [(300, 1, 0.7, "7s"), (400, 1, 0.7, "7s")], age="10011s", name="l")
    tr = expected_trace(sub, long)
    assert len(tr.time_s) == 2 * (715 * 2 + 1)
    assert tr.time_s[-1] == pytest.approx(10011.0)
    assert tr.dvth_mV[-1] == pytest.approx(expected_shift(sub, long), rel=1e-10)


# ---- the committed trap set on hot_cycle ----

def _hot_trace(seed):
    return trap_trace(load_traps(TRAPS), load_mission(HOT), seed=seed).dvth_mV


def test_seed_to_seed_spread_below_0p2_mV_at_every_hot_cycle_point():
    seeds = range(1, 21)
    workers = min(len(seeds), os.cpu_count() or 1, 8)
    with ProcessPoolExecutor(max_workers=workers) as pool:
        runs = np.array(list(pool.map(_hot_trace, seeds)))
    sd = runs.std(axis=0, ddof=1)
    j = int(np.argmax(sd))
    print(f"hot_cycle 1 d, seeds 1..20, {runs.shape[1]} report points: seed-to-seed sd max "
          f"{sd.max():.4f} mV at point {j}, mean {sd.mean():.4f} mV; final dVth "
          f"{runs[:, -1].mean():.3f} mV")
    assert runs.shape == (20, 2880)
    assert sd.max() < 0.2
    # the samples scatter around the expectation
    ex = expected_trace(load_traps(TRAPS), load_mission(HOT)).dvth_mV
    assert np.all(np.abs(runs.mean(axis=0) - ex) < 4 * sd.max() / math.sqrt(20) + 1e-9)


def test_trap_shift_monotone_in_duty_and_deterministic():
    traps = load_traps(TRAPS)
    hot = load_mission(HOT)
    duties = np.linspace(0.0, 1.0, 21)
    shifts = [trap_shift(traps, hot, 86400.0, d, seed=11) for d in duties]
    assert shifts[0] == 0.0
    assert all(b >= a for a, b in zip(shifts, shifts[1:])), shifts
    assert shifts[-1] > shifts[0] + 10.0
    assert trap_shift(traps, hot, 86400.0, 0.9, seed=11) == shifts[18]
    assert trap_shift(traps, hot, 86400.0, 0.9, seed=12) != shifts[18]
    # duty None keeps each phase's own duty (0.9 in both phases of hot_cycle); age None its age
    assert trap_shift(traps, hot, None, None, seed=11) == shifts[18]
    # a draw of the exact occupancy: within 4 sigma of the expectation
    p = occupancy(traps, with_duty(hot, 0.9), 86400.0)
    sigma = math.sqrt(float(np.sum(traps.eta_mV ** 2 * p * (1 - p))))
    assert abs(shifts[18] - expected_shift(traps, hot, 86400.0, duty=0.9)) < 4 * sigma


def test_one_month_10Hz_constant_mission_is_closed_form(tmp_path):
    traps = load_traps(TRAPS)
    m = _mission(tmp_path, [(300, 10, 0.5, "1mo")], name="const")
    t = time.perf_counter()
    shift = trap_shift(traps, m, None, 0.5, seed=11)
    elapsed = time.perf_counter() - t
    print(f"trap_shift, 1 mo at 10 Hz, 300 K, duty 0.5: {shift:.3f} mV in {elapsed:.3f} s")
    assert elapsed < 2.0
    tr = trap_trace(traps, m, seed=11)
    assert len(tr.time_s) == 2 and tr.time_s[-1] == pytest.approx(30 * 86400.0)
    p = occupancy(traps, m)
    sigma = math.sqrt(float(np.sum(traps.eta_mV ** 2 * p * (1 - p))))
    assert abs(shift - expected_shift(traps, m)) < 4 * sigma


# ---- the last period before an age, by the closed form ----

def _at_last_stress(trace):
    return float(trace.dvth_mV[np.nonzero(trace.stress == 1)[0][-1]]), float(trace.dvth_mV[-1])


def test_last_period_expectation_at_one_day_is_the_trace_expectation():
    traps = load_traps(TRAPS)
    hot = with_duty(load_mission(HOT), 0.9)
    day = parse_duration("1d")
    got = last_period_expectation(traps, hot, day)
    want = _at_last_stress(expected_trace(traps, hot, day))
    print(f"1 d, duty 0.9: closed form {got} mV, expected_trace {want} mV")
    assert got == pytest.approx(want, rel=1e-9)
    assert got[1] == pytest.approx(expected_shift(traps, hot, day), rel=1e-9)


@pytest.mark.parametrize("age", ["1s", "119s", "120s", "121s", "181s", "240s"])
def test_last_period_expectation_inside_and_at_the_end_of_a_pass(tmp_path, age):
    # hot_cycle's pass is 120 s, 60 periods at 300 K and 60 at 400 K: one period, the last but one
    # of a pass, a whole pass, one period past it, a cut 400 K phase, two whole passes
    traps = load_traps(TRAPS)
    hot = with_duty(load_mission(HOT), 0.7)
    seconds = parse_duration(age)
    got = last_period_expectation(traps, hot, seconds)
    assert got == pytest.approx(_at_last_stress(expected_trace(traps, hot, seconds)), rel=1e-9)


def test_last_period_off_a_whole_period_or_at_another_voltage_fails(tmp_path):
    traps = load_traps(TRAPS)
    hot = load_mission(HOT)
    for function in (last_period_expectation, last_period_draw):
        with pytest.raises(InputError, match="whole period"):
            function(traps, hot, 90.5)
    other = _mission(tmp_path, [(300, 1, 0.9, "1min")])
    other = dataclasses.replace(other, stress_voltage_V=-1.5)
    with pytest.raises(InputError) as e:
        last_period_draw(traps, other, 60.0)
    assert e.value.field == "stress_voltage_V"


def test_last_period_draw_at_one_day_against_the_trace_draw():
    """One draw per trap from the closed-form occupancy against char's draw along the whole trace
    (same seed, other numbers). Both are draws of the same chain, and the reference's seed-to-seed
    spread is below 0.2 mV at every hot_cycle point (the test above), so 0.5 mV holds them."""
    traps = load_traps(TRAPS)
    hot = with_duty(load_mission(HOT), 0.9)
    day = parse_duration("1d")
    drawn = last_period_draw(traps, hot, day, seed=11)
    traced = char.last_period_shift(traps, hot, day, 11, "trap")
    print(f"1 d, duty 0.9, seed 11: closed-form draw {drawn} mV, trace draw {traced} mV")
    for got, want in zip(drawn, traced):
        assert abs(got - want) < 0.5, (got, want)
    assert drawn[1] <= drawn[0]
    assert last_period_draw(traps, hot, day, seed=11) == drawn
    assert last_period_draw(traps, hot, day, seed=12) != drawn


def test_last_period_draw_of_one_trap_hand_calculated(tmp_path):
    # the trap of the seeded-runs test above: p1 = 0.7134952 at the end of stress, and a charged
    # trap stays charged through recovery with exp(-50/80) = 0.5352614
    traps = _traps(40.0, 80.0, 1.0)
    mission = _mission(tmp_path, [(300, 0.01, 0.5, "100s")])
    runs = np.array([last_period_draw(traps, mission, 100.0, seed=s) for s in range(1, 4001)])
    p1, q = 0.7134952, 0.5352614
    assert abs(runs[:, 0].mean() - p1) < 4.0 * math.sqrt(p1 * (1 - p1) / len(runs))
    kept = runs[runs[:, 0] == 1.0, 1]
    assert abs(kept.mean() - q) < 4.0 * math.sqrt(q * (1 - q) / len(kept))
    assert not np.any((runs[:, 0] == 0.0) & (runs[:, 1] == 1.0))
    # the first number of every seed is trap_shift's, which draws the occupancy at the age: at duty 1
    # the age ends the stress half
    full = with_duty(mission, 1.0)
    for s in range(1, 50):
        assert last_period_draw(traps, full, 100.0, seed=s)[0] == trap_shift(traps, full, 100.0, None, seed=s)


def test_one_year_draw_costs_little_more_than_a_day():
    traps = load_traps(TRAPS)
    hot = with_duty(load_mission(HOT), 0.9)
    start = time.process_time()
    peak, at_age = last_period_draw(traps, hot, parse_duration("1y"), seed=11)
    cpu = time.process_time() - start
    print(f"trap, 1 y of hot_cycle at duty 0.9: {peak:.6f} / {at_age:.6f} mV in {cpu:.3f} s of CPU")
    assert cpu < 30.0
