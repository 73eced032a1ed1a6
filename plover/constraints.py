import itertools
import queue
import threading
from dataclasses import dataclass, field

from plover.criteria import NEEDS_REFERENCE, OWN_REFERENCE, PUSHOUT, CriterionError, judge
from plover.deck import NOMINAL, constraint_deck, kit_levels
from plover.runner import Failure
from plover.table import Table

RESOLUTION_NS = 0.0005             # bisection stops below 0.5 ps
STEP_CAP = 16                      # bisection steps, reachable from a widened bracket
WIDENINGS = 4                      # doublings of a bracket that does not straddle
KIT_MARGIN_NS = 0.1                # around the kit table's range for the starting bracket
PROBES_PER_DECK = 6
LAST_WAVE = 2
NEIGHBOUR_NS = {1: 0.006, 2: 0.0009}   # half width of a bracket placed in each later wave
ROUND_CAP = 3 * (2 + 2 * (WIDENINGS + STEP_CAP))   # rounds of one table: three waves, a fallback
TEMPLATE = "CONSTRAINT_4x4"
# The pulse criterion fails where the closing latch cuts or dents the gated clock, and the rise
# delay climbs steeply just before that cliff, so secant steps on it crept by 0.2 to 1 ps and a
# search of sg13g2_slgcp_1 ran into the step cap (Design review, row C9); such searches bisect.
BISECTED = ("pulse",)


@dataclass
class Search:
    """Search for the offset of one constraint point. The high end of the bracket must pass.

    Where both ends give an edge whose delay margin to the pushout limit changes sign, the next
    probe is a secant step on that margin (the Illinois variant, which also moves an end that
    stays put). Otherwise, or where the step would not land strictly inside the bracket, it
    bisects.
    """

    card: object
    constraint: object
    probe: object
    edge: str                      # constrained pin edge
    point: tuple                   # (constrained slew, related slew), ns
    low: float                     # offsets, ns
    high: float
    far: float | None = None       # reference offset, far on the passing side
    far_point: tuple | None = None # slews of a reference probe shared within the table
    reference: float | None = None # output delay of the reference probe, s
    values: dict = field(default_factory=dict)    # offset -> printed values
    middle: float | None = None
    started: bool = False
    widened: int = 0
    steps: int = 0
    value: float | None = None
    failure: str | None = None
    step_cap: int = STEP_CAP
    fallback: tuple | None = None  # bracket to start again from when this one fails
    secants: int = 0
    weights: list = field(default_factory=lambda: [1.0, 1.0])     # Illinois, low and high
    kept: int = 0                  # -n: the low end stayed n times in a row, +n: the high end
    step_share: float = 1.0        # of the tables' time step
    resolution: float = RESOLUTION_NS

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

    # A bracket placed from neighbouring limits that still does not straddle after every
    # widening starts again from the first wave's bracket.
    def fall_back(self, message):
        if self.fallback is None:
            return self.fail(message)
        self.low, self.high = self.fallback
        self.fallback = None
        self.middle = None
        self.widened = 0
        self.steps = 0
        self.reset_weights()

    def reset_weights(self):
        self.weights = [1.0, 1.0]
        self.kept = 0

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
                self.keep(-1)
            else:
                self.low = self.middle
                self.keep(+1)
            self.middle = None
            self.steps += 1

        low = judged(self, self.values[self.low], self.reference)
        high = judged(self, self.values[self.high], self.reference)
        if low.passed and not high.passed:
            return self.fail(f"bracket on the wrong side: {self.low:.4f} ns passes and "
                             f"{self.high:.4f} ns fails")
        if low.passed == high.passed:
            if self.widened == WIDENINGS:
                state = "passes" if low.passed else "fails"
                return self.fall_back(f"every end {state} after {WIDENINGS} widenings "
                                      f"({self.low:.4f} to {self.high:.4f} ns)")
            self.widened += 1
            self.reset_weights()
            width = self.high - self.low
            if low.passed:
                self.low = round(self.low - width, 9)
            else:
                self.high = round(self.high + width, 9)
            return
        if self.high - self.low < self.resolution:
            self.value = self.high
            return
        if self.steps >= self.step_cap:
            return self.fail(f"search did not reach {self.resolution * 1e3:g} ps in "
                             f"{self.step_cap} steps ({self.low:.4f} to {self.high:.4f} ns)")
        step = self.secant(low, high)
        if step is None:
            self.middle = round((self.low + self.high) / 2, 9)
        else:
            self.middle = step
            self.secants += 1

    # An end that stays put twice in a row has its margin halved (Illinois), so that a convex
    # margin cannot hold the failing end fixed while the passing end creeps towards it.
    def keep(self, moved):
        if (moved > 0) == (self.kept > 0) and self.kept:
            self.kept += 1 if self.kept > 0 else -1
        else:
            self.kept = 1 if moved > 0 else -1
        still = 1 if moved > 0 else 0          # the end that did not move: high after low moved
        self.weights[1 - still] = 1.0
        if abs(self.kept) >= 2:
            self.weights[still] /= 2

    def secant(self, low, high):
        """A secant step on the delay margin, or None where the margins do not allow one."""
        if self.reference is None or low.delay is None or high.delay is None:
            return None
        if self.constraint.criterion_of(self.edge) in BISECTED:
            return None
        limit = self.reference * (1 + PUSHOUT)
        above = (low.delay - limit) * self.weights[0]
        below = (high.delay - limit) * self.weights[1]
        if not (above > 0 >= below) or above == below:
            return None
        step = self.high - below * (self.high - self.low) / (below - above)
        guard = 0.45 * self.resolution
        step = min(max(step, self.low + guard), self.high - guard)
        step = round(step, 9)
        if not self.low < step < self.high:
            return None
        return step


