"""ea and perm: the fresh-start sums, the dVth_perm table and its inversion, perm across changes
(finding L1), the range error, cet_shift, and `chardrift mission --method ea|perm`."""

import math
import time
from pathlib import Path

import numpy as np
import pytest

from chardrift import char, transform
from chardrift.cli import main
from chardrift.errors import RunFailed
from chardrift.missions import load_mission, with_duty
from chardrift.reference import power_map
from chardrift.traps import K_B_EV, load_traps

from helpers import make_mission as _mission  # noqa: E402
from helpers import make_traps

ROOT = Path(__file__).resolve().parent.parent
TRAPS = ROOT / "tests" / "cases" / "traps_sky130_pfet.csv"
HOT = ROOT / "missions" / "hot_cycle.yaml"

# one permanent trap whose capture is strongly activated: full at 400 K, half full at 300 K
ONE_TRAP = ("# T0_K: 300\n# stress_voltage_V: -1.8\ntau_c_s,tau_e_s,eta_mV,ea_c_eV,ea_e_eV\n"
            "1e5,1e5,2.0,1.0,0.0\n")




# ---- the fresh-start sums ----

def test_expsum_against_a_direct_sum():
    rng = np.random.default_rng(7)
    lam = 10.0 ** rng.uniform(-14, 4, 3000)
    w = rng.exponential(0.01, 3000)
    f = transform.ExpSum(w, lam)
    ms = np.concatenate([[0.0, 1e-300], 10.0 ** np.linspace(-6, 15, 400),
                         1.0 / lam[:50], 37.0 / lam[50:100]])  # also on the region edges
    direct = np.array([float(np.sum(w * -np.expm1(-lam * m))) for m in ms])
    many = f.many(ms)
    one = np.array([f(m) for m in ms])
    assert many[0] == 0.0 and one[0] == 0.0
    assert np.allclose(many, direct, rtol=1e-12, atol=0.0)
    assert np.allclose(one, direct, rtol=1e-12, atol=0.0)
    assert f.limit == pytest.approx(w.sum(), rel=1e-14)


def test_fresh_state_is_the_reference_power_at_whole_periods():
    traps = load_traps(TRAPS)
    kind = transform.model(traps).kind(350.0, 1.0, 0.9)
    for n in (1, 7, 1000, 123456):
        _, b = power_map(kind.a, kind.b, n)
        p = kind.fresh(n)
        assert np.allclose(p, b, rtol=1e-9, atol=1e-15)
        A, perm = kind.eta_mV, kind.permanent
        assert kind.end_value(n) == pytest.approx(float(np.sum(A * b)), rel=1e-12)
        assert kind.dvth_perm(n) == pytest.approx(float(np.sum(A[perm] * b[perm])), rel=1e-12)


# ---- interpolation: the generic inversion and the dVth_perm table ----

def _f(t):
    return 2.0 * (1.0 - math.exp(-t / 5.0)) + 0.01 * t


T_GRID = [0.0, 1.0, 2.0, 4.0, 8.0, 16.0]
V_GRID = [_f(t) for t in T_GRID]


def test_invert_table_off_the_grid_hand_calculation():
    # values all differ: 0, 0.3725385, 0.6793600, 1.1413420, 1.6781930, 2.0015929
    assert len(set(V_GRID)) == len(V_GRID)
    # f(2) = 2 (1 - exp(-0.4)) + 0.02 = 2 * 0.3296800 + 0.02 = 0.6793600
    # f(4) = 2 (1 - exp(-0.8)) + 0.04 = 2 * 0.5506710 + 0.04 = 1.1413420
    # target = (0.6793600 + 1.1413420) / 2 = 0.9103510: with no bisection step the linear
    # interpolation gives t = 2 + 2 * 0.5 = 3 (off the grid)
    assert V_GRID[2] == pytest.approx(0.6793600, abs=1e-7)
    assert V_GRID[3] == pytest.approx(1.1413420, abs=1e-7)
    target = 0.5 * (V_GRID[2] + V_GRID[3])
    assert transform.invert_table(T_GRID, V_GRID, target, _f, steps=0) == pytest.approx(3.0, abs=1e-12)
    # with bisection steps on the exact function the result solves f(t) = target:
    # f(3) = 2 (1 - exp(-0.6)) + 0.03 = 0.9276239 > 0.9103510, so t < 3
    t = transform.invert_table(T_GRID, V_GRID, target, _f, steps=20)
    assert 2.0 < t < 3.0
    assert _f(t) == pytest.approx(target, rel=1e-10)


