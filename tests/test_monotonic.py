from dataclasses import replace

import numpy as np
import pytest

from plover.checks.monotonic import (LOWER_DIRECT, LOWER_GRID, UPPER_DIRECT, UPPER_GRID,
                                     MonotonicError, Row, check_cell, compare_tables, least,
                                     outside_points, pair_tables, summary)
from plover.deck import NOMINAL
from plover.table import Table

# The upper step's table, whose four corners all differ.
UPPER = Table((0.1, 0.3, 0.7), (0.01, 0.05, 0.2),
              [[0.10, 0.14, 0.30], [0.12, 0.17, 0.36], [0.16, 0.23, 0.47]])
# The lower step's slews are the upper's times 1.5, so its first row lies off the upper grid
# inside its range, its second in the upper's last interval, and its top row above the range.
LOWER_SLEWS = (0.15, 0.45, 1.05)


def lower_table(scale=1.2):
    values = [[UPPER.lookup(min(x, 0.7), y) * scale + (0.05 if x > 0.7 else 0.0)
               for y in UPPER.index_2] for x in LOWER_SLEWS]
    return Table(LOWER_SLEWS, UPPER.index_2, values)


def direct_above(table, points, scale):
    return {point: table.lookup(min(point[0], 0.7), point[1]) * scale for point in points}


def test_interpolated_value_off_the_grid_in_both_axes_and_in_the_last_interval():
    # (0.45, 0.05) and (0.45, 0.2) lie in the upper's last slew interval, (0.15, y) between its
    # first two slews; the load of each is a grid load of both, so check a point off both axes
    # through a lower table whose loads differ as well.
    lower = Table((0.15, 0.45, 1.05), (0.02, 0.1, 0.3), np.full((3, 3), 1.0))
    rows, missing = compare_tables("c", "CLK-Q", "cell_rise", lower, UPPER, {}, {})
    row = next(r for r in rows if r.source == LOWER_GRID and (r.slew, r.load) == (0.45, 0.1))
    u = (0.45 - 0.3) / 0.4
    v = (0.1 - 0.05) / 0.15
    expected = ((1 - u) * (1 - v) * 0.17 + u * (1 - v) * 0.23 + (1 - u) * v * 0.36
                + u * v * 0.47)
    assert row.upper == pytest.approx(expected, rel=1e-12)
    assert row.upper != pytest.approx(0.23) and row.upper != pytest.approx(0.36)
    # loads above 0.2 pF and slews above 0.7 ns lie outside the upper's range
    assert (1.05, 0.1) in missing and (0.45, 0.3) in missing and (0.15, 0.02) not in missing


def test_every_grid_point_is_compared_both_ways_round():
    lower = lower_table()
    above = outside_points(lower, UPPER)
    assert above == [(1.05, 0.01), (1.05, 0.05), (1.05, 0.2)]
    below = outside_points(UPPER, lower)
    assert below == [(0.1, 0.01), (0.1, 0.05), (0.1, 0.2)]
    rows, missing = compare_tables("c", "CLK-Q", "cell_rise", lower, UPPER,
                                   direct_above(UPPER, above, 1.0),
                                   direct_above(UPPER, below, 1.3))
    assert missing == []
    sources = [row.source for row in rows]
    assert sources.count(LOWER_GRID) == 6 and sources.count(UPPER_DIRECT) == 3
    assert sources.count(UPPER_GRID) == 6 and sources.count(LOWER_DIRECT) == 3
    assert all(row.passed for row in rows)


def test_a_lower_value_equal_to_the_upper_misses_and_one_just_above_passes():
    lower = lower_table()
    point = (0.45, 0.05)
    level = UPPER.lookup(*point)
    for value, passed in ((level, False), (level * (1 + 1e-9), True), (level * 0.999, False)):
        values = lower.values.copy()
        values[1][1] = value
        rows, _ = compare_tables("c", "CLK-Q", "cell_rise", Table(LOWER_SLEWS, UPPER.index_2,
                                                                 values), UPPER)
        row = next(r for r in rows if r.source == LOWER_GRID and (r.slew, r.load) == point)
        assert row.passed is passed


