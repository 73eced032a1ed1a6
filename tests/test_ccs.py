import subprocess

import numpy as np
import pytest

from plover.ccs import (MAX_POINTS, MOVE_SHARE, TAIL_SHARE, CcsError, Vector, against_edge,
                        cut, slowest_state, simplify, unit_scale, vector_charge)
from plover.checks.ccs import (LEVELS, ChargeRow, PlaybackRow, Units, charge_ratio,
                               crossing_times, interpolate_times, library_vectors,
                               playback_ratio, rebuild_current, worst)
from plover.liberty.reader import LibertyError

VDD = 1.2
UNITS = Units(1e-9, 1e-6, 1e-12)   # ns, uA, pF


# CHARGE OF A VECTOR
def test_triangle_charge():
    # 0 to 10 uA over 1 ns and back to 0 over 2 ns: half of 10 uA times 3 ns
    assert vector_charge([1.0, 2.0, 4.0], [0.0, 10.0, 0.0]) == pytest.approx(15.0)


@pytest.mark.parametrize("times, values", [
    ([1.0, 2.0], [0.0, 10.0, 0.0]),          # a time point missing
    ([], []),                                # no time axis
    ([1.0, 3.0, 2.0], [0.0, 10.0, 0.0]),     # not increasing
    ([1.0, 1.0, 2.0], [0.0, 10.0, 0.0]),     # repeated
    ([1.0, 2.0, np.nan], [0.0, 10.0, 0.0]),
])
def test_bad_time_axis_fails(times, values):
    with pytest.raises(CcsError):
        vector_charge(times, values)


@pytest.mark.parametrize("text, scale", [("1uA", 1e-6), ('"1mA"', 1e-3), ("1A", 1.0),
                                         ("1ns", None), ("1kA", None), ("uA", None)])
def test_current_unit(text, scale):
    if scale is None:
        with pytest.raises(CcsError):
            unit_scale(text, "A")
    else:
        assert unit_scale(text, "A") == scale


# CUTTING
def ramp(progress, edge="rise", load=0.01e-12):
    """Waveform through the given shares of the swing, one sample per 10 ps from 1 ns."""
    time = 1e-9 + 1e-11 * np.arange(len(progress))
    progress = np.asarray(progress, dtype=float)
    voltage = VDD * (progress if edge == "rise" else 1 - progress)
    current = np.gradient(voltage, time) * load
    return time, voltage, current


def test_cut_limits_just_inside_and_outside():
    shares = [0.0, 0.0, 0.00499, 0.00501, 0.5, 0.9949, 0.9951, 1.0]
    for edge in ("rise", "fall"):
        time, voltage, current = ramp(shares, edge)
        times, currents = cut(time, voltage, current, edge, VDD, 1e-9)
        # the 0.501 % sample is inside and the 0.499 % one outside, likewise at 99.5 %
        assert times[1] == time[3] and times[0] == pytest.approx(time[2] + 0.5e-11)
        assert times[-2] == time[5] and times[-1] == pytest.approx(time[5] + 0.5e-11)
        assert len(times) == 5


def test_cut_needs_the_whole_swing():
    time, voltage, current = ramp([0.0, 0.0, 0.5, 0.9949, 0.9949], "rise")
    with pytest.raises(CcsError, match="99.5"):
        cut(time, voltage, current, "rise", VDD, 1e-9)
    time, voltage, current = ramp([0.0, 0.0, 0.5, 0.9951, 0.9951], "fall")
    assert cut(time, voltage, current, "fall", VDD, 1e-9)[0][-1] < time[-1]


def test_cut_start_away_from_the_rail():
    for start, fails in ((0.049, False), (0.051, True)):
        time, voltage, current = ramp([start, start, 0.5, 1.0, 1.0], "rise")
        if fails:
            with pytest.raises(CcsError, match="away from its rail"):
                cut(time, voltage, current, "rise", VDD, 1e-9)
        else:
            times, _ = cut(time, voltage, current, "rise", VDD, 1e-9)
            assert np.interp(times[0], time, voltage) == pytest.approx(VDD * (start + MOVE_SHARE))