def test_invert_table_last_interval_ends_and_above():
    target = 0.5 * (V_GRID[-2] + V_GRID[-1])
    t0 = transform.invert_table(T_GRID, V_GRID, target, _f, steps=0)
    assert 8.0 < t0 < 16.0
    assert t0 == pytest.approx(8.0 + 8.0 * 0.5, abs=1e-12)
    t = transform.invert_table(T_GRID, V_GRID, target, _f, steps=20)
    assert 8.0 < t < 16.0 and _f(t) == pytest.approx(target, rel=1e-10)
    assert transform.invert_table(T_GRID, V_GRID, V_GRID[-1], _f, steps=4) == pytest.approx(16.0)
    assert transform.invert_table(T_GRID, V_GRID, 0.0, _f, steps=4) == 0.0
    with pytest.raises(ValueError):
        transform.invert_table(T_GRID, V_GRID, V_GRID[-1] * (1 + 1e-12), _f, steps=4)
    # monotone in the target
    ts = [transform.invert_table(T_GRID, V_GRID, v, _f, steps=4)
          for v in np.linspace(1e-6, V_GRID[-1], 97)]
    assert all(b >= a for a, b in zip(ts, ts[1:]))


def test_dvth_perm_table_off_the_grid_and_in_its_last_interval():
    traps = load_traps(TRAPS)
    kind = transform.model(traps).kind(300.0, 1.0, 0.9)
    t, v = kind.table_t, kind.table_v
    assert np.all(np.diff(v) > 0)  # every value differs, the last interval too
    assert t[0] == 0.0 and t[1] == pytest.approx(1e-9) and t[-1] == pytest.approx(1e15)
    assert np.diff(np.log10(t[1:])) == pytest.approx(np.full(len(t) - 2, 1 / 64))
    for i in (5, 700, len(t) - 2):  # early, mid, last interval
        target = 0.5 * (v[i] + v[i + 1])
        teq = kind.t_eq(target)
        assert t[i] < teq < t[i + 1]
        assert kind.dvth_perm(teq * kind.frequency_Hz) == pytest.approx(target, rel=2e-6)
    with pytest.raises(ValueError):
        kind.t_eq(float(v[-1]) * 1.001)


# ---- perm across temperature changes ----

def test_perm_300_400_300_400_completes_with_equal_dvth_perm(tmp_path):
    traps = load_traps(TRAPS)
    m = _mission(tmp_path, [(300, 1, 0.9, "1min"), (400, 1, 0.9, "1min")], age="4min")
    tr = transform.perm_transitions(traps, m)
    assert [(x.T_from_K, x.T_to_K) for x in tr] == [(300, 400), (400, 300), (300, 400)]
    for x in tr:
        assert x.dvth_perm_before_mV > 0.5
        assert x.dvth_perm_after_mV == pytest.approx(x.dvth_perm_before_mV, rel=2e-6)
        assert x.t_eq_s > 0.0
    trace = transform.cet_trace(traps, m, "perm")
    assert len(trace.time_s) == 480 and np.all(np.isfinite(trace.dvth_mV))
    # hot_cycle, a day: all 1,439 changes (the review's case failed at the 2nd or 3rd)
    hot = transform.perm_transitions(traps, load_mission(HOT))
    assert len(hot) == 1439
    rel = max(abs(x.dvth_perm_after_mV / x.dvth_perm_before_mV - 1.0) for x in hot)
    print(f"hot_cycle, 1 d, perm: 1439 changes, largest relative dVth_perm mismatch {rel:.2e}")
    assert rel < 2e-6


def test_perm_fresh_start_when_dvth_perm_is_zero():
    traps = load_traps(TRAPS)
    none = with_duty(load_mission(HOT), 0.0)  # never stressed
    tr = transform.perm_transitions(traps, none, 600.0)
    assert len(tr) == 9 and all(x.dvth_perm_before_mV == 0.0 and x.t_eq_s == 0.0 for x in tr)
    assert transform.cet_shift(traps, load_mission(HOT), 600.0, 0.0, "perm") == 0.0