def test_the_upper_grid_is_judged_against_the_lower_table():
    # The upper value at (0.3, 0.05) lies above the lower table there: only the row of the
    # upper grid can see it, since (0.3, 0.05) is no grid point of the lower step.
    values = UPPER.values.copy()
    values[1][1] = lower_table().lookup(0.3, 0.05) + 1e-6
    rows, _ = compare_tables("c", "CLK-Q", "cell_fall", lower_table(),
                             Table(UPPER.index_1, UPPER.index_2, values))
    missed = [row for row in rows if not row.passed]
    assert [(row.source, row.slew, row.load) for row in missed] == [(UPPER_GRID, 0.3, 0.05)]


def test_a_direct_run_at_the_upper_step_judges_the_top_row():
    lower = lower_table()
    above = direct_above(UPPER, outside_points(lower, UPPER), 1.0)
    above[(1.05, 0.05)] = lower.lookup(1.05, 0.05)      # the upper step as slow as the lower
    rows, _ = compare_tables("c", "CLK-Q", "cell_rise", lower, UPPER, above, {})
    missed = [row for row in rows if not row.passed]
    assert [(row.source, row.slew, row.load) for row in missed] == [(UPPER_DIRECT, 1.05, 0.05)]


def test_least_picks_the_smallest_margin_in_either_order():
    small = Row("c", "a", "cell_rise", 0.1, 0.01, 0.101, 0.1, LOWER_GRID)
    large = Row("c", "a", "cell_rise", 0.3, 0.01, 0.2, 0.1, LOWER_GRID)
    negative = Row("c", "a", "cell_rise", 0.7, 0.01, 0.09, 0.1, LOWER_GRID)
    assert least([small, large]) is small and least([large, small]) is small
    assert least([negative, small]) is negative and least([small, negative]) is negative
    assert least([]) is None
    assert small.margin == pytest.approx(0.01)


def test_a_table_of_one_step_only_fails():
    keys, failures = pair_tables({("CLK-Q", "cell_rise"): UPPER, ("CLK-Q", "cell_fall"): UPPER},
                                 {("CLK-Q", "cell_rise"): UPPER,
                                  ("CLK-Q_N", "cell_rise"): UPPER,
                                  ("CLK-D setup_rising", "rise_constraint"): UPPER})
    assert keys == [("CLK-Q", "cell_rise")]
    assert failures == ["CLK-Q cell_fall: only the lower step holds this table",
                        "CLK-Q_N cell_rise: only the upper step holds this table"]


class NoRunner:
    def run(self, decks):
        raise AssertionError("no direct run was needed")


def test_steps_in_the_wrong_order_fail():
    lower = replace(NOMINAL, name="typ_0p60V_25C", vdd=0.6)
    with pytest.raises(MonotonicError):
        check_cell(None, {}, {}, None, NoRunner(), NOMINAL, lower)
    with pytest.raises(MonotonicError):
        check_cell(None, {}, {}, None, NoRunner(), NOMINAL, NOMINAL)


def test_a_cell_whose_tables_share_their_range_needs_no_direct_run():
    class Card:
        cell = "c"
    lower = Table(UPPER.index_1, UPPER.index_2, UPPER.values * 2)
    steps = (replace(NOMINAL, name="typ_1p15V_25C", vdd=1.15), NOMINAL)
    rows, failures = check_cell(Card(), {("CLK-Q", "cell_rise"): lower},
                                {("CLK-Q", "cell_rise"): UPPER}, None, NoRunner(), *steps)
    assert failures == [] and len(rows) == 18
    rows, failures = check_cell(Card(), {("CLK-Q", "cell_rise"): UPPER},
                                {("CLK-Q", "cell_rise"): lower}, None, NoRunner(), *steps)
    assert len(failures) == 18 and "is not above" in failures[0]
    text = summary(rows, "Monotonic test", "Made by a test.", ("1p15V", "1p20V"))
    assert "| c | CLK-Q | cell_rise | 18 | 0 | -50.00 % | " in text and "| miss |" in text
