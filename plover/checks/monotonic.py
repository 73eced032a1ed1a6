"""Monotonic test of a supply sweep: delay and transition fall as the supply rises.

Two libraries of adjacent supply steps are compared table by table. At each grid point of one
step that lies inside the other step's range, the lower step's value must be strictly larger
than the other's, interpolated; this is done both ways round. A grid point that lies outside
the other step's range (the lower step's top slew rows lie above the upper step's range, because
its slews are scaled by a larger r(V)) is compared with a direct run at the other step instead
(Design review, row V6).
"""
import csv
from dataclasses import dataclass
from pathlib import Path

from plover.liberty.tables import DELAY_KINDS
from plover.probes import direct_figures, direct_runs
from plover.table import TableError

# Where the other step's value of a row comes from.
LOWER_GRID = "lower grid, upper interpolated"
UPPER_GRID = "upper grid, lower interpolated"
UPPER_DIRECT = "lower grid, direct run at the upper step"
LOWER_DIRECT = "upper grid, direct run at the lower step"


class MonotonicError(Exception):
    pass


@dataclass(frozen=True)
class Row:
    cell: str
    arc: str
    kind: str
    slew: float                    # ns
    load: float                    # pF
    lower: float                   # ns, the lower supply's value
    upper: float                   # ns, the upper supply's value
    source: str

    @property
    def passed(self):
        return self.lower > self.upper

    @property
    def margin(self):
        """How far the lower step's value lies above the upper's, as a share of the upper's."""
        if self.upper == 0:
            return float("inf") if self.lower > 0 else float("-inf") if self.lower < 0 else 0.0
        return (self.lower - self.upper) / abs(self.upper)


def inside(table, x, y):
    return (table.index_1[0] <= x <= table.index_1[-1]
            and table.index_2[0] <= y <= table.index_2[-1])


def grid_points(table):
    return [(round(x, 6), round(y, 7)) for x in table.index_1 for y in table.index_2]


def outside_points(table, other):
    """Grid points of table that lie outside other's range, where a direct run stands in."""
    return [(x, y) for x, y in grid_points(table) if not inside(other, x, y)]


def compare_tables(cell, arc, kind, lower, upper, at_upper=None, at_lower=None):
    """Rows of one pair of tables, and the grid points that had no value to compare with.

    lower and upper are the same table at the lower and the upper supply. at_upper holds direct
    values at the upper step for the lower table's grid points outside the upper's range, and
    at_lower those at the lower step for the upper table's points outside the lower's range."""
    at_upper = at_upper or {}
    at_lower = at_lower or {}
    rows = []
    missing = []
    for table, other, own_is_lower in ((lower, upper, True), (upper, lower, False)):
        direct = at_upper if own_is_lower else at_lower
        for (x, y), value in zip(grid_points(table), table.values.flatten()):
            if inside(other, x, y):
                theirs = other.lookup(x, y)
                source = LOWER_GRID if own_is_lower else UPPER_GRID
            elif (x, y) in direct:
                theirs = direct[(x, y)]
                source = UPPER_DIRECT if own_is_lower else LOWER_DIRECT
            else:
                missing.append((x, y))
                continue
            low, high = (value, theirs) if own_is_lower else (theirs, value)
            rows.append(Row(cell, arc, kind, x, y, float(low), float(high), source))
    return rows, missing


def pair_tables(lower_tables, upper_tables):
    """The (arc, kind) keys of delay and transition tables held at both steps, and a failure for
    each table that only one step holds."""
    failures = []
    lower_keys = {key for key in lower_tables if key[1] in DELAY_KINDS}
    upper_keys = {key for key in upper_tables if key[1] in DELAY_KINDS}
    for key in sorted(lower_keys - upper_keys):
        failures.append(f"{key[0]} {key[1]}: only the lower step holds this table")
    for key in sorted(upper_keys - lower_keys):
        failures.append(f"{key[0]} {key[1]}: only the upper step holds this table")
    return sorted(lower_keys & upper_keys), failures