def test_perm_target_above_the_table_names_mission_phase_and_values(tmp_path):
    # One permanent trap, tau_c = tau_e = 1e5 s at 300 K, eta 2 mV, ea_c 1.0 eV, ea_e 0.
    # At 400 K: tau_c = 1e5 * exp(-1.0 / 8.617333262e-5 / 1200) = 1e5 * exp(-9.6704318)
    #   = 1e5 * 6.3122595e-5 = 6.3122595 s. A day at 1 Hz, duty 0.5 ends at the periodic limit
    #   p = b / (1 - a) with x_c = 0.5 / 6.3122595 = 0.0792109, x_e = 0.5 / 1e5 = 5e-6:
    #   b = (1 - exp(-0.0792109)) exp(-5e-6) = 0.0761550 * 0.999995 = 0.0761546,
    #   1 - a = 1 - exp(-0.0792159) = 0.0761596; p = 0.9999343: dVth_perm = 2 p = 1.999869 mV.
    # At 300 K the fresh map's limit (the table ends at 1e15 s, far past 1e5 s):
    #   x_c = x_e = 5e-6; b = (1 - exp(-5e-6)) exp(-5e-6) = 4.9999875e-6 * 0.999995 = 4.9999625e-6,
    #   1 - a = 1 - exp(-1e-5) = 9.9999500e-6; p = 0.49999875: 2 p = 0.9999975, printed 0.999998 mV.
    f = tmp_path / "one_trap.csv"
    f.write_text(ONE_TRAP)
    traps = load_traps(f)
    m = _mission(tmp_path, [(400, 1, 0.5, "1d"), (300, 1, 0.5, "1min")], name="fill")
    with pytest.raises(RunFailed) as e:
        transform.cet_trace(traps, m, "perm")
    text = str(e.value)
    assert "mission fill" in text and "phases[1]" in text and "400 K -> 300 K" in text
    assert "dVth_perm 1.999869 mV exceeds 0.999998 mV" in text


# ---- R7 of the design review: a target beyond what the new temperature reaches ----

def r7_trap():
    """One permanent trap, tau_c = 1e7 s, tau_e = 1e6 s at T0 = 300 K, eta 1 mV, barrier energies
    ea_x = k_B T0 ln(tau_x / tau0), tau0 = 1e-12 s: ea_c = 1.1310022 eV, ea_e = 1.0714757 eV."""
    ea_c = K_B_EV * 300.0 * math.log(1e7 / 1e-12)
    ea_e = K_B_EV * 300.0 * math.log(1e6 / 1e-12)
    return make_traps(1e7, 1e6, 1.0, ea_c, ea_e)


def test_r7_one_trap_reaches_more_at_400K_than_300K_ever_gives():
    # tau_x(T) = tau0 (tau_x(T0) / tau0)^(T0 / T): at 400 K tau_c = 10^(-12 + 19 * 0.75) = 10^2.25
    # = 177.828 s, tau_e = 10^1.5 = 31.623 s. 1 Hz, duty 0.9: x_c = 0.9 / 177.828 = 0.00506107,
    # x_e = 0.1 / 31.623 = 0.00316228; 1 - a = 1 - exp(-0.00822335) = 0.00818963,
    # b = (1 - exp(-x_c)) exp(-x_e) = 0.00504829 * 0.99684272 = 0.00503235; limit b / (1 - a)
    # = 0.614478; after 1200 periods (20 min) a^1200 = 5.18e-5: p = 0.614446.
    # At 300 K the fresh limit is (1 - exp(-9e-8)) exp(-1e-7) / (1 - exp(-1.9e-7)) = 9 / 19
    # = 0.473684: below 0.61, as R7 says (0.61 against 0.47).
    traps = r7_trap()
    assert bool(traps.permanent[0])
    tc, te = traps.times_at(400.0)
    assert tc[0] == pytest.approx(177.828, rel=1e-5) and te[0] == pytest.approx(31.6228, rel=1e-5)
    mdl = transform.model(traps)
    assert mdl.kind(400.0, 1.0, 0.9).dvth_perm(1200) == pytest.approx(0.614446, abs=1e-6)
    assert mdl.kind(300.0, 1.0, 0.9).table_v[-1] == pytest.approx(0.473684, abs=1e-6)


