"""Aged views end to end on inv_1: the shift at the age (end of the last stress half, the same trace
as `chardrift mission`), view names with the age (second review, R8), and --aged-only only against
a matching fresh library."""

import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from chardrift import repo

ROOT = Path(__file__).resolve().parent.parent
INV = "sky130_fd_sc_hd__inv_1"


def _char(out, build, *extra, cells=INV):
    cmd = [sys.executable, "-m", "chardrift", "char", "cells/", "--cells", cells, "--mission", "hot_cycle",
           "--jobs", "4", "--out", str(out), "--build", str(build), *extra]
    return subprocess.run(cmd, cwd=ROOT, capture_output=True, text=True)


@pytest.fixture(scope="module")
def inv1(tmp_path_factory):
    """inv_1 fresh and aged at 1d (the mission's own age), then aged only at 1w, into one out folder."""
    base = tmp_path_factory.mktemp("inv1")
    r1 = _char(base / "out", base / "build", "--age", "1d")
    r2 = _char(base / "out", base / "build", "--age", "1w", "--aged-only")
    return base, r1, r2


def _last_stress_value(csv_path):
    rows = [ln.split(",") for ln in Path(csv_path).read_text().splitlines() if ln and not ln.startswith("#")]
    rows = rows[1:]
    last = [r for r in rows if r[3] == "1"][-1]
    return last[4]


def _report_row(report, device):
    for ln in Path(report).read_text().splitlines():
        f = [x.strip() for x in ln.strip("|").split("|")]
        if len(f) == 10 and f[1] == device:
            return f
    raise AssertionError(f"no row of {device} in {report}")


def test_age_1d_writes_hot_cycle_and_1w_its_own_library(inv1):
    base, r1, r2 = inv1
    assert r1.returncode == 0, r1.stderr
    assert r2.returncode == 0, r2.stderr
    out = base / "out"
    assert 'library ("hot_cycle")' in (out / "hot_cycle.lib").read_text()
    assert 'library ("hot_cycle_1w")' in (out / "hot_cycle_1w.lib").read_text()
    assert (out / "hot_cycle_1w_derate.csv").is_file() and (out / "hot_cycle_1w_report.md").is_file()


def test_view_shift_is_the_mission_trace_at_the_end_of_the_last_stress_half(inv1, tmp_path):
    base, r1, _ = inv1
    assert r1.returncode == 0, r1.stderr
    m = subprocess.run([sys.executable, "-m", "chardrift", "mission", "missions/hot_cycle.yaml", "--method", "trap",
                        "--seed", "11", "--out", str(tmp_path)], cwd=ROOT, capture_output=True, text=True)
    assert m.returncode == 0, m.stderr
    want = _last_stress_value(tmp_path / "hot_cycle_trap.csv")
    row = _report_row(base / "out" / "hot_cycle_report.md", "XMP0")
    assert row[5] == want                                   # same digits as the mission trace
    assert float(row[6]) < float(row[5])                    # the value at the age, after a recovery
    lib = (base / "out" / "hot_cycle.lib").read_text()
    assert re.search(r"XMP0: 0\.900000, " + re.escape(want) + r" / " + re.escape(row[6]), lib)


def test_longer_age_gives_a_larger_shift(inv1):
    base, r1, r2 = inv1
    assert r1.returncode == 0 and r2.returncode == 0
    d1 = float(_report_row(base / "out" / "hot_cycle_report.md", "XMP0")[5])
    d7 = float(_report_row(base / "out" / "hot_cycle_1w_report.md", "XMP0")[5])
    assert d7 > d1


def test_aged_only_without_a_fresh_library_is_exit_2(tmp_path):
    r = _char(tmp_path / "out", tmp_path / "build", "--aged-only")
    assert r.returncode == 2, r.stderr
    assert "fresh_tt_025C_1v80.lib" in r.stderr
    assert not (tmp_path / "out").exists() or not any((tmp_path / "out").iterdir())


