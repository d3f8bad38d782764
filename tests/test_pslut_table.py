"""The phase-space table at T0: the state family and its closed form, the projection, duties 0 and 1
against the CET map's own evolution, the look-up off the grid, the two ways of filling the table,
the table file, and `chardrift mission --method pslut`."""

import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from chardrift import cli, pslut
from chardrift.cetmap import as_trapset, cet_map
from chardrift.errors import InputError
from chardrift.missions import load_mission
from chardrift.reference import expected_trace, period_map, power_map
from chardrift.traps import TrapSet, load_traps

ROOT = Path(__file__).resolve().parent.parent
# the distinctive duties of the default duty study at 10 Hz and 300 K (chardrift pslut study)
DUTIES = (0.01, 0.038866548391580706, 0.07189393992823766, 0.12468653099686682, 0.20286438410910573,
          0.31978243003607687, 0.6949096437310563, 0.8243851992086031, 0.9079725305640985,
          0.9598462619263156, 0.99)


def duties_file(folder, trap_set="default", duties=DUTIES):
    fits = [pslut.Fit(k=len(duties), duties=np.array(duties), rms_percent=0.2, evaluations=1)]
    study = pslut.Study(traps="tests/cases/traps_sky130_pfet.csv", trap_set=trap_set, frequency_Hz=10.0,
                        temperature_K=300.0, command="chardrift pslut study", duties=pslut.study_duties(),
                        shift_mV=np.ones((35, 35)), fits=fits, chosen=fits[0],
                        chosen_knots_mV=np.ones((35, len(duties))))
    path = Path(folder) / "pslut" / "duties.txt"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(pslut.duties_text(study))
    return path


def mission_file(folder, phases, age=None, name="m"):
    """A T0 mission of (duty, duration) phases at 1 Hz, or (temperature, frequency, duty, duration)."""
    rows = []
    for phase in phases:
        T, f, d, duration = phase if len(phase) == 4 else (300, 1, *phase)
        rows.append(f"  - {{temperature_K: {T}, frequency_Hz: {f}, duty: {d}, duration: {duration}}}\n")
    path = Path(folder) / f"{name}.yaml"
    path.write_text(f"name: {name}\ngroup: g\n" + (f"age: {age}\n" if age else "") + "phases:\n" + "".join(rows))
    return path


@pytest.fixture(scope="module")
def traps():
    return load_traps(ROOT / "tests" / "cases" / "traps_sky130_pfet.csv")


@pytest.fixture(scope="module")
def family(traps):
    return pslut.Family(traps)


@pytest.fixture(scope="module")
def table(family, tmp_path_factory):
    """One table for the module, filled on demand by the missions of its tests."""
    folder = tmp_path_factory.mktemp("pslut")
    study = pslut.read_duties(duties_file(folder), trap_set="default", temperature_K=300)
    return pslut.Table.empty(folder / "build" / "default.npz", family, study, "test")


@pytest.fixture(scope="module")
def cet(traps):
    """The CET map at T0 on the table's bins, as a trap set, for its own exact evolution."""
    cmap = cet_map(traps, traps.T0, pslut.TABLE_BINS_PER_DECADE)
    return as_trapset(cmap, 0.0, 0.0, traps.T0, traps.stress_voltage_V, "CET map at T0")


def cet_at_steps(cet, mission):
    """The map's exact shift at the end of every 10-minute step."""
    tr = expected_trace(cet, mission)
    ends = (tr.stress == 0) & np.isclose(tr.time_s / 600.0, np.round(tr.time_s / 600.0), rtol=0, atol=1e-9)
    return tr.dvth_mV[ends]


# ---- the state family ---------------------------------------------------------------------------------

def few_traps(tau_c, tau_e, eta):
    n = len(tau_c)
    return TrapSet(tau_c=np.array(tau_c, dtype=float), tau_e=np.array(tau_e, dtype=float),
                   eta_mV=np.array(eta, dtype=float), ea_c=np.zeros(n), ea_e=np.zeros(n),
                   permanent=np.array(tau_e) > 1e4, path="few traps", T0=300.0, stress_voltage_V=-1.8)