def test_cut_starts_after_a_feed_through_dip():
    # the output dips 2 % of the swing below its rail before it rises, sampled every 1 ps
    coarse = [0.0] * 5 + [-0.01, -0.02, -0.01, 0.0, 0.003, 0.2, 0.6, 1.0, 1.0]
    shares = np.interp(np.arange(0, len(coarse) - 1 + 1e-9, 0.1), np.arange(len(coarse)), coarse)
    for edge in ("rise", "fall"):
        time, voltage, current = ramp(shares, edge)
        times, currents = cut(time, voltage, current, edge, VDD, 1e-9)
        sense = 1 if edge == "rise" else -1
        assert times[0] > time[90]
        assert sense * (np.interp(times[0], time, voltage) - voltage[0]) == \
            pytest.approx(VDD * MOVE_SHARE)
        assert sense * currents[0] > 0 and against_edge(times, currents, edge) is None

        # the voltage that OpenSTA integrates from the first point runs one way only
        rebuilt = np.concatenate(([0.0], np.cumsum(np.diff(times) * (currents[1:] + currents[:-1])
                                                   / 2))) / 0.01e-12
        assert np.all(sense * np.diff(rebuilt) > 0)
        change = np.interp(times[-1], time, voltage) - np.interp(times[0], time, voltage)
        assert rebuilt[-1] == pytest.approx(change, rel=0.02)


def test_current_against_the_edge_is_found():
    times = np.array([1.0, 2.0, 3.0, 4.0])
    assert against_edge(times, [1.0, 2.0, 1.0, 0.5], "rise") is None
    assert against_edge(times, [-1.0, -2.0, -1.0, -0.5], "fall") is None
    assert against_edge(times, [1.0, 2.0, -0.001, 0.5], "rise") == 3.0
    assert against_edge(times, [-1.0, 0.0, -1.0, -0.5], "fall") == 2.0
    assert against_edge(times, [1.0, 2.0, 1.0, 0.5], "fall") == 1.0


# Q_N of sg13g2_sdfbbp_1 falling on SET_B with RESET_B released and CLK low, at a SET_B slew of
# 1.8852 ns and 2.4 fF, from grid refinement of 2026-12-21: (ns, V, uA) every sample from 4.805 ns.
# Q rises just as Q_N reaches the last half percent of its swing and pushes current back into it.
TAIL_TURNS_BACK = (
    (4.8050, 1.20488, -0.2806), (4.8150, 1.20326, -0.4736), (4.8250, 1.20070, -0.7264),
    (4.8350, 1.19692, -1.0546), (4.8450, 1.19154, -1.4834), (4.8550, 1.18405, -2.0495),
    (4.8650, 1.17377, -2.8022), (4.8750, 1.15977, -3.8090), (4.8850, 1.14076, -5.1602),
    (4.8950, 1.11511, -6.9542), (4.9029, 1.08906, -8.7158), (4.9086, 1.06622, -10.1699),
    (4.9144, 1.03993, -11.7022), (4.9210, 1.00499, -13.5037), (4.9301, 0.94915, -15.9382),
    (4.9382, 0.89233, -18.0074), (4.9471, 0.82147, -20.1827), (4.9564, 0.73949, -22.2796),
    (4.9664, 0.64264, -24.3054), (4.9721, 0.58379, -25.3297), (4.9765, 0.53700, -26.0368),
    (4.9804, 0.49404, -26.5987), (4.9843, 0.45087, -27.0734), (4.9880, 0.40807, -27.4421),
    (4.9916, 0.36670, -27.6787), (4.9951, 0.32695, -27.7568), (4.9990, 0.28150, -27.5842),
    (5.0028, 0.23876, -27.0165), (5.0084, 0.17795, -25.0384), (5.0135, 0.12908, -21.7098),
    (5.0185, 0.08923, -17.1966), (5.0244, 0.05435, -11.4723), (5.0306, 0.03087, -6.5062),
    (5.0341, 0.02261, -4.5344), (5.0374, 0.01710, -3.1380), (5.0411, 0.01288, -2.0226),
    (5.0452, 0.00993, -1.2151), (5.0499, 0.00796, -0.6568), (5.0542, 0.00693, -0.3510),
    (5.0589, 0.00635, -0.1427), (5.0649, 0.00615, 0.0330), (5.0701, 0.00626, 0.1134),
    (5.0754, 0.00646, 0.1116), (5.0812, 0.00656, 0.0167), (5.0875, 0.00637, -0.1347),
    (5.0953, 0.00569, -0.2808), (5.1041, 0.00465, -0.3245), (5.1141, 0.00349, -0.2762),
)


