import csv
from dataclasses import dataclass
from pathlib import Path

from plover.deck import NOMINAL
from plover.probes import (DELAY_FLOOR_NS, DELAY_SHARE, allowed, direct_figures, direct_runs,
                           earlier_points, offgrid_points)
from plover.table import TableError


@dataclass
class Miss:
    cell: str
    arc: str
    kind: str
    slew: float
    load: float
    table: float
    direct: float

    @property
    def error(self):
        return abs(self.table - self.direct)


def compare(table, direct, share=DELAY_SHARE, floor=DELAY_FLOOR_NS):
    """Rows of (slew, load, table value, direct value, error, bound) for every direct point."""
    rows = []
    for (x, y), value in sorted(direct.items()):
        interpolated = table.lookup(x, y)
        rows.append((x, y, interpolated, value, abs(interpolated - value),
                     allowed(value, share, floor)))
    return rows


def worst(rows):
    """The row with the largest error over its bound; None for no rows."""
    best = None
    for row in rows:
        if best is None or row[4] / row[5] > best[4] / best[5]:
            best = row
    return best


def check_cell(card, tables, kit, runner, corner=NOMINAL, share=DELAY_SHARE,
               floor=DELAY_FLOOR_NS):
    """tables: (arc name, kind) -> Table read from the library.

    Returns report rows, failures, and for each table the number of its points that an earlier
    run of characterisation or refinement simulated, which must be none.
    """
    grids = {(table.index_1, table.index_2) for table in tables.values()}
    points = sorted({p for grid in grids for p in offgrid_points(*grid)})
    results = direct_runs(card, kit, runner, points, corner)
    figures, failures = direct_figures(card, results, corner)
    report = []
    seen = {}
    for key, table in sorted(tables.items()):
        expected = offgrid_points(table.index_1, table.index_2)
        earlier = earlier_points(table.index_1, table.index_2)
        seen[(card.cell,) + key] = sum(point in earlier for point in expected)
        if seen[(card.cell,) + key]:
            failures.append(f"{card.cell} {key[0]} {key[1]}: {seen[(card.cell,) + key]} unseen "
                            f"points were simulated before")
        direct = {p: v for p, v in figures.get(key, {}).items() if p in expected}
        if len(direct) != len(expected):
            failures.append(f"{card.cell} {key[0]} {key[1]}: {len(expected) - len(direct)} "
                            f"unseen points have no direct run")
        try:
            rows = compare(table, direct, share, floor)
        except TableError as error:
            failures.append(f"{card.cell} {key[0]} {key[1]}: {error}")
            continue
        report += [(card.cell, key[0], key[1]) + row for row in rows]
    return report, failures, seen


def write_report(path, rows):
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["cell", "arc", "table", "slew_ns", "load_pf", "table_ns", "direct_ns",
                         "error_ns", "bound_ns"])
        for row in rows:
            writer.writerow([f"{v:.6g}" if isinstance(v, float) else v for v in row])


def worst_by_table(rows):
    """(cell, arc, table kind) -> (worst row, number of points)."""
    by_table = {}
    for row in rows:
        by_table.setdefault(row[:3], []).append(row[3:])
    return {key: (worst(table_rows), len(table_rows)) for key, table_rows in sorted(by_table.items())}


def summary(rows, seen, title, run):
    """Markdown table of the worst error of every table, for reports/."""
    lines = [f"# {title}", "", run, "",
             "| Cell | Arc | Table | Points | Simulated before | Worst error | At slew, load | "
             "Bound | Result |",
             "|---|---|---|---|---|---|---|---|---|"]
    for key, (row, count) in worst_by_table(rows).items():
        x, y, _, direct, error, bound = row
        result = "miss" if error > bound or seen[key] else "pass"
        lines.append(f"| {' | '.join(key)} | {count} | {seen[key]} | {error * 1000:.2f} ps "
                     f"({error / abs(direct) * 100:.2f} %) | {x:g} ns, {y:g} pF | "
                     f"{bound * 1000:.2f} ps | {result} |")
    return "\n".join(lines) + "\n"
