import pytest

from plover.liberty.tables import library_tables
from plover.kit import Kit
from plover.table import Table
from tests.spice import NOMINAL_LIBRARY

POINT = (0.0186, 0.0186)
KINDS = [("D", "setup_rising", "rise"), ("D", "setup_rising", "fall"),
         ("D", "hold_rising", "rise"), ("D", "hold_rising", "fall"),
         ("RESET_B", "recovery_rising", "rise"), ("RESET_B", "removal_rising", "rise")]


# One value per kind against the kit's table at the same point: the same sign and within 25 %
# or 20 ps. This catches a factor of 2, a swapped edge or a flipped offset, and claims no
# accuracy.
@pytest.mark.parametrize("cell", ["sg13g2_dfrbp_1", "sg13g2_dfrbp_2", "sg13g2_dfrbpq_1"])
@pytest.mark.parametrize("pin, timing_type, edge", KINDS)
def test_one_value_per_kind_against_the_kit(cell, pin, timing_type, edge):
    kit = Kit()
    ours = library_tables(NOMINAL_LIBRARY, constraints=True)[cell]
    written = ours[(f"CLK-{pin} {timing_type}", f"{edge}_constraint")].lookup(*POINT)
    kit_value = Table(*kit.constraint_table(cell, pin, "CLK", timing_type, edge)).lookup(*POINT)
    assert (written > 0) == (kit_value > 0)
    assert abs(written - kit_value) <= max(0.25 * abs(kit_value), 0.020)