def test_the_family_at_a_constant_stress_history_against_the_closed_form():
    # Three traps slow against the 1 s period, each in a bin of its own (a bin of one trap keeps its
    # times). Constant stress at duty 0.3 for 20,000 periods, then 500 s of recovery.
    tau_c, tau_e, eta = [2.0e3, 4.0e4, 9.0e2], [7.0e3, 1.5e3, 3.0e5], [1.5, 0.8, 2.2]
    fam = pslut.Family(few_traps(tau_c, tau_e, eta))
    delta, periods, R = 0.3, 20000, 500.0
    C = delta * periods

    # closed form: q (1 - exp(-lam t)) exp(-R / tau_e), lam = delta / tau_c + (1 - delta) / tau_e
    closed = {}
    for c, e, w in zip(tau_c, tau_e, eta):
        lam = delta / c + (1 - delta) / e
        q = (delta / c) / lam
        closed[(c, e)] = w * q * (1 - math.exp(-lam * C / delta)) * math.exp(-R / e)
    p = fam.occupancy([math.log(delta)], [C], [R])[0]
    got = {(c, e): w * x for c, e, w, x in zip(fam.tau_c, fam.tau_e, fam.eta, p)}
    assert got.keys() == closed.keys()
    for key in closed:
        assert got[key] == pytest.approx(closed[key], rel=1e-12)

    # and the exact periodic evolution of the same history, to the order of period / tau
    a, b = period_map(fam.tau_c, fam.tau_e, delta, 1.0)
    A, B = power_map(a, b, periods)
    exact = B * np.exp(-R / fam.tau_e)
    assert np.allclose(p, exact, rtol=2e-3, atol=0)


def test_a_fresh_state_stays_fresh_at_duty_0_and_its_first_step_is_the_map_s_own(family, cet, tmp_path):
    D, F, p = family.fresh_step(0.0, 1.0)
    assert D == 0.0 and F == 0.0 and not p.any()

    mission = load_mission(mission_file(tmp_path, [(0.37, "10min")]))
    D, F, p = family.fresh_step(0.37, 1.0)
    assert D == pytest.approx(cet_at_steps(cet, mission)[0], rel=1e-12)
    y, R, status = family.project([D], [F], [0.37 * 600.0], [math.log(0.37)])
    assert status[0] in (pslut.ZERO_R, pslut.MATCHED)
    back, fast = family.shifts(family.occupancy(y, [0.37 * 600.0], R))
    assert back[0] == pytest.approx(D, rel=1e-11)
    if status[0] == pslut.MATCHED:
        assert fast[0] == pytest.approx(F, rel=1e-9)


@pytest.mark.parametrize("delta, C, R", [(0.35, 3.0e4, 2.0), (0.8, 5.0e5, 40.0), (0.05, 2.0e3, 0.3)])
def test_the_projection_of_a_family_member_returns_it(family, delta, C, R):
    p = family.occupancy([math.log(delta)], [C], [R])
    D, F = family.shifts(p)
    y, R2, status = family.project(D, F, [C], [math.log(0.5)])
    assert status[0] == pslut.MATCHED
    assert math.exp(y[0]) == pytest.approx(delta, rel=1e-7)
    assert R2[0] == pytest.approx(R, rel=1e-7)


def test_the_projection_of_a_member_at_R_0_gives_R_0(family):
    p = family.occupancy([math.log(0.6)], [1.0e4], [0.0])
    D, F = family.shifts(p)
    y, R, status = family.project(D, F, [1.0e4], [math.log(0.2)])
    assert (status[0], R[0]) == (pslut.ZERO_R, 0.0)
    assert math.exp(y[0]) == pytest.approx(0.6, rel=1e-9)


