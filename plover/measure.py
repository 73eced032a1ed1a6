import itertools
from dataclasses import dataclass, field

import numpy as np

from plover.deck import (CAP_SETTLED, NOMINAL, SETTLED_SHARE, STARTED_SHARE, arc_deck, pincap_deck,
                         spice_name)
from plover.runner import Failure
from plover.table import Table

DELAY_TEMPLATE = "TIMING_DELAY_7x7ds1"


@dataclass
class ArcTables:
    arc: object
    tables: dict = field(default_factory=dict)   # "cell_rise", "rise_transition", ... -> Table
    currents: dict = field(default_factory=dict) # edge -> {(slew, load): ccs.Vector}


@dataclass
class CellResult:
    card: object
    corner: object
    grid: tuple
    arcs: list = field(default_factory=list)
    capacitance: dict = field(default_factory=dict)   # pin -> dict of pF figures
    receiver: dict = field(default_factory=dict)      # pin -> table name -> F per slew
    receiver_slews: tuple = ()                        # ns
    constraints: dict = field(default_factory=dict)   # (constraint, edge) -> Table
    searches: list = field(default_factory=list)
    failures: list = field(default_factory=list)
    results: list = field(default_factory=list)

    @property
    def ok(self):
        return not self.failures


def cell_grid(card, kit, corner=NOMINAL):
    recorded = card.grid.get(corner.name)
    if recorded:
        return tuple(recorded["slew"]), tuple(recorded["load"])
    template = kit.header().templates[DELAY_TEMPLATE]
    return tuple(template.indices[0]), tuple(template.indices[1])


# POINT FIGURES
def edge_figures(values, pin, edge, vdd, derate=1.0):
    name = spice_name(pin)
    final = values[f"vend_{name}"]
    target = vdd if edge == "rise" else 0.0
    start = values.get(f"vstart_{name}")
    if start is not None and abs(start - (vdd - target)) > STARTED_SHARE * vdd:
        return None, (f"{pin} stands at {start:.4g} V when the measured edge starts, not "
                      f"settled at its rail")
    if abs(final - target) > SETTLED_SHARE * vdd:
        return None, f"{pin} ends at {final:.4g} V, not at its {edge} rail"
    delay = values[f"tmid_{name}"] - values["tin"]
    if edge == "rise":
        slew = values[f"thigh_{name}"] - values[f"tlow_{name}"]
    else:
        slew = values[f"tlow_{name}"] - values[f"thigh_{name}"]
    if slew <= 0:
        return None, f"{pin} {edge} slew is {slew:.4g} s"
    return (delay * 1e9, slew * derate * 1e9), None


def slowest(figures):
    # figures: per side state (delay, slew); the slowest delay and the slowest slew are written
    delays = [item[0] for item in figures]
    slews = [item[1] for item in figures]
    return max(delays), max(slews)


def point_figures(result, pin, edge, vdd):
    collected = {}
    failures = []
    for index, (point, values) in enumerate(zip(result.deck.points, result.values)):
        if values is None:
            continue
        figures, problem = edge_figures(values, pin, edge, vdd, result.deck.meta["derate"])
        if problem:
            failures.append(Failure(result.deck.name, result.key, index, problem))
            continue
        collected.setdefault((point["slew"], point["load"]), []).append(figures)
    return collected, failures


# CELL
CHUNK = 6                          # points per deck, so one case spreads over several workers


def split_points(points, sides):
    count = -(-len(points) // CHUNK)
    bounds = [round(k * len(points) / count) for k in range(count + 1)]
    chunks = []
    for side in range(max(1, sides)):
        for start, end in zip(bounds, bounds[1:]):
            chunks.append((side, points[start:end]))
    return chunks


def case_decks(card, kit, points, corner=NOMINAL):
    decks = []
    for name, case in card.cases.items():
        for side, chunk in split_points(points, len(case.sides)):
            decks.append(arc_deck(card, name, chunk, kit, corner, side=side))
    return decks


def gather(results, card, case_names, pin, edge, vdd):
    collected = {}
    failures = []
    for result in results:
        meta = result.deck.meta
        if meta["card"] != card.cell or meta["case"] not in case_names:
            continue
        part, problems = point_figures(result, pin, edge, vdd)
        failures.extend(problems)
        for point, figures in part.items():
            collected.setdefault(point, []).extend(figures)
    return collected, failures


def arc_tables(card, results, slews, loads, vdd):
    entries = []
    failures = []
    points = list(itertools.product(slews, loads))
    for arc in card.arcs:
        entry = ArcTables(arc)
        for edge in arc.cases:
            names = arc.case_names(edge)
            collected, problems = gather(results, card, names, arc.pin, edge, vdd)
            # A default group reads the runs of its arcs, which report their own failures.
            if not arc.default:
                failures.extend(problems)
            nsides = card.side_count(names)
            if any(len(collected.get(point, [])) != nsides for point in points):
                continue
            delay = np.empty((len(slews), len(loads)))
            slew = np.empty_like(delay)
            for (i, x), (j, y) in itertools.product(enumerate(slews), enumerate(loads)):
                delay[i, j], slew[i, j] = slowest(collected[(x, y)])
            entry.tables[f"cell_{edge}"] = Table(slews, loads, delay)
            entry.tables[f"{edge}_transition"] = Table(slews, loads, slew)
        entries.append(entry)
    return entries, failures


# CAPACITANCE
def settled_charge(half, full, before, after, window, ramp, share=CAP_SETTLED):
    """Charge of one edge less the static current, or a problem when it has not settled.

    The static current switches from its value before the edge to its value at the end of the
    window halfway up the ramp.
    """
    charge = full - before * ramp / 2 - after * (window - ramp / 2)
    first_half = half - before * ramp / 2 - after * (window / 2 - ramp / 2)
    moved = abs(charge - first_half)
    if moved >= share * abs(charge):
        return None, (f"charge still moves by {moved / abs(charge) * 100:.2f} % over the second "
                      f"half of a {window * 1e9:.3g} ns window")
    return charge, None


def state_capacitance(values, edges, vdd, ramp):
    """Rise and fall capacitance (pF) of one state, from the charge the pin's source delivers."""
    figures = {}
    before = values["i0_before"]
    for order, edge in enumerate(edges, start=1):
        after = values[f"i{order}_end"]
        charge, problem = settled_charge(values[f"q{order}_half"], values[f"q{order}_full"],
                                         before, after, values["window"], ramp)
        if problem:
            return None, f"{edge} edge: {problem}"
        # The source delivers charge on a rising edge, so ngspice's current is negative then.
        capacitance = (-charge if edge == "rise" else charge) / vdd * 1e12
        if capacitance <= 0:
            return None, f"{edge} edge draws charge of the wrong sign ({capacitance:.4g} pF)"
        figures[edge] = capacitance
        before = after
    return figures, None


def pin_capacitance(states):
    """Largest rise and fall over the states, with the range that spans them all."""
    rise = [state["rise"] for state in states]
    fall = [state["fall"] for state in states]
    return {"rise": max(rise), "fall": max(fall), "rise_range": (min(rise), max(rise)),
            "fall_range": (min(fall), max(fall))}


def capacitance_decks(card, kit, corner=NOMINAL):
    return [pincap_deck(card, pin, index, kit, corner)
            for pin in card.inputs for index in range(len(card.capacitance[pin]))]
