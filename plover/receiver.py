import hashlib

from plover.cards import CardError
from plover.deck import (NOMINAL, TIME_STEP, Deck, common_values, init_points, kit_levels,
                         load_lines, number, render, spice_name, vector)
from plover.measure import cell_grid
from plover.runner import Failure

TABLES = ("receiver_capacitance1_rise", "receiver_capacitance1_fall",
          "receiver_capacitance2_rise", "receiver_capacitance2_fall")
RAMP_STEPS = 20                    # time steps at least over the full input ramp
TAIL = 20e-12                      # simulated past the end of the ramp
UNIT_FARADS = {"ff": 1e-15, "pf": 1e-12, "nf": 1e-9}


def receiver_slews(card, kit, corner=NOMINAL):
    """The receiver tables' slew axis (ns): the recorded one, or the delay grid's slews."""
    recorded = card.grid.get(corner.name, {}).get("receiver")
    return tuple(recorded) if recorded else cell_grid(card, kit, corner)[0]


# UNITS
def in_library_units(farads, header):
    """A capacitance in farads, expressed in the library's capacitive_load_unit."""
    scale, unit = header.capacitive_load_unit
    if unit.lower() not in UNIT_FARADS:
        raise CardError(f"kit header: capacitive_load_unit {unit} is not ff, pf or nf")
    return farads / (scale * UNIT_FARADS[unit.lower()])


# THRESHOLDS
def crossing_shares(levels, edge):
    """Shares of the full ramp time at which the input crosses its first slew threshold, the
    delay threshold and its second slew threshold."""
    marks = (levels.lower, levels.delay, levels.upper)
    if edge == "fall":
        marks = tuple(1 - mark for mark in reversed(marks))
    return marks


def crossing_times(start, slew, levels, edge):
    """Threshold crossing times (s) of a straight ramp that starts at start (s) and whose slew
    index is slew (s)."""
    ramp = slew / levels.swing
    return tuple(start + share * ramp for share in crossing_shares(levels, edge))


def state_start(card, state, load):
    """Start of the measured ramp after the init steps of a state, s; load in pF."""
    return len(state) * card.init_step(load) * 1e-9


# DECK
def ramp_sources(card, pin, edge, state, vdd, levels, load):
    """PWL sources of every input for one state. The measured pin ramps at start, with corners
    at each threshold so that the simulator puts a time point exactly on them."""
    step = card.init_step(load) * 1e-9
    start = state_start(card, state, load)
    target = 1 if edge == "rise" else 0
    lines = []
    for name in card.inputs:
        points, level = init_points(card, state, name, vdd, step)
        if name == pin:
            if level == target:
                raise CardError(f"{card.cell}: receiver state leaves {pin} at its {edge} level")
            points.append((number(start), number(level * vdd)))
            for share in crossing_shares(levels, edge) + (1.0,):
                voltage = (level + (target - level) * share) * vdd
                points.append((f"{{{number(start)}+{number(share)}*slew/{number(levels.swing)}}}",
                               number(voltage)))
        pwl = " ".join(f"{time} {value}" for time, value in points)
        lines.append(f"V{spice_name(name)} {spice_name(name)} 0 PWL({pwl})")
    return "\n".join(lines)


