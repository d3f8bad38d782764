"""The duty study of the phase-space table: the gap mapping, the fit, the choice of k, the shift of
one scenario, duties.txt and the command's options."""

import math

import numpy as np
import pytest

from chardrift import cli, pslut
from chardrift.errors import InputError, RunFailed
from chardrift.missions import Mission, Phase
from chardrift.reference import expected_shift
from chardrift.traps import K_B_EV, TrapSet, load_traps

GRID = pslut.study_duties()
SCALE = 1.0 + np.arange(len(GRID)) / 10.0


def s_curves(duties):
    """S-shaped stand-ins for the study's curves, steep at both ends as the real ones are."""
    duties = np.asarray(duties, dtype=np.float64)
    return SCALE[:, None] * (5.0 + np.log(duties / (1.0 - duties)))[None, :]


# ---- study duties and the gap mapping ---------------------------------------------------------------

def test_the_study_duties_are_35_evenly_spaced_from_1_to_99_percent():
    assert len(GRID) == 35 and GRID[0] == 0.01 and GRID[-1] == 0.99
    assert np.allclose(np.diff(GRID), 0.98 / 34, rtol=0, atol=1e-15)
    assert GRID[17] == pytest.approx(0.50)


def test_gaps_all_equal_give_evenly_spaced_duties():
    assert np.allclose(pslut.inner_duties(np.zeros(4)), [0.255, 0.50, 0.745], rtol=0, atol=1e-15)


@pytest.mark.parametrize("gaps", [[15.0, -15.0, 15.0, -15.0], [15.001, -15.001, 15.001],
                                  [-1e3, 1e3, -1e3, -1e3, 1e3], [700.0, -700.0], [-40.0] * 10 + [40.0]])
def test_extreme_gaps_still_give_sorted_duties_strictly_inside(gaps):
    inner = pslut.inner_duties(gaps)
    assert len(inner) == len(gaps) - 1
    assert np.all(np.diff(inner) > 0) and inner[0] > 0.01 and inner[-1] < 0.99


def test_every_duty_set_of_the_objective_at_k_12_is_sorted_and_inside():
    calls = []

    def recorded(inner):
        calls.append(np.array(inner))
        return s_curves(inner)

    fit = pslut.fit_duties(12, s_curves(GRID), recorded)
    assert len(calls) == fit.evaluations >= 11 * 100
    for inner in calls:
        assert len(inner) == 10
        assert np.all(np.diff(inner) > 0), inner
        assert inner[0] > 0.01 and inner[-1] < 0.99, inner
    assert np.all(np.diff(fit.duties) > 0) and fit.duties[0] == 0.01 and fit.duties[-1] == 0.99


# ---- the fit ----------------------------------------------------------------------------------------

KINKS = np.array([0.01, 0.10, 0.30, 0.90, 0.99])
LEVELS = np.array([1.0, 4.0, 5.0, 6.0, 9.0])  # slopes 33, 5, 1.7 and 33 mV a unit of duty


def kinked(duties):
    return SCALE[:, None] * np.interp(np.asarray(duties, dtype=np.float64), KINKS, LEVELS)[None, :]


def test_a_piecewise_linear_family_is_fitted_exactly_with_its_kinks():
    fit = pslut.fit_duties(5, kinked(GRID), kinked)
    assert fit.rms_percent < 1e-9
    assert np.allclose(fit.duties, KINKS, rtol=0, atol=1e-6), fit.duties


def test_one_knot_too_few_leaves_an_error():
    assert pslut.fit_duties(4, kinked(GRID), kinked).rms_percent > 0.1


def _fits(rms):
    return [pslut.Fit(k=k, duties=np.linspace(0.01, 0.99, k), rms_percent=r, evaluations=0)
            for k, r in zip(pslut.K_RANGE, rms)]


TAIL = [0.48, 0.47, 0.46, 0.455, 0.452, 0.451, 0.45]  # k = 6 to 12


@pytest.mark.parametrize("head,chosen", [([1.0, 0.9, 0.5], 5), ([0.5, 0.9, 1.0], 3),
                                         ([1.0, 0.5, 0.9], 4), ([0.9, 1.0, 0.5], 5)])
