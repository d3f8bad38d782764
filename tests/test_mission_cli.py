"""`chardrift mission`: output file, header, exit status 2 on bad input with no file left, a
mission by name, and the 125 C note in the trace and in a withheld view's report."""

from pathlib import Path

import re

import numpy as np
import pytest

from chardrift import char, repo
from chardrift.cli import main
from chardrift.errors import OptionError, RunFailed
from chardrift.missions_cli import DUTY_CHARS, duty_text, trace_name
from chardrift.reference import last_stress_point
from chardrift.reference import trap_trace
from chardrift.limits import EXTRAPOLATION_NOTE
from chardrift.missions import load_mission, with_duty
from chardrift.report import withheld_md
from chardrift.traps import load_traps

ROOT = Path(__file__).resolve().parent.parent

SHORT = """\
name: short
group: g
stress_voltage_V: -1.8
phases:
  - {temperature_K: 300, frequency_Hz: 1, duty: 0.9, duration: 3s}
  - {temperature_K: 400, frequency_Hz: 2, duty: 0.5, duration: 2s}
"""


@pytest.fixture(autouse=True)
def _repo_root(monkeypatch):
    monkeypatch.chdir(ROOT)  # the default trap set is relative to the repository root


def _run(args, capsys):
    rc = main(["mission", *map(str, args)])
    out, err = capsys.readouterr()
    return rc, out, err


def _read(path):
    lines = Path(path).read_text().splitlines()
    head = [x for x in lines if x.startswith("#")]
    cols = lines[len(head)]
    data = np.loadtxt(lines[len(head) + 1:], delimiter=",", ndmin=2)
    return head, cols, data


def test_hot_cycle_trace(tmp_path, capsys):
    rc, out, err = _run(["missions/hot_cycle.yaml", "--method", "trap", "--out", tmp_path], capsys)
    assert rc == 0, err
    f = tmp_path / "hot_cycle_trap.csv"
    head, cols, data = _read(f)
    text = "\n".join(head)
    assert "tests/cases/traps_sky130_pfet.csv" in text
    assert "# seed: 11" in head and "# method: trap (switching-trap reference)" in head
    assert "# age: 86400 s (1d)" in head
    assert "# " + EXTRAPOLATION_NOTE in head
    assert cols == "time_s,phase,temperature_K,stress,dvth_mV"
    assert data.shape == (2880, 5)
    assert data[-1, 0] == 86400.0 and data[0, 0] == pytest.approx(59.9)
    assert set(data[:, 1]) == {0, 1} and set(data[:, 2]) == {300, 400}
    assert data[:, 3].tolist() == [1, 0] * 1440
    assert 15.0 < data[-1, 4] < 35.0
    assert [p.name for p in tmp_path.iterdir()] == ["hot_cycle_trap.csv"]  # no temporary left


def test_seed_and_age_options(tmp_path, capsys):
    rc, _, err = _run(["missions/warm_cycle.yaml", "--age", "10min", "--seed", "5",
                       "--out", tmp_path], capsys)
    assert rc == 0, err
    head, _, data = _read(tmp_path / "warm_cycle_trap.csv")
    assert "# seed: 5" in head and "# age: 600 s (10min)" in head
    assert not any("extrapolated" in h for h in head)  # 350 K is inside the models' range
    assert data.shape == (1200, 5)  # 600 periods: every half period reported
    assert data[-1, 0] == 600.0


def test_one_pass_without_age(tmp_path, capsys):
    m = tmp_path / "short.yaml"
    m.write_text(SHORT)
    rc, _, err = _run([m, "--out", tmp_path / "out"], capsys)
    assert rc == 0, err
    head, _, data = _read(tmp_path / "out" / "short_trap.csv")
    assert data[:, 0].tolist() == pytest.approx([0.9, 1, 1.9, 2, 2.9, 3, 3.25, 3.5, 3.75, 4,
                                                 4.25, 4.5, 4.75, 5])
    assert "# age: 5 s (5s, one pass of the phases)" in head


def test_unknown_method_is_input_error(tmp_path, capsys):
    rc, out, err = _run(["missions/hot_cycle.yaml", "--method", "nokit", "--out", tmp_path], capsys)
    assert rc == 2 and "unknown method" in err
    assert not list(tmp_path.iterdir())


