import csv
import hashlib
from dataclasses import dataclass
from pathlib import Path

from plover.deck import (NOMINAL, TIME_STEP, Deck, common_values, init_points, kit_levels,
                         load_lines, number, render, spice_name, vector)
from plover.liberty.reader import load_farads, read_library
from plover.measure import cell_grid
from plover.receiver import TABLES, state_start
from plover.table import TableError, linear

SHARE = 0.03                       # bound: 3 % or 0.1 fF, the larger
FLOOR_FARADS = 0.1e-15
RAMP_STEPS = 50                    # finer than the characterisation decks
TIME_LIMIT = 5e-12
TAIL = 20e-12


class ReceiverError(Exception):
    pass


@dataclass
class Row:
    cell: str
    pin: str
    table: str
    slew: float                    # ns
    written: float                 # F, interpolated from the library
    direct: float                  # F, largest over the states

    @property
    def error(self):
        return abs(self.written - self.direct)

    @property
    def bound(self):
        return allowed(self.direct)

    @property
    def passed(self):
        return self.error <= self.bound


def allowed(direct):
    return max(SHARE * abs(direct), FLOOR_FARADS)


# LIBRARY
def read_table(group, farads):
    """Slews in ns and values in F of one receiver_capacitance table."""
    index = group.numbers("index_1")
    rows = group.rows("values")
    if len(rows) != 1:
        raise group.error("values must be one row")
    values = rows[0]
    if len(index) < 2 or any(b <= a for a, b in zip(index, index[1:])):
        raise group.error("index_1 does not rise strictly")
    if len(values) != len(index):
        raise group.error(f"{len(values)} values for {len(index)} slews")
    return index, tuple(value * farads for value in values)


def library_receivers(path):
    """cell -> pin -> table -> (slews in ns, values in F), or None for a pin without the group."""
    library = read_library(path)
    farads = load_farads(library)
    found = {}
    for cell in library.groups_of("cell"):
        pins = found.setdefault(cell.name, {})
        for pin in cell.groups_of("pin"):
            groups = pin.groups_of("receiver_capacitance")
            if len(groups) > 1:
                raise groups[1].error("a second receiver_capacitance group")
            if not groups:
                pins[pin.name] = None
                continue
            tables = {}
            for kind in TABLES:
                found_groups = groups[0].groups_of(kind)
                if len(found_groups) > 1:
                    raise found_groups[1].error(f"{kind} is written twice")
                for group in found_groups:
                    tables[kind] = read_table(group, farads)
            pins[pin.name] = tables
    return found


# INTERPOLATION
def offgrid_slews(index):
    """One third and two thirds along every interval, the last one included."""
    slews = []
    for low, high in zip(index, index[1:]):
        slews += [low + (high - low) / 3, low + 2 * (high - low) / 3]
    return [round(slew, 6) for slew in slews]


# RAMP DECKS
def ramp_deck(card, pin, edge, state_index, slews, load, kit, corner=NOMINAL):
    state = card.receiver[pin][edge][state_index]
    levels = kit_levels(kit.header())
    vdd = corner.vdd
    step = card.init_step(load) * 1e-9
    start = state_start(card, state, load)
    target = 1 if edge == "rise" else 0
    lines = []
    for name in card.inputs:
        points, level = init_points(card, state, name, vdd, step)
        if name == pin:
            points += [(number(start), number(level * vdd)),
                       (f"{{{number(start)}+ramp}}", number(target * vdd))]
        pwl = " ".join(f"{time} {value}" for time, value in points)
        lines.append(f"V{spice_name(name)} {spice_name(name)} 0 PWL({pwl})")

    marks = (levels.lower, levels.delay, levels.upper)
    if edge == "fall":
        marks = tuple(reversed(marks))
    ramps = [slew * 1e-9 / levels.swing for slew in slews]
    values = common_values(card, kit, corner, f"{card.cell} {pin} {edge} receiver ramp check in "
                                              f"state {state_index} at {corner.name}")
    values.update({
        "RAMP0": number(ramps[0]),
        "SOURCES": "\n".join(lines),
        "LOADS": load_lines(card).replace("{cload}", number(load * 1e-12)),
        "RAMPS": vector(number(ramp) for ramp in ramps),
        "NPOINTS": len(ramps),
        "START": number(start),
        "TAIL": number(TAIL),
        "STEPS": RAMP_STEPS,
        "TSTEP": number(TIME_STEP),
        "TMAX": number(TIME_LIMIT),
        "PIN": spice_name(pin),
        "VA": number(marks[0] * vdd),
        "VB": number(marks[1] * vdd),
        "VC": number(marks[2] * vdd),
        "DIRECTION": edge,
    })
    digest = hashlib.sha256(repr((slews, load)).encode()).hexdigest()[:8]
    name = f"{card.cell}.receiver_ramp_{pin}_{edge}_{state_index}.{corner.name}.{digest}"
    meta = {"card": card.cell, "pin": pin, "edge": edge, "state": state_index, "vdd": vdd,
            "step": abs(marks[1] - marks[0]) * vdd, "cost": sum(start + r for r in ramps)}
    return Deck(name, render("receiver_ramp.sp", values), [{"slew": s} for s in slews],
                ("ta", "tb", "tc", "qa", "qb"), meta=meta)


