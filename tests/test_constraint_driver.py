import pytest

from plover.cards import find_card
from plover.constraints import constraint_tables, plan_searches, run_searches, table_points
from plover.kit import Kit
from plover.refine import REFINE_CONSTRAINT_NS, refine_constraints
from plover.runner import DeckResult, Failure
from tests.standins import InlinePool


def limit(constraint, edge, constrained, related):
    """A made-up constraint surface in ns, curved along the constrained slew only."""
    base = {"setup_rising": 0.1, "hold_rising": -0.05, "recovery_rising": 0.12,
            "removal_rising": -0.1}[constraint.timing_type]
    return base + 0.2 * constrained - 0.03 * constrained ** 2 - 0.05 * related \
        + (0.01 if edge == "fall" else 0.0)


class SurfaceRunner(InlinePool):
    """Answers constraint probes from the made-up surface, as a settled flop would."""

    def __init__(self, broken=None):
        self.broken = broken
        self.probes = 0

    def run(self, decks):
        results = []
        for deck in decks:
            constraint, edge, probe = deck.meta["constraint"], deck.meta["edge"], deck.meta["probe"]
            values = []
            failures = []
            for index, point in enumerate(deck.points):
                self.probes += 1
                constrained, related, offset = point["probe"]
                if self.broken == (constraint.timing_type, edge):
                    values.append(None)
                    failures.append(Failure(deck.name, "key", index, "Error: made up"))
                    continue
                passed = offset >= limit(constraint, edge, constrained, related) - 1e-12
                values.append(outcome_values(probe, passed))
            results.append(DeckResult(deck, "key", False, values, failures))
        return results


def outcome_values(probe, passed):
    vdd = 1.2
    if probe.expect in ("0", "1"):
        level = int(probe.expect) * vdd
        moved = level if passed else vdd - level
        return {"tc": 1e-9, "out_end": moved, "out_max": max(level, moved),
                "out_min": min(level, moved), "node_end": moved}
    rail = vdd if probe.expect == "rise" else 0.0
    end = rail if passed else vdd - rail
    values = {"tc": 1e-9, "out_end": end, "out_max": vdd, "out_min": 0.0, "node_end": end}
    if passed:
        values["tout"] = 1.2e-9
    return values


@pytest.fixture(scope="module")
def card():
    return find_card("sg13g2_dfrbp_1")


def test_every_table_point_ends_within_the_resolution_above_its_limit(card):
    kit = Kit()
    wanted = table_points(card, kit)
    searches = plan_searches(card, kit, wanted)
    assert run_searches(kit, SurfaceRunner(), searches) == []
    tables = constraint_tables(card, searches, kit)
    assert len(tables) == 6
    for (constraint, edge), table in tables.items():
        for i, x in enumerate(table.index_1):
            for j, y in enumerate(table.index_2):
                value = limit(constraint, edge, x, y)
                assert value <= table.values[i][j] < value + 0.0005


def test_a_failed_probe_fails_its_searches_and_drops_the_table(card):
    kit = Kit()
    searches = plan_searches(card, kit, table_points(card, kit))
    failures = run_searches(kit, SurfaceRunner(broken=("hold_rising", "fall")), searches)
    assert failures and all("hold_rising fall" in failure.message for failure in failures)
    assert "Error: made up" in failures[0].message
    tables = constraint_tables(card, searches, kit)
    assert len(tables) == 5
    assert not any(c.timing_type == "hold_rising" and e == "fall" for c, e in tables)


def test_refinement_splits_only_the_curved_axis(card, tmp_path):
    from dataclasses import replace

    kit = Kit()
    card = replace(card, grid={})
    grids = refine_constraints(card, kit, SurfaceRunner(), log=lambda line: None)
    constrained, related = grids["setup_rising_D_rise"]
    assert related == tuple(kit.header().templates["CONSTRAINT_4x4"].indices[1])
    assert len(constrained) > 4
    # the midpoint error of a quadratic is 0.03 h^2 / 4; every interval left meets the bound
    assert all(0.03 * (b - a) ** 2 / 4 <= REFINE_CONSTRAINT_NS + 0.0005
               for a, b in zip(constrained, constrained[1:]))


# Printed output that the runner cannot read fails the probe, and with it the search of that
# point, never the table's other points.
class GarbledRunner(SurfaceRunner):
    def __init__(self, garbled):
        super().__init__()
        self.garbled = garbled          # (constrained slew, related slew, offset) -> bool

    def run(self, decks):
        from plover.runner import parse_output

        results = super().run(decks)
        garbled = []
        for result in results:
            deck = result.deck
            lines = []
            for index, values in enumerate(result.values):
                lines.append(f"point = {index}")
                for name, value in values.items():
                    text = "garbled" if name == "out_end" and \
                        self.garbled(deck.points[index]["probe"]) else f"{value!r}"
                    lines.append(f"{name}[{index}] = {text}")
            values, failures = parse_output(deck, "\n".join(lines) + "\n", "key")
            garbled.append(DeckResult(deck, "key", False, values, failures))
        return garbled