@pytest.mark.parametrize("method", ["ea", "perm"])
def test_cet_methods_write_their_trace(tmp_path, capsys, method):
    rc, out, err = _run(["missions/warm_cycle.yaml", "--method", method, "--age", "4min", "--out", tmp_path],
                        capsys)
    assert rc == 0, err
    path = tmp_path / f"warm_cycle_{method}.csv"
    assert path.is_file()
    assert f"method: {method}" in path.read_text()


def _replace(old, new):
    assert old in SHORT
    return SHORT.replace(old, new, 1)


@pytest.mark.parametrize("text, extra, field", [
    ("name: short\n  phases: [1, 2\n", [], "yaml"),                                # garbled
    (SHORT + "colour: red\n", [], "colour"),                                       # unknown key
    (_replace("duty: 0.9", "duty: -1e-9"), [], "phases[0].duty"),
    (_replace("duty: 0.9", "duty: 1.000000001"), [], "phases[0].duty"),
    (_replace("duty: 0.9", "duty: 1.2"), [], "phases[0].duty"),
    (_replace("duration: 3s", "duration: 0s"), [], "phases[0].duration"),
    (_replace("duration: 2s", "duration: 2.2s"), [], "phases[1].duration"),          # 4.4 periods
    (_replace("duration: 3s", "duration: 3"), [], "phases[0].duration"),            # bare number
    (_replace("phases:\n", "age: 2.5s\nphases:\n"), [], "age"),   # 2.5 periods of phase 0
    (SHORT, ["--age", "3.25s"], "--age"),                          # half a period of phase 1
    (SHORT, ["--age", "7"], "--age"),
    (SHORT, ["--traps", "tests/cases/nokit_traps.csv"], "traps"),                 # missing trap set
    (_replace("temperature_K: 300", "temperature_K: 199.9"), [], "phases[0].temperature_K"),
    (_replace("temperature_K: 400", "temperature_K: 450.1"), [], "phases[1].temperature_K"),
    (_replace("stress_voltage_V: -1.8", "stress_voltage_V: -1.2"), [], "stress_voltage_V"),
])
def test_bad_input_exit_2_no_output(tmp_path, capsys, text, extra, field):
    m = tmp_path / "short.yaml"
    m.write_text(text)
    out_dir = tmp_path / "out"
    rc, out, err = _run([m, "--out", out_dir, *extra], capsys)
    assert rc == 2
    if field == "--age" and "7" in extra:
        assert "option --age: " in err, err            # a command-line value names its option
        assert "line" not in err
    else:
        assert f": {field}: " in err, err
    if field == "traps":
        assert "nokit_traps.csv" in err
    elif field == "--age" and "7" in extra:
        pass
    else:
        assert str(m) in err
    assert not out_dir.exists() or not list(out_dir.iterdir())


@pytest.mark.parametrize("old, new", [("temperature_K: 300", "temperature_K: 200"),
                                      ("temperature_K: 400", "temperature_K: 450"),
                                      ("duty: 0.9", "duty: 0.001"),
                                      ("duty: 0.9", "duty: 0.999"),
                                      ("duty: 0.9", "duty: 0"),
                                      ("duty: 0.9", "duty: 1")])
def test_temperature_limits_pass(tmp_path, capsys, old, new):
    m = tmp_path / "short.yaml"
    m.write_text(_replace(old, new))
    rc, _, err = _run([m, "--out", tmp_path / "out"], capsys)
    assert rc == 0, err
    head, _, data = _read(tmp_path / "out" / "short_trap.csv")
    assert data.shape == (14, 5)
    assert "# " + EXTRAPOLATION_NOTE in head  # a phase at 400 K or 450 K