# The vector ends at the last sample before the tail turns back, and the voltage that OpenSTA
# integrates from it still runs one way (Design review, row A8).
def test_a_tail_that_turns_back_before_its_last_half_percent_ends_the_vector():
    time, voltage, current = (np.array(column) for column in zip(*TAIL_TURNS_BACK))
    times, currents = cut(time * 1e-9, voltage, current * 1e-6, "fall", VDD, 4.8e-9)
    assert times[-1] == pytest.approx(5.0589e-9)
    assert against_edge(times, currents, "fall") is None
    assert 1 - np.interp(times[-1], time * 1e-9, voltage) / VDD >= TAIL_SHARE


@pytest.mark.parametrize("covered, ends_early", [(TAIL_SHARE - 0.0015, False),
                                                 (TAIL_SHARE + 0.0015, True)])
def test_a_tail_turning_back_ends_the_vector_only_past_its_share(covered, ends_early):
    # a 1 ns falling ramp sampled every 1 ps, whose current turns back at one sample
    time = np.arange(0, 1200) * 1e-12
    shares = np.clip((time - 50e-12) / 1000e-12, 0, 1)
    voltage = VDD * (1 - shares)
    current = -np.gradient(shares, time) * 1e-15 * VDD - 1e-9
    turn = int(np.searchsorted(shares, covered))
    current[turn] = 1e-7
    times, currents = cut(time, voltage, current, "fall", VDD, 40e-12)
    assert (against_edge(times, currents, "fall") is None) == ends_early
    assert (times[-1] < time[turn]) == ends_early


def test_small_wobble_is_not_a_dip():
    shares = [0.0] * 5 + [-0.0005, 0.0, 0.2, 0.6, 1.0, 1.0]
    time, voltage, current = ramp(shares)
    times, _ = cut(time, voltage, current, "rise", VDD, 1e-9)
    assert np.interp(times[0], time, voltage) == pytest.approx(VDD * MOVE_SHARE)


# SIMPLIFICATION
def pulse(count):
    times = np.linspace(0, 1, count) ** 1.5
    return times, np.exp(-((times - 0.3) / 0.1) ** 2) + 0.2 * np.sin(9 * times)


@pytest.mark.parametrize("count", [31, 400, 3000])
def test_simplify_keeps_the_charge(count):
    times, currents = pulse(count)
    reduced_times, reduced = simplify(times, currents)
    assert len(reduced_times) <= MAX_POINTS
    assert reduced_times[0] == times[0] and reduced_times[-1] == times[-1]
    assert np.trapezoid(reduced, reduced_times) == pytest.approx(np.trapezoid(currents, times),
                                                                rel=1e-9)
    assert np.max(np.abs(np.interp(times, reduced_times, reduced) - currents)) < 0.05


def test_short_waveform_comes_back_unchanged():
    times, currents = pulse(MAX_POINTS)
    reduced_times, reduced = simplify(times, currents)
    assert np.array_equal(reduced_times, times) and np.array_equal(reduced, currents)


# SIDE STATE AND WORST POINT
def test_slowest_state_in_either_order():
    fast, slow = (0.20, "fast"), (0.21, "slow")
    assert slowest_state([fast, slow])[1] == "slow"
    assert slowest_state([slow, fast])[1] == "slow"


def test_worst_playback_and_charge_in_either_order():
    small = PlaybackRow("c", "CLK-Q", "rise", "delay", 0.1, 0.01, 0.101, 0.100)
    large = PlaybackRow("c", "CLK-Q", "rise", "slew", 0.1, 0.01, 0.103, 0.100)
    assert worst([small, large], playback_ratio) is large
    assert worst([large, small], playback_ratio) is large
    low = ChargeRow("c", "CLK-Q", "rise", 0.1, 0.01, 1.01, 1.0)
    high = ChargeRow("c", "CLK-Q", "rise", 0.1, 0.02, 1.02, 1.0)
    assert worst([low, high], charge_ratio) is high
    assert worst([high, low], charge_ratio) is high
    assert worst([], charge_ratio) is None


