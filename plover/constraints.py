import itertools
from dataclasses import dataclass, field

from plover.criteria import NEEDS_REFERENCE, CriterionError, judge
from plover.deck import NOMINAL, constraint_deck, kit_levels
from plover.runner import Failure
from plover.table import Table

RESOLUTION_NS = 0.0005             # bisection stops below 0.5 ps
STEP_CAP = 16                      # bisection steps, reachable from a widened bracket
WIDENINGS = 4                      # doublings of a bracket that does not straddle
KIT_MARGIN_NS = 0.1                # around the kit table's range for the starting bracket
PROBES_PER_DECK = 6
TEMPLATE = "CONSTRAINT_4x4"


@dataclass
class Search:
    """Bisection on the offset of one constraint point. The high end of the bracket must pass."""

    card: object
    constraint: object
    probe: object
    edge: str                      # constrained pin edge
    point: tuple                   # (constrained slew, related slew), ns
    low: float                     # offsets, ns
    high: float
    far: float | None = None       # reference offset, far on the passing side
    reference: float | None = None # output delay of the reference probe, s
    values: dict = field(default_factory=dict)    # offset -> printed values
    middle: float | None = None
    started: bool = False
    widened: int = 0
    steps: int = 0
    value: float | None = None
    failure: str | None = None
    step_cap: int = STEP_CAP

    @property
    def done(self):
        return self.value is not None or self.failure is not None

    def pending(self):
        if self.done:
            return []
        if not self.started:
            wanted = ([self.far] if self.far is not None else []) + [self.low, self.high]
        else:
            wanted = [self.low, self.high] + ([self.middle] if self.middle is not None else [])
        return [offset for offset in dict.fromkeys(wanted) if offset not in self.values]

    def record(self, offset, values):
        self.values[offset] = values

    def fail(self, message):
        self.failure = message

    def advance(self, judged):
        """Moves the bracket once the last round's values are recorded. judged(search, values,
        reference) gives an Outcome."""
        if self.done or self.pending():
            return
        if not self.started:
            self.started = True
            if self.far is not None:
                reference = judged(self, self.values[self.far], None)
                if reference.delay is None:
                    return self.fail(f"reference probe at {self.far:.4f} ns does not switch: "
                                     f"{reference.detail}")
                self.reference = reference.delay
        if self.middle is not None:
            if judged(self, self.values[self.middle], self.reference).passed:
                self.high = self.middle
            else:
                self.low = self.middle
            self.middle = None
            self.steps += 1

        low = judged(self, self.values[self.low], self.reference).passed
        high = judged(self, self.values[self.high], self.reference).passed
        if low and not high:
            return self.fail(f"bracket on the wrong side: {self.low:.4f} ns passes and "
                             f"{self.high:.4f} ns fails")
        if low == high:
            if self.widened == WIDENINGS:
                state = "passes" if low else "fails"
                return self.fail(f"every end {state} after {WIDENINGS} widenings "
                                 f"({self.low:.4f} to {self.high:.4f} ns)")
            self.widened += 1
            width = self.high - self.low
            if low:
                self.low = round(self.low - width, 9)
            else:
                self.high = round(self.high + width, 9)
            return
        if self.high - self.low < RESOLUTION_NS:
            self.value = self.high
            return
        if self.steps >= self.step_cap:
            return self.fail(f"bisection did not reach {RESOLUTION_NS * 1e3:g} ps in "
                             f"{self.step_cap} steps ({self.low:.4f} to {self.high:.4f} ns)")
        self.middle = round((self.low + self.high) / 2, 9)


def judge_at(vdd):
    def judged(search, values, reference):
        return judge(search.constraint.criterion, values, search.probe, vdd, reference)
    return judged


# DRIVER
def probe_decks(kit, wanted, corner):
    """wanted: (search, offset) pairs. One deck per constraint edge and chunk of probes."""
    groups = {}
    for search, offset in wanted:
        key = (search.card.cell, search.constraint, search.edge, search.probe.name)
        groups.setdefault(key, []).append((search, offset))
    decks = []
    for (_, constraint, edge, probe_name), pairs in groups.items():
        card = pairs[0][0].card
        for start in range(0, len(pairs), PROBES_PER_DECK):
            chunk = pairs[start:start + PROBES_PER_DECK]
            probes = [search.point + (offset,) for search, offset in chunk]
            deck = constraint_deck(card, constraint, edge, probes, kit, corner, probe_name)
            decks.append((deck, chunk))
    return decks


