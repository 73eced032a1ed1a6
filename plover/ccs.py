import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from plover.deck import spice_name
from plover.measure import edge_figures
from plover.runner import Failure

MOVE_SHARE = 0.005                 # the cut starts once the output has moved by this much
COVERED_SHARE = 0.995              # and ends once it has covered this much of the swing
TAIL_SHARE = 0.99                  # or where its current turns back after this much
START_SHARE = 0.05                 # an edge may start this far from its rail, not farther
MAX_POINTS = 30                    # time points per vector
UNIT_PREFIXES = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12}


class CcsError(Exception):
    pass


@dataclass
class Vector:
    slew: float                    # index_1, ns
    load: float                    # index_2, pF
    reference_time: float          # ns, on the axis of times
    times: np.ndarray              # index_3, ns
    values: np.ndarray             # current in the library's current_unit

    def charge(self):
        """Integral of the vector in current_unit times ns."""
        return vector_charge(self.times, self.values)


def vector_charge(times, values):
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if times.ndim != 1 or len(times) < 2 or times.shape != values.shape:
        raise CcsError(f"vector has {times.size} times and {values.size} values")
    if not np.all(np.isfinite(times)) or not np.all(np.isfinite(values)):
        raise CcsError("vector holds a non-finite number")
    if np.any(np.diff(times) <= 0):
        raise CcsError("vector times do not increase")
    return float(np.trapezoid(values, times))


def unit_scale(text, unit):
    """Size of a Liberty unit such as "1uA" in base units (A for unit "A")."""
    match = re.fullmatch(r"\s*(\d+(?:\.\d*)?)\s*([a-z]?)" + unit + r"\s*", str(text).strip('"'))
    if not match or match.group(2) not in UNIT_PREFIXES:
        raise CcsError(f"unit '{text}' is not a multiple of {unit}")
    return float(match.group(1)) * UNIT_PREFIXES[match.group(2)]


