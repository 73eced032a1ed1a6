import csv
import itertools
from dataclasses import dataclass
from pathlib import Path

from plover.constraints import (PROBES_PER_DECK, far_offset, greatest, judge_at, plan_searches,
                                run_searches)
from plover.criteria import NEEDS_REFERENCE, OWN_REFERENCE, CriterionError, judge
from plover.probes import offgrid_points
from plover.deck import NOMINAL, constraint_deck, kit_levels, probe_step
from plover.table import TableError

BOUND_NS = 0.003                   # constraint against a direct run: 3 ps
SWEEP_STEP_NS = 0.0005
SWEEP_STEPS = 8                    # each side of the table value, so the sweep spans 4 ps
GATE_STEP_SHARE = 0.5              # direct runs take at most half the tables' time step

# STEP CHECK: the written limit against a search with a quarter of the tables' time step
STEP_SHARE = 0.25
STEP_BOUND_NS = 0.0005
STEP_RESOLUTION_NS = 0.0001
STEP_BRACKET_NS = (0.0006, 0.0001) # below and above the written limit


class ConstraintCheckError(Exception):
    pass


@dataclass
class Row:
    cell: str
    constraint: str
    edge: str
    constrained: float             # slews, ns
    related: float
    table: float                   # interpolated, ns
    direct: float | None           # lowest offset of the sweep from which every probe passes
    note: str = ""
    bound: float = BOUND_NS
    table_step: float | None = None    # largest time steps of the tables and the direct runs, s
    direct_step: float | None = None

    @property
    def error(self):
        return None if self.direct is None else abs(self.direct - self.table)

    @property
    def passed(self):
        return self.error is not None and self.error <= self.bound


def sweep(center):
    return [round(center + k * SWEEP_STEP_NS, 7) for k in range(-SWEEP_STEPS, SWEEP_STEPS + 1)]


def direct_limit(outcomes):
    """outcomes: (offset, passed) pairs. The lowest offset from which every higher one passes,
    and a note. None when the sweep does not hold the change from failing to passing."""
    ordered = sorted(outcomes)
    if not ordered:
        raise ConstraintCheckError("no probe in the sweep")
    if all(passed for _, passed in ordered):
        return None, f"passes at every offset from {ordered[0][0]:.4f} ns"
    if not any(passed for _, passed in ordered):
        return None, f"fails at every offset up to {ordered[-1][0]:.4f} ns"
    if not ordered[-1][1]:
        return None, f"fails at the top of the sweep, {ordered[-1][0]:.4f} ns"
    limit = ordered[-1][0]
    for offset, passed in reversed(ordered):
        if not passed:
            break
        limit = offset
    below = [offset for offset, passed in ordered if passed and offset < limit]
    note = f"also passes at {below[0]:.4f} ns below a failing probe" if below else ""
    return limit, note


def unseen_points(index_1, index_2, every=False):
    """One third and two thirds along the intervals of both axes, crossed within each grid
    cell: in every cell, or in the cells of the diagonal and the four corner cells. None of
    these is a grid point or a refinement probe."""
    cells = list(itertools.product(range(len(index_1) - 1), range(len(index_2) - 1)))
    if not every:
        last_1, last_2 = len(index_1) - 2, len(index_2) - 2
        cells = [(i, i) for i in range(min(last_1, last_2) + 1)]
        cells += [(0, last_2), (last_1, 0), (last_1, last_2)]
    points = set()
    for i, j in cells:
        box_1 = index_1[i:i + 2]
        box_2 = index_2[j:j + 2]
        points.update(offgrid_points(box_1, box_2))
    return sorted(points)


def corner_points(index_1, index_2):
    return sorted({(x, y) for x in (index_1[0], index_1[-1]) for y in (index_2[0], index_2[-1])})


