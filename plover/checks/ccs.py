import csv
import itertools
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from plover.ccs import CcsError, Vector, edge_points, read_wave, unit_scale, wave_path
from plover.deck import NOMINAL, Deck, kit_levels, number, render, spice_name
from plover.liberty.reader import load_farads, read_library
from plover.liberty.tables import timing_names
from plover.measure import case_decks, cell_grid, edge_figures
from plover.probes import DELAY_FLOOR_NS, DELAY_SHARE, allowed, direct_runs, offgrid_points
from plover.table import TableError, bracket

CHARGE_SHARE = 0.03                # vector integral against load charge
LEVELS = np.round(np.arange(0, 50) * 0.02, 6)   # shares of the swing where playback times are taken
STEP_EDGE = 1e-14                  # rise time of each step of a played-back current, s
LEAK = "1e15"                      # ohm, keeps every playback node tied to ground
PLAYBACK_STEP = 1e-12              # maximum time step of the playback transient, s
LEAD_NS = 0.2                      # playback starts this long before the earliest current


@dataclass
class ChargeRow:
    cell: str
    arc: str
    edge: str
    slew: float
    load: float
    charge: float                  # pC, integral of the vector
    expected: float                # pC, load times the voltage it covers

    @property
    def error(self):
        return abs(self.charge - self.expected) / abs(self.expected)

    @property
    def passed(self):
        return self.error <= CHARGE_SHARE


@dataclass
class PlaybackRow:
    cell: str
    arc: str
    edge: str
    figure: str                    # "delay" or "slew"
    slew: float
    load: float
    playback: float                # ns
    direct: float                  # ns, transistor run

    @property
    def error(self):
        return abs(self.playback - self.direct)

    @property
    def bound(self):
        return allowed(self.direct, DELAY_SHARE, DELAY_FLOOR_NS)

    @property
    def passed(self):
        return self.error <= self.bound


def worst(rows, ratio):
    """The row whose ratio is largest; None for no rows."""
    best = None
    for row in rows:
        if best is None or ratio(row) > ratio(best):
            best = row
    return best


def charge_ratio(row):
    return row.error / CHARGE_SHARE


def playback_ratio(row):
    return row.error / row.bound


def by_arc(rows):
    grouped = {}
    for row in rows:
        grouped.setdefault((row.cell, row.arc, row.edge), []).append(row)
    return dict(sorted(grouped.items()))


# READING THE LIBRARY
@dataclass
class Units:
    time: float                    # s per time unit
    current: float                 # A per current unit
    capacitance: float             # F per capacitive load unit


def read_vector(group):
    """A Vector from a vector group, with one slew and one load."""
    index_1 = group.numbers("index_1")
    index_2 = group.numbers("index_2")
    if len(index_1) != 1 or len(index_2) != 1:
        raise group.error(f"{len(index_1)} slews and {len(index_2)} loads, not one each")
    times = np.array(group.numbers("index_3"))
    values = np.array([value for row in group.rows("values") for value in row], dtype=float)
    vector = Vector(index_1[0], index_2[0], group.number("reference_time"), times, values)
    try:
        vector.charge()
    except CcsError as error:
        raise group.error(str(error)) from None
    return vector


def library_vectors(path):
    """Units, and cell -> {(arc name, edge): {(slew, load): Vector}} from a written library."""
    library = read_library(path)
    try:
        units = Units(unit_scale(library.text("time_unit"), "s"),
                      unit_scale(library.text("current_unit"), "A"), load_farads(library))
    except CcsError as error:
        raise library.error(str(error)) from None
    found = {}
    for cell in library.groups_of("cell"):
        arcs = found.setdefault(cell.name, {})
        for pin in cell.groups_of("pin"):
            timings = pin.groups_of("timing")
            for timing, name in zip(timings, timing_names(pin.name, timings)):
                for edge in ("rise", "fall"):
                    for current in timing.groups_of(f"output_current_{edge}"):
                        vectors = arcs.setdefault((name, edge), {})
                        for group in current.groups_of("vector"):
                            vector = read_vector(group)
                            vectors[(vector.slew, vector.load)] = vector
    return units, found


# CHARGE
def expected_charge(path, pin, vector, units, offset=0.0):
    """Load charge over the vector's span from the raw waveform, in pC. offset (s) is the time
    on the waveform's axis at which the vector's time axis starts.

    The load is a capacitor behind the zero-volt source whose current the vector holds, so the
    charge it took is its capacitance times the change of the output voltage over the span.
    This includes any feed-through excursion beyond the starting rail inside the span.
    """
    wave = read_wave(path)
    name = f"v({spice_name(pin)})"
    if name not in wave:
        raise CcsError(f"{path}: waveform has no {name}")
    start = vector.times[0] * units.time + offset
    end = vector.times[-1] * units.time + offset
    if start < wave["time"][0] or end > wave["time"][-1]:
        raise CcsError(f"{path}: vector lies outside the simulated window")
    change = np.interp(end, wave["time"], wave[name]) - np.interp(start, wave["time"], wave[name])
    return vector.load * units.capacitance * change * 1e12