def test_delta_solved_from_D_and_the_clamps_either_side(family):
    C, R = 1.0e4, 10.0
    inside = family.shifts(family.occupancy([math.log(0.4)], [C], [R]))[0][0]
    top = family.shifts(family.occupancy([0.0], [C], [R]))[0][0]
    bottom = family.shifts(family.occupancy([pslut.Y_MIN], [C], [R]))[0][0]
    y, clamp = family.solve([inside, top * 1.001, bottom * 0.999], [C] * 3, [R] * 3)
    assert math.exp(y[0]) == pytest.approx(0.4, rel=1e-9) and clamp[0] == 0
    assert (y[1], clamp[1]) == (0.0, 1)
    assert (y[2], clamp[2]) == (pslut.Y_MIN, -1)


def test_a_duty_0_step_is_exact_in_the_family(family):
    y, C, R = math.log(0.45), 2.0e4, 30.0
    stepper = pslut.Stepper(family, None)
    state = pslut.State(D=family.shifts(family.occupancy([y], [C], [R]))[0][0], C=C, R=R, y=y)
    after = stepper.step(state, 0.0, 1.0, None, 0)
    assert (after.C, after.R, after.y) == (C, R + 600.0, y)
    A, _ = family.step_map(0.0, 1.0)
    exact = family.shifts(A * family.occupancy([y], [C], [R]))[0][0]
    assert after.D == pytest.approx(exact, rel=1e-12)


# ---- duties 0 and 1 against the CET map's own evolution (P2) ------------------------------------------

@pytest.mark.parametrize("phases, end_mV", [
    pytest.param([(1, "10min")], 21.86, id="duty_1"),
    pytest.param([(0.99, "10min")], 18.55, id="duty_0.99"),
    pytest.param([(0.995, "10min")], None, id="duty_0.995"),
    pytest.param([(0.005, "10min")], None, id="duty_0.005"),
    pytest.param([(0.9, "10min")] * 144 + [(0, "10min")] * 144, 5.15, id="duty_0.9_then_0"),
])
def test_duties_0_and_1_against_the_cet_map(family, table, cet, tmp_path, phases, end_mV):
    age = "1d" if len(phases) == 1 else None
    mission = load_mission(mission_file(tmp_path, phases, age=age))
    trace, stepper = pslut.table_trace(family, mission, table)
    exact = cet_at_steps(cet, mission)
    if end_mV is not None:
        assert round(exact[-1], 2) == end_mV  # the figure of the fourth review round, on the table's map
    worst = np.max(np.abs(trace.dvth_mV - exact))
    assert worst <= 1.0, (f"worst {worst:.3f} mV against the CET map over {len(exact)} steps, end "
                          f"{trace.dvth_mV[-1]:.3f} against {exact[-1]:.3f} mV")


def test_the_state_family_without_the_table_follows_the_cet_map(family, cet, tmp_path):
    missions = [load_mission(mission_file(tmp_path, [(d, "10min")], age="1d", name=f"m{i}"))
                for i, d in enumerate((1, 0.995, 0.5, 0.005))]
    for mission, (trace, clamped) in zip(missions, pslut.family_traces(family, missions)):
        exact = cet_at_steps(cet, mission)
        assert np.max(np.abs(trace.dvth_mV - exact)) <= 0.01, mission.name
        assert clamped == 0


# ---- the look-up ---------------------------------------------------------------------------------------

def synthetic_table(tmp_path):
    """A table whose every entry differs from every other: D' and R' multilinear in the grid
    indices with cross terms, so that a corner taken for another shows."""
    grid = pslut.d_grid(40.0)
    duties = (0.01, 0.2, 0.7, 0.99, 1.0)
    shape = (len(grid), len(pslut.C_GRID_S), len(pslut.R_GRID_S), 2, len(duties))
    i, j, k, f, d = np.indices(shape, dtype=np.float64)
    d_next = 1.0 + i + 10.0 * j + 100.0 * k + 1000.0 * d + 5000.0 * f + 0.37 * i * j + 0.11 * k * d + 0.05 * i * k
    r_next = 2.0 + 3.0 * i + 0.5 * j + 7.0 * k + 11.0 * d + 13.0 * f + 0.2 * j * k
    return pslut.Table(tmp_path / "t.npz", {}, duties, pslut.FREQUENCIES_HZ, grid, d_next, r_next,
                       np.full(shape, pslut.MATCHED, dtype=np.int8), np.zeros(shape[:3], dtype=np.int8))


