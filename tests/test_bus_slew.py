"""OpenSTA on a bus of two einvp: the bus slew is no larger than the largest enable or data transition of
the einvp at the bus load (the disable arcs carry no transition of their own, third review round, T1)."""

import os
import re
import subprocess

import pytest

from chardrift.interp import bilinear
from chardrift.liberty import read_table
from listed import require

CELL = "chardrift__einvp_1"
SLEW_NS = 0.122474      # the middle slew of the kit's grid, on every input
LOAD_PF = 0.00952062    # the middle load of inv_1's grid, on y
# (related pin, when, timing_type) of the einvp arcs that drive the bus
DRIVING = [("A", "TE", "combinational"), ("TE", "", "three_state_enable")]


def run_sta(root, lib, tmp_path):
    require(("sta",), ())
    env = dict(os.environ, LIB=str(lib), NETLIST=str(root / "tests/cases/bus_einvp.v"),
               SLEW=str(SLEW_NS), LOAD=str(LOAD_PF))
    proc = subprocess.run(["sta", "-no_init", "-exit", str(root / "tests/cases/bus_slew.tcl")], env=env,
                          cwd=tmp_path, capture_output=True, text=True, timeout=120)
    return proc.returncode, proc.stdout + proc.stderr


def parse_sta(text):
    """(largest bus slew ns, bus net capacitance pF) from the script's output; a warning, an error or a
    missing figure fails."""
    bad = [ln for ln in text.splitlines() if re.search(r"\b(warning|error)\b", ln, re.I)]
    if bad:
        raise AssertionError(f"OpenSTA: {bad[0]}")
    slew = re.search(r"^bus_slew (\S+) (\S+)$", text, re.M)
    cap = re.search(r"^\s*Total capacitance: (\S+?)(?:-(\S+))?$", text, re.M)
    if not slew or not cap:
        raise AssertionError(f"OpenSTA output without the bus slew or capacitance:\n{text}")
    return max(float(slew.group(1)), float(slew.group(2))), float(cap.group(2) or cap.group(1))


def transition_bound(lib, load):
    """The largest rise or fall transition of the einvp's data and enable arcs at this load, over the
    slews of the table up to SLEW_NS and at SLEW_NS itself."""
    worst = None
    for pin, when, timing_type in DRIVING:
        for table in ("rise_transition", "fall_transition"):
            i1, i2, values = read_table(lib, CELL, pin, table, "Z", when, timing_type)
            for slew in [s for s in i1 if s < SLEW_NS] + [SLEW_NS]:
                v = bilinear(i1, i2, values, slew, load)
                worst = v if worst is None else max(worst, v)
    return worst


@pytest.mark.parametrize("lib", ["libraries/fresh_tt_025C_1v80.lib", "libraries/hot_cycle.lib"])
def test_bus_slew_within_the_drivers_own_transitions(root, tmp_path, lib):
    code, text = run_sta(root, root / lib, tmp_path)
    assert code == 0, text
    slew, cap = parse_sta(text)
    bound = transition_bound(root / lib, cap)
    print(f"{lib}: bus slew {slew:.4f} ns at {cap:.5f} pF; largest einvp transition there {bound:.4f} ns")
    assert 0 < slew <= bound * 1.0001, (slew, bound)


def test_parse_sta_fails_on_a_warning_or_a_missing_figure():
    good = "bus_slew 0.0959 0.0483\n Total capacitance: 0.00308-0.00308\n"
    assert parse_sta(good) == (0.0959, 0.00308)
    assert parse_sta(good.replace("0.0959 0.0483", "0.0483 0.0959")) == (0.0959, 0.00308)
    for bad in ("Warning: bus_einvp.v line 3, module x not found\n" + good,
                "bus_slew 0.0959 0.0483\n", " Total capacitance: 0.00308-0.00308\n", ""):
        with pytest.raises(AssertionError):
            parse_sta(bad)