def test_the_smallest_k_within_the_margin_is_chosen_in_either_order(head, chosen):
    assert pslut.choose(_fits(head + TAIL)).k == chosen


def test_the_margin_is_against_k_12_even_where_a_smaller_k_does_better():
    rms = [2.0, 1.0, 0.6, 0.31, 0.2, 0.25, 0.26, 0.27, 0.28, 0.3]
    assert pslut.choose(_fits(rms)).k == 6
    assert pslut.choose(_fits(list(reversed(rms)))).k == 3


def test_a_k_on_the_margin_is_chosen_and_one_just_past_it_is_not():
    on = [1.0, 0.6, 0.55] + [0.5] * 7
    assert pslut.choose(_fits(on)).k == 4
    past = [1.0, 0.6 + 1e-9, 0.55] + [0.5] * 7
    assert pslut.choose(_fits(past)).k == 5


@pytest.mark.parametrize("bad", [math.nan, math.inf])
def test_a_fit_without_a_number_fails_the_choice(bad):
    rms = [1.0, 0.9, 0.8, bad, 0.6, 0.5, 0.4, 0.3, 0.2, 0.1]
    with pytest.raises(RunFailed, match="the RMS of k = 6"):
        pslut.choose(_fits(rms))
    with pytest.raises(RunFailed):
        pslut.choose([])


def test_spline_and_exact_rms_must_agree_within_the_limit():
    pslut.check_spline(8, 0.5 + pslut.SPLINE_LIMIT_PP / 2, 0.5)
    pslut.check_spline(8, 0.5, 0.5 + pslut.SPLINE_LIMIT_PP / 2)
    with pytest.raises(RunFailed, match="k = 8"):
        pslut.check_spline(8, 0.5 + 1.01 * pslut.SPLINE_LIMIT_PP, 0.5)
    with pytest.raises(RunFailed):
        pslut.check_spline(8, 0.5, 0.5 + 1.01 * pslut.SPLINE_LIMIT_PP)
    with pytest.raises(RunFailed):
        pslut.check_spline(8, math.nan, 0.5)


# ---- piecewise-linear interpolation -----------------------------------------------------------------

KNOTS = np.array([0.01, 0.2, 0.6, 0.99])
VALUES = np.array([[1.0, 3.0, 4.0, 10.0], [2.0, 2.0, 6.0, 6.0]])


def test_interpolation_off_the_grid():
    # 0.4 lies halfway from 0.2 to 0.6: (3 + 4) / 2 and (2 + 6) / 2
    assert np.allclose(pslut.piecewise_linear(KNOTS, VALUES, [0.4]), [[3.5], [4.0]], rtol=0, atol=1e-12)
    # 0.105 halfway from 0.01 to 0.2
    assert np.allclose(pslut.piecewise_linear(KNOTS, VALUES, [0.105]), [[2.0], [2.0]], rtol=0, atol=1e-12)


def test_interpolation_in_the_last_interval_and_at_its_end():
    # 0.9 is 0.3 / 0.39 of the way from 0.6 to 0.99: 4 + 6 * 0.3 / 0.39
    got = pslut.piecewise_linear(KNOTS, VALUES, [0.9, 0.99])
    assert got[0] == pytest.approx([4.0 + 6.0 * 0.3 / 0.39, 10.0], rel=1e-12)
    assert got[1] == pytest.approx([6.0, 6.0], rel=1e-12)
    assert np.allclose(pslut.piecewise_linear(KNOTS, VALUES, KNOTS), VALUES, rtol=0, atol=1e-12)


@pytest.mark.parametrize("x", [0.99 + 1e-12, 0.01 - 1e-12, math.nan])
def test_interpolation_outside_the_knots_fails(x):
    with pytest.raises(ValueError, match="outside the knots"):
        pslut.piecewise_linear(KNOTS, VALUES, [0.5, x])


@pytest.mark.parametrize("knots", [[0.01, 0.6, 0.2, 0.99], [0.01, 0.2, 0.2, 0.99], [0.01, math.nan, 0.6, 0.99]])
def test_interpolation_between_knots_out_of_order_fails(knots):
    with pytest.raises(ValueError, match="strictly rising"):
        pslut.piecewise_linear(knots, VALUES, [0.5])


