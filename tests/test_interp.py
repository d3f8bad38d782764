"""Bilinear table interpolation: off the grid in both axes, in the last interval, corners all differ."""

import pytest

from chardrift.interp import bilinear

I1 = [0.01, 0.1, 1.0]
I2 = [0.001, 0.01, 0.1]
# f = 2 + 3*x1 + 50*x2 + 40*x1*x2 is bilinear, so interpolation is exact inside every cell and the
# four corners of every cell differ.
F = lambda x1, x2: 2 + 3 * x1 + 50 * x2 + 40 * x1 * x2
T = [[F(a, b) for b in I2] for a in I1]


def test_on_grid():
    assert bilinear(I1, I2, T, 0.1, 0.01) == pytest.approx(F(0.1, 0.01))


def test_off_grid_both_axes_first_interval():
    assert bilinear(I1, I2, T, 0.05, 0.004) == pytest.approx(F(0.05, 0.004))


def test_last_interval_both_axes():
    # x1 in (0.1, 1.0), x2 in (0.01, 0.1): the last interval of each index
    assert bilinear(I1, I2, T, 0.7, 0.08) == pytest.approx(F(0.7, 0.08))


def test_hand_value_of_a_non_bilinear_table():
    t = [[1.0, 2.0, 4.0], [3.0, 5.0, 9.0], [10.0, 20.0, 40.0]]
    # middle of the last cell: mean of 5, 9, 20, 40 = 18.5
    assert bilinear(I1, I2, t, 0.55, 0.055) == pytest.approx(18.5)
    # a quarter along both axes of the first cell: 0.5625*1 + 0.1875*2 + 0.1875*3 + 0.0625*5 = 1.8125
    assert bilinear(I1, I2, t, 0.01 + 0.25 * 0.09, 0.001 + 0.25 * 0.009) == pytest.approx(1.8125)


def test_extrapolates_past_the_last_index():
    assert bilinear(I1, I2, T, 2.0, 0.2) == pytest.approx(F(2.0, 0.2))


def test_garbled_index_fails():
    with pytest.raises(ValueError):
        bilinear([0.1], I2, [T[0]], 0.1, 0.01)