def judge_at(vdd):
    def judged(search, values, reference):
        return judge(search.constraint.criterion_of(search.edge), values, search.probe, vdd,
                     reference)
    return judged


# DRIVER
def shared_reference(search, offset):
    """The key of a reference probe that the searches of one table and related slew share,
    or None where the probe is the search's own."""
    if search.started or search.far_point is None or offset != search.far:
        return None
    return (search.card.cell, search.constraint, search.edge, search.probe.name,
            search.step_share, search.far_point, offset)


def probe_point(search, offset):
    return search.far_point if shared_reference(search, offset) else search.point


def probe_decks(kit, wanted, corner):
    """wanted: (search, offset) pairs. One deck per constraint edge and chunk of probes."""
    groups = {}
    for search, offset in wanted:
        key = (search.card.cell, search.constraint, search.edge, search.probe.name,
               search.step_share)
        groups.setdefault(key, []).append((search, offset))
    decks = []
    for (_, constraint, edge, probe_name, share), pairs in groups.items():
        card = pairs[0][0].card
        for start in range(0, len(pairs), PROBES_PER_DECK):
            chunk = pairs[start:start + PROBES_PER_DECK]
            probes = [probe_point(search, offset) + (offset,) for search, offset in chunk]
            deck = constraint_deck(card, constraint, edge, probes, kit, corner, probe_name,
                                   share)
            decks.append((deck, chunk))
    return decks


