"""Defaults are found from the package's repository, so that chardrift runs from any folder."""

import subprocess
import sys
from pathlib import Path

import pytest

from chardrift import repo
from chardrift.errors import OptionError


def test_mission_runs_from_another_folder_with_the_default_trap_set(tmp_path):
    r = subprocess.run([sys.executable, "-m", "chardrift", "mission", str(repo.MISSIONS / "hot_cycle.yaml"),
                        "--method", "ea", "--out", "here"], cwd=tmp_path, capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    text = (tmp_path / "here" / "hot_cycle_ea.csv").read_text()
    assert f"# trap set: {repo.TRAPS}" in text


def test_a_missing_default_names_the_option(tmp_path):
    with pytest.raises(OptionError) as e:
        repo.default(tmp_path / "nothing.csv", "--traps", "trap set")
    assert str(e.value).startswith("option --traps: no trap set at ")


def test_a_mission_by_name_or_by_file(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    assert repo.mission_path("hot_cycle", "--mission") == repo.MISSIONS / "hot_cycle.yaml"
    (tmp_path / "hot_cycle").write_text("a file of that name comes first\n")
    assert repo.mission_path("hot_cycle", "--mission") == Path("hot_cycle")
    own = tmp_path / "own.yaml"
    own.write_text("name: own\n")
    assert repo.mission_path(str(own), "mission") == own


@pytest.mark.parametrize("option, start", [("--mission", "option --mission: "), ("mission", "argument mission: ")])
@pytest.mark.parametrize("text", ["nokit_cycle", "nokit_cycle.yaml", "missions/hot_cycle_nokit.yaml"])
def test_neither_a_file_nor_a_package_mission_names_the_option(tmp_path, monkeypatch, option, start, text):
    monkeypatch.chdir(tmp_path)
    with pytest.raises(OptionError) as e:
        repo.mission_path(text, option)
    assert str(e.value).startswith(start) and text in str(e.value)
    assert e.value.option == option
