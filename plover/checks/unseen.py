import csv
import itertools
from dataclasses import dataclass
from pathlib import Path

from plover.deck import NOMINAL
from plover.measure import case_decks, gather
from plover.table import Table, TableError

DELAY_SHARE = 0.05                 # accuracy bound on unseen points: 5 % or 2 ps
DELAY_FLOOR_NS = 0.002
REFINE_SHARE = 0.025               # grid refinement aims at half of it
REFINE_FLOOR_NS = 0.001
TABLE_KINDS = {"cell_rise": ("rise", 0), "rise_transition": ("rise", 1),
               "cell_fall": ("fall", 0), "fall_transition": ("fall", 1)}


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


def allowed(direct, share=DELAY_SHARE, floor=DELAY_FLOOR_NS):
    return max(share * abs(direct), floor)


def offgrid_points(index_1, index_2):
    """One third and two thirds along every interval of both axes, crossed within each cell."""
    points = []
    for i, j in itertools.product(range(len(index_1) - 1), range(len(index_2) - 1)):
        x0, x1 = index_1[i], index_1[i + 1]
        y0, y1 = index_2[j], index_2[j + 1]
        for u, v in ((1 / 3, 2 / 3), (2 / 3, 1 / 3)):
            points.append((x0 + u * (x1 - x0), y0 + v * (y1 - y0)))
    return [(round(x, 6), round(y, 7)) for x, y in points]


def earlier_points(index_1, index_2):
    """Points that characterisation and grid refinement simulate on this grid."""
    from plover.refine import probe_points

    probes, _, _ = probe_points(index_1, index_2)
    grid = itertools.product((round(x, 6) for x in index_1), (round(y, 7) for y in index_2))
    return set(probes) | set(grid)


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


def direct_runs(card, kit, runner, points, corner=NOMINAL):
    return runner.run(case_decks(card, kit, points, corner))


def direct_figures(card, results, corner=NOMINAL):
    """(arc name, table kind) -> {(slew, load): slowest value}, plus failures."""
    figures = {}
    failures = [failure for result in results for failure in result.failures]
    for arc in card.arcs:
        for edge, case_name in arc.cases.items():
            collected, problems = gather(results, card, case_name, arc.pin, edge, corner.vdd)
            failures.extend(problems)
            nsides = max(1, len(card.cases[case_name].sides))
            for kind, (kind_edge, column) in TABLE_KINDS.items():
                if kind_edge != edge:
                    continue
                figures[(arc.name, kind)] = {
                    point: max(item[column] for item in values)
                    for point, values in collected.items() if len(values) == nsides}
    return figures, failures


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


def table_from_liberty(group):
    index_1 = [float(v) for v in str(group["index_1"][0]).strip('"').split(",")]
    index_2 = [float(v) for v in str(group["index_2"][0]).strip('"').split(",")]
    values = group.get_array("values")
    return Table(index_1, index_2, values)


CONSTRAINT_KINDS = ("rise_constraint", "fall_constraint")


def text(value):
    return "" if value is None else str(value).strip('"')


def timing_names(pin_name, timings):
    """The arc name of each timing group of one pin, as the cards name them: RELATED-PIN, with
    @WHEN where the pin has several groups of that related pin."""
    from plover.cards import arc_name

    related = [text(timing["related_pin"]) for timing in timings]
    return [arc_name(name, pin_name, text(timing["when"]) if related.count(name) > 1 else None)
            for name, timing in zip(related, timings)]


def library_tables(path, constraints=False):
    """cell -> {(arc name, kind): Table} for every delay and transition table of a library, or
    with constraints, {(arc name and timing_type, kind): Table} for every constraint table."""
    from liberty.parser import parse_liberty

    try:
        library = parse_liberty(Path(path).read_text())
    except OSError as error:
        raise TableError(f"{path}: {error}") from None
    except Exception as error:
        raise TableError(f"{path}: cannot parse: {str(error).splitlines()[0]}") from None
    kinds = CONSTRAINT_KINDS if constraints else TABLE_KINDS
    found = {}
    for cell in library.get_groups("cell"):
        tables = found.setdefault(str(cell.args[0]).strip('"'), {})
        for pin in cell.get_groups("pin"):
            pin_name = str(pin.args[0]).strip('"')
            timings = pin.get_groups("timing")
            for timing, name in zip(timings, timing_names(pin_name, timings)):
                if constraints:
                    name = name.split("@")[0] + " " + text(timing["timing_type"])
                for kind in kinds:
                    for group in timing.get_groups(kind):
                        tables[(name, kind)] = table_from_liberty(group)
    return found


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
