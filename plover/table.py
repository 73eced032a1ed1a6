import bisect
from dataclasses import dataclass

import numpy as np


class TableError(Exception):
    pass


@dataclass
class Table:
    index_1: tuple                 # input transition, ns
    index_2: tuple                 # output load, pF
    values: np.ndarray             # len(index_1) by len(index_2)

    def __post_init__(self):
        self.index_1 = tuple(float(x) for x in self.index_1)
        self.index_2 = tuple(float(x) for x in self.index_2)
        self.values = np.asarray(self.values, dtype=float)
        for axis in (self.index_1, self.index_2):
            if len(axis) < 2 or any(b <= a for a, b in zip(axis, axis[1:])):
                raise TableError(f"index {axis} is not strictly increasing with two or more points")
        if self.values.shape != (len(self.index_1), len(self.index_2)):
            raise TableError(f"values {self.values.shape} do not fit the indices")
        if not np.all(np.isfinite(self.values)):
            raise TableError("table holds a non-finite value")

    def lookup(self, x, y):
        return bilinear(self.index_1, self.index_2, self.values, x, y)


def bracket(axis, value):
    if value < axis[0] or value > axis[-1]:
        raise TableError(f"{value} lies outside the index {axis[0]} to {axis[-1]}")
    position = bisect.bisect_right(axis, value) - 1
    return min(position, len(axis) - 2)


# Bilinear interpolation between the four neighbours, as an STA tool does inside the table.
def bilinear(index_1, index_2, values, x, y):
    i = bracket(index_1, x)
    j = bracket(index_2, y)
    x0, x1 = index_1[i], index_1[i + 1]
    y0, y1 = index_2[j], index_2[j + 1]
    u = (x - x0) / (x1 - x0)
    v = (y - y0) / (y1 - y0)
    return ((1 - u) * (1 - v) * values[i][j] + u * (1 - v) * values[i + 1][j]
            + (1 - u) * v * values[i][j + 1] + u * v * values[i + 1][j + 1])


def linear(index, values, x):
    """Linear interpolation in slew inside the table."""
    i = bracket(index, x)
    share = (x - index[i]) / (index[i + 1] - index[i])
    return (1 - share) * values[i] + share * values[i + 1]
