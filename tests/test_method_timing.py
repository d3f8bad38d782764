"""The timing error each method leaves (tools/method_timing.py): one entry against a hand estimate
from the trap view's delay change per mV, to catch a factor of 2 or a swapped sign."""

import importlib.util

import pytest

from chardrift import repo
from conftest import ROOT, need_tools


def _tool():
    spec = importlib.util.spec_from_file_location("method_timing", ROOT / "tools" / "method_timing.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


def test_ea_on_the_barrier_set_against_a_hand_estimate(tmp_path):
    need_tools()
    tool = _tool()
    rows = tool.run("hot_cycle", [repo.TRAPS.with_name("traps_sky130_pfet_barrier.csv")], jobs=2,
                    build=tmp_path, cells=("sky130_fd_sc_hd__inv_1",))
    by = {r["method"]: r for r in rows}
    trap, ea = by["trap"], by["ea"]
    assert trap["dv_err"] == 0.0 and trap["d_err_ps"] == 0.0
    # aging slows the rising output: the trap view is slower than fresh
    assert trap["delay_ns"] > trap["fresh_ns"]
    # the hand estimate: (d_trap - d_fresh) / dVth_trap x (dVth_ea - dVth_trap)
    per_mV = (trap["delay_ns"] - trap["fresh_ns"]) / trap["dvth"]
    est = 1000 * per_mV * (ea["dvth"] - trap["dvth"])
    assert est == pytest.approx(ea["est_ps"], rel=1e-12)
    assert abs(ea["dv_err"]) > 1.0                      # a shift error large enough to be seen
    assert ea["d_err_ps"] * est > 0                      # same sign
    assert 0.8 < ea["d_err_ps"] / est < 1.25             # neither a factor of 2 nor its half
    assert ea["d_err_pct"] == pytest.approx(100 * ea["d_err_ps"] / (1000 * trap["delay_ns"]), rel=1e-9)
