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
