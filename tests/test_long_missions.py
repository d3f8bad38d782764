"""Long listed missions: memory that does not grow with the phase count, the compact phase table,
the streaming loader, and traces equal to those of the same mission written as repeated phases."""

import dataclasses
import importlib.util
import pickle
import tracemalloc
from pathlib import Path

import numpy as np
import pytest
import yaml

from chardrift import missions, missions_cli, reference, transform
from chardrift.errors import InputError, RunFailed
from chardrift.missions import (Mission, Phase, Phases, load_mission, schedule, segment_count,
                                segments, total_periods, with_age, with_duty)
from chardrift.reference import PhaseMaps, expected_trace, trap_trace
from chardrift.transform import cet_trace
from chardrift.traps import load_traps

from helpers import make_traps

ROOT = Path(__file__).resolve().parent.parent
TRAPS = ROOT / "tests" / "cases" / "traps_sky130_pfet.csv"

spec = importlib.util.spec_from_file_location("make_year_mission", ROOT / "tools" / "make_year_mission.py")
generator = importlib.util.module_from_spec(spec)
spec.loader.exec_module(generator)

# trace columns (33 bytes a point) and perm's slots and sort order (28), rounded up
BYTES_PER_POINT = 64
SLACK_BYTES = 1 << 20


def _small_traps():
    """Every 50th trap of the default set (500 traps), so that 20,000 phases run in seconds."""
    full = load_traps(TRAPS)
    pick = slice(0, len(full), 50)
    return make_traps(full.tau_c[pick], full.tau_e[pick], full.eta_mV[pick], full.ea_c[pick],
                      full.ea_e[pick])


def _listed(tmp_path, phases):
    path = tmp_path / f"listed_{phases}.yaml"
    path.write_text(generator.mission_text(phases))
    return path


def _repeated(tmp_path, phases):
    """The generator's mission written as its two phases repeated to the same age."""
    text = generator.mission_text(2).replace("age: 2min", f"age: {phases}min")
    path = tmp_path / f"repeated_{phases}.yaml"
    path.write_text(text.replace("name: listed_2x1min", "name: repeated"))
    return path


def _peak(run):
    tracemalloc.start()
    try:
        result = run()
        return result, tracemalloc.get_traced_memory()[1]
    finally:
        tracemalloc.stop()


# ---- the generator ----

def test_generator_writes_alternating_minutes(tmp_path):
    m = load_mission(_listed(tmp_path, 5))
    assert [p.temperature_K for p in m.phases] == [300, 350, 300, 350, 300]
    assert {(p.frequency_Hz, p.duty, p.duration_s, p.n_periods) for p in m.phases} == {(10, 0.5, 60, 600)}
    assert m.age_s == 300.0 and m.group == "listed_300_350K"
    assert generator.age_text(generator.YEAR_PHASES * 60.0) == "1y"


def test_generator_refuses_no_phases(tmp_path, capsys):
    with pytest.raises(ValueError):
        generator.mission_text(0)
    with pytest.raises(SystemExit) as e:
        generator.main(["--phases", "0", "--out", str(tmp_path / "m.yaml")])
    assert e.value.code == 2 and not (tmp_path / "m.yaml").exists()
    assert generator.main(["--phases", "1", "--out", str(tmp_path / "m.yaml")]) == 0
    assert len(load_mission(tmp_path / "m.yaml").phases) == 1
    assert ROOT not in generator.DEFAULT_OUT.parents


# ---- memory ----

@pytest.fixture(scope="module")
def long_missions(tmp_path_factory):
    """The generator's missions of 2, 2,000 and 20,000 phases, each loaded under tracemalloc:
    {phases: (mission, file size, peak)}."""
    folder = tmp_path_factory.mktemp("long")
    out = {}
    for phases in (2, 2_000, 20_000):
        path = _listed(folder, phases)
        m, peak = _peak(lambda: load_mission(path))
        out[phases] = (m, path.stat().st_size, peak)
    return out


