"""Mission files: units, every validation with file, line and field, the age rule, schedules."""

from pathlib import Path

import pytest

from chardrift.errors import InputError
from chardrift.missions import (check_stress_voltage, load_mission, parse_duration, schedule,
                                segments, total_periods, with_age, with_duty)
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
        "hot_cycle", "short_300_400K", -1.8, 86400.0)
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
    (_replace("stress_voltage_V: -1.8\n", ""), 1, "stress_voltage_V"),
    (_replace("duty: 0.9", "duty: 0"), 5, "phases[0].duty"),          # duty outside (0, 1)
    (_replace("duty: 0.9", "duty: 1.2"), 5, "phases[0].duty"),
    (_replace("duty: 0.9", "duty: 1"), 5, "phases[0].duty"),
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


def test_stress_voltage_must_match_the_trap_set(tmp_path):
    traps = load_traps(ROOT / "tests" / "cases" / "traps_sky130_pfet.csv")
    m, p = _load(tmp_path, GOOD)
    check_stress_voltage(m, traps)
    m, p = _load(tmp_path, _replace("stress_voltage_V: -1.8", "stress_voltage_V: -1.5"))
    with pytest.raises(InputError) as e:
        check_stress_voltage(m, traps)
    assert e.value.file == str(p) and e.value.field == "stress_voltage_V" and e.value.line == 3


def test_parse_duration_as_input_error():
    assert parse_duration("2h", "command line", 0, "--age") == 7200.0
    with pytest.raises(InputError) as e:
        parse_duration("2", "command line", 0, "--age")
    assert e.value.field == "--age" and "bare number" in str(e.value)
