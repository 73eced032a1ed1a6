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


# The latch and the clock gate are not in the nominal library yet, so their values come from a
# search at the same point, one per kind, with the same test against the kit.
NEW_KINDS = {"sg13g2_dlhq_1": [("D", "GATE", "setup_falling"), ("D", "GATE", "hold_falling")],
             "sg13g2_slgcp_1": [("GATE", "CLK", "setup_rising"), ("GATE", "CLK", "hold_rising"),
                                ("SCE", "CLK", "setup_rising"), ("SCE", "CLK", "hold_rising")]}


# Listed misses (Design review, row C10): at the kit's first point our setup of a rising enable of
# sg13g2_slgcp_1 lies 28 and 30 ps (44 %) above the kit's, while setup of a falling enable lies
# 25 ps below it. The test holds them as misses that must still miss.
KNOWN_MISSES = {("sg13g2_slgcp_1", "CLK-GATE setup_rising", "rise"),
                ("sg13g2_slgcp_1", "CLK-SCE setup_rising", "rise")}


@pytest.mark.parametrize("cell", sorted(NEW_KINDS))
def test_one_searched_value_per_kind_against_the_kit(cell, tmp_path):
    from plover.cards import find_card
    from plover.constraints import plan_searches, run_searches
    from plover.runner import Runner

    kit = Kit()
    card = find_card(cell, kit=kit)
    wanted = {(constraint, edge): [POINT] for constraint in card.constraints
              for edge in constraint.probes}
    assert sorted((c.pin, c.related_pin, c.timing_type) for c, _ in wanted) == \
        sorted(kind for kind in NEW_KINDS[cell] for _ in range(2))
    searches = plan_searches(card, kit, wanted)
    assert run_searches(kit, Runner(kit, tmp_path / "build", 2), searches) == []
    missed = set()
    for search in searches:
        c = search.constraint
        kit_value = Table(*kit.constraint_table(cell, c.pin, c.related_pin, c.timing_type,
                                                search.edge)).lookup(*POINT)
        if (search.value > 0) != (kit_value > 0) or \
                abs(search.value - kit_value) > max(0.25 * abs(kit_value), 0.020):
            missed.add((cell, c.name, search.edge))
    assert missed == {miss for miss in KNOWN_MISSES if miss[0] == cell}
