from dataclasses import replace

import pytest

from plover.cards import CardError, find_card
from plover.checks.constraints import Row, combined
from plover.cli import only_constraints
from plover.constraints import constraint_tables, greatest, plan_searches, run_searches, \
    table_points
from plover.deck import constraint_deck
from plover.kit import Kit
from plover.runner import DeckResult, Failure
from tests.standins import InlinePool
from tests.test_constraint_driver import outcome_values

# Made-up SCE limits in ns: the first probe of the card's list leads on the rising edge and the
# third, a partner history, on the falling one, so the greater is picked from either place. Every
# other probe lies at least 30 ps below the leader of its edge.
OFFSETS = {"sce_setup_rise_d1": 0.08, "sce_setup_rise_d0": 0.05,
           "sce_setup_rise_d1_by_scan": 0.04, "sce_setup_rise_d0_by_scan": 0.03,
           "sce_setup_fall_d1": 0.04, "sce_setup_fall_d0": 0.07,
           "sce_setup_fall_d1_by_d": 0.10, "sce_setup_fall_d0_by_d": 0.02}


def limit(probe_name, constrained, related):
    return OFFSETS[probe_name] + 0.1 * constrained - 0.02 * related


class ProbeRunner(InlinePool):
    def __init__(self, broken=None):
        self.broken = broken

    def run(self, decks):
        results = []
        for deck in decks:
            probe = deck.meta["probe"]
            values, failures = [], []
            for index, point in enumerate(deck.points):
                constrained, related, offset = point["probe"]
                if probe.name == self.broken:
                    values.append(None)
                    failures.append(Failure(deck.name, "key", index, "Error: made up"))
                    continue
                passed = offset >= limit(probe.name, constrained, related) - 1e-12
                values.append(outcome_values(probe, passed))
            results.append(DeckResult(deck, "key", False, values, failures))
        return results


# The card leaves every constraint out of this release until its grid is refined
# (signoff/pending); these searches run on made-up limits, so the copy takes them back in.
def with_constraints(card):
    return replace(card, constraints=[replace(constraint, left_out=None)
                                      for constraint in card.constraints])


@pytest.fixture(scope="module")
def card():
    return only_constraints(with_constraints(find_card("sg13g2_sdfbbp_1")), ["setup_rising"])


def searched(card, runner):
    kit = Kit()
    wanted = {key: points for key, points in table_points(card, kit).items()
              if key[0].pin == "SCE"}
    searches = plan_searches(card, kit, wanted)
    failures = run_searches(kit, runner, searches)
    return searches, failures, constraint_tables(card, searches, kit)


def test_scan_enable_setup_holds_the_greater_probe_in_both_directions(card):
    searches, failures, tables = searched(card, ProbeRunner())
    assert not failures
    assert {search.probe.name for search in searches} == set(OFFSETS)
    assert len(tables) == 2
    for (constraint, edge), table in tables.items():
        names = constraint.probe_names(edge)
        for i, x in enumerate(table.index_1):
            for j, y in enumerate(table.index_2):
                value = max(limit(name, x, y) for name in names)
                assert value <= table.values[i][j] < value + 0.0005


def test_one_failed_probe_drops_the_table_of_its_edge(card):
    _, failures, tables = searched(card, ProbeRunner(broken="sce_setup_fall_d0"))
    assert failures and all("setup_rising fall" in failure.message for failure in failures)
    assert [edge for _, edge in tables] == ["rise"]


def test_greatest_in_both_orders_and_none_for_a_missing_limit():
    assert greatest([0.05, 0.08]) == greatest([0.08, 0.05]) == 0.08
    assert greatest([0.05, None]) is None and greatest([]) is None


def test_deck_of_a_multi_probe_edge_names_its_probe(card):
    constraint = [c for c in card.constraints if c.pin == "SCE"][0]
    with pytest.raises(CardError, match="name one"):
        constraint_deck(card, constraint, "rise", [(0.0186, 0.0186, 0.1)], Kit())
    with pytest.raises(CardError, match="no probe"):
        constraint_deck(card, constraint, "rise", [(0.0186, 0.0186, 0.1)], Kit(),
                        probe_name="sce_setup_fall_d1")
    deck = constraint_deck(card, constraint, "rise", [(0.0186, 0.0186, 0.1)], Kit(),
                           probe_name="sce_setup_rise_d0")
    assert ".sce_setup_rise_d0." in deck.name and deck.meta["probe"].name == "sce_setup_rise_d0"


# DIRECT CHECK OF A MULTI-PROBE POINT
def row(direct, note=""):
    return Row("c", "CLK-SCE setup_rising", "rise", 0.1, 0.1, 0.08, direct, note)