def written_out(table, D, C, R, f, duty):
    """The look-up as written in the method: weights in log D, log C and R's axis (linear in R
    below its first non-zero value, log R above) on the 8 corners' log D' and log(R' + 0.01 s) at
    each of the two duties, then linear in duty (D' itself, and log(R' + 0.01 s))."""
    lg, lc = np.log(table.d_grid), np.log(table.c_grid)
    i = min(int(np.searchsorted(lg, math.log(D), side="right") - 1), len(lg) - 2)
    t = (math.log(D) - lg[i]) / (lg[i + 1] - lg[i])
    j = min(int(np.searchsorted(lc, math.log(C), side="right") - 1), len(lc) - 2)
    u = (math.log(C) - lc[j]) / (lc[j + 1] - lc[j])
    if R < table.r_grid[1]:
        k, v = 0, R / table.r_grid[1]
    else:
        lr = np.log(table.r_grid[1:])
        k = min(int(np.searchsorted(lr, math.log(R), side="right") - 1), len(lr) - 2)
        v = (math.log(R) - lr[k]) / (lr[k + 1] - lr[k])
        k += 1
    duties = table.duties
    n = min(int(np.searchsorted(duties, duty, side="right") - 1), len(duties) - 2)
    w = (duty - duties[n]) / (duties[n + 1] - duties[n])
    D2 = log_R = 0.0
    for e, we in ((0, 1 - w), (1, w)):
        log_D = 0.0
        for a, wa in ((0, 1 - t), (1, t)):
            for b, wb in ((0, 1 - u), (1, u)):
                for c, wc in ((0, 1 - v), (1, v)):
                    weight = wa * wb * wc
                    log_D += weight * math.log(table.d_next[i + a, j + b, k + c, f, n + e])
                    log_R += we * weight * math.log(table.r_next[i + a, j + b, k + c, f, n + e] + 0.01)
        D2 += we * math.exp(log_D)
    return D2, math.exp(log_R) - 0.01


def look_up(table, D, C, R, f, duty):
    after = pslut.Stepper(None, table).look_up(pslut.State(D, C, R), duty, table.frequencies[f], None, 0)
    assert after.C == C + 600.0 * duty
    return after.D, after.R


@pytest.mark.parametrize("D, C, R, f, duty", [
    (3.3, 4.4e3, 55.0, 0, 0.5),  # off the grid in every axis
    (39.9, 4.4e3, 55.0, 1, 0.5),  # last interval of D
    (3.3, 9.0e7, 55.0, 0, 0.5),  # last interval of C
    (3.3, 4.4e3, 9.5e7, 1, 0.5),  # last interval of R
    (3.3, 4.4e3, 55.0, 0, 0.995),  # last interval of duty
    (3.3, 4.4e3, 0.004, 0, 0.3),  # R's first interval, linear from R = 0
    (40.0, 1.0e8, 1.0e8, 1, 1.0),  # the far corner itself
])
def test_interpolation_off_the_grid_and_in_each_last_interval(tmp_path, D, C, R, f, duty):
    table = synthetic_table(tmp_path)
    got = look_up(table, D, C, R, f, duty)
    want = written_out(table, D, C, R, f, duty)
    assert got == pytest.approx(want, rel=1e-13)


def test_the_duty_cells(tmp_path):
    table = synthetic_table(tmp_path)
    assert table.duty_cell(0.005) == (-1, pytest.approx(0.5))
    assert table.duty_cell(0.01) == (0, 0.0)
    assert table.duty_cell(0.995) == (3, pytest.approx(0.5))
    assert table.duty_cell(1.0) == (3, 1.0)


@pytest.mark.parametrize("D, C, R", [(0.999e-3, 1e3, 1.0), (40.0001, 1e3, 1.0), (1.0, 0.0099, 1.0),
                                     (1.0, 1.0001e8, 1.0), (1.0, 1e3, 1.0001e8), (1.0, 1e3, -1e-9)])