def receiver_deck(card, pin, edge, state_index, slews, load, kit, corner=NOMINAL,
                  netlist=None):
    """One input edge in one state at every slew (ns); outputs carry load (pF)."""
    state = card.receiver[pin][edge][state_index]
    levels = kit_levels(kit.header())
    start = state_start(card, state, load)
    first, middle, last = crossing_shares(levels, edge)
    values = common_values(card, kit, corner, f"{card.cell} {pin} {edge} receiver capacitance "
                                              f"in state {state_index} at {corner.name}")
    if netlist is not None:
        values["NETLIST"] = netlist
    values.update({
        "SLEW0": number(slews[0] * 1e-9),
        "SOURCES": ramp_sources(card, pin, edge, state, corner.vdd, levels, load),
        "LOADS": load_lines(card).replace("{cload}", number(load * 1e-12)),
        "SLEWS": vector(number(slew * 1e-9) for slew in slews),
        "NPOINTS": len(slews),
        "START": number(start),
        "SWING": number(levels.swing),
        "FIRST": number(first),
        "MIDDLE": number(middle),
        "LAST": number(last),
        "TAIL": number(TAIL),
        "STEPS": RAMP_STEPS,
        "TSTEP": number(TIME_STEP),
        "TMAX": number(TIME_STEP),
        "PIN": spice_name(pin),
    })
    points = [{"slew": slew} for slew in slews]
    digest = hashlib.sha256(repr((slews, load)).encode()).hexdigest()[:8]
    name = f"{card.cell}.receiver_{pin}_{edge}_{state_index}.{corner.name}.{digest}"
    cost = sum(start + slew * 1e-9 / levels.swing for slew in slews)
    meta = {"card": card.cell, "pin": pin, "edge": edge, "state": state_index, "vdd": corner.vdd,
            "step": levels.delay - levels.lower, "receiver": True, "cost": cost}
    return Deck(name, render("receiver.sp", values), points,
                ("t1", "t2", "t3", "q1", "q2"), meta=meta)


def receiver_decks(card, kit, slews, load, corner=NOMINAL):
    return [receiver_deck(card, pin, edge, index, slews, load, kit, corner)
            for pin in card.inputs for edge in ("rise", "fall")
            for index in range(len(card.receiver[pin][edge]))]


# FIGURES
def point_capacitance(values, edge, vdd, share):
    """Capacitance 1 and 2 (F) of one point from the charge between the thresholds. share is the
    part of the swing that each segment covers."""
    step = share * vdd
    # ngspice's source current is negative while the source delivers charge, on a rising edge.
    sign = -1 if edge == "rise" else 1
    figures = []
    for name in ("q1", "q2"):
        capacitance = sign * values[name] / step
        if capacitance <= 0:
            return None, f"{name} draws charge of the wrong sign ({capacitance:.4g} F)"
        figures.append(capacitance)
    return tuple(figures), None


def state_tables(result):
    """Capacitance 1 and 2 (F) per slew of one deck, and failures."""
    meta = result.deck.meta
    failures = list(result.failures)
    first, second = [], []
    for index, values in enumerate(result.values):
        if values is None:
            continue
        figures, problem = point_capacitance(values, meta["edge"], meta["vdd"], meta["step"])
        if problem:
            failures.append(Failure(result.deck.name, result.key, index,
                                    f"{meta['pin']} {meta['edge']}: {problem}"))
            continue
        first.append(figures[0])
        second.append(figures[1])
    if failures:
        return None, failures
    edge = meta["edge"]
    return {f"receiver_capacitance1_{edge}": first, f"receiver_capacitance2_{edge}": second}, []


def largest(states):
    """Largest value at each slew over the states, per table."""
    tables = {}
    for state in states:
        for name, values in state.items():
            if name in tables and len(tables[name]) != len(values):
                raise ValueError(f"{name}: states differ in length")
            tables[name] = [max(pair) for pair in zip(tables[name], values)] \
                if name in tables else list(values)
    return tables


def pin_tables(card, results):
    """pin -> {table: values in F per slew}, the largest over the card's states, and failures."""
    collected = {}
    failures = []
    for result in results:
        meta = result.deck.meta
        tables, problems = state_tables(result)
        failures.extend(problems)
        if tables is not None:
            collected.setdefault(meta["pin"], {}).setdefault(meta["edge"], []).append(tables)
    found = {}
    for pin in card.inputs:
        edges = collected.get(pin, {})
        if all(len(edges.get(edge, [])) == len(card.receiver[pin][edge])
               for edge in ("rise", "fall")):
            found[pin] = largest(edges["rise"] + edges["fall"])
    return found, failures
