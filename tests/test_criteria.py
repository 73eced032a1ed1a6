import pytest

from plover.cards import Probe
from plover.criteria import CriterionError, edge, judge, quiet, release

VDD = 1.2
RISE = Probe("one", (), "Q", "rise")
HOLD_LOW = Probe("zero", (), "Q", "0", ("net5", 0))


def rising(delay, end=VDD):
    return {"tc": 1e-9, "out_end": end, "out_max": end, "out_min": 0.0, "node_end": end,
            "tout": 1e-9 + delay}


# EDGE
def test_pushout_just_past_ten_percent_either_side():
    reference = 200e-12
    assert edge(rising(219.9e-12), RISE, VDD, reference).passed
    assert not edge(rising(220.1e-12), RISE, VDD, reference).passed


def test_output_short_of_its_new_rail_fails():
    assert edge(rising(150e-12, end=0.9 * VDD + 0.001), RISE, VDD, 200e-12).passed
    outcome = edge(rising(150e-12, end=0.9 * VDD - 0.001), RISE, VDD, 200e-12)
    assert not outcome.passed and outcome.delay is None


def test_falling_output_uses_its_own_rail():
    falling = Probe("zero", (), "Q", "fall")
    values = {"tc": 1e-9, "out_end": 0.0, "out_max": VDD, "out_min": 0.0, "node_end": 0.0,
              "tout": 1.15e-9}
    assert edge(values, falling, VDD, 150e-12).passed
    assert not edge(dict(values, out_end=VDD), falling, VDD, 150e-12).passed


def test_arrival_without_a_crossing_is_an_error():
    values = rising(150e-12)
    del values["tout"]
    with pytest.raises(CriterionError):
        edge(values, RISE, VDD, 200e-12)


# QUIET
def quiet_values(high=0.0, low=0.0, node=0.0):
    return {"tc": 1e-9, "out_end": 0.0, "out_max": high, "out_min": low, "node_end": node}


def test_excursion_just_past_ten_percent_either_side():
    assert quiet(quiet_values(high=0.1 * VDD - 0.001), HOLD_LOW, VDD).passed
    assert not quiet(quiet_values(high=0.1 * VDD + 0.001), HOLD_LOW, VDD).passed
    assert not quiet(quiet_values(low=-0.1 * VDD - 0.001), HOLD_LOW, VDD).passed


def test_storage_node_at_the_wrong_rail_fails():
    assert quiet(quiet_values(node=0.1 * VDD - 0.001), HOLD_LOW, VDD).passed
    outcome = quiet(quiet_values(node=VDD), HOLD_LOW, VDD)
    assert not outcome.passed and "net5" in outcome.detail


def test_unknown_criterion_fails():
    with pytest.raises(CriterionError):
        judge("pushout", rising(150e-12), RISE, VDD, 200e-12)


# RELEASE
# SET_B released first must leave Q low; RESET_B released first must leave Q high throughout.
SET_FIRST = Probe("set_first", (), "Q", "fall", ("pre_q", 0))
RESET_FIRST = Probe("reset_first", (), "Q", "1", ("pre_q", 1))


def released(end, node, high=VDD, low=0.0):
    return {"tc": 1e-9, "out_end": end, "out_max": high, "out_min": low, "node_end": node}


def test_release_setup_end_level_just_past_its_limit_both_ways():
    assert release(released(0.1 * VDD - 0.001, 0.0), SET_FIRST, VDD).passed
    assert not release(released(0.1 * VDD + 0.001, 0.0), SET_FIRST, VDD).passed
    assert release(released(0.0, 0.1 * VDD - 0.001), SET_FIRST, VDD).passed
    outcome = release(released(0.0, 0.1 * VDD + 0.001), SET_FIRST, VDD)
    assert not outcome.passed and "pre_q" in outcome.detail


# The output falls on the SET_B edge, before the related edge, so its excursion is not judged.
def test_release_setup_ignores_the_fall_itself():
    assert release(released(0.0, 0.0, high=VDD, low=0.0), SET_FIRST, VDD).passed


def test_release_hold_excursion_just_past_its_limit_both_ways():
    assert release(released(VDD, VDD, low=0.9 * VDD + 0.001), RESET_FIRST, VDD).passed
    assert not release(released(VDD, VDD, low=0.9 * VDD - 0.001), RESET_FIRST, VDD).passed
    assert not release(released(VDD, 0.9 * VDD - 0.001, low=VDD), RESET_FIRST, VDD).passed


