import re
from dataclasses import replace

import pytest

from plover.cards import find_card
from plover.checks import receiver as check
from plover.deck import NOMINAL, Levels, arc_deck, kit_levels
from plover.kit import Kit
from plover.receiver import (TABLES, crossing_times, in_library_units, largest, point_capacitance,
                             receiver_deck, state_tables)
from plover.runner import Runner, parse_output
from tests.spice import CASES


@pytest.fixture(scope="module")
def kit():
    return Kit()


@pytest.fixture(scope="module")
def card():
    return find_card("sg13g2_dfrbp_1")


# THRESHOLDS
def test_threshold_times_against_a_hand_calculation():
    # 96.6 ps from 20 % to 80 % is a 161 ps ramp, which starts at 3 ns
    levels = Levels(0.5, 0.2, 0.8, 1.0)
    times = crossing_times(3e-9, 96.6e-12, levels, "rise")
    assert times == pytest.approx((3.0322e-9, 3.0805e-9, 3.1288e-9), abs=1e-15)

    # Uneven thresholds tell the edges apart: a fall crosses 70 % first, at 30 % of the ramp.
    levels = Levels(0.5, 0.1, 0.7, 1.0)
    ramp = 96.6e-12 / 0.6
    assert crossing_times(3e-9, 96.6e-12, levels, "rise") == pytest.approx(
        (3e-9 + 0.1 * ramp, 3e-9 + 0.5 * ramp, 3e-9 + 0.7 * ramp), abs=1e-15)
    assert crossing_times(3e-9, 96.6e-12, levels, "fall") == pytest.approx(
        (3e-9 + 0.3 * ramp, 3e-9 + 0.5 * ramp, 3e-9 + 0.9 * ramp), abs=1e-15)


def test_slew_derate_stretches_the_ramp():
    levels = Levels(0.5, 0.2, 0.8, 0.5)
    start, middle, end = crossing_times(0.0, 0.3e-9, levels, "rise")
    assert end - start == pytest.approx(0.6 * 0.3e-9 / 0.3)


# IDEAL CAPACITOR
# The deck drives a linear 5 fF capacitor in place of the cell. Both segments must give 5 fF
# within 1 %, which a factor of 2, a unit slip or a wrong voltage step all miss.
@pytest.fixture(scope="module")
def capacitor_runs(kit, card, tmp_path_factory):
    folder = tmp_path_factory.mktemp("capacitor")
    runner = Runner(kit, folder, 2)
    slews = (0.0186, 0.3294, 2.5074)
    decks = [receiver_deck(card, "D", edge, 0, slews, 0.001, kit,
                           netlist=CASES / "receiver_capacitor.sp") for edge in ("rise", "fall")]
    return runner.run(decks)


def test_ideal_capacitor_comes_back_as_5_ff(kit, capacitor_runs):
    for result in capacitor_runs:
        assert result.ok, result.failures
        tables, problems = state_tables(result)
        assert not problems
        for name, values in tables.items():
            for value in values:
                assert in_library_units(value, kit.header()) == pytest.approx(0.005, rel=0.01), \
                    name


def test_deck_thresholds_match_the_hand_calculation(kit, card, capacitor_runs):
    levels = kit_levels(kit.header())
    # D state 0 has two init steps for a rise and four for a fall, 1 ns each on 1 fF
    assert card.init_step(0.001) == 1.0
    starts = {"rise": 2e-9, "fall": 4e-9}
    for result in capacitor_runs:
        start = starts[result.deck.meta["edge"]]
        for point, values in zip(result.deck.points, result.values):
            expected = crossing_times(start, point["slew"] * 1e-9, levels,
                                      result.deck.meta["edge"])
            assert (values["t1"], values["t2"], values["t3"]) == pytest.approx(expected,
                                                                               rel=1e-4)