def test_bounds_just_past_each_limit():
    assert ChargeRow("c", "a", "rise", 0.1, 0.01, 1.0299, 1.0).passed
    assert not ChargeRow("c", "a", "rise", 0.1, 0.01, 1.0301, 1.0).passed
    assert not ChargeRow("c", "a", "fall", 0.1, 0.01, 1.0, -1.0).passed
    # 5 % of 1 ns, and the 2 ps floor under 40 ps
    assert PlaybackRow("c", "a", "rise", "delay", 0.1, 0.01, 1.0499, 1.0).passed
    assert not PlaybackRow("c", "a", "rise", "delay", 0.1, 0.01, 1.0501, 1.0).passed
    assert PlaybackRow("c", "a", "rise", "slew", 0.1, 0.01, 0.02199, 0.02).passed
    assert not PlaybackRow("c", "a", "rise", "slew", 0.1, 0.01, 0.02201, 0.02).passed


# WAVEFORM INTERPOLATION
# Each vector is a constant current I (uA) from its start s (ns after reference_time) for as long
# as it takes to charge its load C (pF) by the full swing, so its voltage is a straight ramp and
# it reaches share L of the swing at s + L * C * VDD / I * 1000 ns.
SLEWS = (0.1, 0.4, 1.0)
LOADS = (0.01, 0.05, 0.2)


def square(slew, load, current, start, edge="rise"):
    length = load * VDD / current * 1000
    sense = 1 if edge == "rise" else -1
    return Vector(slew, load, 2.0, np.array([2.0 + start, 2.0 + start + length]),
                  sense * np.array([current, current]))


def grid_vectors(edge="rise"):
    vectors = {}
    for i, slew in enumerate(SLEWS):
        for j, load in enumerate(LOADS):
            vectors[(slew, load)] = square(slew, load, 50 + 30 * i + 7 * j, 0.01 + 0.1 * i
                                           + 0.03 * j, edge)
    return vectors


def by_hand(slew, load, level):
    """Crossing time of one level at (slew, load), from the four neighbours' straight ramps."""
    i = 0 if slew <= SLEWS[1] else 1
    j = 0 if load <= LOADS[1] else 1
    u = (slew - SLEWS[i]) / (SLEWS[i + 1] - SLEWS[i])
    v = (load - LOADS[j]) / (LOADS[j + 1] - LOADS[j])
    total = 0.0
    for di, dj, weight in ((0, 0, (1 - u) * (1 - v)), (1, 0, u * (1 - v)),
                           (0, 1, (1 - u) * v), (1, 1, u * v)):
        a, b = i + di, j + dj
        current = 50 + 30 * a + 7 * b
        start = 0.01 + 0.1 * a + 0.03 * b
        total += weight * (start + level * LOADS[b] * VDD / current * 1000)
    return total


@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("slew, load", [(0.2, 0.0233), (0.8, 0.15), (0.2, 0.15), (0.8, 0.0233)])
def test_interpolation_off_the_grid_and_in_the_last_interval(edge, slew, load):
    vectors = grid_vectors(edge)
    grid = {point: crossing_times(vector, edge, VDD, UNITS) for point, vector in vectors.items()}
    times = interpolate_times(grid, slew, load)
    for level in (0.2, 0.5, 0.8):
        k = int(np.argmin(np.abs(LEVELS - level)))
        assert times[k] == pytest.approx(by_hand(slew, load, level), abs=1e-9)