def test_check_takes_the_greater_direct_limit_in_both_orders():
    first = [("d1", row(0.0795)), ("d0", row(0.0505))]
    assert combined(first).direct == combined(first[::-1]).direct == 0.0795
    assert combined(first).note.startswith("d1")


def test_probe_passing_over_its_sweep_lies_below_and_does_not_decide():
    found = [("d0", row(None, "passes at every offset from 0.0760 ns")), ("d1", row(0.0801))]
    assert combined(found).direct == 0.0801
    assert combined(found[::-1]).direct == 0.0801


def test_a_probe_that_fails_over_its_sweep_leaves_the_point_without_a_value():
    found = [("d0", row(None, "fails at every offset up to 0.0840 ns")), ("d1", row(0.0801))]
    assert combined(found).direct is None and "d0" in combined(found).note
    both = [("d0", row(None, "passes at every offset from 0.0760 ns"))] * 2
    assert combined(both).direct is None


# QUARTER-STEP CHECK OF A MULTI-PROBE EDGE
# The written value is the greatest probe's limit; every other probe's limit lies 30 ps or more
# below it, further than every widening of its bracket reaches, so its search ends with both ends
# passing and does not decide the point, in either order of the probes.
def greatest_tables(card, kit):
    from plover.table import Table

    tables = {}
    for (constraint, edge), points in table_points(card, kit).items():
        if constraint.pin != "SCE":
            continue
        index_1 = sorted({x for x, _ in points})
        index_2 = sorted({y for _, y in points})
        names = constraint.probe_names(edge)
        tables[(constraint.name, f"{edge}_constraint")] = Table(
            index_1, index_2, [[max(limit(name, x, y) for name in names) for y in index_2]
                               for x in index_1])
    return tables


def sce_only(card):
    return replace(card, constraints=[c for c in card.constraints if c.pin == "SCE"])


@pytest.mark.parametrize("order", [1, -1])
def test_step_check_passes_over_a_probe_far_below_the_written_limit(card, order):
    from plover.checks.constraints import step_rows

    kit = Kit()
    scan = sce_only(card)
    scan = replace(scan, constraints=[replace(c, probes={edge: tuple(names)[::order]
                                                         for edge, names in c.probes.items()})
                                      for c in scan.constraints])
    rows, failures = step_rows(scan, greatest_tables(scan, kit), kit, ProbeRunner())
    assert failures == []
    assert rows and all(row.passed for row in rows)
    assert all(row.note == "another probe lies below its bracket" for row in rows)


# A probe that fails at both ends of its bracket after every widening is a failure, and so is a
# point whose every probe lies below its bracket: the written value is then too high.
def test_step_check_fails_a_probe_above_and_a_point_with_every_probe_below(card):
    from plover.checks.constraints import step_rows

    kit = Kit()
    scan = sce_only(card)
    tables = greatest_tables(scan, kit)
    high = {key: replace(table, values=table.values + 0.03)
            for key, table in tables.items()}
    rows, failures = step_rows(scan, high, kit, ProbeRunner())
    assert failures == [] and rows
    assert all(row.direct is None and not row.passed for row in rows)
    low = {key: replace(table, values=table.values - 0.03)
           for key, table in tables.items()}
    rows, failures = step_rows(scan, low, kit, ProbeRunner())
    assert failures and all("every end fails" in failure for failure in failures)


# The quarter-step check pairs the failed searches with the failures that run_searches returns
# for them, by their order; a failure that names another search must stop the check.
def test_failures_pair_with_their_own_searches_or_the_check_stops():
    from plover.checks.constraints import ConstraintCheckError, paired_failures

    card = find_card("sg13g2_sdfbbp_1")
    constraint = next(c for c in card.constraints if c.pin == "SCE"
                      and c.timing_type == "hold_rising")
    searches = plan_searches(card, Kit(), {(constraint, "rise"): [(0.0186, 0.0186),
                                                                 (2.5074, 0.0186)]})
    first, second = searches[0], searches[1]
    first.fail("every end passes after 4 widenings (0.1000 to 0.2000 ns)")
    second.fail("bracket on the wrong side: 0.1000 ns passes and 0.2000 ns fails")

    def failure(search):
        return Failure("deck", "key", 0, f"{search.constraint.name} {search.edge} at "
                                          f"{search.point}: {search.failure}")
    pairs = paired_failures([first, second], [failure(first), failure(second)])
    assert [search for search, _ in pairs] == [first, second]
    with pytest.raises(ConstraintCheckError, match="does not belong"):
        paired_failures([first, second], [failure(second), failure(first)])
    with pytest.raises(ConstraintCheckError, match="2 searches failed"):
        paired_failures([first, second], [failure(first)])