def test_load_memory_follows_the_file_not_the_phases(long_missions):
    """The file's text is the one thing that grows; the phases add 16 bytes each."""
    for phases, (m, size, peak) in long_missions.items():
        assert len(m.phases) == phases and len(m.phases.rows) == min(phases, 2)
        assert peak < 3 * size + SLACK_BYTES, (phases, peak)


@pytest.mark.parametrize("method", ["trap", "ea", "perm"])
def test_trace_memory_does_not_grow_with_the_phase_count(long_missions, method):
    traps = _small_traps()
    run = {"trap": lambda m: trap_trace(traps, m), "ea": lambda m: cet_trace(traps, m, "ea"),
           "perm": lambda m: cet_trace(traps, m, "perm")}[method]
    run(long_missions[2][0])  # maps, tables and caches of the two kinds
    peaks, points = {}, {}
    for phases in (2_000, 20_000):
        trace, peaks[phases] = _peak(lambda: run(long_missions[phases][0]))
        points[phases] = len(trace.time_s)
    assert points == {2_000: 4_000, 20_000: 40_000}
    grown = peaks[20_000] - peaks[2_000]
    assert grown < (points[20_000] - points[2_000]) * BYTES_PER_POINT + SLACK_BYTES, peaks


# ---- listed and repeated give one trace ----

@pytest.mark.parametrize("method", ["trap", "expected", "ea", "perm"])
def test_listed_phases_trace_as_repeated_ones(tmp_path, method):
    traps = _small_traps()
    run = {"trap": lambda m: trap_trace(traps, m, seed=3), "expected": lambda m: expected_trace(traps, m),
           "ea": lambda m: cet_trace(traps, m, "ea"), "perm": lambda m: cet_trace(traps, m, "perm")}[method]
    listed = run(load_mission(_listed(tmp_path, 2_000)))
    repeated = run(load_mission(_repeated(tmp_path, 2_000)))
    for column in ("time_s", "temperature_K", "stress", "dvth_mV"):
        assert np.array_equal(getattr(listed, column), getattr(repeated, column)), column
    assert np.array_equal(listed.phase % 2, repeated.phase)
    assert listed.phase[-1] == 1_999


def test_kinds_dropped_and_made_again_give_the_same_trace(tmp_path, monkeypatch):
    """More kinds than the budget keeps: every map and CET kind is made again, to the same bits."""
    from helpers import make_mission
    phases = [(T, 1, d, "1min") for T in (300, 350, 400) for d in (0.2, 0.7)] + [(350, 1, 0.4, "1min")]
    m = make_mission(tmp_path, phases, age="1h")
    traps = _small_traps()
    kept = {"trap": trap_trace(traps, m), "expected": expected_trace(traps, m),
            "perm": cet_trace(traps, m, "perm"), "ea": cet_trace(traps, m, "ea")}
    monkeypatch.setattr(reference, "MAP_BUDGET_BYTES", 0)
    monkeypatch.setattr(transform, "KINDS_KEPT", 1)
    traps = _small_traps()  # a new model, under the new limit
    made = {"trap": trap_trace(traps, m), "expected": expected_trace(traps, m),
            "perm": cet_trace(traps, m, "perm"), "ea": cet_trace(traps, m, "ea")}
    for name in kept:
        assert np.array_equal(kept[name].dvth_mV, made[name].dvth_mV), name
    assert len(transform.model(traps)._kinds) == 1 and len(transform.model(traps)._maps) == 1


def test_phase_maps_keep_at_least_the_minimum():
    traps = _small_traps()
    maps = PhaseMaps(traps, budget=0)
    kinds = [(T, 1.0, 0.5) for T in (300.0, 320.0, 340.0, 360.0, 380.0, 400.0)]
    first = maps.step(("r", kinds[0]))
    for kind in kinds:
        maps.step(("ls", kind, 60))
    assert len(maps._kept) == reference.MAPS_KEPT_MIN
    again = maps.step(("r", kinds[0]))
    assert again is not first and all(np.array_equal(a, b) for a, b in zip(first, again))