def test_garbled_search_output_fails_the_point(card):
    kit = Kit()
    setup = [c for c in card.constraints if c.timing_type == "setup_rising"][0]
    points = [(0.0186, 0.0186), (0.0186, 0.04971), (0.14304, 0.0186)]
    searches = plan_searches(card, kit, {(setup, "rise"): points})
    far = searches[0].far
    runner = GarbledRunner(lambda probe: probe[:2] == points[0] and probe[2] != far)
    failures = run_searches(kit, runner, searches)
    assert [failure.message.split(":")[0] for failure in failures] == \
        ["CLK-D setup_rising rise at (0.0186, 0.0186)"]
    assert "out_end is 'garbled'" in failures[0].message
    assert all(search.value is not None for search in searches if search.point != points[0])


def test_garbled_shared_reference_fails_every_point_that_shares_it(card):
    kit = Kit()
    setup = [c for c in card.constraints if c.timing_type == "setup_rising"][0]
    points = [(0.0186, 0.0186), (0.0186, 0.04971), (0.14304, 0.0186)]
    searches = plan_searches(card, kit, {(setup, "rise"): points})
    far = searches[0].far
    runner = GarbledRunner(lambda probe: probe[2] == far and probe[1] == 0.0186)
    failures = run_searches(kit, runner, searches)
    assert sorted(failure.message.split(":")[0] for failure in failures) == \
        ["CLK-D setup_rising rise at (0.0186, 0.0186)",
         "CLK-D setup_rising rise at (0.14304, 0.0186)"]
    assert all("out_end is 'garbled'" in failure.message for failure in failures)
    assert [search.point for search in searches if search.value is not None] == [points[1]]


# The reference of each related slew is simulated once per table and probe, at the greatest
# constrained slew of the table, whichever wave first needs it.
class CountingRunner(SurfaceRunner):
    def __init__(self):
        super().__init__()
        self.asked = []

    def run(self, decks):
        for deck in decks:
            self.asked += [(deck.meta["constraint"].timing_type, deck.meta["edge"],
                            deck.meta["probe"].name, point["probe"]) for point in deck.points]
        return super().run(decks)


def test_each_related_slew_has_one_reference_probe(card):
    kit = Kit()
    wanted = table_points(card, kit)
    searches = plan_searches(card, kit, wanted)
    runner = CountingRunner()
    assert run_searches(kit, runner, searches) == []
    for (constraint, edge), points in wanted.items():
        if constraint.criterion != "edge":
            continue
        constrained = sorted({x for x, _ in points})
        related = sorted({y for _, y in points})
        for name in constraint.probe_names(edge):
            far = [s.far for s in searches if s.constraint is constraint and s.edge == edge][0]
            asked = [probe for kind, e, n, probe in runner.asked
                     if (kind, e, n) == (constraint.timing_type, edge, name) and probe[2] == far]
            assert sorted(asked) == [(constrained[-1], y, far) for y in related]
    # every search judged its probes against the one reference of its related slew
    assert all(search.reference is not None for search in searches
               if search.constraint.criterion == "edge")


# THE QUARTER-STEP CHECK
# The surface moves by shift (ns) where a probe takes a quarter of the tables' step, as a step
# error of the tables would move it.
class ShiftedRunner(SurfaceRunner):
    def __init__(self, shift):
        super().__init__()
        self.shift = shift
        self.shares = set()

    def run(self, decks):
        results = []
        for deck in decks:
            share = deck.meta["step_share"]
            self.shares.add(share)
            shift = self.shift if share < 1 else 0.0
            values = []
            for point in deck.points:
                constrained, related, offset = point["probe"]
                passed = offset >= limit(deck.meta["constraint"], deck.meta["edge"], constrained,
                                         related) + shift - 1e-12
                values.append(outcome_values(deck.meta["probe"], passed))
            results.append(DeckResult(deck, "key", False, values, []))
        return results


def exact_tables(card, kit):
    from plover.table import Table

    tables = {}
    for (constraint, edge), points in table_points(card, kit).items():
        index_1 = sorted({x for x, _ in points})
        index_2 = sorted({y for _, y in points})
        tables[(constraint.name, f"{edge}_constraint")] = Table(
            index_1, index_2, [[limit(constraint, edge, x, y) for y in index_2] for x in index_1])
    return tables


# The search ends on its passing side within 0.1 ps, which the shifts leave room for.
@pytest.mark.parametrize("shift, passed", [(0.00039, True), (-0.00044, True), (0.00051, False),
                                           (-0.00061, False)])