# The wrong order's outcome fails each probe: the state of the input released last.
def test_release_each_order_fails_the_other_probe():
    assert not release(released(VDD, VDD, low=VDD), SET_FIRST, VDD).passed
    assert not release(released(0.0, 0.0, low=0.0), RESET_FIRST, VDD).passed


def test_release_with_a_missing_value_or_storage_node_fails():
    values = released(0.0, 0.0)
    del values["node_end"]
    with pytest.raises(CriterionError):
        release(values, SET_FIRST, VDD)
    with pytest.raises(CriterionError):
        release(released(0.0, 0.0), Probe("bare", (), "Q", "fall"), VDD)
    assert judge("release", released(0.0, 0.0), SET_FIRST, VDD).passed


# LATCH: the delay is taken from the data edge, not from the closing enable
def latch_values(delay, end=VDD, data=0.9e-9):
    return {"tc": 1e-9, "tdmid": data, "out_end": end, "out_max": end, "out_min": 0.0,
            "node_end": end, "tout": data + delay}


def test_latch_pushout_just_past_ten_percent_either_side():
    from plover.criteria import latch

    reference = 180e-12
    assert latch(latch_values(197.9e-12), RISE, VDD, reference).passed
    assert not latch(latch_values(198.1e-12), RISE, VDD, reference).passed


def test_latch_delay_runs_from_the_data_edge():
    from plover.criteria import latch

    # the same output crossing is 50 ps later from an earlier data edge
    early = latch(latch_values(150e-12, data=0.85e-9), RISE, VDD, None)
    late = latch(latch_values(150e-12, data=0.9e-9), RISE, VDD, None)
    assert early.delay == pytest.approx(150e-12) and late.delay == pytest.approx(150e-12)
    shifted = dict(latch_values(150e-12), tdmid=0.95e-9)
    assert latch(shifted, RISE, VDD, None).delay == pytest.approx(100e-12)


def test_latch_value_not_held_fails():
    from plover.criteria import latch

    outcome = latch(latch_values(150e-12, end=0.9 * VDD - 0.001), RISE, VDD, 180e-12)
    assert not outcome.passed and outcome.delay is None


def test_latch_without_a_data_edge_time_is_an_error():
    from plover.criteria import latch

    values = latch_values(150e-12)
    del values["tdmid"]
    with pytest.raises(CriterionError, match="data edge"):
        latch(values, RISE, VDD, 180e-12)


# PULSE: an edge that must then not fall back through 90 % of the swing
def test_pulse_dip_just_past_ninety_percent_either_side():
    from plover.criteria import pulse

    values = dict(rising(100e-12), pulse_low=0.9 * VDD + 0.001)
    assert pulse(values, RISE, VDD, 100e-12).passed
    assert pulse(dict(values, pulse_low=0.9 * VDD), RISE, VDD, 100e-12).passed
    dented = dict(values, pulse_low=0.9 * VDD - 0.001)
    outcome = pulse(dented, RISE, VDD, 100e-12)
    assert not outcome.passed and "falls back to" in outcome.detail


def test_pulse_late_edge_fails_before_its_dip_is_looked_at():
    from plover.criteria import pulse

    values = dict(rising(110.1e-12), pulse_low=VDD)
    assert not pulse(values, RISE, VDD, 100e-12).passed
    assert pulse(dict(values, tout=1e-9 + 109.9e-12), RISE, VDD, 100e-12).passed


def test_pulse_that_never_reaches_its_rail_fails_and_one_without_a_lowest_level_is_an_error():
    from plover.criteria import pulse

    assert not pulse(dict(rising(100e-12, end=0.5 * VDD)), RISE, VDD, 100e-12).passed
    with pytest.raises(CriterionError, match="no lowest level"):
        pulse(rising(100e-12), RISE, VDD, 100e-12)


def test_judge_knows_the_latch_and_pulse_criteria():
    assert judge("pulse", dict(rising(100e-12), pulse_low=VDD), RISE, VDD, 100e-12).passed
    assert judge("latch", latch_values(100e-12), RISE, VDD, 100e-12).passed
