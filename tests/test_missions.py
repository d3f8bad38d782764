"""Mission files: units, every validation with file, line and field, the age rule, schedules,
and the models at duty 0 and 1."""

from pathlib import Path

import numpy as np
import pytest

from chardrift.cetmap import cet_map
from chardrift.errors import InputError
from chardrift.missions import (check_stress_voltage, load_mission, parse_duration, schedule,
                                segments, total_periods, with_age, with_duty)
from chardrift.reference import expected_shift, expected_trace, trap_shift, trap_trace
from chardrift.transform import cet_shift, cet_trace, model
from chardrift.traps import load_traps

ROOT = Path(__file__).resolve().parent.parent

GOOD = """\
name: two
group: g
stress_voltage_V: -1.8
phases:
  - {temperature_K: 300, frequency_Hz: 1, duty: 0.9, duration: 1min}
  - temperature_K: 400
    frequency_Hz: 2
    duty: 0.5
    duration: 30s
"""


def _load(tmp_path, text):
    p = tmp_path / "m.yaml"
    p.write_text(text)
    return load_mission(p), p


def _error(tmp_path, text):
    p = tmp_path / "m.yaml"
    p.write_text(text)
    with pytest.raises(InputError) as e:
        load_mission(p)
    assert e.value.file == str(p)
    assert str(p) in str(e.value) and e.value.field in str(e.value)
    return e.value


def test_committed_missions():
    hot = load_mission(ROOT / "missions" / "hot_cycle.yaml")
    assert (hot.name, hot.group, hot.stress_voltage_V, hot.age_s) == (
        "hot_cycle", "short_300_400K", None, 86400.0)
    assert [(p.temperature_K, p.frequency_Hz, p.duty, p.duration_s, p.n_periods)
            for p in hot.phases] == [(300, 1, 0.9, 60, 60), (400, 1, 0.9, 60, 60)]
    assert schedule(hot) == ([(0, 60), (1, 60)], 720, [])
    warm = load_mission(ROOT / "missions" / "warm_cycle.yaml")
    assert warm.group == "short_300_350K"
    assert [p.temperature_K for p in warm.phases] == [300, 350]
    for m in (hot, warm):
        text = Path(m.path).read_text()
        assert "Mission Scenario Aware Analysis of Threshold Voltage Degradation" in text
        assert "Section 5.2.5.3" in text
    assert "Figures 5.24 and 5.25" in Path(hot.path).read_text()
    assert "Figures 5.22 and 5.23" in Path(warm.path).read_text()


@pytest.mark.parametrize("text, seconds", [
    ("1s", 1), ("1min", 60), ("1.5h", 5400), ("1d", 86400), ("1w", 604800),
    ("1mo", 30 * 86400), ("1y", 365 * 86400), ("0.5s", 0.5), ("2e3s", 2000), (" 10 min ", 600)])
def test_durations(text, seconds):
    assert parse_duration(text) == seconds


@pytest.mark.parametrize("text", ["60", "1m", "0s", "-1d", "1 day", "d", "", "1.5.2h"])
def test_bad_durations(text):
    with pytest.raises(ValueError):
        parse_duration(text)
    with pytest.raises(ValueError):
        parse_duration(60)  # a YAML number


def test_good_mission_lines_and_periods(tmp_path):
    m, p = _load(tmp_path, GOOD)
    assert [ph.n_periods for ph in m.phases] == [60, 60]
    assert [ph.line for ph in m.phases] == [5, 6]
    assert m.age_s is None
    assert schedule(m) == ([(0, 60), (1, 60)], 1, [])
    assert m.lines["stress_voltage_V"] == 3


def _replace(old, new):
    assert old in GOOD
    return GOOD.replace(old, new, 1)


