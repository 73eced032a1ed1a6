import itertools
import time

from plover.ccs import arc_currents, unit_scale
from plover.constraints import constraint_tables, plan_searches, run_searches, table_points
from plover.deck import NOMINAL
from plover.measure import (CellResult, arc_tables, capacitance_decks, case_decks, cell_grid,
                            pin_capacitance, state_capacitance)
from plover.receiver import pin_tables, receiver_decks, receiver_slews
from plover.runner import Failure


def characterise(cards, kit, runner, corner=NOMINAL, constraints=True, phases=None):
    plans = {}
    decks = []
    for card in cards:
        slews, loads = cell_grid(card, kit, corner)
        points = list(itertools.product(slews, loads))
        arcs = case_decks(card, kit, points, corner)
        caps = capacitance_decks(card, kit, corner)
        receivers = receiver_decks(card, kit, receiver_slews(card, kit, corner), loads[0],
                                   corner)
        plans[card.cell] = (slews, loads, arcs, caps, receivers)
        decks += arcs + caps + receivers

    # Arc, capacitance and receiver decks share the pool with the constraint searches, so no
    # worker waits at the end of one kind of work.
    searches = {}
    for card in cards:
        wanted = table_points(card, kit, corner) if constraints else {}
        searches[card.cell] = plan_searches(card, kit, wanted, corner)
    started = time.time()
    with runner.pool() as pool:
        futures = pool.submit(decks)
        search_failures = run_searches(kit, runner, [s for found in searches.values()
                                                     for s in found], corner, pool)
        finished = {deck.name: future.result() for deck, future in zip(decks, futures)}
    if phases is not None:
        transients = sum(result.transients for result in finished.values() if not result.cached)
        cpu = sum(result.cpu_seconds for result in finished.values())
        phases["arcs and capacitance"] = (transients, cpu)
        phases["constraints"] = (runner.stats.transients - transients,
                                 runner.stats.cpu_seconds - cpu, time.time() - started)

    cells = []
    for card in cards:
        slews, loads, arcs, caps, receivers = plans[card.cell]
        results = [finished[deck.name] for deck in arcs]
        cell = CellResult(card, corner, (slews, loads), results=results)
        for result in results:
            cell.failures.extend(result.failures)
        cell.arcs, problems = arc_tables(card, results, slews, loads, corner.vdd)
        cell.failures.extend(problems)
        currents, problems = arc_currents(card, results, slews, loads, corner.vdd,
                                          unit_scale(kit.header().current_unit, "A"))
        cell.failures.extend(problems)
        for entry in cell.arcs:
            entry.currents = currents.get(entry.arc.name, {})
        states = {}
        for deck in caps:
            result = finished[deck.name]
            cell.failures.extend(result.failures)
            if not result.ok:
                continue
            figures, problem = state_capacitance(result.values[0], deck.meta["edges"],
                                                 corner.vdd, deck.meta["ramp"])
            if problem:
                cell.failures.append(Failure(deck.name, result.key, 0,
                                             f"{deck.meta['pin']}: {problem}"))
                continue
            states.setdefault(deck.meta["pin"], []).append(figures)
        for pin in card.inputs:
            if len(states.get(pin, [])) == len(card.capacitance[pin]):
                cell.capacitance[pin] = pin_capacitance(states[pin])
        ramps = [finished[deck.name] for deck in receivers]
        cell.results += ramps
        cell.receiver, problems = pin_tables(card, ramps)
        cell.receiver_slews = receiver_slews(card, kit, corner)
        cell.failures.extend(problems)
        if len(cell.receiver) != len(card.inputs) and not cell.failures:
            cell.failures.append(Failure(card.cell, "", None, "an input has no receiver table"))
        cell.searches = searches[card.cell]
        cell.failures.extend(f for f in search_failures if f.deck.split(".")[0] == card.cell)
        cell.constraints = constraint_tables(card, cell.searches, kit, corner)
        if any(len(entry.tables) != 2 * len(entry.arc.cases) for entry in cell.arcs):
            if not cell.failures:
                cell.failures.append(Failure(card.cell, "", None, "an arc has no table"))
        if any(set(entry.currents) != set(entry.arc.cases) for entry in cell.arcs):
            if not cell.failures:
                cell.failures.append(Failure(card.cell, "", None, "an arc has no current vectors"))
        wanted = {(constraint, edge) for constraint in card.constraints if not constraint.left_out
                  for edge in constraint.probes}
        if constraints and wanted - set(cell.constraints) and not cell.failures:
            cell.failures.append(Failure(card.cell, "", None, "a constraint has no table"))
        cells.append(cell)
    return cells
