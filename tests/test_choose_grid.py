"""tools/choose_grid.py: which midpoints miss (4% or 1.5 ps), just past each limit, both senses."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))

import choose_grid  # noqa: E402
from chardrift import arcs, char  # noqa: E402
from chardrift.cells import Cell  # noqa: E402

G1, G2 = [0.1, 0.3], [0.01, 0.03]
R1, R2 = [0.1, 0.2, 0.3], [0.01, 0.02, 0.03]


def _result(center):
    """A dense 3x3 table over R1 x R2 that is bilinear (2 + x1 + 10 x2, all corners differ) except at
    the centre, which is given."""
    t = np.array([[2 + a + 10 * b for b in R2] for a in R1])
    t[1, 1] = center
    c = Cell("x", ["A"], {"Y": "!A"}, False, "g", 1.0, Path("x"))
    res = char.CellResult(c, R1, R2)
    g = arcs.ArcGroup("Y", "A", "negative_unate", "", [{}])
    res.groups.append((g, {name: t.copy() for name in choose_grid.TABLES}))
    return res


EXACT = 2 + 0.2 + 10 * 0.02          # 2.4 ns: the bilinear value at the centre


# The grid reads 2.4 ns at the centre; a simulated centre s misses when |2.4 - s| > 4% of s, that is
# above 2.4 / 0.96 = 2.5 ns or below 2.4 / 1.04 = 2.30769 ns.
@pytest.mark.parametrize("sim,missed", [(2.5 * 1.0001, True), (2.5 * 0.9999, False),
                                        (2.4 / 1.04 * 0.9999, True), (2.4 / 1.04 * 1.0001, False)])
def test_relative_limit_just_past_both_senses(sim, missed):
    assert bool(choose_grid.misses(_result(sim), G1, G2)) is missed


def test_absolute_limit_just_past():
    # tiny values: a table of 0.0 and a centre 1.49 ps (passes, under 1.5 ps) or 1.51 ps (misses)
    for centre, missed in ((0.00149, False), (0.00151, True), (-0.00151, True)):
        res = _result(0.0)
        for t in res.groups[0][1].values():
            t[:] = 0.0
            t[1, 1] = centre
        assert bool(choose_grid.misses(res, G1, G2)) is missed, centre


def test_miss_names_both_intervals():
    got = choose_grid.misses(_result(EXACT * 1.2), G1, G2)
    assert {(k1, k2) for k1, k2, *_ in got} == {(0, 0)}


# The limits: the centre (0.2 ns, 0.02 pF) of _result misses; it counts only when its slew is not above
# max_transition and its load not above the output's max_capacitance.
@pytest.mark.parametrize("max_transition,max_capacitance,counted", [
    (None, None, True), (0.2, None, True), (0.19999, None, False),
    (None, {"Y": 0.02}, True), (None, {"Y": 0.019999}, False), (None, {"Z": 0.001}, True),
    (0.3, {"Y": 0.019999}, False), (0.19999, {"Y": 0.03}, False),
])
def test_a_midpoint_past_the_limits_does_not_count(max_transition, max_capacitance, counted):
    got = choose_grid.misses(_result(EXACT * 1.2), G1, G2, max_transition, max_capacitance)
    assert bool(got) is counted


CELLS_YAML = """cells:
  a:
    inputs: [A]
    grid: g
    extra_index_1: [0.5]
  b:
    inputs: [A]
    grid: g
"""


def test_corner_points_are_written_beside_the_other_corners(tmp_path):
    import yaml
    path = tmp_path / "cells.yaml"
    path.write_text(CELLS_YAML)
    choose_grid.write_extras(path, {"a": ([0.9], [0.004, 0.006])}, "ff_n40C_1v95", {"a": {}})
    loaded = yaml.safe_load(path.read_text())["cells"]
    assert loaded["a"]["corner_extra_index"] == {"ff_n40C_1v95": {"index_1": [0.9], "index_2": [0.004, 0.006]}}
    choose_grid.write_extras(path, {"a": ([], [0.2])}, "ss_100C_1v60",
                             {"a": {"ff_n40C_1v95": ([0.9], [0.004, 0.006])}})
    choose_grid.write_extras(path, {"a": ([0.25], [])}, None)        # the typical corner's own keys
    loaded = yaml.safe_load(path.read_text())["cells"]
    assert loaded["a"]["corner_extra_index"] == {"ff_n40C_1v95": {"index_1": [0.9], "index_2": [0.004, 0.006]},
                                                 "ss_100C_1v60": {"index_2": [0.2]}}
    assert loaded["a"]["extra_index_1"] == [0.25] and "extra_index_2" not in loaded["a"]
    assert loaded["b"] == {"inputs": ["A"], "grid": "g"}