@pytest.mark.parametrize("method", ["trap", "ea", "perm"])
@pytest.mark.parametrize("duty", ["0", "1"])
def test_duty_0_and_1_in_the_file(tmp_path, capsys, method, duty):
    """Every phase at duty 0 gives 0 mV everywhere; at duty 1 the shift only grows."""
    m = tmp_path / "short.yaml"
    m.write_text(SHORT.replace("duty: 0.9", f"duty: {duty}").replace("duty: 0.5", f"duty: {duty}"))
    rc, _, err = _run([m, "--method", method, "--out", tmp_path / "out"], capsys)
    assert rc == 0, err
    _, _, data = _read(tmp_path / "out" / f"short_{method}.csv")
    assert np.isfinite(data).all() and data.shape == (14, 5)
    if duty == "0":
        assert not data[:, 4].any()
    else:
        assert data[-1, 4] > 0.0 and (np.diff(data[:, 4]) >= -1e-9).all()


@pytest.mark.parametrize("duty", ["-1e-9", "1.000000001"])
def test_duty_option_just_past_its_limits(tmp_path, capsys, duty):
    # --duty=..., because argparse takes a lone -1e-9 for an option
    rc, _, err = _run(["missions/warm_cycle.yaml", f"--duty={duty}", "--out", tmp_path], capsys)
    assert rc == 2
    assert err.startswith("chardrift: input error: option --duty: ") and duty.replace("e-9", "e-09") in err
    assert not list(tmp_path.iterdir())


# ---- file names of an overridden duty ------------------------------------------------------------

def test_two_duties_give_two_files_and_equal_duties_one(tmp_path, capsys):
    for duty in ("0.123", "0.1234", "0.5", "0.50"):
        rc, out, err = _run(["missions/warm_cycle.yaml", "--age", "2min", "--duty", duty, "--out", tmp_path],
                            capsys)
        assert rc == 0, err
    assert sorted(p.name for p in tmp_path.iterdir()) == [
        "warm_cycle_trap_d0.123.csv", "warm_cycle_trap_d0.1234.csv", "warm_cycle_trap_d0.5.csv"]
    assert "# duty: every phase's duty replaced by 0.1234 (--duty)" in \
        (tmp_path / "warm_cycle_trap_d0.1234.csv").read_text()
    rc, _, err = _run(["missions/warm_cycle.yaml", "--age", "2min", "--out", tmp_path], capsys)
    assert rc == 0, err
    assert (tmp_path / "warm_cycle_trap.csv").is_file() and len(list(tmp_path.iterdir())) == 4


def test_duty_names_sort_by_duty_and_never_share_a_name():
    duties = [0.0, 1e-30, 0.0001, 0.05, 0.1, 0.1 + 2 ** -56, 0.123, 0.1234, 0.5, 0.55, 0.9, 1.0]
    names = [trace_name("hot_cycle", "trap", d) for d in duties]
    assert sorted(names) == names and sorted(reversed(names)) == names
    assert len(set(names)) == len(duties)
    assert names[0] == "hot_cycle_trap_d0.0.csv" and names[-1] == "hot_cycle_trap_d1.0.csv"
    assert [float(duty_text(d)) for d in duties] == duties
    assert duty_text(-0.0) == duty_text(0.0) and duty_text(0.50) == duty_text(0.5)
    assert trace_name("hot_cycle", "trap") == "hot_cycle_trap.csv"


def test_a_duty_just_past_the_name_length_fails(tmp_path, capsys):
    assert len(duty_text(1e-30)) == DUTY_CHARS
    with pytest.raises(OptionError) as e:
        duty_text(1e-31)
    assert e.value.option == "--duty" and f"{DUTY_CHARS + 1} characters" in e.value.message
    rc, _, err = _run(["missions/warm_cycle.yaml", "--age", "2min", "--duty", "1e-31", "--out", tmp_path], capsys)
    assert rc == 2 and "option --duty: 1e-31 takes 33 characters" in err
    assert not list(tmp_path.iterdir())


def _printed_shifts(out):
    peak = re.search(r"^dVth (\S+) mV at the end of the last stress half \((\S+) s\), the shift an aged view takes$",
                     out, re.M)
    at_age = re.search(r"^dVth (\S+) mV at the age \((\S+) s\)$", out, re.M)
    assert peak and at_age, out
    return float(peak[1]), float(at_age[1]), float(peak[2]), float(at_age[2])


