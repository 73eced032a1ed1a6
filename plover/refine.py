from plover.characterise import characterise
from plover.constraints import constraint_grid, plan_searches, run_searches
from plover.deck import NOMINAL
from plover.measure import cell_grid
from plover.probes import (REFINE_FLOOR_NS, REFINE_SHARE, allowed, direct_figures, direct_runs,
                           midpoint, probe_points)
from plover.receiver import pin_tables, receiver_decks, receiver_slews
from plover.table import linear

ROUNDS = 6
REFINE_CONSTRAINT_NS = 0.0015      # half of the 3 ps bound on constraints
GRID_MARK = "# GRID, written by plover refine"


class RefineError(Exception):
    pass


def splits(misses, slews, loads, slew_mids, load_mids):
    """Slew and load intervals to halve, from the set of points that missed."""
    slew_split = set()
    load_split = set()
    for x, y in misses:
        i = slew_mids.index(x) if x in slew_mids else None
        j = load_mids.index(y) if y in load_mids else None
        if i is not None and j is None:
            slew_split.add(i)
        elif j is not None and i is None:
            load_split.add(j)
        elif i is not None and j is not None:
            along_slew = (x, loads[j]) in misses or (x, loads[j + 1]) in misses
            along_load = (slews[i], y) in misses or (slews[i + 1], y) in misses
            if along_slew or not along_load:
                slew_split.add(i)
            if along_load or not along_slew:
                load_split.add(j)
    new_slews = sorted(set(slews) | {slew_mids[i] for i in slew_split})
    new_loads = sorted(set(loads) | {load_mids[j] for j in load_split})
    return tuple(new_slews), tuple(new_loads)


def refine(card, kit, runner, corner=NOMINAL, rounds=ROUNDS, log=print):
    slews, loads = cell_grid(card, kit, corner)
    for round_number in range(1, rounds + 1):
        card.grid.setdefault(corner.name, {}).update(slew=list(slews), load=list(loads))
        (cell,) = characterise([card], kit, runner, corner, constraints=False)
        if not cell.ok:
            raise RefineError(f"{card.cell}: {cell.failures[0]}")
        tables = {(entry.arc.name, kind): table
                  for entry in cell.arcs for kind, table in entry.tables.items()}

        points, slew_mids, load_mids = probe_points(slews, loads)
        results = direct_runs(card, kit, runner, points, corner)
        figures, failures = direct_figures(card, results, corner)
        if failures:
            raise RefineError(f"{card.cell}: {failures[0]}")
        misses = set()
        worst = 0.0
        for key, table in sorted(tables.items()):
            if len(figures[key]) != len(points):
                raise RefineError(f"{card.cell} {key}: a midpoint has no direct run")
            for point, value in sorted(figures[key].items()):
                error = abs(table.lookup(*point) - value)
                ratio = error / allowed(value, REFINE_SHARE, REFINE_FLOOR_NS)
                worst = max(worst, ratio)
                if ratio > 1:
                    misses.add(point)
                    log(f"  miss {key[0]} {key[1]} at slew {point[0]:g} ns, load {point[1]:g} pF: "
                        f"{error * 1000:.2f} ps ({ratio:.2f} of the bound)")
        log(f"{card.cell} round {round_number}: {len(slews)} by {len(loads)}, "
            f"{len(misses)} of {len(points)} midpoints miss, worst {worst:.2f} of the bound")
        if not misses:
            return slews, loads
        slews, loads = splits(misses, slews, loads, slew_mids, load_mids)
    raise RefineError(f"{card.cell}: grid still misses after {rounds} rounds")


def grid_block(corner_name, grid):
    lines = [f"[grid.{corner_name}]"]
    lines += [f"{axis} = [{', '.join(f'{value:g}' for value in grid[axis])}]"
              for axis in ("slew", "load", "receiver") if axis in grid]
    for name, table in sorted(grid.items()):
        if isinstance(table, dict):
            lines += ["", f"[grid.{corner_name}.{name}]"]
            lines += [f"{axis} = [{', '.join(f'{value:g}' for value in table[axis])}]"
                      for axis in ("constrained", "related")]
    return "\n".join(lines) + "\n"


def record_grid(card, corner, slews=None, loads=None, tables=None, receiver=None):
    """Writes the card's grid block for the corner. Axes and constraint tables not given keep
    their recorded values. tables: grid name -> (constrained, related)."""
    grid = dict(card.grid.get(corner.name, {}))
    if slews is not None:
        grid["slew"], grid["load"] = list(slews), list(loads)
    if receiver is not None:
        grid["receiver"] = list(receiver)
    for name, (constrained, related) in (tables or {}).items():
        grid[name] = {"constrained": list(constrained), "related": list(related)}
    card.grid[corner.name] = grid
    text = card.path.read_text()
    text = text.split(GRID_MARK)[0].rstrip("\n")
    card.path.write_text(text + f"\n\n{GRID_MARK}\n" + grid_block(corner.name, grid))