def test_a_state_just_off_the_grid_is_not_located(tmp_path, D, C, R):
    assert synthetic_table(tmp_path).locate(D, C, R) is None


def test_the_grid_limits_themselves_are_located(tmp_path):
    table = synthetic_table(tmp_path)
    for D, C, R in [(1e-3, 1e-2, 0.0), (40.0, 1e8, 1e8)]:
        assert table.locate(D, C, R) is not None


# ---- filling the table: on demand and by the build, to the last digit --------------------------------

SMALL_D = 3
SMALL_C = 10.0 ** np.array([1.0, 2.5, 4.0])
SMALL_R = np.array([0.0, 1.0, 1.0e3])


def test_on_demand_and_the_build_give_the_same_entries(family, tmp_path, monkeypatch, traps):
    monkeypatch.setattr(pslut, "D_COUNT", SMALL_D)
    monkeypatch.setattr(pslut, "C_GRID_S", SMALL_C)
    monkeypatch.setattr(pslut, "R_GRID_S", SMALL_R)
    duties = duties_file(tmp_path / "out")
    assert cli.main(["pslut", "build", "--duties", str(duties), "--jobs", "2", "--out", str(tmp_path / "b")]) == 0
    built = pslut.Table.read(tmp_path / "b" / "pslut" / "default.npz", family)
    assert built.computed == SMALL_D * 3 * 3

    study = pslut.read_duties(duties)
    lazy = pslut.Table.empty(tmp_path / "lazy.npz", family, study, "test")
    # other batches than the build's: single states, then the rest in one call
    lazy.fill(family, [(2, 1, 2)])
    lazy.fill(family, [(0, 0, 1), (1, 2, 0)])
    lazy.fill(family, np.argwhere(lazy.clamp == pslut.NOT_COMPUTED))
    for name in ("d_next", "r_next", "status", "clamp"):
        assert np.array_equal(getattr(lazy, name), getattr(built, name)), name
    assert np.array_equal(lazy.d_next.view(np.int64), built.d_next.view(np.int64))


def test_entries_written_back_by_two_runs_are_merged(family, tmp_path):
    study = pslut.read_duties(duties_file(tmp_path))
    path = tmp_path / "b" / "default.npz"
    first = pslut.Table.empty(path, family, study, "first")
    second = pslut.Table.empty(path, family, study, "second")
    first.fill(family, [(20, 5, 3)])
    second.fill(family, [(30, 8, 0)])
    first.save(family)
    second.save(family)
    merged = pslut.Table.read(path, family)
    assert merged.computed == 2
    assert merged.clamp[20, 5, 3] != pslut.NOT_COMPUTED and merged.clamp[30, 8, 0] != pslut.NOT_COMPUTED
    assert not list(path.parent.glob(".default.npz.*.tmp"))


# ---- the table file -----------------------------------------------------------------------------------

@pytest.fixture
def saved(family, tmp_path):
    study = pslut.read_duties(duties_file(tmp_path))
    table = pslut.Table.empty(tmp_path / "b" / "default.npz", family, study, "test")
    table.fill(family, [(10, 4, 2)])
    return table.save(family)


def rewrite(path, **changes):
    with np.load(path, allow_pickle=False) as npz:
        arrays = {name: npz[name] for name in npz.files}
    for name, value in changes.items():
        if value is None:
            del arrays[name]
        else:
            arrays[name] = value
    np.savez(path, **arrays)


def test_a_saved_table_reads_back(family, saved):
    table = pslut.Table.read(saved, family)
    assert table.computed == 1 and table.duties == DUTIES + (1.0,)
    assert table.meta["trap_set"] == "default" and table.meta["bins"] == len(family)