# ---- the shift of one scenario ----------------------------------------------------------------------

def one_trap(tau_c, tau_e, eta, ea_c, ea_e):
    return TrapSet(tau_c=np.array([tau_c]), tau_e=np.array([tau_e]), eta_mV=np.array([eta]),
                   ea_c=np.array([ea_c]), ea_e=np.array([ea_e]), permanent=np.array([tau_e > 1e4]),
                   path="one trap", T0=300.0, stress_voltage_V=-1.8)


def test_one_trap_after_two_intervals_against_its_closed_form():
    tau_c0, tau_e0, eta, ea_c, ea_e = 1500.0, 4000.0, 2.5, 0.1, 0.2
    T, f, first, second = 400.0, 10.0, GRID[10], 0.7

    # Times at 400 K by each energy, then one period P as p <- a p + b and 6000 periods as
    # p <- a^n p + b (1 - a^n) / (1 - a); from empty, p = A2 B1 + B2.
    tau_c = tau_c0 * math.exp(ea_c / K_B_EV * (1 / T - 1 / 300.0))
    tau_e = tau_e0 * math.exp(ea_e / K_B_EV * (1 / T - 1 / 300.0))
    P, n = 1 / f, 6000

    def interval(d):
        a = math.exp(-d * P / tau_c) * math.exp(-(1 - d) * P / tau_e)
        b = (1 - math.exp(-d * P / tau_c)) * math.exp(-(1 - d) * P / tau_e)
        return a ** n, b * (1 - a ** n) / (1 - a)

    A1, B1 = interval(first)
    A2, B2 = interval(second)
    expected = eta * (A2 * B1 + B2)
    assert 0.05 * eta < expected < 0.95 * eta  # neither empty nor full

    curves = pslut.Curves(one_trap(tau_c0, tau_e0, eta, ea_c, ea_e), f, T)
    assert curves.values([second])[10, 0] == pytest.approx(expected, rel=1e-12)


@pytest.fixture(scope="module")
def default_traps(root):
    return load_traps(root / "tests" / "cases" / "traps_sky130_pfet.csv")


def test_a_scenario_of_the_trap_set_against_the_reference(default_traps):
    first, second = GRID[3], 0.42
    phases = (Phase(temperature_K=400.0, frequency_Hz=10.0, duty=first, duration_s=600.0, n_periods=6000, line=1),
              Phase(temperature_K=400.0, frequency_Hz=10.0, duty=second, duration_s=600.0, n_periods=6000, line=2))
    mission = Mission(name="two_intervals", group="pslut", stress_voltage_V=-1.8, phases=phases, age_s=None,
                      path="two_intervals")
    got = pslut.Curves(default_traps, 10.0, 400.0).values([second])[3, 0]
    assert got == pytest.approx(expected_shift(default_traps, mission), rel=1e-10)


# ---- duties.txt -------------------------------------------------------------------------------------

def _study(duties=(0.01, 0.05, 0.3, 0.8, 0.99)):
    fits = [pslut.Fit(k=len(duties), duties=np.array(duties), rms_percent=0.25, evaluations=10)]
    return pslut.Study(traps="tests/cases/traps_sky130_pfet.csv", trap_set="default", frequency_Hz=10.0,
                       temperature_K=300.0, command="chardrift pslut study --out out", duties=GRID,
                       shift_mV=s_curves(GRID), fits=fits, chosen=fits[0],
                       chosen_knots_mV=s_curves(duties))


def test_duties_txt_reads_back(tmp_path):
    path = tmp_path / "duties.txt"
    path.write_text(pslut.duties_text(_study((0.01, 0.0412345678901234, 0.3, 0.8, 0.99))))
    got = pslut.read_duties(path, trap_set="default", temperature_K=300)
    assert got.duties == (0.01, 0.0412345678901234, 0.3, 0.8, 0.99)
    assert (got.k, got.rms_percent, got.frequency_Hz, got.temperature_K) == (5, 0.25, 10.0, 300.0)
    assert got.command == "chardrift pslut study --out out" and got.trap_set == "default"


def _garble(text, old, new):
    assert old in text
    return text.replace(old, new, 1)