@pytest.mark.parametrize("method", ["trap", "expected", "perm"])
def test_walk_that_disagrees_with_its_count_fails(tmp_path, monkeypatch, method):
    """A count one point short or long is a failed run, never a trace with a gap or an overrun."""
    traps = _small_traps()
    m = load_mission(_listed(tmp_path, 17))
    run = {"trap": lambda: trap_trace(traps, m), "expected": lambda: expected_trace(traps, m),
           "perm": lambda: cet_trace(traps, m, "perm")}[method]
    count = reference.report_count
    for extra in (2, -2):
        wrong = lambda mission, age_s=None, extra=extra: (count(mission, age_s)[0],
                                                           count(mission, age_s)[1] + extra)
        monkeypatch.setattr(reference, "report_count", wrong)
        monkeypatch.setattr(transform, "report_count", wrong)
        with pytest.raises(RunFailed):
            run()


# ---- the phase table ----

def _phase(T=300.0, duty=0.5, line=1):
    return Phase(temperature_K=T, frequency_Hz=1.0, duty=duty, duration_s=60.0, n_periods=60, line=line)


def test_phase_table_reads_as_a_tuple():
    listed = (_phase(300.0, line=5), _phase(350.0, line=6), _phase(300.0, line=7))
    phases = Phases.of(listed)
    assert len(phases.rows) == 2 and phases.row.tolist() == [0, 1, 0]
    assert tuple(phases) == listed and list(phases[1:]) == list(listed[1:])
    assert phases[-1] == listed[-1] and phases[0].line == 5
    with pytest.raises(IndexError):
        phases[3]
    back = pickle.loads(pickle.dumps(phases))
    assert back == phases and hash(back) == hash(phases)
    assert phases.duration_s == 180.0 and phases.column("temperature_K").tolist() == [300, 350, 300]


def test_phase_tables_compare_by_their_phases():
    a = Phases.of((_phase(300.0), _phase(350.0)))
    b = Phases(((350.0, 1.0, 0.5, 60.0, 60), (300.0, 1.0, 0.5, 60.0, 60)), [1, 0], [1, 1])
    assert a == b and hash(a) == hash(b)
    assert a != Phases.of((_phase(350.0), _phase(300.0)))
    assert a != Phases.of((_phase(300.0), _phase(350.0, line=2)))
    assert a != a[:1]


def test_phase_table_keeps_minus_zero_and_types_apart():
    phases = Phases.of((_phase(duty=0.0), _phase(duty=-0.0), _phase(T=300), _phase(T=300.0)))
    assert len(phases.rows) == 4
    assert str(phases[1].duty) == "-0.0" and type(phases[2].temperature_K) is int


def test_mission_takes_a_tuple_and_duties_map_per_row(tmp_path):
    m = Mission(name="m", group="g", stress_voltage_V=-1.8, phases=(_phase(300.0), _phase(350.0)),
                age_s=None, path="(test)")
    assert isinstance(m.phases, Phases) and m.cycle_s == 120.0
    calls = []
    low = missions.with_duties(load_mission(_listed(tmp_path, 1_000)), lambda d: calls.append(d) or 0.25)
    assert len(calls) == 2 and {p.duty for p in low.phases} == {0.25}
    assert len(with_duty(low, 0.75).phases.rows) == 2
    assert dataclasses.replace(m, phases=tuple(m.phases)) == m


def test_segments_count_and_periods_at_a_cut_age(tmp_path):
    m = load_mission(_listed(tmp_path, 3))
    for age in (180.0, 61.0, 239.5, 420.0):
        cut = with_age(m, age)
        listed = list(segments(cut))
        cycle, passes, tail = schedule(cut)
        assert segment_count(cut) == len(listed) == passes * len(cycle) + len(tail)
        assert total_periods(cut) == sum(n for _, n in listed) == round(age * 10)


# ---- the loader ----

MIXED = """\
name: mixed
group: g
phases:
  - {temperature_K: 300, frequency_Hz: 1, duty: 0.5, duration: 1min}
  - &hot {temperature_K: 400, frequency_Hz: 1, duty: 0.5, duration: 1min}
  - *hot
  - temperature_K: 300
    frequency_Hz: "1"
    duty: &d 0.5
    duration: 1min
  - {temperature_K: 300, frequency_Hz: 1, duty: *d, duration: !!str 2min}
  - {duration: 1min, temperature_K: 300, frequency_Hz: 1, duty: 0.5}
  - {temperature_K: 300, frequency_Hz: 1, duty: 0.5, duration: 1min}
stress_voltage_V: -1.8
age: 9min
"""