def test_hand_values_of_one_point():
    # At slew 0.8, load 0.15: u = 2/3 and v = 2/3 inside the last interval of both axes. The
    # 50 % times of the corners are 0.4848, 0.4964, 1.4466 and 1.2377 ns after reference_time.
    corners = [0.01 + 0.1 * a + 0.03 * b + 0.5 * LOADS[b] * VDD / (50 + 30 * a + 7 * b) * 1000
               for a, b in ((1, 1), (2, 1), (1, 2), (2, 2))]
    assert corners == pytest.approx([0.484828, 0.496410, 1.446596, 1.237742], abs=1e-5)
    expected = (corners[0] / 9 + corners[1] * 2 / 9 + corners[2] * 2 / 9 + corners[3] * 4 / 9)
    assert by_hand(0.8, 0.15, 0.5) == pytest.approx(expected)


def test_interpolation_outside_the_grid_fails():
    vectors = grid_vectors()
    grid = {point: crossing_times(vector, "rise", VDD, UNITS) for point, vector in vectors.items()}
    with pytest.raises(CcsError):
        interpolate_times(grid, 1.2, 0.05)
    del grid[(0.4, 0.05)]
    with pytest.raises(CcsError, match="full grid"):
        interpolate_times(grid, 0.2, 0.02)


def test_crossings_pass_over_a_dip_and_solve_the_quadratic():
    # -10 uA for 0.1 ns, then a ramp of current from 0 to 100 uA over 0.1999 ns and flat after
    vector = Vector(0.1, 0.01, 1.0, np.array([1.0, 1.1, 1.1001, 1.3, 2.0]),
                    np.array([-10.0, -10.0, 0.0, 100.0, 100.0]))
    times = crossing_times(vector, "rise", VDD, UNITS)
    # the dip takes 1 fC and half of 10 uA over the 0.1 ps edge; the ramp then gives
    # 50 / 0.1999 t^2 fC with t in ns, and 10 % of the swing on 10 fF is 1.2 fC
    dip = 10 * 0.1 + 0.5 * 10 * 1e-4
    k = int(np.argmin(np.abs(LEVELS - 0.1)))
    charge = 0.1 * 0.01 * VDD * 1000 + dip
    assert times[k] == pytest.approx(0.1001 + np.sqrt(charge / (50 / 0.1999)), abs=1e-9)


def test_rebuilt_current_moves_the_load_through_every_level():
    times = np.cumsum(np.linspace(1e-11, 3e-11, len(LEVELS)))
    for edge, sense in (("rise", 1), ("fall", -1)):
        points = np.array(rebuild_current(times, LEVELS, 20e-15, VDD, edge))
        charge = np.array([np.trapezoid(points[points[:, 0] <= t + 1e-18, 1],
                                        points[points[:, 0] <= t + 1e-18, 0]) for t in times])
        assert sense * charge / (20e-15 * VDD) == pytest.approx(LEVELS, abs=1e-4)


# READING A LIBRARY
def fake_library(path, edit=None):
    from dataclasses import replace

    from plover.cards import find_card
    from plover.deck import NOMINAL
    from plover.kit import Kit
    from plover.liberty.writer import write_library
    from tests.test_liberty import fake_cell, leave_out_preset_clk_low

    card = leave_out_preset_clk_low(find_card("sg13g2_dfrbp_1"))
    cell = fake_cell(card)
    for entry in cell.arcs:
        for edge in entry.arc.cases:
            entry.currents[edge] = {(slew, load): replace(vector, slew=slew, load=load)
                                    for (slew, load), vector in
                                    zip(((s, l) for s in cell.grid[0] for l in cell.grid[1]),
                                        grid_vectors(edge).values())}
    write_library(path, [cell], Kit(), NOMINAL, "plover_test_1p20V_25C", "test",
                  "0123456789abcdef")
    if edit:
        path.write_text(edit(path.read_text()))
    return path


def test_vectors_read_back(tmp_path):
    units, found = library_vectors(fake_library(tmp_path / "test.lib"))
    assert units == UNITS
    vectors = found["sg13g2_dfrbp_1"]
    # the preset arc with CLK low and its default are left out, so its twin is the only RESET_B
    # group of Q_N and keeps its card name
    assert sorted(vectors) == sorted([("CLK-Q", "rise"), ("CLK-Q", "fall"), ("CLK-Q_N", "rise"),
                                      ("CLK-Q_N", "fall"), ("RESET_B-Q", "fall"),
                                      ("RESET_B-Q@!CLK", "fall"), ("RESET_B-Q@CLK", "fall"),
                                      ("RESET_B-Q_N@CLK", "rise")])
    fall = vectors[("CLK-Q", "fall")]
    assert len(fall) == 9 and all(vector.charge() < 0 for vector in fall.values())
    assert all(vector.charge() > 0 for vector in vectors[("CLK-Q", "rise")].values())