def test_quarter_step_check_just_past_half_a_picosecond(card, shift, passed):
    from plover.checks.constraints import STEP_BOUND_NS, STEP_RESOLUTION_NS, step_rows
    from plover.deck import probe_step

    kit = Kit()
    runner = ShiftedRunner(shift)
    rows, failures = step_rows(card, exact_tables(card, kit), kit, runner)
    assert failures == [] and runner.shares == {0.25}
    tables = exact_tables(card, kit)
    assert len(rows) == sum(len(table.index_1) + len(table.index_2) - 1
                            for table in tables.values())
    assert all(row.passed == passed for row in rows)
    assert all(row.bound == STEP_BOUND_NS for row in rows)
    for row in rows:
        assert row.error == pytest.approx(abs(shift), abs=STEP_RESOLUTION_NS)
        assert max(row.constrained, row.related) == 2.5074
        assert row.direct_step == pytest.approx(probe_step(row.constrained, row.related) / 4)


# The CI sample's share of the step check: one search a table, at the largest slew of both
# axes, judged by the same bound.
@pytest.mark.parametrize("shift, passed", [(0.00039, True), (-0.00061, False)])
def test_step_check_at_the_slowest_point_alone(card, shift, passed):
    from plover.checks.constraints import slowest_point, step_rows

    assert slowest_point([0.1, 0.2, 0.4], [0.3, 0.9]) == [(0.4, 0.9)]
    kit = Kit()
    tables = exact_tables(card, kit)
    rows, failures = step_rows(card, tables, kit, ShiftedRunner(shift), points_of=slowest_point)
    assert failures == []
    assert len(rows) == len(tables)
    for row in rows:
        table = tables[(row.constraint, f"{row.edge}_constraint")]
        assert (row.constrained, row.related) == (table.index_1[-1], table.index_2[-1])
        assert row.passed == passed


def test_quarter_step_check_without_a_table_fails(card):
    from plover.checks.constraints import step_rows

    kit = Kit()
    tables = exact_tables(card, kit)
    del tables[("CLK-D hold_rising", "fall_constraint")]
    rows, failures = step_rows(card, tables, kit, ShiftedRunner(0.0))
    assert failures == ["sg13g2_dfrbp_1 CLK-D hold_rising fall: no table in the library"]
    assert {(row.constraint, row.edge) for row in rows} == {
        (name.split(" ", 1)[0] + " " + name.split(" ", 1)[1], kind.split("_")[0])
        for name, kind in tables}


def test_a_gate_that_shares_the_tables_step_is_refused(card):
    from plover.checks.constraints import ConstraintCheckError, check_cell, corner_points

    for share in (1.0, 0.51):
        with pytest.raises(ConstraintCheckError, match="would share its error"):
            check_cell(card, {}, Kit(), SurfaceRunner(), corner_points, step_share=share)
    rows, failures = check_cell(card, {}, Kit(), SurfaceRunner(), corner_points, step_share=0.5)
    assert rows == [] and len(failures) == 6


def test_the_gate_runs_at_half_the_tables_step(card):
    from plover.checks.constraints import check_cell, corner_points

    kit = Kit()
    runner = ShiftedRunner(0.0)
    rows, failures = check_cell(card, exact_tables(card, kit), kit, runner, corner_points)
    assert failures == [] and runner.shares == {0.5}
    assert all(row.direct_step == pytest.approx(row.table_step / 2) for row in rows)


# A latch's transparent delay grows with the data slew, so each point of a latch-criterion table
# takes a reference probe at its own slews instead of the one shared along its related slew
# (Design review, row C8); an edge table of the same plan still shares.
def test_latch_points_take_their_own_reference_and_edge_points_share():
    kit = Kit()
    latch = find_card("sg13g2_dlhq_1", kit=kit)
    setup = next(c for c in latch.constraints if c.criterion_of("rise") == "latch")
    points = [(0.0186, 0.0186), (2.5074, 0.0186), (0.0186, 2.5074)]
    searches = plan_searches(latch, kit, {(setup, "rise"): points})
    assert all(s.far_point is None and s.far is not None for s in searches)
    fars = {s.point: s.far for s in searches}
    assert fars[(2.5074, 0.0186)] > fars[(0.0186, 0.0186)]
    # a slow GATE moves the reference D edge out by half of its ramp, so that the edge ends a
    # window before GATE starts to fall; the kit's slew thresholds are 20 % and 80 %
    assert fars[(0.0186, 2.5074)] - fars[(0.0186, 0.0186)] == pytest.approx(
        0.5 * (2.5074 - 0.0186) / 0.6, abs=2e-6)
    flop = find_card("sg13g2_dfrbp_1", kit=kit)
    edge = next(c for c in flop.constraints if c.criterion_of("rise") == "edge")
    shared = plan_searches(flop, kit, {(edge, "rise"): points})
    assert {s.far_point for s in shared} == {(2.5074, 0.0186), (0.0186, 2.5074)}