GARBLED = {
    "empty": (lambda t: "", 0, "format"),
    "no colon": (lambda t: t + "duties 0.01 0.99\n", 14, "line"),
    "unknown key": (lambda t: t + "dutys: 0.01\n", 14, "dutys"),
    "twice": (lambda t: t + "k: 5\n", 14, "k"),
    "missing key": (lambda t: _garble(t, "rms_percent: 0.25\n", ""), 0, "rms_percent"),
    "empty value": (lambda t: _garble(t, "trap_set: default", "trap_set:"), 8, "trap_set"),
    "format": (lambda t: _garble(t, "duties 1", "duties 2"), 5, "format"),
    "k too small": (lambda t: _garble(t, "k: 5", "k: 2"), 11, "k"),
    "k too large": (lambda t: _garble(t, "k: 5", "k: 13"), 11, "k"),
    "k not whole": (lambda t: _garble(t, "k: 5", "k: 5.0"), 11, "k"),
    "count": (lambda t: _garble(t, "0.3 0.8", "0.3"), 13, "duties"),
    "order": (lambda t: _garble(t, "0.3 0.8", "0.8 0.3"), 13, "duties"),
    "repeated duty": (lambda t: _garble(t, "0.3 0.8", "0.3 0.3"), 13, "duties"),
    "first": (lambda t: _garble(t, "duties: 0.01", "duties: 0.011"), 13, "duties"),
    "last": (lambda t: _garble(t, "0.8 0.99", "0.8 0.98"), 13, "duties"),
    "not a number": (lambda t: _garble(t, "0.3 0.8", "0.3 x"), 13, "duties"),
    "nan duty": (lambda t: _garble(t, "0.3 0.8", "0.3 nan"), 13, "duties"),
    "rms nan": (lambda t: _garble(t, "rms_percent: 0.25", "rms_percent: nan"), 12, "rms_percent"),
    "rms negative": (lambda t: _garble(t, "rms_percent: 0.25", "rms_percent: -0.25"), 12, "rms_percent"),
    "frequency 0": (lambda t: _garble(t, "frequency_Hz: 10", "frequency_Hz: 0"), 9, "frequency_Hz"),
    "hot": (lambda t: _garble(t, "temperature_K: 300", "temperature_K: 450.1"), 10, "temperature_K"),
    "cold": (lambda t: _garble(t, "temperature_K: 300", "temperature_K: 199.9"), 10, "temperature_K"),
}


@pytest.mark.parametrize("case", list(GARBLED))
def test_a_garbled_duties_txt_is_an_input_error(tmp_path, case):
    garble, line, field = GARBLED[case]
    path = tmp_path / "duties.txt"
    path.write_text(garble(pslut.duties_text(_study())))
    with pytest.raises(InputError) as e:
        pslut.read_duties(path)
    assert (e.value.line, e.value.field) == (line, field), str(e.value)
    assert str(path) in str(e.value)


def test_the_limits_of_duties_txt_themselves_are_read(tmp_path):
    text = pslut.duties_text(_study())
    for old, new in (("temperature_K: 300", "temperature_K: 450"), ("temperature_K: 300", "temperature_K: 200")):
        path = tmp_path / "duties.txt"
        path.write_text(text.replace(old, new))
        pslut.read_duties(path)


def test_a_missing_duties_txt_is_an_input_error(tmp_path):
    with pytest.raises(InputError, match="run chardrift pslut study first") as e:
        pslut.read_duties(tmp_path / "pslut" / "duties.txt")
    assert e.value.field == "duties"


@pytest.mark.parametrize("given,field", [({"trap_set": "barrier"}, "trap_set"),
                                         ({"temperature_K": 400}, "temperature_K")])
def test_a_study_of_another_set_or_temperature_is_refused(tmp_path, given, field):
    path = tmp_path / "duties.txt"
    path.write_text(pslut.duties_text(_study()))
    with pytest.raises(InputError) as e:
        pslut.read_duties(path, **given)
    assert e.value.field == field


# ---- the command ------------------------------------------------------------------------------------

def _no_study(monkeypatch):
    def study(*args, **kwargs):
        raise AssertionError("the study started")
    monkeypatch.setattr(pslut, "run_study", study)