def test_aged_only_against_a_fresh_library_without_the_cell_is_exit_2(inv1, tmp_path):
    base, r1, _ = inv1
    assert r1.returncode == 0
    (tmp_path / "out").mkdir()
    shutil.copy(base / "out" / "fresh_tt_025C_1v80.lib", tmp_path / "out")
    r = _char(tmp_path / "out", tmp_path / "build", "--aged-only", cells=f"{INV},sky130_fd_sc_hd__inv_4")
    assert r.returncode == 2, r.stderr
    assert "fresh_tt_025C_1v80.lib" in r.stderr and "sky130_fd_sc_hd__inv_4" in r.stderr
    assert sorted(p.name for p in (tmp_path / "out").iterdir()) == ["fresh_tt_025C_1v80.lib"]


def test_aged_only_against_a_fresh_library_of_another_grid_is_exit_2(inv1, tmp_path):
    base, r1, _ = inv1
    assert r1.returncode == 0
    (tmp_path / "out").mkdir()
    text = (base / "out" / "fresh_tt_025C_1v80.lib").read_text()
    first = re.search(r'index_1\("([0-9.e+-]+),', text).group(1)
    (tmp_path / "out" / "fresh_tt_025C_1v80.lib").write_text(text.replace(f'index_1("{first},', 'index_1("0.0011,'))
    r = _char(tmp_path / "out", tmp_path / "build", "--aged-only")
    assert r.returncode == 2, r.stderr
    assert "fresh_tt_025C_1v80.lib" in r.stderr and "grid" in r.stderr


def test_mission_duty_option_range(tmp_path):
    r = subprocess.run([sys.executable, "-m", "chardrift", "mission", str(repo.MISSIONS / "hot_cycle.yaml"),
                        "--duty", "1.5", "--out", str(tmp_path)], cwd=ROOT, capture_output=True, text=True)
    assert r.returncode == 2 and "--duty" in r.stderr
    assert not any(tmp_path.iterdir())


def test_the_run_names_files_relative_to_the_repository_and_derates_above_the_floor(inv1):
    base, r1, _ = inv1
    assert r1.returncode == 0, r1.stderr
    out = base / "out"
    lib = (out / "hot_cycle.lib").read_text()
    assert " * trap set tests/cases/traps_sky130_pfet.csv, seed 11, corner tt_025C_1v80" in lib.split("*/")[0]
    report = (out / "hot_cycle_report.md").read_text()
    derate = (out / "hot_cycle_derate.csv").read_text()
    for text in (lib, report, derate, (out / "fresh_tt_025C_1v80.lib").read_text()):
        assert str(ROOT) not in text and str(base) not in text
    lines = derate.splitlines()
    assert lines[1].startswith("# ratio = aged / fresh, written only where fresh is above 0.01 ns")
    columns = next(ln for ln in lines if not ln.startswith("#")).split(",")
    rows = [dict(zip(columns, ln.split(","))) for ln in lines if ln and not ln.startswith("#")][1:]
    for row in rows:
        assert (row["ratio"] != "") == (float(row["fresh"]) > 0.01), row
        assert float(row["aged_minus_fresh_ps"]) == pytest.approx(
            1000 * (float(row["aged"]) - float(row["fresh"])), abs=2e-4 + 1e-6 * abs(float(row["aged"])) * 1000)
    assert "## Largest change per arc" in report
    assert "| sky130_fd_sc_hd__inv_1 | Y | A | - | combinational | cell_rise |" in report


def test_char_reports_each_view_before_its_first_run(inv1):
    _, r1, r2 = inv1
    assert r1.returncode == 0 and r2.returncode == 0
    first = r1.stderr.splitlines()[0]
    assert first.startswith("char fresh_tt_025C_1v80: 0 of ") and first.endswith(
        " points (operating points and probes first)"), r1.stderr
    assert ("char hot_cycle: stress duties, shifts and their calibration first" in r1.stderr.splitlines())
    assert r2.stderr.splitlines()[0] == ("char hot_cycle_1w: operating points of the fresh view, stress duties, "
                                         "shifts and their calibration first"), r2.stderr
