import io

import numpy as np
import pytest

from plover.cards import find_card
from plover.ccs import arc_currents, read_wave, wave_path
from plover.checks.ccs import (LEAD_NS, LEVELS, Units, crossing_times, playback_deck,
                               playback_figures, rebuild_current)
from plover.deck import NOMINAL, arc_deck, kit_levels
from plover.kit import Kit
from plover.runner import Runner

SLEW, LOAD = 0.0186, 0.0234        # first slew, a middle load of the grid
VDD = NOMINAL.vdd
UNITS = Units(1e-9, 1e-6, 1e-12)


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    kit = Kit()
    card = find_card("sg13g2_dfrbp_1", kit=kit)
    runner = Runner(kit, tmp_path_factory.mktemp("build"), jobs=2, progress=io.StringIO())
    decks = [arc_deck(card, case, [(SLEW, LOAD)], kit) for case in ("capture_one", "capture_zero")]
    results = runner.run(decks)
    assert all(result.ok for result in results)
    currents, failures = arc_currents(card, results, (SLEW,), (LOAD,), VDD, UNITS.current)
    assert failures == []
    return kit, runner, results, currents["CLK-Q"]


# The cut runs from 0.5 % of the swing, after any feed-through dip, to 99.5 %, so the load takes
# 0.99 of C times VDD.
def test_clock_to_q_rise_charge_by_hand(runs):
    _, _, _, vectors = runs
    vector = vectors["rise"][(SLEW, LOAD)]
    charge = vector.charge() * UNITS.current * UNITS.time
    assert charge == pytest.approx(LOAD * 1e-12 * VDD * 0.99, rel=0.003)
    fall = vectors["fall"][(SLEW, LOAD)].charge() * UNITS.current * UNITS.time
    assert fall == pytest.approx(-LOAD * 1e-12 * VDD * 0.99, rel=0.003)


def test_rising_output_current_is_positive_in_the_raw_waveform(runs):
    _, _, results, _ = runs
    wave = read_wave(wave_path(results[0], 0))
    rising = np.trapezoid(wave["i(vmq)"], wave["time"])
    assert rising > 0.9 * LOAD * 1e-12 * VDD


# Playback of the vector at its own grid point against the transistor run that made it. Rise
# and fall delays differ by far more than the bound, so a swapped edge fails.
def test_playback_at_a_grid_point_against_the_transistor_run(runs):
    kit, runner, results, vectors = runs
    levels = kit_levels(kit.header())
    thresholds = (levels.delay, levels.lower, levels.upper)
    played = {}
    direct = {}
    for result, edge in zip(results, ("rise", "fall")):
        values = result.values[0]
        direct[edge] = values["tmid_q"] - values["tin"]
        times = crossing_times(vectors[edge][(SLEW, LOAD)], edge, VDD, UNITS) * UNITS.time
        origin = LEAD_NS * 1e-9 - times[0]
        source = rebuild_current(times + origin, LEVELS, LOAD * 1e-12, VDD, edge)
        deck = playback_deck(f"playback test {edge}", [(source, LOAD * 1e-12, edge)], VDD,
                             thresholds)
        (played_result,) = runner.run([deck])
        assert played_result.ok
        played[edge] = playback_figures(played_result.values[0], edge, levels.derate)[0] - origin
    for edge in ("rise", "fall"):
        assert played[edge] == pytest.approx(direct[edge], rel=0.02, abs=2e-12), edge
    assert abs(direct["rise"] - direct["fall"]) > 2 * max(0.02 * direct["rise"], 2e-12)


# At 300 fF the output must reach its rail within the init steps of the card, or the measured
# edge starts early (with 1.5 ns steps Q stood 2 % short and the fall delay was 2.3 % short).
def test_output_is_at_its_rail_when_the_measured_edge_starts(tmp_path):
    kit = Kit()
    card = find_card("sg13g2_dfrbp_1", kit=kit)
    runner = Runner(kit, tmp_path, jobs=1, progress=io.StringIO())
    deck = arc_deck(card, "capture_zero", [(SLEW, 0.3)], kit)
    (result,) = runner.run([deck])
    wave = read_wave(wave_path(result, 0))
    level = np.interp(deck.points[0]["tedge"], wave["time"], wave["v(q)"])
    assert abs(level - VDD) <= 0.005 * VDD


# Init steps far too short for 300 fF leave Q short of its rail when the measured edge comes;
# the point then fails and no delay or slew is taken from it.
def test_output_that_has_not_settled_fails_the_point(tmp_path):
    from dataclasses import replace

    from plover.measure import edge_figures

    kit = Kit()
    card = replace(find_card("sg13g2_dfrbp_1", kit=kit), least_step_ns=1.0, step_ns_per_pf=0.1)
    runner = Runner(kit, tmp_path, jobs=1, progress=io.StringIO())
    (result,) = runner.run([arc_deck(card, "capture_zero", [(SLEW, 0.3)], kit)])
    assert result.ok
    figures, problem = edge_figures(result.values[0], "Q", "fall", VDD)
    assert figures is None and "not settled" in problem
    assert result.values[0]["vstart_q"] < 0.9 * VDD


# Slews on the smallest load against the same deck with a 1 ps step. With ngspice's default step
# control the Q_N rise slew at 1 fF came out 1.7 ps long, and the vectors drawn from such a run
# played back 2 ps off it.
def test_small_load_slew_against_a_fine_step(tmp_path):
    from dataclasses import replace

    from plover.measure import edge_figures

    kit = Kit()
    card = find_card("sg13g2_dfrbp_1", kit=kit)
    runner = Runner(kit, tmp_path, jobs=2, progress=io.StringIO())
    deck = arc_deck(card, "capture_zero", [(0.3294, 0.001)], kit)
    line = "tran 1e-11 $&tstop 0 1e-11"
    assert line in deck.text
    fine = replace(deck, name=deck.name + ".fine", text=deck.text.replace(
        line, "tran 1e-12 $&tstop 0 1e-12"))
    results = runner.run([deck, fine])
    assert all(result.ok for result in results)
    for pin, edge in (("Q_N", "rise"), ("Q", "fall")):
        (delay, slew), (fine_delay, fine_slew) = [
            edge_figures(result.values[0], pin, edge, VDD)[0] for result in results]
        assert slew == pytest.approx(fine_slew, abs=0.0006), pin
        assert delay == pytest.approx(fine_delay, abs=0.0006), pin


# Init steps are longer on a heavier load, so the vectors of one table come from runs whose
# measured edge starts at different times. Their times count from that start, so every vector
# at one slew has the same reference_time, the input's 50 % point of a ramp of slew / 0.6.
# OpenSTA read vectors on the runs' own time axes as edges up to 7.7 ns early.
def test_vectors_of_one_table_share_one_time_axis(tmp_path):
    kit = Kit()
    card = find_card("sg13g2_dfrbp_1", kit=kit)
    runner = Runner(kit, tmp_path, jobs=2, progress=io.StringIO())
    loads = (0.001, 0.3)
    assert card.init_step(loads[0]) != card.init_step(loads[1])
    results = runner.run([arc_deck(card, "capture_one", [(SLEW, load) for load in loads], kit)])
    currents, failures = arc_currents(card, results, (SLEW,), loads, VDD, UNITS.current)
    assert failures == []
    references = [currents["CLK-Q"]["rise"][(SLEW, load)].reference_time for load in loads]
    assert references == pytest.approx([0.5 * SLEW / 0.6] * 2, abs=1e-5)
