import pytest
from liberty.parser import parse_liberty

from plover.checks.unseen import library_tables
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


# Charge through a series resistor against the written capacitance of D: catches a factor
# of 2 or a unit slip, not a small error.
def test_d_capacitance_against_resistor_charge(tmp_path):
    direct = run_case("dfrbp_1_d_charge.sp", tmp_path)
    rise = direct["qrise"] / 1.2 * 1e12
    fall = -direct["qfall"] / 1.2 * 1e12
    written_rise = pin_attribute("sg13g2_dfrbp_1", "D", "rise_capacitance")
    written_fall = pin_attribute("sg13g2_dfrbp_1", "D", "fall_capacitance")
    assert written_rise == pytest.approx(rise, rel=0.2)
    assert written_fall == pytest.approx(fall, rel=0.2)