def run_searches(kit, runner, searches, corner=NOMINAL, pool=None):
    """Drives every search to its end. The searches of one table and probe move in rounds, each
    wave once the waves before it have ended, and the rounds of different tables overlap in the
    pool, so that no worker waits for the slowest deck of a round. Returns a failure for every
    search that ends without a value."""
    if pool is None:
        with runner.pool() as pool:
            return run_searches(kit, runner, searches, corner, pool)
    judged = judge_at(corner.vdd)
    places = {}
    waves = Waves(searches)
    rounds = dict.fromkeys(waves.groups, 0)
    finished = queue.Queue()

    def advance(searches):
        for search in searches:
            try:
                search.advance(judged)
            except CriterionError as error:
                search.fail(str(error))

    # A reference probe is simulated once for every search that shares it; its values, or
    # its failure, are kept for the searches of later waves.
    references = {}

    def share(active):
        for search in active:
            for offset in search.pending():
                key = shared_reference(search, offset)
                if key not in references:
                    continue
                values, message = references[key]
                if values is None:
                    search.fail(message)
                else:
                    search.record(offset, values)

    # A search whose next probe was simulated before, or whose wave has just begun with every
    # probe known, moves on without a deck.
    def launch(key):
        for _ in range(ROUND_CAP):
            active = waves.active(key)
            share(active)
            stalled = [search for search in active if not search.done and not search.pending()]
            if not stalled:
                break
            advance(stalled)
        active = waves.active(key)
        wanted = []
        sharers = {}
        for search in active:
            for offset in search.pending():
                shared = shared_reference(search, offset)
                if shared is not None:
                    sharers.setdefault(shared, []).append(search)
                    if len(sharers[shared]) > 1:
                        continue
                wanted.append((search, offset))
        if not wanted or rounds[key] == ROUND_CAP:
            return False
        rounds[key] += 1
        planned = probe_decks(kit, wanted, corner)
        futures = pool.submit([deck for deck, _ in planned])
        left = [len(futures)]
        lock = threading.Lock()

        def count(_):
            with lock:
                left[0] -= 1
                if left[0] == 0:
                    finished.put((key, planned, futures, active, sharers))
        for future in futures:
            future.add_done_callback(count)
        return True

    running = sum(launch(key) for key in waves.groups)
    while running:
        key, planned, futures, active, sharers = finished.get()
        running -= 1
        for (deck, chunk), future in zip(planned, futures):
            result = future.result()
            for index, (search, offset) in enumerate(chunk):
                shared = shared_reference(search, offset)
                owners = sharers[shared] if shared is not None else [search]
                values = result.values[index]
                message = None
                if values is None:
                    problems = [f for f in result.failures if f.point in (None, index)]
                    message = problems[0].message if problems else "no values"
                    message = f"probe at {offset:.4f} ns failed: {message}"
                if shared is not None:
                    references[shared] = (values, message)
                for owner in owners:
                    places[id(owner)] = (deck.name, result.key, index)
                    if values is None:
                        owner.fail(message)
                    else:
                        owner.record(offset, values)
        advance(active)
        running += launch(key)

    failures = []
    for search in searches:
        if not search.done:
            search.fail("search did not finish in its round limit")
        if search.failure:
            deck, key, index = places.get(id(search), (search.card.cell, "", None))
            failures.append(Failure(deck, key, index, f"{search.constraint.name} {search.edge} "
                                    f"at {search.point}: {search.failure}"))
    return failures


# WAVES
def axis_wave(index, count):
    """0 for every fourth index and the last, 1 for the other even ones, 2 for the rest."""
    if index % 4 == 0 or index == count - 1:
        return 0
    return 1 if index % 2 == 0 else 2


class Waves:
    """Searches of one table and probe in three waves. The first starts from the bracket it was
    planned with; a later one starts from a bracket around the interpolation of the limits that
    the earlier waves found around it, never from a point of the same deck."""

    def __init__(self, searches):
        self.groups = {}
        for search in searches:
            key = (search.card.cell, search.constraint, search.edge, search.probe.name,
                   search.step_share)
            self.groups.setdefault(key, []).append(search)
        self.wave = {}
        for group in self.groups.values():
            axis_1 = sorted({search.point[0] for search in group})
            axis_2 = sorted({search.point[1] for search in group})
            for search in group:
                self.wave[id(search)] = max(
                    axis_wave(axis_1.index(search.point[0]), len(axis_1)),
                    axis_wave(axis_2.index(search.point[1]), len(axis_2)))
        self.started = set()

    def active(self, key):
        """The unfinished searches of the earliest wave of one group that is not done."""
        group = self.groups[key]
        waiting = [search for search in group if not search.done]
        if not waiting:
            return []
        current = min(self.wave[id(search)] for search in waiting)
        found = []
        for search in waiting:
            if self.wave[id(search)] != current:
                continue
            if id(search) not in self.started:
                self.started.add(id(search))
                if current > 0:
                    place(search, group, self.wave)
            found.append(search)
        return found


