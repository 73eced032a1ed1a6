import pytest

from plover.cards import Probe
from plover.criteria import CriterionError, edge, judge, quiet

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