@pytest.mark.parametrize("case, field", [
    ("not a zip", "table"),
    ("no d_next", "d_next"),
    ("meta not JSON", "meta"),
    ("d_next of another shape", "d_next"),
    ("status beyond its codes", "status"),
    ("a negative R'", "r_next"),
    ("duties falling", "duties"),
])
def test_a_garbled_table_is_an_input_error(family, saved, case, field):
    with np.load(saved, allow_pickle=False) as npz:
        r_next, status, duties = npz["r_next"].copy(), npz["status"].copy(), npz["duties"].copy()
    if case == "not a zip":
        saved.write_bytes(b"PK\x03\x04 not a table")
    elif case == "no d_next":
        rewrite(saved, d_next=None)
    elif case == "meta not JSON":
        rewrite(saved, meta=np.array("{trap_set: default"))
    elif case == "d_next of another shape":
        rewrite(saved, d_next=np.zeros((3, 3)))
    elif case == "status beyond its codes":
        status[10, 4, 2, 0, 0] = 9
        rewrite(saved, status=status)
    elif case == "a negative R'":
        r_next[10, 4, 2, 1, 3] = -1.0
        rewrite(saved, r_next=r_next)
    elif case == "duties falling":
        rewrite(saved, duties=duties[::-1].copy())
    with pytest.raises(InputError) as e:
        pslut.Table.read(saved, family)
    assert e.value.file == str(saved) and e.value.field == field, str(e.value)


def test_a_table_on_other_duties_than_the_study_is_refused(family, saved, tmp_path):
    """A new duty study is never read through a table built on the old one; without a study the
    table's own duties serve."""
    other = duties_file(tmp_path / "new", duties=(0.01, 0.2, 0.5, 0.99))
    with pytest.raises(InputError) as e:
        pslut.Table.open(saved, family, other, "test")
    assert e.value.file == str(saved) and e.value.field == "duties" and str(other) in e.value.message
    same = duties_file(tmp_path / "same")
    assert pslut.Table.open(saved, family, same, "test").computed == 1
    assert pslut.Table.open(saved, family, tmp_path / "none" / "duties.txt", "test").duties == DUTIES + (1.0,)


def test_a_table_of_another_trap_set_is_refused(traps, saved):
    other = TrapSet(tau_c=traps.tau_c * 1.01, tau_e=traps.tau_e, eta_mV=traps.eta_mV, ea_c=traps.ea_c,
                    ea_e=traps.ea_e, permanent=traps.permanent, path=traps.path, T0=traps.T0,
                    stress_voltage_V=traps.stress_voltage_V)
    with pytest.raises(InputError) as e:
        pslut.Table.read(saved, pslut.Family(other))
    assert e.value.field == "meta.trap_set" and "fingerprint" in e.value.message


# ---- chardrift mission --method pslut -------------------------------------------------------------------

@pytest.fixture
def place(tmp_path, monkeypatch, table, family):
    """A working folder with the duty study under out/ and the module's table under build/."""
    duties_file(tmp_path / "out")
    (tmp_path / "build" / "pslut").mkdir(parents=True)
    if table.added:
        shutil.copy(table.save(family), tmp_path / "build" / "pslut" / "default.npz")
    monkeypatch.chdir(tmp_path)
    return tmp_path


def run(capsys, *args):
    rc = cli.main(["mission", *map(str, args)])
    out, err = capsys.readouterr()
    return rc, out, err


def test_a_mission_through_the_table_writes_its_trace_and_the_table(place, capsys):
    mission = mission_file(place, [(0.5, "10min"), (1, "20min"), (0, "10min")], name="mix")
    rc, out, err = run(capsys, mission, "--method", "pslut", "--out", place / "out")
    assert rc == 0, err
    text = (place / "out" / "mix_pslut.csv").read_text()
    assert "# method: pslut" in text and "# table: build/pslut/default.npz (" in text
    rows = [line for line in text.splitlines() if line and not line.startswith("#")]
    assert rows[0] == "time_s,phase,temperature_K,stress,dvth_mV"
    assert [row.split(",")[:2] for row in rows[1:]] == [["600", "0"], ["1200", "1"], ["1800", "1"], ["2400", "2"]]
    assert (place / "build" / "pslut" / "default.npz").exists()
    assert "at the age (2400 s)" in out