@pytest.mark.parametrize("text, line, field", [
    ("name: a\n  phases: [1, 2\n", None, "yaml"),                     # garbled YAML
    ("name: a\ngroup: [\n", None, "yaml"),
    (GOOD + "colour: red\n", 10, "colour"),                           # unknown key
    (_replace("duty: 0.5", "duty: 0.5\n    dutty: 0.4"), 9, "phases[1].dutty"),
    (_replace("group: g\n", ""), 1, "group"),                         # missing field
    (_replace("    duration: 30s\n", ""), 6, "phases[1].duration"),
    (_replace("stress_voltage_V: -1.8", "stress_voltage_V: high"), 3, "stress_voltage_V"),
    (_replace("stress_voltage_V: -1.8", "stress_voltage_V:"), 3, "stress_voltage_V"),
    (_replace("stress_voltage_V: -1.8", "stress_voltage_V: .inf"), 3, "stress_voltage_V"),
    (_replace("duty: 0.9", "duty: -1e-9"), 5, "phases[0].duty"),      # duty outside 0 to 1
    (_replace("duty: 0.9", "duty: 1.000000001"), 5, "phases[0].duty"),
    (_replace("duty: 0.9", "duty: 1.2"), 5, "phases[0].duty"),
    (_replace("duration: 1min", "duration: 0s"), 5, "phases[0].duration"),   # zero
    (_replace("duration: 1min", "duration: -1min"), 5, "phases[0].duration"),
    (_replace("duration: 30s", "duration: 30.25s"), 9, "phases[1].duration"),  # 60.5 periods
    (_replace("duration: 1min", "duration: 60"), 5, "phases[0].duration"),    # bare number
    (_replace("frequency_Hz: 2", "frequency_Hz: 0"), 7, "phases[1].frequency_Hz"),
    (_replace("frequency_Hz: 2", "frequency_Hz: -2"), 7, "phases[1].frequency_Hz"),
    (_replace("temperature_K: 400", "temperature_K: 450.1"), 6, "phases[1].temperature_K"),
    (_replace("temperature_K: 300", "temperature_K: 199.9"), 5, "phases[0].temperature_K"),
    (_replace("temperature_K: 300", "temperature_K: hot"), 5, "phases[0].temperature_K"),
    (_replace("duty: 0.9", "duty: .nan"), 5, "phases[0].duty"),
    (_replace("group: g", "group: g\ngroup: h"), 3, "group"),         # repeated key
    (_replace("name: two", "name: two/three"), 1, "name"),
    (_replace("phases:\n", "age: 90.5s\nphases:\n"), 4, "age"),       # age cuts inside a period
    (_replace("phases:\n", "age: 30\nphases:\n"), 4, "age"),          # age without unit
    ("phases: []\nname: a\ngroup: g\nstress_voltage_V: -1.8\n", 1, "phases"),
    ("", 0, "mission"),
])
def test_bad_missions(tmp_path, text, line, field):
    e = _error(tmp_path, text)
    assert e.field == field, e
    if line is not None:
        assert e.line == line, e
    else:
        assert e.line > 0


def test_duty_just_past_its_limits_says_so(tmp_path):
    e = _error(tmp_path, _replace("duty: 0.9", "duty: 1.000000001"))
    assert "1.000000001 is outside 0 to 1" in str(e)
    e = _error(tmp_path, _replace("duty: 0.9", "duty: -1e-9"))
    assert "-1e-09 is outside 0 to 1" in str(e)


@pytest.mark.parametrize("duty", ["0", "1", "0.0", "1.0"])
def test_duty_limits_pass(tmp_path, duty):
    """0 is recovery only and 1 DC stress, as --duty takes them."""
    m, _ = _load(tmp_path, _replace("duty: 0.9", f"duty: {duty}"))
    assert m.phases[0].duty == float(duty)


def test_whole_file_errors_name_no_line(tmp_path):
    e = _error(tmp_path, "")
    assert e.line == 0 and str(e) == f"{tmp_path / 'm.yaml'}: mission: empty file"
    assert ":0:" not in str(e)


@pytest.mark.parametrize("T", [200, 450, 200.0, 450.0])
def test_temperature_limits_pass(tmp_path, T):
    m, _ = _load(tmp_path, _replace("temperature_K: 400", f"temperature_K: {T}"))
    assert m.phases[1].temperature_K == T


def test_missing_mission_file(tmp_path):
    with pytest.raises(InputError) as e:
        load_mission(tmp_path / "nokit.yaml")
    assert "nokit.yaml" in str(e.value) and "not found" in str(e.value)


