import numpy as np
import pytest

from plover.table import Table, TableError

# Corners all differ and the surface is not bilinear, so a wrong weight shows.
INDEX_1 = (0.1, 0.3, 0.7)
INDEX_2 = (0.01, 0.05, 0.2)
VALUES = [[1.0, 2.0, 4.0],
          [3.0, 7.0, 5.0],
          [6.0, 11.0, 13.0]]


def table():
    return Table(INDEX_1, INDEX_2, VALUES)


def test_grid_points_come_back():
    for i, x in enumerate(INDEX_1):
        for j, y in enumerate(INDEX_2):
            assert table().lookup(x, y) == pytest.approx(VALUES[i][j])


def test_off_grid_in_both_axes_first_cell():
    # x a quarter of the way, y three quarters, weights written out
    x, y = 0.15, 0.04
    u, v = 0.25, 0.75
    expected = (1 - u) * (1 - v) * 1 + u * (1 - v) * 3 + (1 - u) * v * 2 + u * v * 7
    assert table().lookup(x, y) == pytest.approx(expected)
    assert table().lookup(x, y) == pytest.approx(2.8125)


def test_last_interval_in_both_axes():
    x, y = 0.6, 0.08
    u, v = 0.75, 0.2
    expected = (1 - u) * (1 - v) * 7 + u * (1 - v) * 11 + (1 - u) * v * 5 + u * v * 13
    assert table().lookup(x, y) == pytest.approx(expected)


def test_off_grid_in_one_axis_only():
    assert table().lookup(0.5, 0.01) == pytest.approx(4.5)
    assert table().lookup(0.7, 0.125) == pytest.approx(12.0)


@pytest.mark.parametrize("x, y", [(0.0999, 0.02), (0.7001, 0.02), (0.2, 0.0099), (0.2, 0.2001)])
def test_outside_is_an_error(x, y):
    with pytest.raises(TableError):
        table().lookup(x, y)


def test_bad_tables_are_refused():
    with pytest.raises(TableError):
        Table((0.1, 0.1, 0.7), INDEX_2, VALUES)
    with pytest.raises(TableError):
        Table(INDEX_1, INDEX_2, np.zeros((2, 3)))
    bad = np.array(VALUES)
    bad[1, 1] = np.nan
    with pytest.raises(TableError):
        Table(INDEX_1, INDEX_2, bad)
