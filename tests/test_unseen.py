import pytest

from plover.checks.unseen import compare, worst
from plover.liberty.reader import LibertyError
from plover.liberty.tables import library_tables
from plover.probes import allowed, offgrid_points
from plover.refine import probe_points, splits
from plover.table import Table, TableError

INDEX_1 = (0.1, 0.3, 0.7)
INDEX_2 = (0.01, 0.05, 0.2)


def test_offgrid_points_lie_off_the_grid_in_both_axes():
    points = offgrid_points(INDEX_1, INDEX_2)
    assert len(points) == 2 * 2 * 2
    for x, y in points:
        assert x not in INDEX_1 and y not in INDEX_2
        assert INDEX_1[0] < x < INDEX_1[-1] and INDEX_2[0] < y < INDEX_2[-1]
    last = [(x, y) for x, y in points if x > 0.3 and y > 0.05]
    assert sorted(last) == [(round(0.3 + 0.4 / 3, 6), round(0.05 + 0.15 * 2 / 3, 7)),
                            (round(0.3 + 0.8 / 3, 6), round(0.05 + 0.15 / 3, 7))]
    xs = sorted({x for x, _ in points})
    assert xs == [round(v, 6) for v in (0.1 + 0.2 / 3, 0.1 + 0.4 / 3, 0.3 + 0.4 / 3,
                                        0.3 + 0.8 / 3)]


def test_no_unseen_point_is_a_refinement_probe_or_grid_point():
    from plover.cards import find_card
    from plover.probes import earlier_points
    from plover.kit import Kit
    from plover.measure import cell_grid

    for grid in ((INDEX_1, INDEX_2), cell_grid(find_card("sg13g2_dfrbp_1"), Kit())):
        earlier = earlier_points(*grid)
        assert len(earlier) == (2 * len(grid[0]) - 1) * (2 * len(grid[1]) - 1)
        assert not earlier & set(offgrid_points(*grid))
    # a probe point does count as simulated before
    assert (0.2, 0.03) in earlier_points(INDEX_1, INDEX_2)


def test_summary_marks_a_table_with_earlier_points_as_a_miss():
    from plover.checks.unseen import summary

    rows = [("cell", "CLK-Q", "cell_rise", 0.2, 0.03, 0.1, 0.1, 0.0, 0.005)]
    clean = summary(rows, {("cell", "CLK-Q", "cell_rise"): 0}, "t", "run")
    dirty = summary(rows, {("cell", "CLK-Q", "cell_rise"): 1}, "t", "run")
    assert clean.rstrip().endswith("| pass |") and dirty.rstrip().endswith("| miss |")


def test_bound_is_five_percent_or_two_ps():
    assert allowed(0.100) == pytest.approx(0.005)
    assert allowed(0.020) == pytest.approx(0.002)
    assert allowed(-0.100) == pytest.approx(0.005)


def rows_for(direct_value, table_value=0.100):
    table = Table(INDEX_1, INDEX_2, [[table_value] * 3] * 3)
    return compare(table, {(0.2, 0.03): direct_value})


def test_just_past_the_bound_either_side():
    inside = rows_for(0.100 / 1.0499)[0]
    outside = rows_for(0.100 / 1.0501)[0]
    assert inside[4] <= inside[5]
    assert outside[4] > outside[5]
    low = rows_for(0.0201, 0.0220)[0]
    high = rows_for(0.0199, 0.0220)[0]
    assert low[4] <= low[5] and high[4] > high[5]


def test_worst_is_found_in_either_order():
    small = (0.2, 0.03, 0.1, 0.101, 0.001, 0.005)
    large = (0.5, 0.1, 0.1, 0.104, 0.004, 0.005)
    assert worst([small, large]) == large
    assert worst([large, small]) == large
    assert worst([]) is None


def test_compare_refuses_points_outside_the_table():
    table = Table(INDEX_1, INDEX_2, [[1, 2, 3], [4, 5, 6], [7, 8, 10]])
    with pytest.raises(TableError):
        compare(table, {(0.8, 0.03): 1.0})


def test_missing_and_garbled_libraries_fail(tmp_path):
    with pytest.raises(LibertyError, match="cannot read"):
        library_tables(tmp_path / "absent.lib")
    garbled = tmp_path / "garbled.lib"
    garbled.write_text("library (x) { cell (y) { pin (Q) { timing () { cell_rise (t) { ")
    with pytest.raises(LibertyError, match=r"garbled\.lib:1: the file ends where"):
        library_tables(garbled)


# GRID REFINEMENT
def test_refinement_splits_only_the_axis_that_misses():
    slews, loads = (0.1, 0.3, 0.7), (0.01, 0.05, 0.2)
    points, slew_mids, load_mids = probe_points(slews, loads)
    assert len(points) == 4 + 2 * 3 + 3 * 2
    # a miss along the load axis of the first cell only
    misses = {(0.2, 0.03), (0.1, 0.03)}
    new_slews, new_loads = splits(misses, slews, loads, slew_mids, load_mids)
    assert new_slews == slews and new_loads == (0.01, 0.03, 0.05, 0.2)
    # a lone centre miss splits both axes
    new_slews, new_loads = splits({(0.5, 0.125)}, slews, loads, slew_mids, load_mids)
    assert new_slews == (0.1, 0.3, 0.5, 0.7) and new_loads == (0.01, 0.05, 0.125, 0.2)


def test_refinement_bound_is_half_the_gate():
    from plover.probes import REFINE_FLOOR_NS, REFINE_SHARE

    assert allowed(0.100, REFINE_SHARE, REFINE_FLOOR_NS) == pytest.approx(0.0025)
    assert allowed(0.030, REFINE_SHARE, REFINE_FLOOR_NS) == pytest.approx(0.001)
    table = Table(INDEX_1, INDEX_2, [[0.1] * 3] * 3)
    inside = compare(table, {(0.2, 0.03): 0.1 / 1.0249}, REFINE_SHARE, REFINE_FLOOR_NS)[0]
    outside = compare(table, {(0.2, 0.03): 0.1 / 1.0251}, REFINE_SHARE, REFINE_FLOOR_NS)[0]
    assert inside[4] <= inside[5] and outside[4] > outside[5]