def test_age_rule(tmp_path):
    # cycle: 60 s at 1 Hz, then 30 s at 2 Hz (60 periods); 90 s a pass
    m, _ = _load(tmp_path, GOOD)
    assert schedule(m, 90.0) == ([(0, 60), (1, 60)], 1, [])
    assert schedule(m, 900.0) == ([(0, 60), (1, 60)], 10, [])
    # 200 s = 2 passes + 20 s of phase 0 (20 periods)
    assert schedule(m, 200.0) == ([(0, 60), (1, 60)], 2, [(0, 20)])
    # 250 s = 2 passes + phase 0 + 10 s of phase 1 (20 periods of 2 Hz)
    assert schedule(m, 250.0) == ([(0, 60), (1, 60)], 2, [(0, 60), (1, 20)])
    # 250.5 s: 21 periods of 2 Hz, still whole
    assert schedule(m, 250.5)[2] == [(0, 60), (1, 21)]
    # shorter than one pass
    assert schedule(m, 30.0) == ([(0, 60), (1, 60)], 0, [(0, 30)])
    # phase 0 ends at 20.5 periods: an input error naming the field
    with pytest.raises(InputError) as e:
        schedule(m, 200.5, field="--age")
    assert e.value.field == "--age" and "whole period" in str(e.value)
    assert e.value.line == 5  # the phase that would be cut
    with pytest.raises(InputError):
        with_age(m, 250.25)
    assert with_age(m, 250.5).age_s == 250.5
    assert list(segments(m, 250.0)) == [(0, 60), (1, 60)] * 2 + [(0, 60), (1, 20)]
    assert total_periods(m, 250.0) == 2 * 120 + 80


def test_age_in_file(tmp_path):
    m, _ = _load(tmp_path, _replace("phases:\n", "age: 1.5h\nphases:\n"))
    assert m.age_s == 5400.0
    assert schedule(m) == ([(0, 60), (1, 60)], 60, [])


def test_with_duty_is_a_copy():
    hot = load_mission(ROOT / "missions" / "hot_cycle.yaml")
    low = with_duty(hot, 0.1)
    assert [p.duty for p in low.phases] == [0.1, 0.1]
    assert [p.duty for p in hot.phases] == [0.9, 0.9]
    assert with_duty(hot, 0.0).phases[0].duty == 0.0 and with_duty(hot, 1.0).phases[1].duty == 1.0
    with pytest.raises(ValueError):
        with_duty(hot, 1.5)


SKY130_SET = ROOT / "tests" / "cases" / "traps_sky130_pfet.csv"
SG13G2_SET = ROOT / "tests" / "cases" / "traps_sg13g2_lv_pmos.csv"
NO_VOLTAGE = _replace("stress_voltage_V: -1.8\n", "")


def test_a_mission_without_a_stress_voltage_takes_the_trap_sets(tmp_path):
    m, _ = _load(tmp_path, NO_VOLTAGE)
    assert m.stress_voltage_V is None and "stress_voltage_V" not in m.lines
    assert [ph.line for ph in m.phases] == [4, 5]
    for path in (SKY130_SET, SG13G2_SET):
        check_stress_voltage(m, load_traps(path))


@pytest.mark.parametrize("text, good, bad", [
    ("stress_voltage_V: -1.8", SKY130_SET, SG13G2_SET),
    ("stress_voltage_V: -1.2", SG13G2_SET, SKY130_SET),
    ("stress_voltage_V: -1.800000001", SKY130_SET, SG13G2_SET),   # inside 1e-9 relative
    ("stress_voltage_V: -1.199999999", SG13G2_SET, SKY130_SET),
])
def test_a_named_stress_voltage_must_equal_the_trap_sets(tmp_path, text, good, bad):
    m, p = _load(tmp_path, _replace("stress_voltage_V: -1.8", text))
    check_stress_voltage(m, load_traps(good))
    traps = load_traps(bad)
    with pytest.raises(InputError) as e:
        check_stress_voltage(m, traps)
    assert e.value.file == str(p) and e.value.field == "stress_voltage_V" and e.value.line == 3
    assert f"differs from the trap set's {traps.stress_voltage_V:g} V" in e.value.message


@pytest.mark.parametrize("text", ["stress_voltage_V: -1.800000002", "stress_voltage_V: -1.799999998",
                                  "stress_voltage_V: 1.8", "stress_voltage_V: -1.5"])
def test_a_stress_voltage_just_past_the_tolerance_fails(tmp_path, text):
    m, p = _load(tmp_path, _replace("stress_voltage_V: -1.8", text))
    with pytest.raises(InputError) as e:
        check_stress_voltage(m, load_traps(SKY130_SET))
    assert (e.value.file, e.value.line, e.value.field) == (str(p), 3, "stress_voltage_V")


# ---- the stress-voltage check in char, mission and compare ---------------------------------------

def _main(argv, capsys):
    from chardrift.cli import main
    rc = main([str(a) for a in argv])
    return rc, capsys.readouterr()


def _no_run(*args, **kwargs):
    raise AssertionError("an ngspice run started")