def charge_rows(card, vectors, units, kit, runner, corner=NOMINAL):
    """Every vector of every arc of the card against its load charge, and problems."""
    slews, loads = cell_grid(card, kit, corner)
    points = list(itertools.product(slews, loads))
    results = runner.run(case_decks(card, kit, points, corner))
    problems = [f"{card.cell}: {failure.deck} point {failure.point}: {failure.message}"
                for result in results for failure in result.failures]
    rows = []
    for arc in card.arcs:
        if arc.left_out or arc.currents_left_out:
            continue
        for edge in arc.cases:
            listed = vectors.get((arc.name, edge))
            if not listed:
                problems.append(f"{card.cell} {arc.name}: no output_current_{edge}")
                continue
            extra = set(listed) - set(points)
            if extra:
                problems.append(f"{card.cell} {arc.name} {edge}: {len(extra)} vectors off the "
                                f"grid of {card.path.name}")
            chosen = edge_points(card, results, arc, edge, corner.vdd)
            for slew, load in points:
                where = f"{card.cell} {arc.name} {edge} at slew {slew:g} ns, load {load:g} pF"
                vector = listed.get((slew, load))
                if vector is None:
                    problems.append(f"{where}: no vector")
                    continue
                path = wave_path(*chosen[(slew, load)][1:]) if (slew, load) in chosen else None
                if path is None:
                    problems.append(f"{where}: the raw run of the vector is missing")
                    continue
                _, result, index = chosen[(slew, load)]
                try:
                    expected = expected_charge(path, arc.pin, vector, units,
                                               result.values[index]["tedge"])
                except CcsError as error:
                    problems.append(f"{where}: {error}")
                    continue
                if expected == 0:
                    problems.append(f"{where}: the output does not move over the vector")
                    continue
                charge = vector.charge() * units.current * units.time * 1e12
                rows.append(ChargeRow(card.cell, arc.name, edge, slew, load, charge, expected))
    return rows, problems


# PLAYBACK
def crossing_times(vector, edge, vdd, units, levels=LEVELS):
    """Times (time units, from reference_time) at which the vector's own load reaches each
    share of the swing, counted from the level at its first time point.

    The current is piecewise linear, so the voltage is piecewise quadratic and each crossing
    is solved exactly within its segment. Times are taken after the deepest point, so a
    feed-through dip before the edge is passed over.
    """
    sense = 1.0 if edge == "rise" else -1.0
    times = np.asarray(vector.times, dtype=float)
    scale = units.current * units.time / (vector.load * units.capacitance * vdd)
    current = sense * np.asarray(vector.values, dtype=float) * scale
    gaps = np.diff(times)
    share = np.concatenate(([0.0], np.cumsum((current[:-1] + current[1:]) / 2 * gaps)))
    lowest = int(np.argmin(share))
    found = []
    for level in levels:
        after = np.nonzero(share[lowest:] >= level)[0]
        if not len(after):
            raise CcsError(f"vector at {vector.slew:g}, {vector.load:g} never reaches "
                           f"{level * 100:g} % of the swing")
        index = lowest + int(after[0])
        if index == lowest:
            found.append(times[index])
            continue
        k = index - 1
        rest = level - share[k]
        slope = current[k]
        bend = (current[k + 1] - current[k]) / gaps[k]
        if abs(bend) * gaps[k] <= 1e-12 * max(abs(slope), 1e-300):
            step = rest / slope
        elif slope > 0:
            step = 2 * rest / (slope + np.sqrt(slope * slope + 2 * bend * rest))
        else:
            step = (-slope + np.sqrt(max(slope * slope + 2 * bend * rest, 0.0))) / bend
        found.append(times[k] + min(max(step, 0.0), gaps[k]))
    return np.array(found) - vector.reference_time


def interpolate_times(grid, slew, load):
    """Bilinear interpolation in slew and load of crossing times; grid: (slew, load) -> times."""
    slews = sorted({point[0] for point in grid})
    loads = sorted({point[1] for point in grid})
    if len(grid) != len(slews) * len(loads) or len(slews) < 2 or len(loads) < 2:
        raise CcsError(f"vectors do not form a full grid ({len(grid)} for {len(slews)} slews and "
                       f"{len(loads)} loads)")
    try:
        i = bracket(slews, slew)
        j = bracket(loads, load)
    except TableError as error:
        raise CcsError(str(error)) from None
    u = (slew - slews[i]) / (slews[i + 1] - slews[i])
    v = (load - loads[j]) / (loads[j + 1] - loads[j])
    return ((1 - u) * (1 - v) * grid[(slews[i], loads[j])]
            + u * (1 - v) * grid[(slews[i + 1], loads[j])]
            + (1 - u) * v * grid[(slews[i], loads[j + 1])]
            + u * v * grid[(slews[i + 1], loads[j + 1])])


