import itertools

from plover.deck import NOMINAL
from plover.measure import case_decks, gather

DELAY_SHARE = 0.05                 # accuracy bound on unseen points: 5 % or 2 ps
DELAY_FLOOR_NS = 0.002
REFINE_SHARE = 0.025               # grid refinement aims at half of it
REFINE_FLOOR_NS = 0.001
TABLE_KINDS = {"cell_rise": ("rise", 0), "rise_transition": ("rise", 1),
               "cell_fall": ("fall", 0), "fall_transition": ("fall", 1)}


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
    probes, _, _ = probe_points(index_1, index_2)
    grid = itertools.product((round(x, 6) for x in index_1), (round(y, 7) for y in index_2))
    return set(probes) | set(grid)


def direct_runs(card, kit, runner, points, corner=NOMINAL):
    return runner.run(case_decks(card, kit, points, corner))


def direct_figures(card, results, corner=NOMINAL):
    """(arc name, table kind) -> {(slew, load): slowest value}, plus failures."""
    figures = {}
    failures = [failure for result in results for failure in result.failures]
    for arc in card.arcs:
        for edge in arc.cases:
            names = arc.case_names(edge)
            collected, problems = gather(results, card, names, arc.pin, edge, corner.vdd)
            if not arc.default:
                failures.extend(problems)
            nsides = card.side_count(names)
            for kind, (kind_edge, column) in TABLE_KINDS.items():
                if kind_edge != edge:
                    continue
                figures[(arc.name, kind)] = {
                    point: max(item[column] for item in values)
                    for point, values in collected.items() if len(values) == nsides}
    return figures, failures