@pytest.mark.parametrize("voltage, traps", [("-1.2", SKY130_SET), ("-1.8", SG13G2_SET)])
def test_char_aged_only_stops_on_another_stress_voltage_before_any_run(tmp_path, capsys, monkeypatch,
                                                                       voltage, traps):
    monkeypatch.setattr("chardrift.spice.run", _no_run)
    p = tmp_path / "m.yaml"
    p.write_text(_replace("stress_voltage_V: -1.8", f"stress_voltage_V: {voltage}"))
    out, build = tmp_path / "out", tmp_path / "build"
    rc, cap = _main(["char", ROOT / "cells", "--cells", "sky130_fd_sc_hd__inv_1", "--mission", p,
                     "--traps", traps, "--aged-only", "--out", out, "--build", build, "--jobs", "1"], capsys)
    assert rc == 2, cap.err
    assert cap.err.startswith(f"chardrift: input error: {p}:3: stress_voltage_V: {voltage} V differs"), cap.err
    assert not out.exists() and not build.exists()


def test_char_takes_a_mission_without_a_stress_voltage_to_its_first_run(tmp_path, capsys, monkeypatch):
    from chardrift.errors import RunFailed

    def failing_run(deck_path, results_name):
        raise RunFailed("no ngspice in this test", deck_path)
    monkeypatch.setattr("chardrift.spice.run", failing_run)
    p = tmp_path / "m.yaml"
    p.write_text(NO_VOLTAGE)
    rc, cap = _main(["char", ROOT / "cells", "--cells", "sky130_fd_sc_hd__inv_1", "--mission", p,
                     "--traps", SG13G2_SET, "--out", tmp_path / "out", "--build", tmp_path / "build",
                     "--jobs", "1"], capsys)
    assert rc == 1 and "no ngspice in this test" in cap.err, cap.err
    assert "stress_voltage_V" not in cap.err


@pytest.mark.parametrize("voltage, traps", [("-1.2", SKY130_SET), ("-1.8", SG13G2_SET)])
def test_mission_stops_on_another_stress_voltage(tmp_path, capsys, voltage, traps):
    p = tmp_path / "m.yaml"
    p.write_text(_replace("stress_voltage_V: -1.8", f"stress_voltage_V: {voltage}"))
    out = tmp_path / "out"
    rc, cap = _main(["mission", p, "--traps", traps, "--out", out], capsys)
    assert rc == 2
    assert cap.err.startswith(f"chardrift: input error: {p}:3: stress_voltage_V: {voltage} V differs"), cap.err
    assert not out.exists() or not list(out.iterdir())


@pytest.mark.parametrize("text, traps, voltage", [
    (NO_VOLTAGE, SG13G2_SET, "-1.2"),
    (NO_VOLTAGE, SKY130_SET, "-1.8"),
    (_replace("stress_voltage_V: -1.8", "stress_voltage_V: -1.2"), SG13G2_SET, "-1.2"),
    (GOOD, SKY130_SET, "-1.8"),
])
def test_mission_runs_at_the_trap_sets_voltage(tmp_path, capsys, text, traps, voltage):
    p = tmp_path / "m.yaml"
    p.write_text(text)
    rc, cap = _main(["mission", p, "--traps", traps, "--out", tmp_path], capsys)
    assert rc == 0, cap.err
    head = (tmp_path / "two_trap.csv").read_text().splitlines()[2]
    assert head.startswith(f"# trap set: {traps} (") and head.endswith(f"stress voltage {voltage} V)")


@pytest.mark.parametrize("voltage, traps", [("-1.2", SKY130_SET), ("-1.8", SG13G2_SET)])
def test_compare_stops_on_another_stress_voltage(tmp_path, capsys, voltage, traps):
    folder = tmp_path / "missions"
    folder.mkdir()
    (folder / "a.yaml").write_text(NO_VOLTAGE.replace("name: two", "name: a"))
    p = folder / "b.yaml"
    p.write_text(_replace("stress_voltage_V: -1.8", f"stress_voltage_V: {voltage}").replace("name: two", "name: b"))
    rc, cap = _main(["compare", folder, "--traps", traps, "--jobs", "1"], capsys)
    assert rc == 2
    assert cap.err.startswith(f"chardrift: input error: {p}:3: stress_voltage_V: {voltage} V differs"), cap.err
    assert cap.out == ""


def test_parse_duration_as_input_error():
    assert parse_duration("2h", "command line", 0, "--age") == 7200.0
    with pytest.raises(InputError) as e:
        parse_duration("2", "command line", 0, "--age")
    assert e.value.field == "--age" and "bare number" in str(e.value)


# ---- the models at duty 0 (recovery only) and 1 (DC stress) ------------------------------------

TRAPS = load_traps(ROOT / "tests" / "cases" / "traps_sky130_pfet.csv")


