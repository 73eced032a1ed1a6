import pytest

from plover.checks.constraints import (BOUND_NS, ConstraintCheckError, Row, unseen_points,
                                       corner_points, direct_limit, sweep, worst)


def row(table, direct):
    return Row("c", "CLK-D setup_rising", "rise", 0.1, 0.1, table, direct)


def test_bound_just_past_three_ps_either_side():
    assert row(0.100, 0.100 + BOUND_NS - 1e-6).passed
    assert not row(0.100, 0.100 + BOUND_NS + 1e-6).passed
    assert not row(0.100, 0.100 - BOUND_NS - 1e-6).passed
    assert not row(0.100, None).passed


def test_sweep_is_half_ps_steps_around_the_table_value():
    offsets = sweep(0.1)
    assert len(offsets) == 17 and offsets[0] == pytest.approx(0.096)
    assert offsets[-1] == pytest.approx(0.104)
    assert all(b - a == pytest.approx(0.0005) for a, b in zip(offsets, offsets[1:]))


def test_direct_limit_is_the_lowest_offset_of_the_passing_run():
    outcomes = [(x, x >= 0.1015) for x in sweep(0.1)]
    assert direct_limit(outcomes)[0] == pytest.approx(0.1015)
    assert direct_limit(list(reversed(outcomes)))[0] == pytest.approx(0.1015)


@pytest.mark.parametrize("passing, note", [(lambda x: True, "passes at every"),
                                           (lambda x: False, "fails at every"),
                                           (lambda x: x < 0.1, "fails at the top")])
def test_sweep_without_a_change_gives_no_value(passing, note):
    limit, text = direct_limit([(x, passing(x)) for x in sweep(0.1)])
    assert limit is None and note in text


def test_a_lone_pass_below_the_limit_is_named():
    outcomes = [(x, x >= 0.1015 or abs(x - 0.098) < 1e-9) for x in sweep(0.1)]
    limit, note = direct_limit(outcomes)
    assert limit == pytest.approx(0.1015) and "0.0980" in note


def test_empty_sweep_fails():
    with pytest.raises(ConstraintCheckError):
        direct_limit([])


def test_worst_in_either_order_and_missing_value_first():
    small, large, missing = row(0.1, 0.101), row(0.1, 0.1025), row(0.1, None)
    assert worst([small, large]) is large and worst([large, small]) is large
    assert worst([small, missing, large]) is missing
    assert worst([missing, large]) is missing


def test_gate_points_are_off_the_grid_and_off_the_refinement_probes():
    from plover.probes import earlier_points

    index = (0.0186, 0.51636, 1.263, 2.5074)
    wide = (0.0186, 0.1, 0.51636, 1.263, 2.5074)
    sample = unseen_points(index, index)
    assert len(sample) == 5 * 2
    last = (round(1.263 + (2.5074 - 1.263) / 3, 6), round(1.263 + (2.5074 - 1.263) * 2 / 3, 7))
    assert last in sample
    # the corner cells off the diagonal, constrained slew last and related slew first and the
    # other way round
    low_related = (round(1.263 + (2.5074 - 1.263) * 2 / 3, 6),
                   round(0.0186 + (0.51636 - 0.0186) / 3, 7))
    low_constrained = (round(0.0186 + (0.51636 - 0.0186) / 3, 6),
                       round(1.263 + (2.5074 - 1.263) * 2 / 3, 7))
    assert low_related in sample and low_constrained in sample
    assert len(unseen_points(index, index, every=True)) == 9 * 2
    # the last cell is added where the axes differ in length
    assert len(unseen_points(wide, index)) == 6 * 2
    for grid in ((index, index), (wide, index)):
        assert not set(unseen_points(*grid, every=True)) & earlier_points(*grid)
    assert corner_points(index, index) == [(0.0186, 0.0186), (0.0186, 2.5074), (2.5074, 0.0186),
                                           (2.5074, 2.5074)]