# A group with a when keeps it in its name, so a lone twin is not read as its default group
# (Design review, rows D4 and E5).
def test_lone_group_of_a_split_arc_keeps_its_card_name(tmp_path):
    _, found = library_vectors(fake_library(tmp_path / "test.lib"))
    assert ("RESET_B-Q_N@CLK", "rise") in found["sg13g2_dfrbp_1"]


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("index_3", "index_x", 1), "no index_3"),
    (lambda text: text.replace("reference_time", "reference_x", 1), "no reference_time"),
    (lambda text: text.replace('index_3 ("2.01, ', 'index_3 ("9.01, ', 1), "increase"),
    (lambda text: text.replace('index_1 ("0.0186");', 'index_1 ("0.0186, 0.2");', 1), "one"),
])
def test_garbled_vector_names_its_group(tmp_path, edit, message):
    path = fake_library(tmp_path / "test.lib", edit)
    with pytest.raises(LibertyError, match=rf"test\.lib: cell \(sg13g2_dfrbp_1\) pin .*{message}"):
        library_vectors(path)


def test_a_vector_that_does_not_parse_fails_with_its_line(tmp_path):
    path = fake_library(tmp_path / "test.lib", lambda text: text.replace("vector (", "vector ((", 1))
    with pytest.raises(LibertyError, match=r"test\.lib:\d+: 'ccs_output_current' where ',' belongs"):
        library_vectors(path)


def test_missing_library_fails(tmp_path):
    with pytest.raises(LibertyError, match="cannot read"):
        library_vectors(tmp_path / "none.lib")


def test_opensta_reads_the_vectors_without_a_message(tmp_path):
    path = fake_library(tmp_path / "test.lib")
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {path}\nexit\n")
    result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)],
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0 and result.stdout.strip() == "" and result.stderr.strip() == ""

    broken = fake_library(tmp_path / "broken.lib",
                          lambda text: text.replace("reference_time", "reference_x", 1))
    script.write_text(f"read_liberty {broken}\nexit\n")
    result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)],
                            capture_output=True, text=True, timeout=120)
    assert "reference_time" in result.stdout + result.stderr


# WAVEFORM FILES
GOOD_WAVE = (" time            v(clk)          v(q)            i(vmq)\n"
             " 0.0e+00  0.0e+00  0.0e+00  0.0e+00\n"
             " 1.0e-11  6.0e-01  1.0e-03  2.0e-06\n")


def test_wave_file_is_read_by_name(tmp_path):
    from plover.ccs import read_wave

    path = tmp_path / "wave_0.txt"
    path.write_text(GOOD_WAVE)
    wave = read_wave(path)
    assert list(wave) == ["time", "v(clk)", "v(q)", "i(vmq)"]
    assert wave["i(vmq)"][1] == 2e-6


@pytest.mark.parametrize("text", [
    "",                                                   # empty
    GOOD_WAVE.replace(" time ", " tame "),                # no time scale first
    GOOD_WAVE.replace("2.0e-06", "2.0e-06 7"),           # a row too long
    GOOD_WAVE.replace("6.0e-01", "six"),                  # not a number
    GOOD_WAVE.replace("1.0e-11", "0.0e+00"),              # time does not increase
    GOOD_WAVE.splitlines(keepends=True)[0] + GOOD_WAVE.splitlines(keepends=True)[1],  # one row
])
def test_garbled_wave_file_fails(tmp_path, text):
    from plover.ccs import read_wave

    path = tmp_path / "wave_0.txt"
    path.write_text(text)
    with pytest.raises(CcsError):
        read_wave(path)


def test_missing_wave_file_fails(tmp_path):
    from plover.ccs import read_wave

    with pytest.raises(CcsError):
        read_wave(tmp_path / "wave_9.txt")