def _dc_shift(traps, stress):
    """sum eta (1 - exp(-sum t / tau_c(T))) over (T, t) of unbroken stress, from empty."""
    x = sum(t / traps.times_at(T)[0] for T, t in stress)
    return float(np.sum(traps.eta_mV * -np.expm1(-x)))


def _mission(tmp_path, T, duty, name):
    """Phases of 1 min at 1 Hz at the temperatures T, this duty in the file, 4 min of age."""
    p = tmp_path / f"{name}.yaml"
    p.write_text(f"name: {name}\ngroup: g\nstress_voltage_V: -1.8\nphases:\n"
                 + "".join(f"  - {{temperature_K: {t}, frequency_Hz: 1, duty: {duty}, duration: 1min}}\n"
                           for t in T))
    return with_age(load_mission(p), 240.0)


def _traces(mission):
    """Every trace and shift at the mission's age, with a division by zero or an invalid value
    (NaN from 0/0 or inf - inf) raised, never passed on."""
    with np.errstate(divide="raise", invalid="raise", over="raise"):
        traces = {"trap": trap_trace(TRAPS, mission), "expected": expected_trace(TRAPS, mission),
                  "ea": cet_trace(TRAPS, mission, "ea"), "perm": cet_trace(TRAPS, mission, "perm")}
        shifts = {"trap": trap_shift(TRAPS, mission, None, None),
                  "expected": expected_shift(TRAPS, mission),
                  "ea": cet_shift(TRAPS, mission, None, None, "ea"),
                  "perm": cet_shift(TRAPS, mission, None, None, "perm")}
    for name, tr in traces.items():
        assert np.isfinite(tr.dvth_mV).all(), name
        assert len(tr.dvth_mV) == 480, name
    return traces, shifts


@pytest.mark.parametrize("T", [(300, 400), (350, 350)])
def test_duty_0_gives_no_shift(tmp_path, T):
    traces, shifts = _traces(_mission(tmp_path, T, 0, "rest"))
    for name, tr in traces.items():
        assert not tr.dvth_mV.any(), name
    assert shifts == {"trap": 0.0, "expected": 0.0, "ea": 0.0, "perm": 0.0}


def test_duty_1_gives_the_dc_stress_value(tmp_path):
    """120 s at 300 K and 120 s at 400 K of unbroken stress. The reference and ea take it exactly
    (ea on its map with the mean energies); the seeded draw is the DC occupancy drawn with the
    same uniform numbers; the trace never falls, because nothing recovers."""
    m = _mission(tmp_path, (300, 400), 1, "dc")
    traces, shifts = _traces(m)
    stress = [(300, 120.0), (400, 120.0)]
    dc = _dc_shift(TRAPS, stress)
    assert shifts["expected"] == pytest.approx(dc, rel=1e-9)
    assert traces["expected"].dvth_mV[-1] == pytest.approx(dc, rel=1e-9)
    assert 20.0 < dc < 30.0                               # 22.3 mV, far from zero

    x = sum(t / TRAPS.times_at(T)[0] for T, t in stress)
    u = np.random.Generator(np.random.PCG64(11)).random(len(TRAPS))
    assert shifts["trap"] == pytest.approx(float(np.sum(TRAPS.eta_mV * (u < -np.expm1(-x)))), rel=1e-12)
    assert (np.diff(traces["trap"].dvth_mV) >= 0).all()

    ea = model(TRAPS).ea_trapset()
    assert shifts["ea"] == pytest.approx(_dc_shift(ea, stress), rel=1e-9)
    assert traces["ea"].dvth_mV[-1] == pytest.approx(_dc_shift(ea, stress), rel=1e-9)


def test_duty_1_perm_at_one_temperature_is_the_dc_value_of_its_map(tmp_path):
    """perm at one temperature has no change to step: the map at 350 K under DC stress."""
    m = _mission(tmp_path, (350, 350), 1, "dc350")
    traces, shifts = _traces(m)
    cmap = cet_map(TRAPS, 350.0)
    dc = float(np.sum(cmap.eta_mV * -np.expm1(-240.0 / cmap.tau_c)))
    assert shifts["perm"] == pytest.approx(dc, rel=1e-9)
    assert traces["perm"].dvth_mV[-1] == pytest.approx(dc, rel=1e-9)
    stress_ends = traces["perm"].dvth_mV[0::2]
    recovery_ends = traces["perm"].dvth_mV[1::2]
    assert stress_ends == pytest.approx(recovery_ends, rel=1e-12)  # a recovery half of no length