@pytest.mark.parametrize("hot, stops", [("170s", False), ("180s", True), ("20min", True)])
def test_r7_perm_stops_just_past_the_reach_of_300K(tmp_path, hot, stops):
    # p after n periods at 400 K: 0.614478 (1 - a^n). n = 170: a^170 = 0.247098, p = 0.462642,
    # below 0.473684: the run goes on. n = 180: a^180 = 0.227591, p = 0.474628, beyond: it stops.
    traps = r7_trap()
    m = _mission(tmp_path, [(400, 1, 0.9, hot), (300, 1, 0.9, "20min")], name="r7")
    if not stops:
        tr = transform.perm_transitions(traps, m)
        assert len(tr) == 1 and tr[0].dvth_perm_before_mV == pytest.approx(0.462642, abs=1e-6)
        assert tr[0].dvth_perm_after_mV == pytest.approx(tr[0].dvth_perm_before_mV, rel=2e-6)
        assert np.all(np.isfinite(transform.cet_trace(traps, m, "perm").dvth_mV))
        return
    before = {"180s": "0.474628", "20min": "0.614446"}[hot]
    for run in (lambda: transform.cet_trace(traps, m, "perm"),
                lambda: transform.cet_shift(traps, m, None, None, "perm")):
        with pytest.raises(transform.PermBeyondReach) as e:
            run()
        assert isinstance(e.value, RunFailed)  # mission and char keep their exit 1
        text = str(e.value)
        assert "mission r7" in text and "phases[1]" in text and "400 K -> 300 K" in text
        assert f"dVth_perm {before} mV exceeds 0.473684 mV" in text
    # ea has no equivalent time to find: the same mission runs
    assert np.all(np.isfinite(transform.cet_trace(traps, m, "ea").dvth_mV))


# ---- cet_shift ----

def test_cet_shift_matches_the_trace_and_rises_with_duty():
    traps = load_traps(TRAPS)
    hot = load_mission(HOT)
    for method in ("ea", "perm"):
        tr = transform.cet_trace(traps, hot, method)
        s = transform.cet_shift(traps, hot, None, None, method)
        assert s == pytest.approx(float(tr.dvth_mV[-1]), rel=1e-9)
        assert transform.cet_shift(traps, hot, 86400.0, 0.9, method) == pytest.approx(s, rel=1e-12)
        shifts = [transform.cet_shift(traps, hot, 3600.0, d, method) for d in (0.0, 0.1, 0.5, 0.9, 1.0)]
        assert shifts[0] == 0.0
        assert all(b > a for a, b in zip(shifts, shifts[1:])), shifts
    with pytest.raises(ValueError):
        transform.cet_shift(traps, hot, None, None, "nokit")


# ---- chardrift mission --method ea|perm ----

@pytest.fixture
def _root(monkeypatch):
    monkeypatch.chdir(ROOT)


def _read(path):
    lines = Path(path).read_text().splitlines()
    head = [x for x in lines if x.startswith("#")]
    return head, lines[len(head)], np.loadtxt(lines[len(head) + 1:], delimiter=",", ndmin=2)


@pytest.mark.parametrize("method", ["ea", "perm"])
def test_mission_command_writes_the_cet_trace(tmp_path, capsys, _root, method):
    rc = main(["mission", "missions/warm_cycle.yaml", "--method", method, "--age", "10min",
               "--out", str(tmp_path)])
    out, err = capsys.readouterr()
    assert rc == 0, err
    head, cols, data = _read(tmp_path / f"warm_cycle_{method}.csv")
    assert cols == "time_s,phase,temperature_K,stress,dvth_mV"
    assert any(h.startswith(f"# method: {method} (CET map;") for h in head)
    assert "# seed: 11 (not used: the CET map is deterministic)" in head
    assert any(h.startswith("# CET map: 8 bins a decade") for h in head)
    assert "# age: 600 s (10min)" in head
    trace = transform.cet_trace(load_traps(TRAPS), load_mission(ROOT / "missions" / "warm_cycle.yaml"),
                                method, 600.0)
    assert data.shape == (1200, 5)
    assert data[:, 0] == pytest.approx(trace.time_s)
    assert data[:, 4] == pytest.approx(trace.dvth_mV, abs=1e-6)
    assert [p.name for p in tmp_path.iterdir()] == [f"warm_cycle_{method}.csv"]