def check_cell(card, tables, kit, runner, where, corner=NOMINAL, step_share=GATE_STEP_SHARE):
    """tables: (constraint name, "rise_constraint" or "fall_constraint") -> Table.
    where(table) gives the points to run, and step_share the direct runs' time step as a share
    of the tables'. Returns rows and failures."""
    if not 0 < step_share <= GATE_STEP_SHARE:
        raise ConstraintCheckError(f"direct runs at {step_share:g} of the tables' time step would "
                                   f"share its error; at most {GATE_STEP_SHARE:g} is allowed")
    swing = kit_levels(kit.header()).swing
    failures = []
    jobs = []
    for constraint in card.constraints:
        if constraint.left_out:
            continue
        for edge in constraint.probes:
            key = (constraint.name, f"{edge}_constraint")
            if key not in tables:
                failures.append(f"{card.cell} {constraint.name} {edge}: no table in the library")
                continue
            table = tables[key]
            for point in where(table.index_1, table.index_2):
                try:
                    value = table.lookup(*point)
                except TableError as error:
                    failures.append(f"{card.cell} {constraint.name} {edge}: {error}")
                    continue
                offsets = sweep(value)
                if NEEDS_REFERENCE[constraint.criterion_of(edge)]:
                    related = point[1] if constraint.criterion_of(edge) in OWN_REFERENCE else 0.0
                    offsets.append(far_offset(card, offsets[-1], point[0], swing, related))
                for probe_name in constraint.probe_names(edge):
                    jobs.append((constraint, edge, probe_name, point, value, offsets))

    planned = []
    for constraint, edge, probe_name, point, value, offsets in jobs:
        probes = [point + (offset,) for offset in offsets]
        for start in range(0, len(probes), PROBES_PER_DECK):
            planned.append(constraint_deck(card, constraint, edge,
                                           probes[start:start + PROBES_PER_DECK], kit, corner,
                                           probe_name, step_share))
    values = {}
    for result in runner.run(planned):
        meta = result.deck.meta
        for index, probe in enumerate(result.deck.points):
            values[(meta["constraint"], meta["edge"], meta["probe"].name, probe["probe"])] = \
                (result, index)

    judged = {}
    for constraint, edge, probe_name, point, value, offsets in jobs:
        key = (constraint, edge, point)
        found = {}
        for offset in offsets:
            result, index = values[(constraint, edge, probe_name, point + (offset,))]
            if result.values[index] is None:
                problems = [f for f in result.failures if f.point in (None, index)]
                message = problems[0].message if problems else "no values"
                failures.append(f"{card.cell} {constraint.name} {edge} at {point}: probe "
                                f"{offset:.4f} ns failed ({result.key}): {message}")
                judged[key] = None
                break
            found[offset] = result.values[index]
        else:
            try:
                row = judge_sweep(card, constraint, edge, point, value, offsets, found,
                                  card.probes[probe_name], corner.vdd)
                row.table_step = probe_step(*point)
                row.direct_step = probe_step(*point, step_share)
            except CriterionError as error:
                failures.append(f"{card.cell} {constraint.name} {edge} at {point}: {error}")
                judged[key] = None
                continue
            if judged.get(key, []) is not None:
                judged.setdefault(key, []).append((probe_name, row))
    rows = [combined(found) for found in judged.values() if found is not None]
    return rows, failures


def combined(found):
    """One row from the sweeps of every probe of a point: the greatest direct limit, since the
    table holds the greatest. A probe that passes over its whole sweep has its limit below it,
    and so does not decide the point while another probe has a limit inside the sweep."""
    if len(found) == 1:
        return found[0][1]
    below = [(name, row) for name, row in found
             if row.direct is None and row.note.startswith("passes at every offset")]
    decided = [(name, row) for name, row in found if row.direct is not None]
    undecided = [(name, row) for name, row in found
                 if row.direct is None and (name, row) not in below]
    first = found[0][1]
    if undecided or not decided:
        name, row = (undecided or found)[0]
        note = f"{name}: {row.note}" if undecided else "every probe passes over the whole sweep"
        return Row(first.cell, first.constraint, first.edge, first.constrained, first.related,
                   first.table, None, note, first.bound, first.table_step, first.direct_step)
    name, row = max(decided, key=lambda item: item[1].direct)
    return Row(row.cell, row.constraint, row.edge, row.constrained, row.related, row.table,
               row.direct, f"{name}" + (f", {row.note}" if row.note else ""), row.bound,
               row.table_step, row.direct_step)


def judge_sweep(card, constraint, edge, point, value, offsets, found, probe, vdd):
    reference = None
    swept = offsets
    criterion = constraint.criterion_of(edge)
    if NEEDS_REFERENCE[criterion]:
        swept = offsets[:-1]
        reference = judge(criterion, found[offsets[-1]], probe, vdd, None).delay
        if reference is None:
            return Row(card.cell, constraint.name, edge, *point, value, None,
                       "reference probe does not switch")
    outcomes = [(offset, judge(criterion, found[offset], probe, vdd, reference).passed)
                for offset in swept]
    limit, note = direct_limit(outcomes)
    return Row(card.cell, constraint.name, edge, *point, value, limit, note)


def slow_lines(index_1, index_2):
    """The grid points of a table at the largest slew of either axis."""
    return sorted({(index_1[-1], y) for y in index_2} | {(x, index_2[-1]) for x in index_1})


def slowest_point(index_1, index_2):
    """The one grid point of a table at the largest slew of both axes, the CI sample's share of
    the step check."""
    return [(index_1[-1], index_2[-1])]