@pytest.mark.parametrize("option,value", [("--frequency", "0"), ("--frequency", "-10"), ("--frequency", "nan"),
                                          ("--frequency", "inf"), ("--frequency", "0.142857"),
                                          ("--temperature", "199.9"), ("--temperature", "450.1"),
                                          ("--temperature", "nan"), ("--temperature", "-300")])
def test_a_bad_frequency_or_temperature_is_exit_2(capsys, monkeypatch, tmp_path, option, value):
    _no_study(monkeypatch)
    assert cli.main(["pslut", "study", option, value, "--out", str(tmp_path / "out")]) == 2
    err = capsys.readouterr().err
    assert err.startswith(f"chardrift: input error: option {option}: "), err
    assert len(err.splitlines()) == 1
    assert not (tmp_path / "out").exists()


@pytest.mark.parametrize("frequency,temperature", [(10.0, 200.0), (10.0, 450.0), (0.1, 300.0), (1e6, 300.0)])
def test_the_limits_of_the_options_themselves_pass(frequency, temperature):
    args = cli._parser().parse_args(["pslut", "study", "--frequency", str(frequency),
                                     "--temperature", str(temperature)])
    pslut.check_options(args)


def test_a_frequency_that_is_not_a_number_is_argparse_exit_2(capsys):
    with pytest.raises(SystemExit) as e:
        cli.main(["pslut", "study", "--frequency", "ten"])
    assert e.value.code == 2
    assert "argument --frequency: invalid float value" in capsys.readouterr().err


def test_an_unknown_trap_set_is_exit_2(capsys, monkeypatch, tmp_path):
    _no_study(monkeypatch)
    missing = tmp_path / "traps_sky130_pfet_nokit.csv"
    assert cli.main(["pslut", "study", "--traps", str(missing), "--out", str(tmp_path / "out")]) == 2
    assert capsys.readouterr().err == f"chardrift: input error: {missing}: traps: trap set file not found\n"


def test_the_defaults_of_the_command():
    args = cli._parser().parse_args(["pslut", "study"])
    assert (args.what, args.traps, args.frequency, args.temperature, args.out) == ("study", None, 10.0, 300.0, "out")


def test_a_small_study_writes_its_four_files(capsys, monkeypatch, tmp_path, root):
    """On 400 traps of the default set and a short simplex, so that the test is quick."""
    lines = (root / "tests" / "cases" / "traps_sky130_pfet.csv").read_text().splitlines()
    head = [i for i, line in enumerate(lines) if line.startswith("tau_c_s")][0]
    small = tmp_path / "traps_sky130_pfet_small.csv"
    small.write_text("\n".join(lines[:head + 401]) + "\n")
    monkeypatch.setattr(pslut, "EVALUATIONS_PER_GAP", 20)

    out = tmp_path / "out"
    assert cli.main(["pslut", "study", "--traps", str(small), "--temperature", "400", "--out", str(out)]) == 0
    folder = out / "pslut"
    assert sorted(p.name for p in folder.iterdir()) == ["duties.txt", "duty_study.csv", "duty_study.md",
                                                         "duty_study.png"]
    study = pslut.read_duties(folder / "duties.txt", trap_set="small", temperature_K=400)
    assert study.command.startswith("chardrift pslut study --traps ") and "--temperature 400" in study.command
    assert (folder / "duty_study.png").read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"

    csv = (folder / "duty_study.csv").read_text().splitlines()
    curves = csv.index("# section: curves")
    rms = csv.index("# section: rms")
    assert rms - curves - 2 == 35 * 35
    assert len(csv) - rms - 2 == len(pslut.K_RANGE)
    chosen = [row for row in csv[rms + 2:] if row.split(",")[2] == "1"]
    assert len(chosen) == 1 and int(chosen[0].split(",")[0]) == study.k

    md = (folder / "duty_study.md").read_text()
    assert "| the document | 8 | 1, 4, 9, 24, 82, 93, 97, 99 |" in md and "comparison only" in md
    out_text = capsys.readouterr()
    assert f"duties (k = {study.k}, " in out_text.out
    assert "pslut study: 10 of 10 fits" in out_text.err
