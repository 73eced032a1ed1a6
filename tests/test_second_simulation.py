import pytest
from liberty.parser import parse_liberty

from plover.liberty.tables import library_tables
from tests.spice import NOMINAL_LIBRARY, run_case


def pin_attribute(cell_name, pin_name, attribute):
    library = parse_liberty(NOMINAL_LIBRARY.read_text())
    for cell in library.get_groups("cell"):
        if str(cell.args[0]).strip('"') != cell_name:
            continue
        for pin in cell.get_groups("pin"):
            if str(pin.args[0]).strip('"') == pin_name:
                return float(pin[attribute])
    raise KeyError(f"{cell_name}/{pin_name} {attribute}")


# Delay within 2 % or 2 ps of a deck written apart from the templates; rise and fall differ by
# far more than that here, so a swapped edge or sense fails.
def test_clock_to_q_against_a_separate_deck(tmp_path):
    direct = run_case("dfrbp_1_clk_to_q.sp", tmp_path)
    tables = library_tables(NOMINAL_LIBRARY)["sg13g2_dfrbp_1"]
    slew, load = 0.174, 0.039
    pairs = [("cell_rise", direct["rise_delay"]), ("cell_fall", direct["fall_delay"]),
             ("rise_transition", direct["rise_slew"]), ("fall_transition", direct["fall_slew"])]
    for kind, seconds in pairs:
        expected = seconds * 1e9
        written = tables[("CLK-Q", kind)].lookup(slew, load)
        assert written == pytest.approx(expected, rel=0.02, abs=0.002), kind
    assert abs(direct["rise_delay"] - direct["fall_delay"]) * 1e9 > 2 * 0.02 * 0.35


# Full-window charge from a deck written apart from the templates, in two states per pin,
# against the written largest rise and fall capacitance. 3 % catches a lost Miller charge (about
# 10 % on D) as well as a factor of 2 or a unit slip.
@pytest.fixture(scope="module")
def pin_charge(tmp_path_factory):
    return run_case("dfrbp_1_pin_charge.sp", tmp_path_factory.mktemp("charge"))


@pytest.mark.parametrize("pin, sources", [("D", ("vd0", "vd1")), ("CLK", ("vc0", "vc1"))])
def test_capacitance_against_a_separate_full_window_deck(pin_charge, pin, sources):
    direct = pin_charge
    for edge in ("rise", "fall"):
        expected = max(direct[f"{source}_{edge}"] for source in sources) * 1e12
        written = pin_attribute("sg13g2_dfrbp_1", pin, f"{edge}_capacitance")
        assert written == pytest.approx(expected, rel=0.03), edge


# PRESET OF sg13g2_sdfbbp_1 WITH CLK HIGH
# signoff does not simulate the groups with RESET_B held low, so a deck written apart from the
# templates times both groups at one grid point. Instance XH keeps RESET_B low from the start;
# XR releases it before SET_B falls.
PRESET_POINT = (0.174, 0.039)


@pytest.fixture(scope="module")
def preset(tmp_path_factory):
    return run_case("sdfbbp_1_preset.sp", tmp_path_factory.mktemp("preset"))


def preset_table(arc, kind):
    return library_tables(NOMINAL_LIBRARY)["sg13g2_sdfbbp_1"][(arc, kind)].lookup(*PRESET_POINT)


@pytest.mark.parametrize("arc, kind, figure", [
    ("SET_B-Q@RESET_B&CLK", "cell_rise", "released_q_delay"),
    ("SET_B-Q@RESET_B&CLK", "rise_transition", "released_q_slew"),
    ("SET_B-Q_N@RESET_B&CLK", "cell_fall", "released_qn_delay"),
    ("SET_B-Q_N@RESET_B&CLK", "fall_transition", "released_qn_slew"),
    ("SET_B-Q@!RESET_B&CLK", "cell_rise", "held_q_delay"),
    ("SET_B-Q@!RESET_B&CLK", "rise_transition", "held_q_slew"),
    ("SET_B-Q_N@!RESET_B&CLK", "cell_fall", "held_qn_delay"),
    ("SET_B-Q_N@!RESET_B&CLK", "fall_transition", "held_qn_slew"),
])
def test_preset_against_a_separate_deck(preset, arc, kind, figure):
    assert preset_table(arc, kind) == pytest.approx(preset[figure] * 1e9, rel=0.02, abs=0.002)


# The Q_N figures of the two groups differ by more than twice the tolerance, so a group written
# from the other's runs fails above.
def test_preset_groups_differ_by_more_than_the_tolerance(preset):
    for figure in ("qn_delay", "qn_slew"):
        held, released = preset[f"held_{figure}"], preset[f"released_{figure}"]
        assert held - released > 2 * 0.02 * released, figure


# LATCH AND CLOCK GATE CONSTRAINTS
# One point of each new criterion against a bisection written apart from the templates and the
# criteria code, within 1 ps: setup of a rising D of sg13g2_dlhq_1 (latch criterion) and hold of
# a falling GATE of sg13g2_slgcp_1 (pulse criterion). The two edges of each differ by far more
# than that, so a swapped edge, a flipped offset or a factor of 2 fails.
SEPARATE_POINT = (0.0966, 0.0966)


def our_search(tmp_path, cell, pin, timing_type, edge):
    from plover.cards import find_card
    from plover.constraints import plan_searches, run_searches
    from plover.kit import Kit
    from plover.runner import Runner

    kit = Kit()
    card = find_card(cell, kit=kit)
    (constraint,) = [c for c in card.constraints if c.pin == pin and c.timing_type == timing_type]
    searches = plan_searches(card, kit, {(constraint, edge): [SEPARATE_POINT]})
    assert run_searches(kit, Runner(kit, tmp_path / "build", 2), searches) == []
    (search,) = searches
    return search.value


def test_latch_setup_against_a_separate_bisection(tmp_path):
    direct = run_case("dlhq_1_setup_point.sp", tmp_path)
    ours = our_search(tmp_path, "sg13g2_dlhq_1", "D", "setup_falling", "rise")
    assert ours == pytest.approx(direct["setup"] * 1e9, abs=0.001)


def test_clock_gate_pulse_hold_against_a_separate_bisection(tmp_path):
    direct = run_case("slgcp_1_hold_point.sp", tmp_path)
    ours = our_search(tmp_path, "sg13g2_slgcp_1", "GATE", "hold_rising", "fall")
    assert ours == pytest.approx(direct["hold"] * 1e9, abs=0.001)