def rebuild_current(times, levels, load_farad, vdd, edge):
    """PWL (s, A) of the current that moves load_farad through each level at its time.

    The current is constant between two levels, with steps STEP_EDGE long, so the voltage it
    makes on the load is the interpolated one at every level.
    """
    sense = 1.0 if edge == "rise" else -1.0
    if np.any(np.diff(times) <= 2 * STEP_EDGE):
        raise CcsError("interpolated crossing times do not increase")
    currents = sense * load_farad * vdd * np.diff(levels) / np.diff(times)
    points = [(times[0], 0.0)]
    for k, current in enumerate(currents):
        points.append((times[k] + STEP_EDGE, current))
        points.append((times[k + 1], current))
    points.append((times[-1] + STEP_EDGE, 0.0))
    return points


def playback_deck(name, sources, vdd, thresholds):
    """sources: per point (pwl points, load in F, edge); one transient for all of them."""
    nets = []
    meas = []
    stop = 0.0
    for k, (points, load, edge) in enumerate(sources):
        pwl = " ".join(f"{t:.12g} {current:.8g}" for t, current in points)
        start = 0.0 if edge == "rise" else vdd
        nets.append(f"I{k} 0 n{k} PWL({pwl})")
        nets.append(f"C{k} n{k} 0 {number(load)} IC={number(start)}")
        nets.append(f"R{k} n{k} 0 {LEAK}")
        stop = max(stop, points[-1][0])
        meas.append(f'echo "point = {k}"')
        for label, share in zip(("tmid", "tlow", "thigh"), thresholds):
            meas.append(f"meas tran {label}_{k} when v(n{k})={number(share * vdd)} {edge}=1")
            meas.append(f'echo "{label}[{k}] = $&{label}_{k}"')
    text = render("playback.sp", {"TITLE": name, "NETS": "\n".join(nets),
                                  "TSTEP": number(PLAYBACK_STEP), "TMAX": number(PLAYBACK_STEP),
                                  "TSTOP": number(stop * 1.05), "MEAS": "\n".join(meas)})
    return Deck(name, text, [{"index": k} for k in range(len(sources))], ("tmid", "tlow", "thigh"),
                meta={"cost": stop * len(sources)})


def playback_figures(values, edge, derate):
    """50 % crossing time and derated slew of one played-back point, in s."""
    if edge == "rise":
        slew = values["thigh"] - values["tlow"]
    else:
        slew = values["tlow"] - values["thigh"]
    return values["tmid"], slew * derate


def state_figures(card, results, arc, edge, vdd):
    """(slew, load) -> (delay, slew) in ns of the side state with the slowest delay, the state
    whose run a vector holds."""

    figures = {}
    for point, (_, result, index) in edge_points(card, results, arc, edge, vdd).items():
        found, _ = edge_figures(result.values[index], arc.pin, edge, vdd,
                                result.deck.meta["derate"])
        figures[point] = found
    return figures


def table_grid(vectors):
    slews = tuple(sorted({point[0] for point in vectors}))
    loads = tuple(sorted({point[1] for point in vectors}))
    return slews, loads