# SECOND SIMULATION
# CLK rise capacitance 1 from the receiver deck against the same charge integrated in the
# capture_one arc deck, which starts CLK from the same state after shorter init steps.
def test_clock_capacitance_against_the_arc_deck(kit, card, tmp_path):
    slew, load = 0.3294, 0.001
    runner = Runner(kit, tmp_path, 2)
    levels = kit_levels(kit.header())

    ours = receiver_deck(card, "CLK", "rise", 0, (slew,), load, kit)
    arc = arc_deck(card, "capture_one", [(slew, load)], kit)
    assert card.receiver["CLK"]["rise"][0] == card.cases["capture_one"].init
    t1, t2, _ = crossing_times(arc.points[0]["tedge"], slew * 1e-9, levels, "rise")
    anchor = re.search(r"^  meas tran tin .*$", arc.text, flags=re.MULTILINE).group(0)
    added = (f"{anchor}\n  meas tran qclk integ i(Vclk) from={t1!r} to={t2!r}\n"
             f'  echo "qclk[$&n] = $&qclk"')
    arc = replace(arc, text=arc.text.replace(anchor, added), fields=arc.fields + ("qclk",))

    ours_result, arc_result = runner.run([ours, arc])
    assert ours_result.ok and arc_result.ok
    tables, _ = state_tables(ours_result)
    from_arc = -arc_result.values[0]["qclk"] / ((levels.delay - levels.lower) * NOMINAL.vdd)
    assert tables["receiver_capacitance1_rise"][0] == pytest.approx(from_arc, rel=0.02)
    assert 1e-15 < from_arc < 10e-15


# FIGURES
def test_charge_sign_follows_the_edge():
    step = 0.3 * 1.2
    figures, problem = point_capacitance({"q1": -0.72e-15, "q2": -1.08e-15}, "rise", 1.2, 0.3)
    assert problem is None and figures == pytest.approx((0.72e-15 / step, 1.08e-15 / step))
    figures, problem = point_capacitance({"q1": 0.72e-15, "q2": 1.08e-15}, "fall", 1.2, 0.3)
    assert problem is None and figures == pytest.approx((2e-15, 3e-15))
    figures, problem = point_capacitance({"q1": 0.72e-15, "q2": 1.08e-15}, "rise", 1.2, 0.3)
    assert figures is None and "wrong sign" in problem


def test_largest_state_is_taken_at_each_slew_in_either_order():
    low = {"receiver_capacitance1_rise": [1.0, 5.0, 2.0], "receiver_capacitance2_rise": [7, 1, 1]}
    high = {"receiver_capacitance1_rise": [3.0, 4.0, 6.0], "receiver_capacitance2_rise": [2, 8, 0]}
    for order in ([low, high], [high, low]):
        tables = largest(order)
        assert tables["receiver_capacitance1_rise"] == [3.0, 5.0, 6.0]
        assert tables["receiver_capacitance2_rise"] == [7, 8, 1]


def test_units_follow_the_header(kit):
    header = kit.header()
    assert header.capacitive_load_unit == (1.0, "pf")
    assert in_library_units(2.5e-15, header) == pytest.approx(0.0025)
    assert in_library_units(2.5e-15, replace(header, capacitive_load_unit=(1.0, "ff"))) == \
        pytest.approx(2.5)
    with pytest.raises(Exception):
        in_library_units(2.5e-15, replace(header, capacitive_load_unit=(1.0, "xf")))


@pytest.mark.parametrize("line, message", [
    ("", "no value for q1"),
    ("q1[0] = -1.0e-15 fC\n", "q1 is"),
    ("q1[0] = nan\n", "q1 is nan"),
])
def test_missing_or_garbled_line_fails_the_point(kit, card, line, message):
    deck = receiver_deck(card, "D", "rise", 0, (0.0186, 0.0966), 0.001, kit)
    good = "".join(f"point = {n}\nt1[{n}] = 1e-9\nt2[{n}] = 2e-9\nt3[{n}] = 3e-9\n"
                   f"q1[{n}] = -1.0e-15\nq2[{n}] = -1.2e-15\n" for n in range(2))
    values, failures = parse_output(deck, good, "key")
    assert not failures
    broken = good.replace("q1[0] = -1.0e-15\n", line)
    values, failures = parse_output(deck, broken, "key")
    assert values[0] is None and message in failures[0].message


