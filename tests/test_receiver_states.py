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


# Every state in which an input switches, in the arc cases and in the constraint probes, must
# have its input levels among the states that the card's [receiver] section lists for that pin
# and edge: the case's init and side state, each probe's init, and the state that a probe
# reaches after its other edge (the related edge after a setup or recovery probe's constrained
# edge, the constrained edge after a hold or removal probe's related edge, CLK high included).
def switching_states(card):
    from plover.cards import BEFORE_TYPES

    found = []
    for case in card.cases.values():
        for side in case.sides or ({},):
            found.append((case.edge_pin, list(case.init) + [side], f"case {case.name}"))
    for constraint in card.constraints:
        related = {constraint.related_pin: 1 if constraint.related_edge == "rise" else 0}
        for edge in constraint.probes:
            constrained = {constraint.pin: 1 if edge == "rise" else 0}
            for name in constraint.probe_names(edge):
                init = list(card.probes[name].init)
                found.append((constraint.pin, init, f"probe {name}"))
                found.append((constraint.related_pin, init, f"probe {name}"))
                if constraint.kind in BEFORE_TYPES:
                    found.append((constraint.related_pin, init + [constrained],
                                  f"probe {name} after {constraint.pin}"))
                else:
                    found.append((constraint.pin, init + [related],
                                  f"probe {name} after {constraint.related_pin}"))
    return found


def levels(card, steps):
    found = dict.fromkeys(card.inputs, 0)
    for step in steps:
        found.update(step)
    return found


def missing_states(card):
    missing = []
    for pin, steps, source in switching_states(card):
        state = levels(card, steps)
        edge = "rise" if state[pin] == 0 else "fall"
        if state not in [levels(card, listed) for listed in card.receiver[pin][edge]]:
            missing.append((pin, edge, source))
    return missing


@pytest.mark.parametrize("cell", ["sg13g2_dfrbp_1", "sg13g2_dfrbp_2", "sg13g2_dfrbpq_1",
                                  "sg13g2_sdfbbp_1", "sg13g2_dlhq_1", "sg13g2_slgcp_1"])
def test_receiver_states_hold_every_switching_state(cell):
    assert missing_states(find_card(cell, kit=Kit())) == []


# The check must see a state that a card leaves out: RESET_B released with CLK high, the state
# that the cards of the sg13g2_dfrbp cells once left out, which the removal probe reaches.
def test_receiver_state_check_finds_a_missing_state():
    card = find_card("sg13g2_dfrbp_1", kit=Kit())
    high = levels(card, [{"D": 1}, {"CLK": 1}])
    kept = tuple(state for state in card.receiver["RESET_B"]["rise"] if levels(card, state) != high)
    assert len(kept) < len(card.receiver["RESET_B"]["rise"])
    card = replace(card, receiver={**card.receiver,
                                   "RESET_B": {**card.receiver["RESET_B"], "rise": kept}})
    missing = missing_states(card)
    assert missing and all((pin, edge) == ("RESET_B", "rise") for pin, edge, _ in missing)
    assert any(source.startswith("probe removal_zero") for _, _, source in missing)