# WAVEFORM FILES
def read_wave(path):
    """Columns of an ngspice wrdata file with one time scale and a header, by vector name."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise CcsError(f"{path}: {error.strerror or error}") from None
    names = lines[0].split() if lines else []
    if not names or names[0] != "time" or len(lines) < 3:
        raise CcsError(f"{path}: no header starting with time, or fewer than two rows")
    try:
        data = np.loadtxt(lines[1:], ndmin=2)
    except ValueError as error:
        raise CcsError(f"{path}: {error}") from None
    if data.shape[1] != len(names):
        raise CcsError(f"{path}: header {names} does not fit {data.shape[1]} columns "
                       f"of {len(data)} rows")
    if not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) <= 0):
        raise CcsError(f"{path}: time does not increase or a value is not finite")
    return {name: data[:, column] for column, name in enumerate(names)}


# ngspice gives the current through VM<out> from the output node into its load, which is
# positive while the output rises. Liberty wants exactly that sign, so it is kept.
def load_current(wave, pin):
    name = f"i(vm{spice_name(pin)})"
    if name not in wave:
        raise CcsError(f"waveform has no {name}")
    return wave[name]


# CUTTING
def crossing(time, values, index, level):
    """Instant between samples index-1 and index at which values pass level."""
    t0, t1 = time[index - 1], time[index]
    v0, v1 = values[index - 1], values[index]
    return t0 + (level - v0) / (v1 - v0) * (t1 - t0)


def cut(time, voltage, current, edge, vdd, after):
    """Times and currents of one output edge, from 0.5 % to 99.5 % of the swing.

    The edge starts at the last instant before the 99.5 % crossing at which the output is
    still within 0.5 % of its starting rail, so a feed-through dip beyond that rail is left
    out. OpenSTA's prima integrates each vector from 0 V at its first point into a voltage
    axis that must run one way, and a dip made that axis run backwards (Design review, row K4).
    """
    sense = 1.0 if edge == "rise" else -1.0
    time = np.asarray(time, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    current = np.asarray(current, dtype=float)
    first = int(np.searchsorted(time, after))
    if first >= len(time) - 1:
        raise CcsError(f"waveform ends before {after:.4g} s")
    first = max(first, 1)
    progress = sense * voltage / vdd + (0.0 if edge == "rise" else 1.0)

    reached = np.nonzero(progress[first:] >= COVERED_SHARE)[0]
    if not len(reached):
        raise CcsError(f"output never covers {COVERED_SHARE * 100:g} % of the swing")
    end_index = first + int(reached[0])
    # An output that has not reached its rail when the edge starts (the arc decks leave about
    # 2 % at 300 fF) is cut from its own lowest level, and the charge check sees the same level.
    base = max(0.0, float(np.min(progress[first - 1:end_index])))
    if base >= START_SHARE:
        raise CcsError(f"output starts {base * 100:.3g} % of the swing away from its rail")
    still = np.nonzero(progress[first - 1:end_index] < base + MOVE_SHARE)[0]
    index = first + int(still[-1])
    start = crossing(time, progress, index, base + MOVE_SHARE)
    start_current = np.interp(start, time, current)

    end = crossing(time, progress, end_index, COVERED_SHARE)
    end_current = np.interp(end, time, current)
    inner = slice(index, end_index)
    times = np.concatenate(([start], time[inner], [end]))
    currents = np.concatenate(([start_current], current[inner], [end_current]))
    if np.any(np.diff(times) <= 0):
        raise CcsError("cut waveform has repeated times")

    # A neighbouring output that switches as this one reaches its rail can push current back
    # into it, so the vector ends at the last sample before the current turns back once the
    # output has covered TAIL_SHARE of its swing (Design review, row A8).
    turned = np.nonzero(sense * currents <= 0)[0]
    if len(turned) and turned[0] > 1:
        last = int(turned[0]) - 1
        if np.interp(times[last], time, progress) >= TAIL_SHARE:
            times, currents = times[:last + 1], currents[:last + 1]
    return times, currents


def against_edge(times, currents, edge):
    """Time of the first current that opposes the edge or is zero, or None."""
    sense = 1.0 if edge == "rise" else -1.0
    wrong = np.nonzero(sense * np.asarray(currents, dtype=float) <= 0)[0]
    return None if not len(wrong) else float(np.asarray(times)[wrong[0]])


# SIMPLIFICATION
def trapezoid_weights(times):
    gaps = np.diff(times)
    weights = np.zeros(len(times))
    weights[:-1] += gaps / 2
    weights[1:] += gaps / 2
    return weights


def simplify(times, currents, limit=MAX_POINTS):
    """At most `limit` points of the waveform, with its trapezoid integral kept.

    Points are added where the piecewise-linear fit misses the waveform most, starting from
    both ends. The charge is then restored exactly by one correction of the inner values along
    their trapezoid weights: the integral is linear in the values, so adding
    (Q - Q') w / (w . w) to them adds exactly Q - Q' to it. The end values stay as cut.
    """
    times = np.asarray(times, dtype=float)
    currents = np.asarray(currents, dtype=float)
    if len(times) <= limit:
        return times.copy(), currents.copy()
    if limit < 3:
        raise CcsError(f"cannot keep the charge with {limit} points")

    kept = [0, len(times) - 1]
    while len(kept) < limit:
        fit = np.interp(times, times[kept], currents[kept])
        miss = np.abs(currents - fit)
        worst = int(np.argmax(miss))
        if miss[worst] == 0:
            break
        kept = sorted(kept + [worst])
    reduced_times = times[kept]
    reduced = currents[kept].copy()

    inner = trapezoid_weights(reduced_times)
    inner[0] = inner[-1] = 0.0
    if not np.any(inner):
        raise CcsError("no inner point to carry the charge")
    wanted = np.trapezoid(currents, times)
    reduced += (wanted - np.trapezoid(reduced, reduced_times)) * inner / np.dot(inner, inner)
    return reduced_times, reduced


# VECTORS OF ONE CELL
def slowest_state(candidates):
    """The (delay, ...) entry with the largest delay, the side state whose delay is written."""
    return max(candidates, key=lambda candidate: candidate[0])


def fit_vector(path, pin, edge, vdd, slew, load, tin, tedge, current_unit):
    """One vector from one point's waveform file; times in ns from the start of the measured
    edge at tedge, current in current_unit.

    The init steps before the edge are longer on heavier loads, so the times are taken from the
    edge's start, which puts every vector of a table on one time axis as OpenSTA expects.
    """
    wave = read_wave(path)
    name = f"v({spice_name(pin)})"
    if name not in wave:
        raise CcsError(f"{path}: waveform has no {name}")
    times, currents = cut(wave["time"], wave[name], load_current(wave, pin), edge, vdd, tedge)
    times, currents = simplify(times, currents)
    opposed = against_edge(times, currents, edge)
    if opposed is not None:
        raise CcsError(f"{path}: current at {opposed * 1e9:.4f} ns does not carry the {edge} "
                       f"edge's sign")
    return Vector(slew, load, (tin - tedge) * 1e9, (times - tedge) * 1e9, currents / current_unit)


def edge_points(card, results, arc, edge, vdd):
    """(slew, load) -> (delay, result, point index) of the slowest side state, for every point
    where each side state of the arc's cases has a clean run."""

    names = arc.case_names(edge)
    found = {}
    for result in results:
        meta = result.deck.meta
        if meta["card"] != card.cell or meta["case"] not in names:
            continue
        for index, (point, values) in enumerate(zip(result.deck.points, result.values)):
            if values is None:
                continue
            figures, problem = edge_figures(values, arc.pin, edge, vdd, meta["derate"])
            if problem is None:
                found.setdefault((point["slew"], point["load"]), []).append(
                    (figures[0], result, index))
    nsides = card.side_count(names)
    return {point: slowest_state(candidates) for point, candidates in found.items()
            if len(candidates) == nsides}


def wave_path(result, index):
    """The waveform file of one point in its cache entry, or None when the run left none."""
    name = result.deck.point_files.format(index)
    path = result.files.get(name)
    return path if path is not None and path.is_file() else None


def arc_currents(card, results, slews, loads, vdd, current_unit):
    """arc name -> {edge: {(slew, load): Vector}} for every arc of the card, and failures.

    Where an arc has several side states, the vector comes from the state with the slowest
    delay at that point, the one whose delay is written.
    """
    currents = {}
    failures = []
    for arc in card.arcs:
        for edge in arc.cases:
            chosen = edge_points(card, results, arc, edge, vdd)
            vectors = {}
            for slew in slews:
                for load in loads:
                    if (slew, load) not in chosen:
                        continue
                    _, result, index = chosen[(slew, load)]
                    path = wave_path(result, index)
                    where = f"{arc.name} {edge} at slew {slew:g} ns, load {load:g} pF"
                    # A default group takes the run of one of its arcs at each point, and that
                    # arc reports the run's failures.
                    if path is None:
                        if not arc.default:
                            failures.append(Failure(result.deck.name, result.key, index,
                                                    f"{where}: no waveform file"))
                        continue
                    try:
                        vectors[(slew, load)] = fit_vector(
                            path, arc.pin, edge, vdd, slew, load, result.values[index]["tin"],
                            result.values[index]["tedge"], current_unit)
                    except CcsError as error:
                        if not arc.default:
                            failures.append(Failure(result.deck.name, result.key, index,
                                                    f"{where}: {error}"))
            if len(vectors) == len(slews) * len(loads):
                currents.setdefault(arc.name, {})[edge] = vectors
    return currents, failures