# CONSTRAINT GRIDS
def line_probes(index_1, index_2):
    """Midpoints of every interval of each axis, on the first, middle and last line of the
    other axis, with the grid points of those lines."""
    lines_1 = sorted({index_1[0], index_1[len(index_1) // 2], index_1[-1]})
    lines_2 = sorted({index_2[0], index_2[len(index_2) // 2], index_2[-1]})
    middles_1 = [midpoint(a, b, 6) for a, b in zip(index_1, index_1[1:])]
    middles_2 = [midpoint(a, b, 6) for a, b in zip(index_2, index_2[1:])]
    probes = [(x, y) for x in lines_1 for y in middles_2]
    probes += [(x, y) for y in lines_2 for x in middles_1]
    grid = {(x, y) for x in lines_1 for y in index_2} | {(x, y) for y in lines_2 for x in index_1}
    return probes, sorted(grid), middles_1, middles_2


def refine_constraints(card, kit, runner, corner=NOMINAL, rounds=ROUNDS, log=print):
    """Adds constrained and related slews to each constraint table until linear interpolation
    lies within REFINE_CONSTRAINT_NS of a direct search at the midpoint of every interval of
    each axis, on the first, middle and last line of the other axis. Returns grid name ->
    (constrained, related)."""

    grids = {(constraint, edge): constraint_grid(card, constraint, edge, kit, corner)
             for constraint in card.constraints if not constraint.left_out
             for edge in constraint.probes}
    known = {}
    for round_number in range(1, rounds + 1):
        wanted = {}
        for key, (index_1, index_2) in grids.items():
            probes, grid, _, _ = line_probes(index_1, index_2)
            wanted[key] = [point for point in grid + probes if (key, point) not in known]
        searches = plan_searches(card, kit, wanted, corner)
        failures = run_searches(kit, runner, searches, corner)
        if failures:
            raise RefineError(f"{card.cell}: {failures[0].message}")
        for search in searches:
            key = ((search.constraint, search.edge), search.point)
            known[key] = max(known.get(key, search.value), search.value)

        missed = 0
        for key, (index_1, index_2) in list(grids.items()):
            probes, _, middles_1, middles_2 = line_probes(index_1, index_2)
            misses = set()
            worst = 0.0
            for x, y in probes:
                if x in middles_1:
                    i = middles_1.index(x)
                    ends = [(index_1[i], y), (index_1[i + 1], y)]
                else:
                    j = middles_2.index(y)
                    ends = [(x, index_2[j]), (x, index_2[j + 1])]
                error = abs((known[(key, ends[0])] + known[(key, ends[1])]) / 2
                            - known[(key, (x, y))])
                worst = max(worst, error)
                if error > REFINE_CONSTRAINT_NS:
                    misses.add((x, y))
            constraint, edge = key
            log(f"{card.cell} {constraint.grid_name(edge)} round {round_number}: "
                f"{len(index_1)} by {len(index_2)}, {len(misses)} of {len(probes)} midpoints "
                f"miss, worst {worst * 1000:.2f} ps")
            if misses:
                missed += 1
                grids[key] = (
                    tuple(sorted(set(index_1) | {x for x, _ in misses if x in middles_1})),
                    tuple(sorted(set(index_2) | {y for _, y in misses if y in middles_2})))
        if not missed:
            return {constraint.grid_name(edge): grid for (constraint, edge), grid in grids.items()}
    raise RefineError(f"{card.cell}: a constraint grid still misses after {rounds} rounds")


# RECEIVER SLEW AXIS
REFINE_RECEIVER_SHARE = 0.015      # half of the receiver bound, 3 % or 0.1 fF
REFINE_RECEIVER_FLOOR = 0.05e-15


def receiver_misses(slews, tables, middles, probed):
    """Intervals whose midpoint misses linear interpolation by more than half the bound, with
    (pin, table, midpoint, error, bound) for each miss. tables and probed: pin -> table -> F."""

    split = set()
    misses = []
    for pin, kinds in sorted(tables.items()):
        for kind, values in sorted(kinds.items()):
            for i, middle in enumerate(middles):
                direct = probed[pin][kind][i]
                error = abs(linear(slews, values, middle) - direct)
                bound = max(REFINE_RECEIVER_SHARE * abs(direct), REFINE_RECEIVER_FLOOR)
                if error > bound:
                    split.add(i)
                    misses.append((pin, kind, middle, error, bound))
    return sorted(split), misses


def refine_receiver(card, kit, runner, corner=NOMINAL, rounds=ROUNDS, log=print):

    slews = receiver_slews(card, kit, corner)
    load = cell_grid(card, kit, corner)[1][0]
    for round_number in range(1, rounds + 1):
        middles = [midpoint(a, b, 6) for a, b in zip(slews, slews[1:])]
        grid_results = runner.run(receiver_decks(card, kit, slews, load, corner))
        middle_results = runner.run(receiver_decks(card, kit, middles, load, corner))
        tables, failures = pin_tables(card, grid_results)
        probed, more = pin_tables(card, middle_results)
        failures += more
        if failures or len(tables) != len(card.inputs) or len(probed) != len(card.inputs):
            first = failures[0] if failures else "an input has no receiver table"
            raise RefineError(f"{card.cell}: {first}")
        split, misses = receiver_misses(slews, tables, middles, probed)
        for pin, kind, middle, error, bound in misses:
            log(f"  miss {pin} {kind} at slew {middle:g} ns: {error * 1e15:.4f} fF "
                f"({error / bound:.2f} of half the bound)")
        log(f"{card.cell} receiver round {round_number}: {len(slews)} slews, {len(split)} of "
            f"{len(middles)} intervals miss at their midpoint")
        if not split:
            return slews
        slews = tuple(sorted(set(slews) | {middles[i] for i in split}))
    raise RefineError(f"{card.cell}: receiver slews still miss after {rounds} rounds")
