import io
from dataclasses import replace

import pytest

from plover.cards import find_card
from plover.checks.ccs import (LEAD_NS, LEVELS, crossing_times, interpolate_times,
                               library_vectors, playback_deck, playback_figures,
                               rebuild_current)
from plover.deck import NOMINAL, kit_levels
from plover.kit import Kit
from plover.liberty.tables import library_tables
from plover.probes import allowed
from plover.runner import Runner
from tests.spice import NOMINAL_LIBRARY, run_case
from tests.test_receiver_states import levels

# Internal nodes of sg13g2_sdfbbp_1 that float in some states keep the level their history left.
# Each deck here is written apart from the templates and reaches the state of a card's probe or
# case by another path.
PUSHOUT = 1.1                      # the edge criterion: 10 % over the reference delay
SETTLED_V = 0.12                   # within 10 % of the rail at the end of the window
BOUND_NS = 0.003                   # setup and hold within 3 ps of a direct run


# HOLD OF A RISING SCE AFTER A SCAN-PATH LOAD
# After a one is shifted in with SCD high and SCE falls, the node between the pull-ups of SCD and
# SCEb (net2) floats low. The flop must still capture D at the written hold, and must fail 3 ps
# earlier, or the table is more than 3 ps from the limit of this history.
def test_hold_of_a_rising_sce_after_a_scan_load(tmp_path):
    table = library_tables(NOMINAL_LIBRARY, constraints=True)["sg13g2_sdfbbp_1"][
        ("CLK-SCE hold_rising", "rise_constraint")]
    written = table.lookup(0.0186, 0.0186)
    direct = run_case("sdfbbp_1_sce_hold_scan.sp", tmp_path, written=f"{written}n",
                      tighter=f"{written - BOUND_NS}n")
    limit = PUSHOUT * direct["reference_delay"]
    assert direct["reference_end"] < SETTLED_V
    assert direct["written_end"] < SETTLED_V and direct["written_delay"] <= limit, \
        f"hold {written * 1e3:.2f} ps: Q after {direct['written_delay'] * 1e12:.1f} ps, " \
        f"limit {limit * 1e12:.1f} ps"
    assert direct["tighter_end"] > SETTLED_V or direct["tighter_delay"] > limit


# PRESET WITH CLEAR HELD, AFTER AN EARLIER PRESET
# Starting with both asynchronous inputs asserted leaves net8 and net14 of the slave lower than a
# start with SET_B high, and Q rises more slowly when SET_B falls again.
@pytest.fixture(scope="module")
def preset_history(tmp_path_factory):
    return run_case("sdfbbp_1_preset_history.sp", tmp_path_factory.mktemp("preset_history"))


@pytest.mark.parametrize("point, instance", [((1.5741, 0.0017), "a"), ((2.1963, 0.0031), "b")])
@pytest.mark.parametrize("kind, figure", [("cell_rise", "delay"), ("rise_transition", "slew")])
def test_preset_with_clear_held_after_an_earlier_preset(preset_history, point, instance, kind,
                                                         figure):
    tables = library_tables(NOMINAL_LIBRARY)["sg13g2_sdfbbp_1"]
    direct = preset_history[f"{instance}_{figure}"] * 1e9
    written = tables[("SET_B-Q@!RESET_B&CLK", kind)].lookup(*point)
    assert abs(written - direct) <= max(0.05 * direct, 0.002), \
        f"{kind} at {point}: table {written * 1e3:.2f} ps, direct {direct * 1e3:.2f} ps"


# CURRENT VECTORS OF PRESET WITH CLEAR HELD
# The group of SET_B to Q under !RESET_B&CLK holds at each point the slower of the card's two
# histories, preset first and cleared first. Its vectors, interpolated to a point off the grid,
# must play back the run of the history with the slower delay at that point, within the accuracy
# bound of unseen points in delay and in slew. There the case deck's two histories give Q slews
# 2.39 ps apart (35.81 ps and 33.42 ps), more than the 2 ps bound.
VECTOR_POINT = (1.4704, 0.0019333)
VECTOR_HISTORIES = ("p", "c")


@pytest.fixture(scope="module")
def preset_vector_runs(tmp_path_factory):
    return run_case("sdfbbp_1_preset_vectors.sp", tmp_path_factory.mktemp("preset_vectors"))