def test_mission_command_perm_range_error_exit_1(tmp_path, capsys, _root):
    (tmp_path / "one_trap.csv").write_text(ONE_TRAP)
    m = tmp_path / "fill.yaml"
    m.write_text("name: fill\ngroup: g\nstress_voltage_V: -1.8\nphases:\n"
                 "  - {temperature_K: 400, frequency_Hz: 1, duty: 0.5, duration: 1d}\n"
                 "  - {temperature_K: 300, frequency_Hz: 1, duty: 0.5, duration: 1min}\n")
    rc = main(["mission", str(m), "--method", "perm", "--traps", str(tmp_path / "one_trap.csv"),
               "--out", str(tmp_path / "out")])
    _, err = capsys.readouterr()
    assert rc == 1
    assert "run failed" in err and "mission fill" in err and "phases[1]" in err
    assert not (tmp_path / "out").exists()


def test_mission_command_r7_stop_stays_exit_1(tmp_path, capsys, _root):
    # compare lists the stop as a miss; mission keeps its run failure (exit 1, nothing written)
    t = r7_trap()
    traps = tmp_path / "r7.csv"
    traps.write_text("# T0_K: 300\n# stress_voltage_V: -1.8\ntau_c_s,tau_e_s,eta_mV,ea_c_eV,ea_e_eV\n"
                     f"1e7,1e6,1.0,{float(t.ea_c[0])!r},{float(t.ea_e[0])!r}\n")
    m = tmp_path / "r7.yaml"
    m.write_text("name: r7\ngroup: g\nstress_voltage_V: -1.8\nphases:\n"
                 "  - {temperature_K: 400, frequency_Hz: 1, duty: 0.9, duration: 20min}\n"
                 "  - {temperature_K: 300, frequency_Hz: 1, duty: 0.9, duration: 20min}\n")
    rc = main(["mission", str(m), "--method", "perm", "--traps", str(traps),
               "--out", str(tmp_path / "out")])
    _, err = capsys.readouterr()
    assert rc == 1
    assert "run failed" in err and "dVth_perm 0.614446 mV exceeds 0.473684 mV" in err
    assert not (tmp_path / "out").exists()


@pytest.mark.parametrize("method", ["ea", "perm"])
@pytest.mark.parametrize("text, field", [
    ("name: short\n  phases: [1, 2\n", "yaml"),
    ("name: s\ngroup: g\nstress_voltage_V: -1.8\nphases:\n"
     "  - {temperature_K: 300, frequency_Hz: 1, duty: 1.5, duration: 3s}\n", "phases[0].duty"),
])
def test_mission_command_bad_input_exit_2(tmp_path, capsys, _root, method, text, field):
    m = tmp_path / "bad.yaml"
    m.write_text(text)
    rc = main(["mission", str(m), "--method", method, "--out", str(tmp_path / "out")])
    _, err = capsys.readouterr()
    assert rc == 2 and f": {field}: " in err and str(m) in err
    assert not (tmp_path / "out").exists()


# ---- ea at the end of the last stress half, by the closed form ----

def test_ea_closed_form_at_one_day_is_the_trace_value():
    traps = load_traps(TRAPS)
    hot = with_duty(load_mission(HOT), 0.9)
    got = transform.ea_last_period(traps, hot, 86400.0)
    want = char.last_period_shift(traps, hot, 86400.0, 11, "ea")
    print(f"ea 1 d, duty 0.9: closed form {got} mV, trace {want} mV")
    assert got == pytest.approx(want, rel=1e-6)


def test_ea_one_year_costs_little_more_than_a_day():
    # a trap set of its own, so that the ea map is built inside the measurement
    traps = load_traps(TRAPS)
    hot = with_duty(load_mission(HOT), 0.9)
    start = time.process_time()
    peak, at_age = transform.ea_last_period(traps, hot, 365 * 86400.0)
    cpu = time.process_time() - start
    print(f"ea, 1 y of hot_cycle at duty 0.9: {peak:.6f} / {at_age:.6f} mV in {cpu:.3f} s of CPU")
    assert cpu < 30.0
