"""Bilinear interpolation in an NLDM table, as static timing reads it (linear in both indices,
straight-line extrapolation past the first or last index)."""

import bisect


def _bracket(index, x):
    if len(index) < 2:
        raise ValueError("an index needs at least two points")
    k = bisect.bisect_right(index, x) - 1
    k = min(max(k, 0), len(index) - 2)
    return k, (x - index[k]) / (index[k + 1] - index[k])


def bilinear(index_1, index_2, values, x1, x2):
    """Value of the table values[i][j] (index_1[i], index_2[j]) at (x1, x2)."""
    i, u = _bracket(index_1, x1)
    j, v = _bracket(index_2, x2)
    a, b = values[i][j], values[i][j + 1]
    c, d = values[i + 1][j], values[i + 1][j + 1]
    return (1 - u) * (1 - v) * a + (1 - u) * v * b + u * (1 - v) * c + u * v * d
