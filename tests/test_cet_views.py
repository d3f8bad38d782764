"""CET-driven aged views (design review O1): written only when every shift is within 1 mV of the
trap reference; otherwise nothing under the view's name, the misses listed, exit 1."""

import re
import shutil
import subprocess
import sys

import numpy as np
import pytest

from chardrift import char

@pytest.mark.parametrize("dv,ref,miss", [(21.001, 20.0, True), (20.999, 20.0, False),
                                         (18.999, 20.0, True), (19.001, 20.0, False)])
def test_view_misses_just_past_the_limit_both_orders(dv, ref, miss):
    row = char.Shift("c", "XMP0", "A", 1.0, 0.15, 0.9, dv, dv - 5.0, ref)
    assert bool(char.view_misses([row], 1.0)) is miss


@pytest.mark.parametrize("dv,ref", [(float("nan"), 20.0), (20.0, float("nan")), (float("inf"), 20.0)])
def test_a_shift_that_is_not_a_number_is_a_miss(dv, ref):
    row = char.Shift("c", "XMP0", "A", 1.0, 0.15, 0.9, dv, dv, ref)
    assert char.view_misses([row], 1.0) == [row]


@pytest.fixture(scope="module")
def fresh_lib(tmp_path_factory, root):
    """The fresh inv_1 library that an --aged-only run derates against."""
    base = tmp_path_factory.mktemp("fresh")
    r = subprocess.run([sys.executable, "-m", "chardrift", "char", "cells/", "--cells", "sky130_fd_sc_hd__inv_1",
                        "--jobs", "4", "--out", str(base / "out"), "--build", str(base / "build")],
                       cwd=root, capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    return base / "out" / "fresh_tt_025C_1v80.lib"


def _char(tmp_path, root, method, traps=None, fresh=None):
    (tmp_path / "out").mkdir(exist_ok=True)
    shutil.copy(fresh, tmp_path / "out")
    cmd = [sys.executable, "-m", "chardrift", "char", "cells/", "--cells", "sky130_fd_sc_hd__inv_1",
           "--mission", "hot_cycle", "--method", method, "--aged-only", "--jobs", "4",
           "--out", str(tmp_path / "out"), "--build", str(tmp_path / "build")]
    if traps:
        cmd += ["--traps", str(traps)]
    return subprocess.run(cmd, cwd=root, capture_output=True, text=True)


def _few_traps(tmp_path, root):
    """40 traps with large steps: the sampled reference lies far from the map's expectation. A view from
    this set carries its name, "traps"."""
    rng = np.random.default_rng(5)
    head = [ln for ln in (root / "tests/cases/traps_sky130_pfet.csv").read_text().splitlines()
            if ln.startswith("#")]
    rows = ["tau_c_s,tau_e_s,eta_mV,ea_c_eV,ea_e_eV"]
    for _ in range(40):
        rows.append(f"{10 ** rng.uniform(0, 5):.6g},{10 ** rng.uniform(1, 6):.6g},3,0.7,0.55")
    traps = tmp_path / "traps.csv"
    traps.write_text("\n".join(head + rows) + "\n")
    return traps


def test_a_missing_cet_view_writes_nothing_and_lists_the_miss(tmp_path, root, fresh_lib):
    r = _char(tmp_path, root, "ea", _few_traps(tmp_path, root), fresh_lib)
    assert r.returncode == 1, r.stdout + r.stderr
    out = tmp_path / "out"
    assert not (out / "hot_cycle_ea_traps.lib").exists()
    assert not (out / "hot_cycle_ea_traps_report.md").exists()
    assert not (out / "hot_cycle_ea_traps_derate.csv").exists()
    listed = (out / "withheld_hot_cycle_ea_traps.md").read_text()
    misses = re.findall(r"^- \S+ (\S+) \(duty [0-9.]+\): [0-9.]+ mV against [0-9.]+ mV, ([+-][0-9.]+) mV$",
                        listed, re.M)
    assert [dev for dev, _ in misses] == ["XMP0"], listed
    assert all(abs(float(d)) > 1.0 for _, d in misses), misses
    assert "withheld" in r.stdout


def test_a_passing_cet_view_is_written(tmp_path, root, fresh_lib):
    r = _char(tmp_path, root, "perm", fresh=fresh_lib)
    assert r.returncode == 0, r.stdout + r.stderr
    out = tmp_path / "out"
    assert (out / "hot_cycle_perm.lib").is_file()
    assert 'library ("hot_cycle_perm")' in (out / "hot_cycle_perm.lib").read_text()
    report = (out / "hot_cycle_perm_report.md").read_text()
    worst = re.search(r"every shift is within 1 mV of the trap reference \(worst ([0-9.]+) mV\)", report)
    assert worst, report
    # the printed worst is the largest difference of the report's own shift table, and inside the limit
    diffs = [abs(float(d)) for d in re.findall(r"\| ([+-][0-9.]+) \| [-0-9.e+]+ \|$", report, re.M)]
    assert diffs and float(worst.group(1)) == pytest.approx(max(diffs), abs=1e-3), (worst.group(1), diffs)
    assert 0.0 <= float(worst.group(1)) <= 1.0
    assert not (out / "withheld_hot_cycle_perm.md").exists()


def test_the_fresh_view_is_written_before_a_cet_view_is_withheld(tmp_path, root):
    """Without --aged-only the fresh library is written as soon as its tables are done, so a withheld
    aged view (exit 1) still leaves it."""
    cmd = [sys.executable, "-m", "chardrift", "char", "cells/", "--cells", "sky130_fd_sc_hd__inv_1",
           "--mission", "hot_cycle", "--method", "ea", "--traps", str(_few_traps(tmp_path, root)), "--jobs", "4",
           "--out", str(tmp_path / "out"), "--build", str(tmp_path / "build")]
    r = subprocess.run(cmd, cwd=root, capture_output=True, text=True)
    assert r.returncode == 1, r.stdout + r.stderr
    fresh = tmp_path / "out" / "fresh_tt_025C_1v80.lib"
    assert 'library ("fresh_tt_025C_1v80")' in fresh.read_text()
    assert (tmp_path / "out" / "withheld_hot_cycle_ea_traps.md").is_file()
    assert r.stdout.index(f"wrote {fresh}") < r.stdout.index("withheld")