def direct_figures(result):
    """{(table, slew): F} of one ramp deck, and its problems."""
    meta = result.deck.meta
    problems = [str(failure.message) for failure in result.failures]
    figures = {}
    sign = -1 if meta["edge"] == "rise" else 1
    for point, values in zip(result.deck.points, result.values):
        if values is None:
            continue
        for order, charge in ((1, values["qa"]), (2, values["qb"])):
            capacitance = sign * charge / meta["step"]
            if capacitance <= 0:
                problems.append(f"{meta['pin']} {meta['edge']} state {meta['state']} slew "
                                f"{point['slew']:g} ns: charge of the wrong sign")
                continue
            figures[(f"receiver_capacitance{order}_{meta['edge']}", point["slew"])] = capacitance
    return figures, problems


# CHECK
def check_cell(card, pins, kit, runner, corner=NOMINAL):
    """Rows for every table point of the cell's inputs, and problems. pins is the cell's entry
    of library_receivers."""
    problems = []
    slews = {}
    for pin in card.inputs:
        tables = pins.get(pin)
        if tables is None:
            problems.append(f"{card.cell}/{pin}: no receiver_capacitance group")
            continue
        missing = [kind for kind in TABLES if kind not in tables]
        if missing:
            problems.append(f"{card.cell}/{pin}: no {', '.join(missing)}")
            continue
        slews[pin] = sorted({s for kind in TABLES for s in offgrid_slews(tables[kind][0])})

    load = cell_grid(card, kit, corner)[1][0]
    decks = [ramp_deck(card, pin, edge, index, slews[pin], load, kit, corner)
             for pin in slews for edge in ("rise", "fall")
             for index in range(len(card.receiver[pin][edge]))]
    collected = {}
    for result in runner.run(decks):
        meta = result.deck.meta
        figures, found = direct_figures(result)
        problems += [f"{card.cell} deck {result.deck.name}: {text}" for text in found]
        for key, value in figures.items():
            collected.setdefault((meta["pin"],) + key, []).append(value)

    rows = []
    for pin in slews:
        for kind in TABLES:
            edge = kind.rsplit("_", 1)[1]
            states = len(card.receiver[pin][edge])
            index, values = pins[pin][kind]
            for slew in offgrid_slews(index):
                direct = collected.get((pin, kind, slew), [])
                if len(direct) != states:
                    problems.append(f"{card.cell}/{pin} {kind} at {slew:g} ns: "
                                    f"{states - len(direct)} of {states} states have no value")
                    continue
                try:
                    written = linear(index, values, slew)
                except TableError as error:
                    problems.append(f"{card.cell}/{pin} {kind}: {error}")
                    continue
                rows.append(Row(card.cell, pin, kind, slew, written, max(direct)))
    return rows, problems


def worst_by_table(rows):
    """(cell, pin, table) -> (row with the largest error over its bound, number of rows)."""
    grouped = {}
    for row in rows:
        grouped.setdefault((row.cell, row.pin, row.table), []).append(row)
    return {key: (max(group, key=lambda row: row.error / row.bound), len(group))
            for key, group in sorted(grouped.items())}


def write_report(path, rows):
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["cell", "pin", "table", "slew_ns", "library_ff", "direct_ff",
                         "error_ff", "bound_ff"])
        for row in rows:
            writer.writerow([row.cell, row.pin, row.table, f"{row.slew:.6g}",
                             f"{row.written * 1e15:.6g}", f"{row.direct * 1e15:.6g}",
                             f"{row.error * 1e15:.6g}", f"{row.bound * 1e15:.6g}"])


def summary(rows, title, run):
    lines = [f"# {title}", "", run, "",
             "| Cell | Pin | Table | Points | Worst error | At slew | Bound | Result |",
             "|---|---|---|---|---|---|---|---|"]
    for key, (row, count) in worst_by_table(rows).items():
        lines.append(f"| {' | '.join(key)} | {count} | {row.error * 1e15:.4f} fF "
                     f"({row.error / row.direct * 100:.2f} %) | {row.slew:g} ns | "
                     f"{row.bound * 1e15:.4f} fF | {'pass' if row.passed else 'miss'} |")
    return "\n".join(lines) + "\n"
