import itertools
import re

from plover.checks.unseen import REFINE_FLOOR_NS, REFINE_SHARE, allowed, direct_figures, direct_runs
from plover.deck import NOMINAL
from plover.measure import cell_grid, characterise

ROUNDS = 6
GRID_MARK = "# GRID, written by plover refine"


class RefineError(Exception):
    pass


def midpoint(a, b, digits):
    return round((a + b) / 2, digits)


# Cell centres and the midpoints of every cell edge, so that a miss can be pinned on an axis.
def probe_points(slews, loads):
    slew_mids = [midpoint(a, b, 6) for a, b in zip(slews, slews[1:])]
    load_mids = [midpoint(a, b, 7) for a, b in zip(loads, loads[1:])]
    points = set(itertools.product(slew_mids, load_mids))
    points |= set(itertools.product(slew_mids, loads))
    points |= set(itertools.product(slews, load_mids))
    return sorted(points), slew_mids, load_mids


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
        card.grid[corner.name] = {"slew": list(slews), "load": list(loads)}
        (cell,) = characterise([card], kit, runner, corner)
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


def record_grid(card, corner, slews, loads):
    text = card.path.read_text()
    text = text.split(GRID_MARK)[0].rstrip("\n")
    text = re.sub(r"\n\[grid\.[^\]]+\][^\[]*$", "", text)
    block = (f"\n\n{GRID_MARK}\n[grid.{corner.name}]\n"
             f"slew = [{', '.join(f'{x:g}' for x in slews)}]\n"
             f"load = [{', '.join(f'{y:g}' for y in loads)}]\n")
    card.path.write_text(text + block)
