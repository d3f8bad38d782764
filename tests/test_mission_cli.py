"""`chardrift mission`: output file, header, exit status 2 on bad input with no file left, a
mission by name, and the 125 C note in the trace and in a withheld view's report."""

from pathlib import Path

import numpy as np
import pytest

from chardrift import repo
from chardrift.cli import main
from chardrift.limits import EXTRAPOLATION_NOTE
from chardrift.missions import load_mission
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
