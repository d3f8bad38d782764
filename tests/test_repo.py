"""Defaults are found from the package's repository, so that chardrift runs from any folder."""

import subprocess
import sys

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
