from dataclasses import replace

import pytest

from plover.cards import find_card, parse_levels
from plover.checks.receiver import allowed, direct_figures, library_receivers, ramp_deck
from plover.kit import Kit
from plover.measure import cell_grid
from plover.runner import Runner
from plover.table import linear
from tests.spice import NOMINAL_LIBRARY

# Probe states in which the pin switches with CLK high, run in the receiver check's own ramp deck
# at a slew off the receiver axis. The written table is the largest over the card's states, so it
# may lie above one state's ramp but not below it by more than 3 % or 0.1 fF.
SLEW_NS = 0.2905

STATES = [
    pytest.param("sg13g2_dfrbp_1", "RESET_B", "rise", ["D=1", "CLK=1"], id="dfrbp_1-RESET_B-removal"),
    pytest.param("sg13g2_sdfbbp_1", "SCE", "rise",
                 ["SET_B=1 D=1", "RESET_B=1", "CLK=1", "CLK=0 D=0 SCD=1", "CLK=1"],
                 id="sdfbbp_1-SCE-hold-rise"),
    pytest.param("sg13g2_sdfbbp_1", "SCE", "fall", ["SET_B=1 SCE=1 SCD=1", "RESET_B=1", "CLK=1"],
                 id="sdfbbp_1-SCE-hold-fall"),
]


@pytest.mark.parametrize("cell, pin, edge, steps", STATES)
def test_receiver_table_holds_a_state_with_clk_high(tmp_path, cell, pin, edge, steps):
    kit = Kit()
    card = find_card(cell, kit=kit)
    state = tuple(parse_levels(step, card.inputs, "test state") for step in steps)
    card = replace(card, receiver={**card.receiver, pin: {**card.receiver[pin], edge: (state,)}})
    load = cell_grid(card, kit)[1][0]
    (result,) = Runner(kit, tmp_path, 1).run([ramp_deck(card, pin, edge, 0, [SLEW_NS], load, kit)])
    figures, problems = direct_figures(result)
    assert problems == []
    tables = library_receivers(NOMINAL_LIBRARY)[cell][pin]
    for order in (1, 2):
        kind = f"receiver_capacitance{order}_{edge}"
        direct = figures[(kind, SLEW_NS)]
        written = linear(*tables[kind], SLEW_NS)
        assert written >= direct - allowed(direct), \
            f"{kind}: written {written * 1e15:.3f} fF, ramp {direct * 1e15:.3f} fF"