def run_searches(kit, runner, searches, corner=NOMINAL):
    """Drives every search in lockstep, one round of decks at a time. Returns a failure for
    every search that ends without a value."""
    judged = judge_at(corner.vdd)
    places = {}
    for _ in range(2 + WIDENINGS + STEP_CAP):
        wanted = [(search, offset) for search in searches for offset in search.pending()]
        if not wanted:
            break
        planned = probe_decks(kit, wanted, corner)
        results = runner.run([deck for deck, _ in planned])
        for (deck, chunk), result in zip(planned, results):
            for index, (search, offset) in enumerate(chunk):
                places[id(search)] = (deck.name, result.key, index)
                values = result.values[index]
                if values is None:
                    problems = [f for f in result.failures if f.point in (None, index)]
                    message = problems[0].message if problems else "no values"
                    search.fail(f"probe at {offset:.4f} ns failed: {message}")
                    continue
                search.record(offset, values)
        for search in searches:
            try:
                search.advance(judged)
            except CriterionError as error:
                search.fail(str(error))
    failures = []
    for search in searches:
        if not search.done:
            search.fail("search did not finish in its round limit")
        if search.failure:
            deck, key, index = places.get(id(search), (search.card.cell, "", None))
            failures.append(Failure(deck, key, index, f"{search.constraint.name} {search.edge} "
                                    f"at {search.point}: {search.failure}"))
    return failures


# TABLES
def constraint_grid(card, constraint, edge, kit, corner=NOMINAL):
    """Constrained and related slew axes of one table: the card's, else the kit template's."""
    recorded = card.grid.get(corner.name, {}).get(constraint.grid_name(edge))
    if recorded:
        return tuple(recorded["constrained"]), tuple(recorded["related"])
    template = kit.header().templates[TEMPLATE]
    return tuple(template.indices[0]), tuple(template.indices[1])


def table_points(card, kit, corner=NOMINAL):
    """(constraint, edge) -> every grid point of its table."""
    return {(constraint, edge): list(itertools.product(*constraint_grid(card, constraint, edge,
                                                                        kit, corner)))
            for constraint in card.constraints if not constraint.left_out
            for edge in constraint.probes}


def start_bracket(card, constraint, edge, kit):
    low, high = kit.constraint_range(card.cell, constraint.pin, constraint.related_pin,
                                     constraint.timing_type, edge)
    return low - KIT_MARGIN_NS, high + KIT_MARGIN_NS


def far_offset(card, high, constrained_slew, swing):
    """An offset whose constrained edge ends a whole window away from the related edge."""
    return round(max(high, 0.0) + 0.5 * constrained_slew / swing + card.probing["window_ns"], 6)


def plan_searches(card, kit, wanted, corner=NOMINAL):
    """One search per table point. wanted: (constraint, edge) -> points."""
    swing = kit_levels(kit.header()).swing
    searches = []
    for (constraint, edge), points in wanted.items():
        low, high = start_bracket(card, constraint, edge, kit)
        low, high = round(low, 6), round(high, 6)
        for probe_name in constraint.probe_names(edge):
            probe = card.probes[probe_name]
            for point in points:
                far = None
                if NEEDS_REFERENCE[constraint.criterion]:
                    far = far_offset(card, high, point[0], swing)
                searches.append(Search(card, constraint, probe, edge, point, low, high, far))
    return searches


def greatest(limits):
    """The written limit of one point from the limits of each probe, or None when one is
    missing. The greatest offset is the one every probe passes at."""
    if not limits or any(limit is None for limit in limits):
        return None
    return max(limits)


def constraint_tables(card, searches, kit, corner=NOMINAL):
    """(constraint, edge) -> Table of the written values, for every table whose searches all
    ended with a value. Where an edge has several probes, each point holds the greatest."""
    found = {}
    for search in searches:
        by_point = found.setdefault((search.constraint, search.edge), {})
        by_point.setdefault(search.point, {})[search.probe.name] = search.value
    tables = {}
    for key, by_point in found.items():
        constraint, edge = key
        names = constraint.probe_names(edge)
        index_1, index_2 = constraint_grid(card, *key, kit, corner)
        values = [[greatest([by_point.get((x, y), {}).get(name) for name in names])
                   for y in index_2] for x in index_1]
        if any(value is None for row in values for value in row):
            continue
        tables[key] = Table(index_1, index_2, values)
    return tables
