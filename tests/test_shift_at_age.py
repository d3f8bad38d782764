"""The shift of an aged view is the end of the last stress half before the age, read from the same
seeded trace that `chardrift mission --duty D` writes for the PMOS's stress duty D (architecture,
section 7, "Shift at the age")."""

import subprocess
import sys

import pytest

from chardrift import char, missions, repo, traps
from chardrift.missions_cli import trace_name
from conftest import ROOT, need_tools


def _mission_csv(tmp_path, duty):
    r = subprocess.run([sys.executable, "-m", "chardrift", "mission", "missions/hot_cycle.yaml", "--method", "trap",
                        "--seed", "11", "--duty", f"{duty:.17g}", "--out", str(tmp_path)],
                       cwd=ROOT, capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    rows = [ln.split(",") for ln in (tmp_path / trace_name("hot_cycle", "trap", duty)).read_text().splitlines()
            if ln and not ln.startswith("#")][1:]
    stressed = [r for r in rows if r[3] == "1"]
    return float(stressed[-1][4]), float(rows[-1][4])


@pytest.fixture(scope="module")
def shifts(tmp_path_factory, devices_file):
    from helpers import fresh_ops
    need_tools()
    cl, ops = fresh_ops(tmp_path_factory.mktemp("ops"), ["sky130_fd_sc_hd__nand3_1", "sky130_fd_sc_hd__buf_1"],
                        devices_file)
    mission = missions.load_mission(repo.MISSIONS / "hot_cycle.yaml")
    ts = traps.load_traps(repo.TRAPS)
    return {(s.cell, s.device): s for s in char.aged_shifts(cl, ops, char.KIT_CORNER, ts, mission,
                                                          mission.age_s, 11)}


@pytest.mark.parametrize("cell,device,duty", [("sky130_fd_sc_hd__nand3_1", "XMPB", 0.9),
                                               ("sky130_fd_sc_hd__buf_1", "XMP1", 0.1)])
def test_shift_equals_mission_duty_trace(shifts, tmp_path, cell, device, duty):
    s = shifts[(cell, device)]
    assert s.duty == pytest.approx(duty, abs=1e-12)
    peak, at_age = _mission_csv(tmp_path, s.duty)
    assert round(s.dvth_mV, 6) == peak            # the CSV carries 6 decimals
    assert round(s.dvth_age_mV, 6) == at_age
    assert s.ref_mV == s.dvth_mV                  # a trap-driven view is its own reference
    assert s.dvth_mV > s.dvth_age_mV              # the last recovery lowers the value at the age


def test_last_period_shift_reads_the_last_stress_point(tmp_path):
    from helpers import make_mission, make_traps
    ts = make_traps(tau_c=[0.05, 5.0], tau_e=[0.02, 50.0], eta=[1.0, 2.0])
    m = make_mission(tmp_path, [(300, 1, 0.5, "10s")], age="10s")
    peak, at_age = char.last_period_shift(ts, m, None, seed=11, method="ea")
    from chardrift.transform import cet_trace
    tr = cet_trace(ts, m, "ea")
    assert peak == tr.dvth_mV[-2] and at_age == tr.dvth_mV[-1] and tr.stress[-2] == 1