@pytest.mark.parametrize("phases, field", [
    ([(350, 1, 0.5, "10min")], "phases[0].temperature_K"),
    ([(300, 1, 0.5, "15min")], "phases[0].duration"),
    ([(300, 1, 0.5, "10min"), (300, 2, 0.5, "10min")], "phases[1].frequency_Hz"),
    ([(300, 1, 1e-6, "10min"), (300, 1, 0.5, "10min")], "phases[1]"),  # C = 6e-4 s: below the grid
])
def test_a_mission_the_table_cannot_step_is_exit_2(place, capsys, phases, field):
    mission = mission_file(place, phases, name="bad")
    rc, out, err = run(capsys, mission, "--method", "pslut", "--out", place / "out")
    assert rc == 2, (out, err)
    assert err.startswith(f"chardrift: input error: {mission}:") and f": {field}: " in err, err
    assert not (place / "out" / "bad_pslut.csv").exists()


def test_the_age_must_end_on_a_step(place, capsys):
    mission = mission_file(place, [(0.5, "10min")], age="25min", name="cut")
    rc, out, err = run(capsys, mission, "--method", "pslut", "--out", place / "out")
    assert rc == 2 and ": age: " in err, err


def test_a_garbled_or_foreign_table_is_exit_2(place, capsys):
    mission = mission_file(place, [(0.5, "10min")], name="ok")
    garbled = place / "garbled.npz"
    garbled.write_text("not a table\n")
    rc, out, err = run(capsys, mission, "--method", "pslut", "--table", garbled, "--out", place / "out")
    assert rc == 2 and f"{garbled}: table: " in err, err

    small = place / "traps_sky130_pfet_small.csv"
    lines = (ROOT / "tests" / "cases" / "traps_sky130_pfet.csv").read_text().splitlines()
    head = [i for i, line in enumerate(lines) if line.startswith("tau_c_s")][0]
    small.write_text("\n".join(lines[:head + 301]) + "\n")
    table = place / "build" / "pslut" / "default.npz"
    rc, out, err = run(capsys, mission, "--method", "pslut", "--out", place / "out")
    assert rc == 0, err
    rc, out, err = run(capsys, mission, "--method", "pslut", "--traps", small, "--table", table,
                       "--out", place / "out")
    assert rc == 2 and "meta.trap_set: a table of the default trap set" in err, err


def test_no_duty_study_is_exit_2(tmp_path, capsys, monkeypatch):
    monkeypatch.chdir(tmp_path)
    mission = mission_file(tmp_path, [(0.5, "10min")])
    rc, out, err = run(capsys, mission, "--method", "pslut", "--out", tmp_path / "out")
    assert rc == 2 and "duties: no duty study here" in err, err


def test_table_is_an_option_of_pslut_only(place, capsys):
    mission = mission_file(place, [(0.5, "10min")], name="ok")
    rc, out, err = run(capsys, mission, "--method", "ea", "--table", place / "t.npz", "--out", place / "out")
    assert rc == 2 and "option --table" in err, err


# ---- the duty-change day ------------------------------------------------------------------------------

def test_the_committed_duty_change_day_is_what_its_generator_writes():
    import importlib.util

    spec = importlib.util.spec_from_file_location("make_duty_change", ROOT / "tools" / "make_duty_change.py")
    tool = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(tool)
    path = ROOT / "missions" / f"{tool.NAME}.yaml"
    assert path.read_text() == tool.mission_text()
    mission = load_mission(path)
    assert mission.age_s == 86400.0 and len(mission.phases) == 144
    duties = [p.duty for p in mission.phases]
    assert set(duties) == {0.0, 0.1, 0.5, 0.9, 1.0}
    assert all((p.temperature_K, p.frequency_Hz, p.duration_s) == (300, 1, 600.0) for p in mission.phases)
    assert mission.stress_voltage_V is None
    counts = ", ".join(f"{duties.count(d)} at {d:g}" for d in (0.0, 0.1, 0.5, 0.9))
    assert f"{counts} and {duties.count(1.0)} at 1." in path.read_text()