def preset_vector_problems(library, runs, folder):
    units, found = library_vectors(library)
    vectors = found.get("sg13g2_sdfbbp_1", {}).get(("SET_B-Q@!RESET_B&CLK", "rise"))
    if not vectors:
        return ["SET_B-Q@!RESET_B&CLK carries no output_current_rise"]
    slowest = max(VECTOR_HISTORIES, key=lambda name: runs[f"{name}_delay"])
    direct = {"delay": runs[f"{slowest}_delay"] * 1e9, "slew": runs[f"{slowest}_slew"] * 1e9}

    kit = Kit()
    trip = kit_levels(kit.header())
    slew, load = VECTOR_POINT
    grid = {point: crossing_times(vector, "rise", NOMINAL.vdd, units)
            for point, vector in vectors.items()}
    times = interpolate_times(grid, slew, load) * units.time
    origin = LEAD_NS * 1e-9 - times[0]
    farads = load * units.capacitance
    source = rebuild_current(times + origin, LEVELS, farads, NOMINAL.vdd, "rise")
    deck = playback_deck("playback of SET_B-Q@!RESET_B&CLK", [(source, farads, "rise")],
                         NOMINAL.vdd, (trip.delay, trip.lower, trip.upper))
    (result,) = Runner(kit, folder, jobs=1, progress=io.StringIO()).run([deck])
    if not result.ok:
        return [f"playback deck: {failure.message}" for failure in result.failures]
    delay, slew_time = playback_figures(result.values[0], "rise", trip.derate)
    played = {"delay": (delay - origin) * 1e9, "slew": slew_time * 1e9}
    return [f"{figure} at {VECTOR_POINT}: playback {played[figure] * 1e3:.2f} ps, {slowest} run "
            f"{direct[figure] * 1e3:.2f} ps"
            for figure in ("delay", "slew")
            if abs(played[figure] - direct[figure]) > allowed(direct[figure])]


@pytest.mark.xfail(strict=True, reason="the group carries no vectors: they missed the playback "
                   "check (signoff/pending, row plover:ccs:history_vectors; Design review, row D5)")
def test_preset_with_clear_held_vectors_play_back_the_slower_history(preset_vector_runs,
                                                                    tmp_path):
    assert preset_vector_problems(NOMINAL_LIBRARY, preset_vector_runs, tmp_path) == []


def test_the_histories_of_the_vector_point_differ_in_slew_by_more_than_the_bound(
        preset_vector_runs):
    slews = [preset_vector_runs[f"{name}_slew"] * 1e9 for name in VECTOR_HISTORIES]
    assert max(slews) - min(slews) > allowed(max(slews))


# PARTNER PROBES OF THE SCAN MUX
# Every probe of D, SCD and SCE names a partner on the same edge that reaches the same input
# levels by another history (named _by_scan or _by_d), so the written table is the greater limit
# of both. Only the data input that SCE leaves unselected may end at another level.
SCAN_MUX_PINS = ("D", "SCD", "SCE")


def partner_problems(card):
    problems = []
    for constraint in card.constraints:
        if constraint.pin not in SCAN_MUX_PINS:
            continue
        for edge in constraint.probes:
            names = constraint.probe_names(edge)
            for name in (n for n in names if "_by_" not in n):
                partners = [n for n in names if n.startswith(f"{name}_by_")]
                if not partners:
                    problems.append(f"{constraint.name} {edge}: {name} has no partner")
                for partner in partners:
                    base = levels(card, card.probes[name].init)
                    other = levels(card, card.probes[partner].init)
                    unselected = "SCD" if base["SCE"] == 0 else "D"
                    moved = sorted(pin for pin in base
                                   if base[pin] != other[pin] and pin != unselected)
                    if moved or card.probes[name].init == card.probes[partner].init:
                        problems.append(f"{constraint.name} {edge}: {partner} ends with "
                                        f"{moved} moved or repeats the history of {name}")
    return problems


def test_every_scan_mux_probe_has_a_partner_history():
    card = find_card("sg13g2_sdfbbp_1", kit=Kit())
    assert partner_problems(card) == []


def test_a_probe_without_a_partner_is_found():
    card = find_card("sg13g2_sdfbbp_1", kit=Kit())
    constraints = [replace(c, probes={**c.probes, "rise": "d_setup_one"})
                   if c.name == "CLK-D setup_rising" else c for c in card.constraints]
    assert partner_problems(replace(card, constraints=constraints)) == \
        ["CLK-D setup_rising rise: d_setup_one has no partner"]


def test_a_partner_that_ends_elsewhere_is_found():
    card = find_card("sg13g2_sdfbbp_1", kit=Kit())
    probe = card.probes["sce_hold_rise_d1_by_scan"]
    moved = replace(probe, init=probe.init + ({"D": 0},))
    problems = partner_problems(replace(card, probes={**card.probes, probe.name: moved}))
    assert problems == ["CLK-SCE hold_rising rise: sce_hold_rise_d1_by_scan ends with ['D'] "
                        "moved or repeats the history of sce_hold_rise_d1"]