# The transistor figures are those of the side state with the slowest delay at each point, the
# state whose run a vector holds. The NLDM slew table takes the slowest slew of any state, which
# on the clear arc can be another state than the one a single current waveform can stand for.
def playback_rows(card, vectors, units, kit, runner, corner=NOMINAL):
    """Played-back delay and slew at the unseen points of every arc, against transistor runs."""
    levels = kit_levels(kit.header())
    thresholds = (levels.delay, levels.lower, levels.upper)
    vdd = corner.vdd
    problems = []
    plans = []
    for arc in card.arcs:
        if arc.left_out or arc.currents_left_out:
            continue
        for edge in arc.cases:
            listed = vectors.get((arc.name, edge))
            if not listed:
                problems.append(f"{card.cell} {arc.name}: no output_current_{edge}")
                continue
            plans.append((arc, edge, listed))

    points = sorted({point for _, _, listed in plans
                     for point in offgrid_points(*table_grid(listed))})
    results = direct_runs(card, kit, runner, points, corner)
    problems += [f"{card.cell}: {failure.deck} point {failure.point}: {failure.message}"
                 for result in results for failure in result.failures]

    decks = []
    placed = []
    for arc, edge, listed in plans:
        try:
            grid = {point: crossing_times(vector, edge, vdd, units)
                    for point, vector in listed.items()}
        except CcsError as error:
            problems.append(f"{card.cell} {arc.name} {edge}: {error}")
            continue
        sources = []
        targets = offgrid_points(*table_grid(listed))
        for slew, load in targets:
            try:
                times = interpolate_times(grid, slew, load) * units.time
            except CcsError as error:
                problems.append(f"{card.cell} {arc.name} {edge} at {slew:g}, {load:g}: {error}")
                continue
            sources.append(((slew, load), times))
        if not sources:
            continue
        # Every waveform is placed so that its reference time falls at the same instant.
        origin = LEAD_NS * 1e-9 - min(times[0] for _, times in sources)
        try:
            built = [(rebuild_current(times + origin, LEVELS, load * units.capacitance, vdd,
                                      edge), load * units.capacitance, edge)
                     for (slew, load), times in sources]
        except CcsError as error:
            problems.append(f"{card.cell} {arc.name} {edge}: {error}")
            continue
        name = f"{card.cell}.playback_{arc.name}_{edge}.{corner.name}"
        decks.append(playback_deck(name, built, vdd, thresholds))
        placed.append((arc, edge, [point for point, _ in sources], origin))

    rows = []
    for result, (arc, edge, targets, origin) in zip(runner.run(decks), placed):
        figures = state_figures(card, results, arc, edge, vdd)
        for failure in result.failures:
            problems.append(f"{card.cell} {arc.name} {edge}: playback deck {failure.deck} point "
                            f"{failure.point}: {failure.message}")
        for (slew, load), values in zip(targets, result.values):
            if values is None:
                continue
            delay, slew_time = playback_figures(values, edge, levels.derate)
            direct = figures.get((slew, load))
            if direct is None:
                problems.append(f"{card.cell} {arc.name} {edge} at {slew:g}, {load:g}: no "
                                f"transistor run")
                continue
            for figure, played, measured in (("delay", delay - origin, direct[0]),
                                             ("slew", slew_time, direct[1])):
                rows.append(PlaybackRow(card.cell, arc.name, edge, figure, slew, load,
                                        played * 1e9, measured))
    return rows, problems


# REPORTS
def write_charge_report(path, rows):
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["cell", "arc", "edge", "slew_ns", "load_pf", "vector_pc", "load_pc",
                         "error_share", "bound_share"])
        for row in rows:
            writer.writerow([row.cell, row.arc, row.edge, f"{row.slew:.6g}", f"{row.load:.6g}",
                             f"{row.charge:.6g}", f"{row.expected:.6g}", f"{row.error:.6g}",
                             f"{CHARGE_SHARE:g}"])


def write_playback_report(path, rows):
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["cell", "arc", "edge", "figure", "slew_ns", "load_pf", "playback_ns",
                         "direct_ns", "error_ns", "bound_ns"])
        for row in rows:
            writer.writerow([row.cell, row.arc, row.edge, row.figure, f"{row.slew:.6g}",
                             f"{row.load:.6g}", f"{row.playback:.6g}", f"{row.direct:.6g}",
                             f"{row.error:.6g}", f"{row.bound:.6g}"])


def summary(rows, check, title, run):
    if check == "charge":
        head = ["| Cell | Arc | Edge | Vectors | Worst error | At slew, load | Bound | Result |",
                "|---|---|---|---|---|---|---|---|"]
    else:
        head = ["| Cell | Arc | Edge | Points | Worst error | Figure | At slew, load | Bound | "
                "Result |", "|---|---|---|---|---|---|---|---|---|"]
    lines = [f"# {title}", "", run, ""] + head
    for key, group in by_arc(rows).items():
        if check == "charge":
            row = worst(group, charge_ratio)
            result = "pass" if row.passed else "miss"
            lines.append(f"| {' | '.join(key)} | {len(group)} | {row.error * 100:.2f} % | "
                         f"{row.slew:g} ns, {row.load:g} pF | {CHARGE_SHARE * 100:g} % | "
                         f"{result} |")
        else:
            row = worst(group, playback_ratio)
            result = "pass" if row.passed else "miss"
            points = len({(item.slew, item.load) for item in group})
            lines.append(f"| {' | '.join(key)} | {points} | {row.error * 1000:.2f} ps "
                         f"({row.error / abs(row.direct) * 100:.2f} %) | {row.figure} | "
                         f"{row.slew:g} ns, {row.load:g} pF | {row.bound * 1000:.2f} ps | "
                         f"{result} |")
    return "\n".join(lines) + "\n"