def _fields(m):
    return [dataclasses.astuple(p) for p in m.phases], m.name, m.group, m.age_s, m.lines


@pytest.mark.parametrize("text, shift", [(MIXED, 0), (MIXED.replace("phases:\n", "phases: &all\n"), 0),
                                         ("&root\n" + MIXED, 1)])
def test_streaming_loader_reads_as_the_python_loader(tmp_path, monkeypatch, text, shift):
    path = tmp_path / "m.yaml"
    path.write_text(text)
    got = load_mission(path)
    assert [p.line - shift for p in got.phases] == [4, 5, 5, 7, 11, 12, 13]
    monkeypatch.setattr(missions, "LOADER", yaml.SafeLoader)
    assert _fields(load_mission(path)) == _fields(got)
    monkeypatch.setattr(missions, "KNOWN_LIMIT", 0)
    assert _fields(load_mission(path)) == _fields(got)


def _error(tmp_path, text):
    path = tmp_path / "m.yaml"
    path.write_text(text)
    with pytest.raises(InputError) as e:
        load_mission(path)
    return e.value


def test_fault_in_a_repeated_phase_names_it(tmp_path):
    text = generator.mission_text(6).replace("age: 6min\n", "")
    lines = text.splitlines(keepends=True)
    lines[-2] = lines[-2].replace("duty: 0.5", "duty: 1.2")  # phases[4]
    e = _error(tmp_path, "".join(lines))
    assert (e.field, e.line) == ("phases[4].duty", len(lines) - 1)


def test_first_phase_fault_is_reported(tmp_path):
    text = generator.mission_text(6)
    lines = text.splitlines(keepends=True)
    lines[-1] = lines[-1].replace("duration: 1min", "duration: 1")  # phases[5]
    lines[-4] = lines[-4].replace("temperature_K: 300", "temperature_K: 500")  # phases[2]
    e = _error(tmp_path, "".join(lines))
    assert (e.field, e.line) == ("phases[2].temperature_K", len(lines) - 3)


def test_yaml_fault_after_a_phase_fault_comes_first(tmp_path):
    text = generator.mission_text(4).replace("duty: 0.5", "duty: 2", 1) + "colour: [\n"
    e = _error(tmp_path, text)
    assert e.field == "yaml" and e.line >= text.count("\n")
    e = _error(tmp_path, generator.mission_text(4).replace("duty: 0.5", "duty: 2", 1) + "colour: red\n")
    assert e.field == "colour"


def test_phases_given_twice_or_empty(tmp_path):
    text = generator.mission_text(2)
    e = _error(tmp_path, text + "phases:\n  - {temperature_K: 300}\n")
    assert e.field == "phases" and "repeated" in str(e)
    e = _error(tmp_path, text.split("phases:")[0] + "phases: []\n")
    assert e.field == "phases" and "one or more" in str(e)
    e = _error(tmp_path, text.split("phases:")[0] + "phases: {a: 1}\n")
    assert e.field == "phases" and "one or more" in str(e)


def test_second_document_is_a_yaml_fault(tmp_path):
    e = _error(tmp_path, generator.mission_text(2) + "---\nname: b\n")
    assert e.field == "yaml" and "another document" in str(e)


# ---- the trace file ----

def test_trace_file_is_the_same_in_any_block_size(tmp_path, monkeypatch):
    traps = _small_traps()
    m = load_mission(_listed(tmp_path, 17))  # 10,200 periods: two points a phase
    trace = expected_trace(traps, m)
    whole = missions_cli.render(m, traps, trace, "trap", 11)
    monkeypatch.setattr(missions_cli, "ROWS_PER_BLOCK", 3)
    assert missions_cli.render(m, traps, trace, "trap", 11) == whole
    assert whole.endswith("\n")
    assert len([x for x in whole.splitlines() if x and not x.startswith("#")]) == 1 + 34