# INTERPOLATION
def test_linear_interpolation_off_the_grid_and_in_the_last_interval():
    index = (0.1, 0.3, 1.0, 2.5)
    values = (1.0, 1.6, 2.3, 4.1)
    assert check.linear(index, values, 0.2) == pytest.approx(1.3)
    assert check.linear(index, values, 0.65) == pytest.approx(1.95)
    assert check.linear(index, values, 2.0) == pytest.approx(3.5)
    assert check.linear(index, values, 2.5) == pytest.approx(4.1)
    with pytest.raises(check.TableError):
        check.linear(index, values, 2.6)


def test_offgrid_slews_cover_every_interval():
    slews = check.offgrid_slews((0.0186, 0.0966, 2.5074))
    assert slews == pytest.approx([0.0446, 0.0706, 0.9002, 1.7038], abs=1e-6)


# BOUND
@pytest.mark.parametrize("direct, error, passed", [
    (10e-15, 0.2999e-15, True), (10e-15, 0.3001e-15, False),
    (1e-15, 0.0999e-15, True), (1e-15, 0.1001e-15, False),
])
def test_bound_is_three_percent_or_a_tenth_of_a_femtofarad(direct, error, passed):
    for sign in (1, -1):
        row = check.Row("c", "D", TABLES[0], 0.1, direct + sign * error, direct)
        assert row.passed is passed


def test_worst_row_is_picked_in_either_order():
    small = check.Row("c", "D", TABLES[0], 0.1, 10.1e-15, 10e-15)
    large = check.Row("c", "D", TABLES[0], 0.2, 10.2e-15, 10e-15)
    for rows in ([small, large], [large, small]):
        (row, count), = check.worst_by_table(rows).values()
        assert row is large and count == 2


# SLEW AXIS REFINEMENT
def test_interval_is_split_just_past_half_the_bound():
    from plover.refine import receiver_misses

    slews = (0.1, 0.3, 1.0)
    values = (10e-15, 12e-15, 20e-15)        # midpoints interpolate to 11 fF and 16 fF
    for share, split in ((0.0149, []), (0.0151, [1])):
        probed = {"D": {"receiver_capacitance2_rise": [11e-15, 16e-15 / (1 - share)]}}
        found, misses = receiver_misses(slews, {"D": {"receiver_capacitance2_rise": values}},
                                        (0.2, 0.65), probed)
        assert found == split
    # below 3.3 fF the floor of 0.05 fF governs
    small = {"D": {"receiver_capacitance1_fall": (1e-15, 2e-15, 3e-15)}}
    for error, split in ((0.049e-15, []), (0.051e-15, [0])):
        probed = {"D": {"receiver_capacitance1_fall": [1.5e-15 + error, 2.5e-15]}}
        assert receiver_misses(slews, small, (0.2, 0.65), probed)[0] == split


def test_recorded_receiver_slews_are_used(tmp_path, kit):
    from plover.cards import load_card
    from plover.receiver import receiver_slews

    source = find_card("sg13g2_dfrbp_1").path.read_text()
    text = re.sub(r"^receiver = .*\n", "", source, flags=re.MULTILINE)
    path = tmp_path / "sg13g2_dfrbp_1.toml"
    path.write_text(text)
    assert receiver_slews(load_card(path), kit) == (0.0186, 0.0966, 0.174, 0.3294, 0.6408,
                                                    1.263, 2.5074)
    path.write_text(text.replace("[grid.typ_1p20V_25C]\n",
                                 "[grid.typ_1p20V_25C]\nreceiver = [0.0186, 0.05, 2.5074]\n"))
    assert receiver_slews(load_card(path), kit) == (0.0186, 0.05, 2.5074)
    path.write_text(text.replace("[grid.typ_1p20V_25C]\n",
                                 "[grid.typ_1p20V_25C]\nreceiver = [0.0186, 0.0186]\n"))
    with pytest.raises(Exception, match="receiver does not rise strictly"):
        load_card(path)