def place(search, group, waves):
    """Narrows the bracket of a search around the limits found by the earlier waves."""
    wave = waves[id(search)]
    earlier = [other for other in group if waves[id(other)] < wave]
    guess = interpolate(search.point, {other.point: other.value for other in earlier},
                        curved=wave == LAST_WAVE)
    if guess is None:
        return
    width = NEIGHBOUR_NS[wave]
    search.fallback = (search.low, search.high)
    search.low = round(guess - width, 6)
    search.high = round(guess + width, 6)


def interpolate(point, known, curved=False):
    """The limit at point from limits known on a grid around it: along the first axis on each
    known line of the second, then along the second, linearly or through the three nearest
    known values. None where a value it needs is unknown or missing."""
    axis_1 = sorted({x for x, _ in known})
    axis_2 = sorted({y for _, y in known})
    columns = nearest(axis_2, point[1], curved)
    rows = nearest(axis_1, point[0], curved)
    if columns is None or rows is None:
        return None
    along = []
    for y in columns:
        values = [known.get((x, y)) for x in rows]
        if any(value is None for value in values):
            return None
        along.append(through(rows, values, point[0]))
    return through(columns, along, point[1])


def nearest(axis, value, curved):
    """The known values of one axis to interpolate at value: itself, the two around it, or for
    a curve those and the nearer of their outer neighbours. None outside the axis."""
    if value in axis:
        return [value]
    below = [item for item in axis if item < value]
    above = [item for item in axis if item > value]
    if not below or not above:
        return None
    chosen = [below[-1], above[0]]
    if curved and len(below) + len(above) > 2:
        outer = []
        if len(below) > 1:
            outer.append(below[-2])
        if len(above) > 1:
            outer.append(above[1])
        chosen.append(min(outer, key=lambda item: abs(item - value)))
    return sorted(chosen)


def through(axis, values, value):
    """Lagrange interpolation through one, two or three points."""
    total = 0.0
    for i, (x_i, y_i) in enumerate(zip(axis, values)):
        weight = 1.0
        for j, x_j in enumerate(axis):
            if i != j:
                weight *= (value - x_j) / (x_i - x_j)
        total += weight * y_i
    return total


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


def far_offset(card, high, constrained_slew, swing, related_slew=0.0):
    """An offset whose constrained edge ends a whole window away from the related edge's
    middle, or, given its slew, from the start of the related ramp: a latch is open only until
    its enable starts to fall, so its reference data edge must end a window before that
    (Design review, row C8)."""
    return round(max(high, 0.0) + 0.5 * constrained_slew / swing + 0.5 * related_slew / swing
                 + card.probing["window_ns"], 6)


def plan_searches(card, kit, wanted, corner=NOMINAL):
    """One search per table point. wanted: (constraint, edge) -> points."""
    swing = kit_levels(kit.header()).swing
    searches = []
    for (constraint, edge), points in wanted.items():
        low, high = start_bracket(card, constraint, edge, kit)
        low, high = round(low, 6), round(high, 6)
        # The reference of every point with one related slew is simulated once, at the greatest
        # constrained slew, whose related edge comes latest: the reference delay drifts down as
        # the flop settles, so a shared limit is never looser than a point's own would be.
        greatest_slew = {}
        for constrained, related in points:
            greatest_slew[related] = max(greatest_slew.get(related, constrained), constrained)
        criterion = constraint.criterion_of(edge)
        for probe_name in constraint.probe_names(edge):
            probe = card.probes[probe_name]
            for point in points:
                far = far_point = None
                if NEEDS_REFERENCE[criterion] and criterion in OWN_REFERENCE:
                    far = far_offset(card, high, point[0], swing, point[1])
                elif NEEDS_REFERENCE[criterion]:
                    far_point = (greatest_slew[point[1]], point[1])
                    far = far_offset(card, high, far_point[0], swing)
                searches.append(Search(card, constraint, probe, edge, point, low, high, far,
                                       far_point))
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