def test_printed_peak_of_hot_cycle_is_the_shift_char_takes(tmp_path, capsys):
    rc, out, err = _run(["hot_cycle", "--method", "trap", "--seed", "11", "--out", tmp_path], capsys)
    assert rc == 0, err
    peak, at_age, peak_time, age = _printed_shifts(out)
    print(out)
    want = char.last_period_shift(load_traps(repo.TRAPS), load_mission(repo.MISSIONS / "hot_cycle.yaml"),
                                  None, 11, "trap")
    assert (peak, at_age) == (round(want[0], 3), round(want[1], 3))
    assert abs(peak - 30.796) <= 0.001 and abs(at_age - 23.420) <= 0.001
    assert (peak_time, age) == (86399.9, 86400.0)
    _, _, data = _read(tmp_path / "hot_cycle_trap.csv")
    assert data[data[:, 3] == 1][-1, 4] == round(want[0], 6)


@pytest.mark.parametrize("method", ["trap", "ea", "perm"])
def test_printed_peak_at_a_duty_is_the_shift_char_takes(tmp_path, capsys, method):
    rc, out, err = _run(["missions/warm_cycle.yaml", "--method", method, "--age", "4min", "--duty", "0.3",
                         "--out", tmp_path], capsys)
    assert rc == 0, err
    assert f"wrote {tmp_path / f'warm_cycle_{method}_d0.3.csv'}: 480 points" in out
    peak, at_age, _, _ = _printed_shifts(out)
    mission = with_duty(load_mission(repo.MISSIONS / "warm_cycle.yaml"), 0.3)
    want = char.last_period_shift(load_traps(repo.TRAPS), mission, 240.0, 11, method)
    assert want[0] > want[1]
    assert (peak, at_age) == (round(want[0], 3), round(want[1], 3))


def test_a_trace_without_a_stress_half_fails():
    trace = trap_trace(load_traps(repo.TRAPS), load_mission(repo.MISSIONS / "warm_cycle.yaml"), seed=11)
    assert trace.stress[last_stress_point(trace, "warm_cycle")] == 1
    trace.stress[:] = 0
    with pytest.raises(RunFailed, match="warm_cycle: the trace has no stress half"):
        last_stress_point(trace, "warm_cycle")


def test_mission_by_name_from_another_folder(tmp_path, capsys, monkeypatch):
    monkeypatch.chdir(tmp_path)
    rc, out, err = _run(["warm_cycle", "--method", "ea", "--age", "2min", "--out", "here"], capsys)
    assert rc == 0, err
    head, _, data = _read(tmp_path / "here" / "warm_cycle_ea.csv")
    assert f"(group short_300_350K, file {repo.MISSIONS / 'warm_cycle.yaml'})" in head[0]
    assert data.shape == (240, 5)


@pytest.mark.parametrize("name, words", [
    ("nokit_cycle", "'nokit_cycle' is neither a mission file nor a mission of the package"),
    ("missions/nokit_cycle.yaml", "mission file not found: missions/nokit_cycle.yaml"),
    ("nokit_cycle.yaml", "mission file not found: nokit_cycle.yaml"),
])
def test_unknown_mission_names_the_argument(tmp_path, capsys, monkeypatch, name, words):
    monkeypatch.chdir(tmp_path)
    rc, out, err = _run([name, "--out", "here"], capsys)
    assert rc == 2
    assert err == f"chardrift: input error: argument mission: {words}" + (
        f" (no {repo.MISSIONS / 'nokit_cycle.yaml'})\n" if "neither" in words else "\n")
    assert not (tmp_path / "here").exists()


def test_withheld_report_carries_the_note_of_a_hot_mission():
    traps = load_traps(repo.TRAPS)
    hot = load_mission(repo.MISSIONS / "hot_cycle.yaml")
    warm = load_mission(repo.MISSIONS / "warm_cycle.yaml")
    args = ("hot_cycle_ea", "ea", 86400.0, traps, 11, [], [], 1.0)

    def text(mission, **hot_flag):
        return withheld_md(args[0], mission, *args[1:], **hot_flag)

    assert text(hot).count(EXTRAPOLATION_NOTE) == 1            # from the mission
    assert text(warm).count(EXTRAPOLATION_NOTE) == 0
    assert text(warm, hot=True).count(EXTRAPOLATION_NOTE) == 1
    assert text(hot, hot=False).count(EXTRAPOLATION_NOTE) == 0