def check_cell(card, lower_tables, upper_tables, kit, runner, lower_corner, upper_corner):
    """Rows and failures of one cell between two adjacent steps. The direct runs at each step
    cover every grid point of the other step's tables that lies outside its own range."""
    if not lower_corner.vdd < upper_corner.vdd:
        raise MonotonicError(f"{lower_corner.name} ({lower_corner.vdd:g} V) is not below "
                             f"{upper_corner.name} ({upper_corner.vdd:g} V)")
    keys, failures = pair_tables(lower_tables, upper_tables)
    failures = [f"{card.cell} {failure}" for failure in failures]
    need_upper = sorted({p for key in keys
                         for p in outside_points(lower_tables[key], upper_tables[key])})
    need_lower = sorted({p for key in keys
                         for p in outside_points(upper_tables[key], lower_tables[key])})
    at_upper, at_lower = {}, {}
    for points, corner, into in ((need_upper, upper_corner, at_upper),
                                 (need_lower, lower_corner, at_lower)):
        if not points:
            continue
        figures, problems = direct_figures(card, direct_runs(card, kit, runner, points, corner),
                                           corner)
        failures.extend(f"{card.cell} at {corner.name}: {problem}" for problem in problems)
        into.update(figures)
    rows = []
    for key in keys:
        try:
            found, missing = compare_tables(card.cell, key[0], key[1], lower_tables[key],
                                            upper_tables[key], at_upper.get(key, {}),
                                            at_lower.get(key, {}))
        except TableError as error:
            failures.append(f"{card.cell} {key[0]} {key[1]}: {error}")
            continue
        if missing:
            failures.append(f"{card.cell} {key[0]} {key[1]}: {len(missing)} grid points outside "
                            f"the other step's range have no direct run")
        rows += found
        failures += [f"{card.cell} {row.arc} {row.kind} at {row.slew:g} ns, {row.load:g} pF: "
                     f"{row.lower * 1000:.2f} ps at the lower step is not above "
                     f"{row.upper * 1000:.2f} ps at the upper ({row.source})"
                     for row in found if not row.passed]
    return rows, failures


def least(rows):
    """The row whose lower step's value lies least above the upper's; None for no rows."""
    found = None
    for row in rows:
        if found is None or row.margin < found.margin:
            found = row
    return found


def write_report(path, rows):
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["cell", "arc", "table", "slew_ns", "load_pf", "lower_ns", "upper_ns",
                         "source", "result"])
        for row in rows:
            writer.writerow([row.cell, row.arc, row.kind, f"{row.slew:.6g}", f"{row.load:.6g}",
                             f"{row.lower:.6g}", f"{row.upper:.6g}", row.source,
                             "pass" if row.passed else "miss"])


def summary(rows, title, run, steps):
    """Markdown table of the least margin of every table, for reports/."""
    lines = [f"# {title}", "", run, "",
             f"Lower step {steps[0]}, upper step {steps[1]}. Margin is the lower step's value "
             f"over the upper step's, less one; every row must be above zero.", "",
             "| Cell | Arc | Table | Points | Direct runs | Least margin | At slew, load | "
             "Result |",
             "|---|---|---|---|---|---|---|---|"]
    by_table = {}
    for row in rows:
        by_table.setdefault((row.cell, row.arc, row.kind), []).append(row)
    for key, table_rows in sorted(by_table.items()):
        row = least(table_rows)
        direct = sum(item.source in (UPPER_DIRECT, LOWER_DIRECT) for item in table_rows)
        result = "pass" if all(item.passed for item in table_rows) else "miss"
        lines.append(f"| {' | '.join(key)} | {len(table_rows)} | {direct} | "
                     f"{row.margin * 100:.2f} % | {row.slew:g} ns, {row.load:g} pF | {result} |")
    return "\n".join(lines) + "\n"