def step_rows(card, tables, kit, runner, corner=NOMINAL, points_of=slow_lines):
    """Each written limit at the grid points that points_of picks (by default those at the
    largest slew of either axis of its table) against a search with a quarter of the tables'
    time step, started around the written value. Returns rows and failures."""
    failures = []
    searches = []
    written = {}
    for constraint in card.constraints:
        if constraint.left_out:
            continue
        for edge in constraint.probes:
            key = (constraint.name, f"{edge}_constraint")
            if key not in tables:
                failures.append(f"{card.cell} {constraint.name} {edge}: no table in the library")
                continue
            table = tables[key]
            points = points_of(table.index_1, table.index_2)
            for point in points:
                written[(constraint, edge, point)] = table.lookup(*point)
            for search in plan_searches(card, kit, {(constraint, edge): points}, corner):
                value = written[(constraint, edge, search.point)]
                search.low = round(value - STEP_BRACKET_NS[0], 7)
                search.high = round(value + STEP_BRACKET_NS[1], 7)
                search.step_share = STEP_SHARE
                search.resolution = STEP_RESOLUTION_NS
                searches.append(search)
    found = run_searches(kit, runner, searches, corner)
    failed = [search for search in searches if search.failure]
    judged = judge_at(corner.vdd)
    limits = {}
    below = {}
    for search, failure in paired_failures(failed, found):
        key = (search.constraint, search.edge, search.point)
        if len(search.constraint.probe_names(search.edge)) > 1 and lies_below(search, judged):
            below[key] = below.get(key, 0) + 1
            continue
        failures.append(f"{card.cell} {failure.message} ({failure.key})")
    for search in searches:
        key = (search.constraint, search.edge, search.point)
        if not search.failure or key not in below:
            limits.setdefault(key, []).append(search.value)
    rows = []
    for (constraint, edge, point), value in written.items():
        limit = greatest(limits.get((constraint, edge, point), []))
        note = "" if limit is not None else "the quarter-step search ended without a limit"
        if limit is not None and (constraint, edge, point) in below:
            note = "another probe lies below its bracket"
        rows.append(Row(card.cell, constraint.name, edge, *point, value, limit, note,
                        STEP_BOUND_NS, probe_step(*point), probe_step(*point, STEP_SHARE)))
    return rows, failures


# A probe of an edge with several probes whose limit lies well below the written one, the
# greatest, still passes at both ends of its bracket after every widening: like a probe that
# passes over the gate's whole sweep, it does not decide the point. A point needs the limit of
# another probe, and a probe that fails at both ends, or whose search fails otherwise, is a
# failure.
def paired_failures(failed, found):
    """Each failed search with the failure that run_searches returned for it. run_searches gives
    one failure for each failed search, in the order of the searches and naming the search's
    table, edge, point and reason; anything else is an error rather than a wrong pairing."""
    if len(failed) != len(found):
        raise ConstraintCheckError(f"{len(failed)} searches failed, but the search driver "
                                   f"returned {len(found)} failures")
    for search, failure in zip(failed, found):
        expected = f"{search.constraint.name} {search.edge} at {search.point}: {search.failure}"
        if failure.message != expected:
            raise ConstraintCheckError(f"failure '{failure.message}' does not belong to the "
                                       f"search it pairs with ({expected})")
    return list(zip(failed, found))


def lies_below(search, judged):
    """The search ended because both ends of its last bracket passed."""
    if not (search.failure or "").startswith("every end passes"):
        return False
    try:
        return all(judged(search, search.values[offset], search.reference).passed
                   for offset in (search.low, search.high))
    except (KeyError, CriterionError):
        return False


def worst(rows):
    """The row with the largest error; a row with no direct value counts as the worst."""
    chosen = None
    for row in rows:
        if chosen is None:
            chosen = row
        elif row.error is None:
            if chosen.error is not None:
                chosen = row
        elif chosen.error is not None and row.error > chosen.error:
            chosen = row
    return chosen


def write_report(path, rows):
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["cell", "constraint", "edge", "constrained_ns", "related_ns", "table_ns",
                         "direct_ns", "error_ns", "bound_ns", "table_step_ps", "direct_step_ps",
                         "note"])
        for row in rows:
            writer.writerow([row.cell, row.constraint, row.edge, f"{row.constrained:g}",
                             f"{row.related:g}", f"{row.table:.6g}",
                             "" if row.direct is None else f"{row.direct:.6g}",
                             "" if row.error is None else f"{row.error:.6g}", row.bound,
                             step_text(row.table_step), step_text(row.direct_step), row.note])


def step_text(step):
    return "" if step is None else f"{step * 1e12:.4g}"


def summary(rows, title, run):
    lines = [f"# {title}", "", run, "",
             "| Cell | Constraint | Edge | Points | Worst error | At constrained, related slew | "
             "Steps there, table and direct | Result |", "|---|---|---|---|---|---|---|---|"]
    by_table = {}
    for row in rows:
        by_table.setdefault((row.cell, row.constraint, row.edge), []).append(row)
    for (cell, constraint, edge), table_rows in sorted(by_table.items()):
        row = worst(table_rows)
        error = "no direct value" if row.error is None else f"{row.error * 1000:.2f} ps"
        result = "pass" if all(item.passed for item in table_rows) else "miss"
        lines.append(f"| {cell} | {constraint} | {edge} | {len(table_rows)} | {error} | "
                     f"{row.constrained:g} ns, {row.related:g} ns | "
                     f"{step_text(row.table_step)} ps, {step_text(row.direct_step)} ps | "
                     f"{result} |")
    return "\n".join(lines) + "\n"
