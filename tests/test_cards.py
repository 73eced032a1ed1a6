from pathlib import Path

import pytest

from plover.cards import CardError, all_cards, load_card
from plover.deck import case_sources

GOOD = """
cell = "sg13g2_dfrbp_1"
[pins]
CLK = { direction = "input", clock = true }
D = { direction = "input" }
RESET_B = { direction = "input" }
Q = { direction = "output", function = "IQ" }
[ff]
state = ["IQ", "IQN"]
clocked_on = "CLK"
next_state = "D"
clear = "!RESET_B"
[stimulus]
step_ns = 1.5
edge_ps = 20
[[arc]]
pin = "Q"
related_pin = "CLK"
timing_type = "rising_edge"
timing_sense = "non_unate"
rise = "one"
[case.one]
init = ["D=1", "RESET_B=1"]
edge = "CLK=rise"
[capacitance]
CLK = [["D=0", "RESET_B=1"]]
D = [["", "RESET_B=1"], ["", "RESET_B=1", "CLK=1"]]
RESET_B = [["D=1", "RESET_B=1", "CLK=1"]]
[receiver.CLK]
rise = [["D=1", "RESET_B=1"]]
fall = [["D=1", "RESET_B=1", "CLK=1"]]
[receiver.D]
rise = [["", "RESET_B=1"]]
fall = [["D=1", "RESET_B=1"]]
[receiver.RESET_B]
rise = [["D=1"]]
fall = [["D=1", "RESET_B=1", "CLK=1"]]
"""


def card_from(tmp_path, text, kit=None):
    path = tmp_path / "sg13g2_dfrbp_1.toml"
    path.write_text(text)
    return load_card(path, kit)


def test_cards_in_the_project_load():
    cells = {card.cell for card in all_cards()}
    assert {"sg13g2_dfrbp_1", "sg13g2_dfrbp_2", "sg13g2_dfrbpq_1"} <= cells


def test_good_card(tmp_path):
    card = card_from(tmp_path, GOOD)
    assert card.inputs == ["CLK", "D", "RESET_B"]
    assert card.outputs_of("one") == {"Q": "rise"}


@pytest.mark.parametrize("old, new", [
    ('edge = "CLK=rise"', 'edge = "CLK=up"'),
    ('edge = "CLK=rise"', 'edge = "CK=rise"'),
    ('init = ["D=1", "RESET_B=1"]', 'init = ["D=2", "RESET_B=1"]'),
    ('rise = "one"', 'rise = "two"'),
    ('step_ns = 1.5\n', ''),
    ('[capacitance]', '[capacity]'),
    ('CLK = [["D=0", "RESET_B=1"]]', ''),
    ('CLK = [["D=0", "RESET_B=1"]]', 'CLK = []'),
    ('CLK = [["D=0", "RESET_B=1"]]', 'CLK = ["D=0"]'),
    ('CLK = [["D=0", "RESET_B=1"]]', 'CLK = [[]]'),
    ('CLK = [["D=0", "RESET_B=1"]]', 'CLK = [["D=0", 1]]'),
    ('CLK = [["D=0", "RESET_B=1"]]', 'CLK = [["D=0", "RESET_B=1"]]\nQ = [["D=1"]]'),
    ('CLK = [["D=0", "RESET_B=1"]]', 'CLK = [["D=0", "RESET=1"]]'),
    ('cell = "sg13g2_dfrbp_1"', 'cell = sg13g2_dfrbp_1'),
    ('cell = "sg13g2_dfrbp_1"', 'cell = "sg13g2_dfrbpq_1"'),
    ('step_ns = 1.5', 'step_ns = "fast"'),
    ('step_ns = 1.5', 'step_ns = 0'),
    ('step_ns = 1.5', 'step_ns = true'),
    ('edge_ps = 20', 'edge_ps = -20'),
    ('pin = "Q"', 'pin = "QQ"'),
    ('related_pin = "CLK"', 'related_pin = "Q"'),
    ('timing_sense = "non_unate"', 'timing_sense = "binate"'),
    ('D = { direction = "input" }', 'D = { direction = "in" }'),
    ('Q = { direction = "output", function = "IQ" }', 'Q = { direction = "output" }'),
    ('init = ["D=1", "RESET_B=1"]', 'init = "D=1"'),
    ('[pins]', 'pins = 3\n[pin]'),
])
def test_broken_cards_fail(tmp_path, old, new):
    assert old in GOOD
    with pytest.raises(CardError):
        card_from(tmp_path, GOOD.replace(old, new))


# An arc edge may name several cases, the same levels reached by other input histories.
TWO_HISTORIES = GOOD.replace('rise = "one"', 'rise = ["one", "one_after_clear"]').replace(
    "[capacitance]", '[case.one_after_clear]\ninit = ["D=1", "RESET_B=1 D=1"]\nedge = "CLK=rise"\n'
    "[capacitance]")


def test_arc_edge_takes_several_cases(tmp_path):
    card = card_from(tmp_path, TWO_HISTORIES)
    (arc,) = card.arcs
    assert arc.case_names("rise") == ("one", "one_after_clear")
    assert card.outputs_of("one_after_clear") == {"Q": "rise"}
    assert card.side_count(arc.case_names("rise")) == 2
    single = card_from(tmp_path, TWO_HISTORIES.replace('["one", "one_after_clear"]', '["one"]'))
    assert single.arcs[0].case_names("rise") == ("one",)


@pytest.mark.parametrize("new, named", [
    ('rise = []', "list of distinct case names"),
    ('rise = ["one", "one"]', "list of distinct case names"),
    ('rise = ["one", 3]', "list of distinct case names"),
    ('rise = 3', "list of distinct case names"),
    ('rise = ["one", "two"]', "unknown case two"),
])
def test_broken_case_lists_fail(tmp_path, new, named):
    text = TWO_HISTORIES.replace('rise = ["one", "one_after_clear"]', new)
    assert text != TWO_HISTORIES
    with pytest.raises(CardError, match=named):
        card_from(tmp_path, text)


RECEIVER_D = '[receiver.D]\nrise = [["", "RESET_B=1"]]\nfall = [["D=1", "RESET_B=1"]]\n'


@pytest.mark.parametrize("old, new, named", [
    (RECEIVER_D, "", "no receiver states for D"),
    ('fall = [["D=1", "RESET_B=1", "CLK=1"]]\n[receiver.D]', "[receiver.D]",
     "receiver CLK fall: no states"),
    (RECEIVER_D, RECEIVER_D + '[receiver.QQ]\nrise = [["D=1"]]\nfall = [["D=1"]]\n',
     "QQ, which is not an input"),
    (RECEIVER_D, RECEIVER_D.replace("rise = [[", "rise = [[], ["), "list of states"),
    (RECEIVER_D, RECEIVER_D.replace("rise = [[", "both = [[], ["), "rise and fall"),
    (RECEIVER_D, RECEIVER_D.replace('rise = [["", "RESET_B=1"]]', "rise = []"), "list of states"),
    (RECEIVER_D, RECEIVER_D.replace('"RESET_B=1"]]', '"RESET=1"]]'), "cannot read"),
    ('rise = [["D=1", "RESET_B=1"]]', 'rise = [["D=1", "RESET_B=1", "CLK=1"]]',
     "leaves CLK at 1, so it cannot rise"),
    ('fall = [["D=1", "RESET_B=1"]]', 'fall = [["", "RESET_B=1"]]',
     "leaves D at 0, so it cannot fall"),
])
def test_receiver_states_are_checked(tmp_path, old, new, named):
    assert old in GOOD
    with pytest.raises(CardError, match=named):
        card_from(tmp_path, GOOD.replace(old, new))


def test_card_without_receiver_states_fails(tmp_path):
    with pytest.raises(CardError, match="missing key 'receiver'"):
        card_from(tmp_path, GOOD[:GOOD.index("[receiver.CLK]")])


def test_receiver_states_of_the_cards_cover_every_port(tmp_path):
    from plover.kit import Kit

    kit = Kit()
    for card in all_cards(kit=kit):
        ports = [port for port in kit.subckt_ports(card.cell) if port not in ("VDD", "VSS")]
        assert sorted(card.receiver) == sorted(pin for pin in ports if pin in card.inputs)
        for pin, edges in card.receiver.items():
            assert set(edges) == {"rise", "fall"} and all(edges.values())
    card = card_from(tmp_path, GOOD)
    assert card.receiver["D"]["fall"] == (({"D": 1}, {"RESET_B": 1}),)


def test_measured_pin_must_start_away_from_its_target(tmp_path):
    card = card_from(tmp_path, GOOD.replace('init = ["D=1", "RESET_B=1"]',
                                            'init = ["D=1", "RESET_B=1", "CLK=1"]'))
    with pytest.raises(CardError):
        case_sources(card, card.cases["one"], 1.2, 0.6)


def test_stimulus_steps_in_time(tmp_path):
    card = card_from(tmp_path, GOOD)
    text, tedge, sides = case_sources(card, card.cases["one"], 1.2, 0.6)
    lines = dict(line.split(" ", 1) for line in text.splitlines())
    assert lines["Vreset_b"] == "reset_b 0 PWL(0 0 1.5e-09 0 1.52e-09 1.2)"
    assert lines["Vd"] == "d 0 PWL(0 1.2)"
    assert tedge == pytest.approx(3e-9)
    assert "{3e-09+slew/0.6} 1.2" in lines["Vclk"]


SCALED = GOOD.replace("step_ns = 1.5\n", "step_ns = 3.0\nleast_step_ns = 1.0\nstep_ns_per_pf = 10.0\n")


@pytest.mark.parametrize("load, step", [(0.001, 1.0), (0.0999, 1.0), (0.1001, 1.001),
                                        (0.18, 1.8), (0.2999, 2.999), (0.3001, 3.0), (0.5, 3.0)])
def test_arc_init_step_scales_with_the_load_between_its_limits(tmp_path, load, step):
    assert card_from(tmp_path, SCALED).init_step(load) == pytest.approx(step)
    assert card_from(tmp_path, GOOD).init_step(load) == 1.5


@pytest.mark.parametrize("old, new", [
    ("least_step_ns = 1.0\n", ""),
    ("step_ns_per_pf = 10.0\n", ""),
    ("least_step_ns = 1.0", "least_step_ns = 3.5"),
    ("least_step_ns = 1.0", "least_step_ns = 0"),
    ("step_ns_per_pf = 10.0", 'step_ns_per_pf = "ten"'),
])
def test_broken_init_step_scaling_fails(tmp_path, old, new):
    assert old in SCALED
    with pytest.raises(CardError):
        card_from(tmp_path, SCALED.replace(old, new))


def test_scaled_steps_are_expressions_of_the_deck_parameter(tmp_path):
    card = card_from(tmp_path, SCALED)
    text, tedge, _ = case_sources(card, card.cases["one"], 1.2, 0.6, "tinit")
    lines = dict(line.split(" ", 1) for line in text.splitlines())
    assert tedge is None
    assert lines["Vreset_b"] == "reset_b 0 PWL(0 0 {1*tinit} 0 {1*tinit+2e-11} 1.2)"
    assert lines["Vclk"] == "clk 0 PWL(0 0 {2*tinit} 0 {2*tinit+slew/0.6} 1.2)"


def test_levels_come_from_the_kit_header():
    from dataclasses import replace

    from plover.deck import kit_levels
    from plover.kit import Kit

    header = Kit().header()
    levels = kit_levels(header)
    assert (levels.delay, levels.lower, levels.upper, levels.derate) == (0.5, 0.2, 0.8, 1.0)
    assert levels.swing == pytest.approx(0.6)
    skewed = dict(header.thresholds, slew_upper_threshold_pct_fall=70.0)
    with pytest.raises(CardError):
        kit_levels(replace(header, thresholds=skewed))


def test_when_needs_its_sdf_cond(tmp_path):
    text = GOOD.replace('timing_sense = "non_unate"', 'timing_sense = "non_unate"\nwhen = "RESET_B"')
    with pytest.raises(CardError):
        card_from(tmp_path, text)
    card = card_from(tmp_path, text.replace('when = "RESET_B"',
                                            'when = "RESET_B"\nsdf_cond = "RESET_B == 1\'b1"'))
    assert card.arcs[0].when == "RESET_B"


GRID = "\n[grid.typ_1p20V_25C]\nslew = [0.0186, 0.0966]\nload = [0.001, 0.0038]\n"


def test_grid_of_positive_rising_numbers(tmp_path):
    card = card_from(tmp_path, GOOD + GRID)
    assert card.grid["typ_1p20V_25C"]["load"] == [0.001, 0.0038]


@pytest.mark.parametrize("old, new", [
    ("slew = [0.0186, 0.0966]", 'slew = [0.0186, "0.0966"]'),
    ("slew = [0.0186, 0.0966]", "slew = [0.0966, 0.0186]"),
    ("slew = [0.0186, 0.0966]", "slew = [0.0186, 0.0186]"),
    ("slew = [0.0186, 0.0966]", "slew = [0.0186]"),
    ("load = [0.001, 0.0038]", "load = [0, 0.0038]"),
    ("load = [0.001, 0.0038]", "load = 0.001"),
    ("load = [0.001, 0.0038]\n", ""),
])
def test_broken_grids_fail(tmp_path, old, new):
    assert old in GRID
    with pytest.raises(CardError):
        card_from(tmp_path, GOOD + GRID.replace(old, new))


# PINS AGAINST THE KIT
def test_pins_match_the_kit_subcircuit(tmp_path):
    from plover.kit import Kit

    kit = Kit()
    for card in all_cards(kit=kit):
        assert set(card.pins) | {"VDD", "VSS"} == set(kit.subckt_ports(card.cell))
    full = GOOD.replace('Q = { direction = "output", function = "IQ" }',
                        'Q = { direction = "output", function = "IQ" }\n'
                        'Q_N = { direction = "output", function = "IQN" }')
    assert card_from(tmp_path, full, kit).outputs == ["Q", "Q_N"]


@pytest.mark.parametrize("old, new, named", [
    ('Q = { direction = "output", function = "IQ" }',
     'Q = { direction = "output", function = "IQ" }\nQ_N = { direction = "output", function = "IQN" }\n'
     'QQ = { direction = "output", function = "IQ" }', "pin QQ"),
    ('Q = { direction = "output", function = "IQ" }',
     'Q = { direction = "output", function = "IQ" }', "port Q_N"),
])
def test_pin_that_the_subcircuit_lacks_fails_when_the_card_loads(tmp_path, old, new, named):
    from plover.kit import Kit

    text = GOOD.replace(old, new).replace('pin = "Q"', 'pin = "QQ"' if "QQ" in new else 'pin = "Q"')
    with pytest.raises(CardError, match=named):
        card_from(tmp_path, text, Kit())


# STORAGE NODES
def subckt_nodes(netlist, cell):
    """Every net named on a device line of the cell's subcircuit in the kit netlist."""
    nodes = set()
    inside = False
    for line in netlist.read_text().splitlines():
        words = line.split()
        if words[:2] == [".subckt", cell]:
            inside = True
        elif inside and words[:1] == [".ends"]:
            return nodes
        elif inside and words and words[0].upper().startswith("X"):
            nodes |= {word for word in words[1:5]}
    raise AssertionError(f"{cell} has no complete subcircuit in {netlist}")


def test_storage_nodes_are_nets_of_the_kit_netlist():
    from plover.kit import Kit

    kit = Kit()
    for card in all_cards(kit=kit):
        nodes = subckt_nodes(kit.netlist, card.cell)
        for probe in card.probes.values():
            if probe.storage:
                assert probe.storage[0] in nodes, f"{card.cell} {probe.name}: {probe.storage[0]}"


def test_storage_node_reader_fails_on_a_wrong_node_or_cell():
    from plover.kit import Kit

    netlist = Kit().netlist
    nodes = subckt_nodes(netlist, "sg13g2_dfrbp_2")
    assert {"net5", "net1", "clkpos", "Q_N"} <= nodes
    assert "net55" not in nodes and "VDD" in nodes
    with pytest.raises(AssertionError):
        subckt_nodes(netlist, "nokit_dfrbp_1")


# LATCH, STATETABLE AND CLOCK GATE
def project_card_text(cell):
    from plover.cards import CARD_DIR

    return (CARD_DIR / f"{cell}.toml").read_text()


def named_card(tmp_path, cell, text):
    path = tmp_path / f"{cell}.toml"
    path.write_text(text)
    return load_card(path)


def test_latch_card_has_no_ff_and_names_enable_and_data(tmp_path):
    card = named_card(tmp_path, "sg13g2_dlhq_1", project_card_text("sg13g2_dlhq_1"))
    assert card.ff == {} and card.latch == {"state": ["IQ", "IQN"], "enable": "GATE",
                                            "data_in": "D"}
    setup = next(c for c in card.constraints if c.timing_type == "setup_falling")
    assert setup.criterion_of("rise") == setup.criterion_of("fall") == "latch"
    assert setup.related_edge == "fall" and setup.lead_sign == 1


@pytest.mark.parametrize("old, new, named", [
    ('enable = "GATE"', 'enable = "Q"', "enable"),
    ('data_in = "D"', 'data_in = "nokit_D"', "data_in"),
    ('[latch]', '[ff]\nstate = ["IQ", "IQN"]\n[latch]', "one of"),
    ('state = ["IQ", "IQN"]\nenable', 'state = ["IQ"]\nenable', "two names"),
    ('criterion = "latch"', 'criterion = "edge_of_latch"', "unknown criterion"),
])
def test_broken_latch_cards_fail(tmp_path, old, new, named):
    text = project_card_text("sg13g2_dlhq_1")
    assert old in text
    with pytest.raises(CardError, match=named):
        named_card(tmp_path, "sg13g2_dlhq_1", text.replace(old, new, 1))


def test_clock_gate_card_has_statetable_roles_and_a_criterion_per_edge(tmp_path):
    card = named_card(tmp_path, "sg13g2_slgcp_1", project_card_text("sg13g2_slgcp_1"))
    assert card.clock_gate == "latch_posedge_precontrol"
    assert card.statetable["inputs"] == ["CLK", "GATE", "SCE"]
    assert card.statetable["state"] == "int_GATE"
    criteria = {(c.pin, c.timing_type, edge): c.criterion_of(edge)
                for c in card.constraints for edge in c.probes}
    assert criteria == {
        ("GATE", "setup_rising", "rise"): "edge", ("GATE", "setup_rising", "fall"): "quiet",
        ("GATE", "hold_rising", "rise"): "quiet", ("GATE", "hold_rising", "fall"): "pulse",
        ("SCE", "setup_rising", "rise"): "edge", ("SCE", "setup_rising", "fall"): "quiet",
        ("SCE", "hold_rising", "rise"): "quiet", ("SCE", "hold_rising", "fall"): "pulse"}


@pytest.mark.parametrize("old, new, named", [
    ('clock_gate = "latch_posedge_precontrol"\n', '', "no clock_gate"),
    ('clock_gate = "latch_posedge_precontrol"', 'clock_gate = "nokit_gate"', "is not one of"),
    ('clock_gate = "enable" }', 'clock_gate = "clock" }', "no role twice"),
    ('clock_gate = "out" }', 'clock_gate = "enable" }', "role of an output"),
    ('"L H - : - : H"', '"L H : - : H"', "statetable row 2"),
    ('"H - - : - : N"', '"H - - : N"', "statetable row 3"),
    ('state = "int_GATE"', 'state = "GCLK"', "internal node"),
    ('inputs = "CLK GATE SCE"', 'inputs = "CLK GATE nokit_SCE"', "statetable inputs"),
    ('criterion = { rise = "quiet", fall = "pulse" }', 'criterion = { rise = "quiet" }',
     "one for each"),
    ('criterion = { rise = "edge", fall = "quiet" }', 'criterion = { rise = "quiet", '
     'fall = "quiet" }', "does not suit"),
    ('state_function = "CLK * int_GATE", ', '', "no function or state_function"),
])
def test_broken_clock_gate_cards_fail(tmp_path, old, new, named):
    text = project_card_text("sg13g2_slgcp_1")
    assert old in text
    with pytest.raises(CardError, match=named):
        named_card(tmp_path, "sg13g2_slgcp_1", text.replace(old, new, 1))


# DEFAULT GROUPS
def test_arcs_written_under_several_whens_gain_a_default_before_them():
    from plover.cards import find_card

    card = find_card("sg13g2_dfrbp_1")
    names = [arc.name for arc in card.arcs]
    assert names[:4] == ["CLK-Q", "CLK-Q_N", "RESET_B-Q", "RESET_B-Q@!CLK"]
    default = card.arcs[2]
    assert default.default and default.when is None and default.sdf_cond is None
    assert (default.timing_type, default.timing_sense) == ("clear", "positive_unate")
    assert default.case_names("fall") == ("clear_clk_low", "clear_clk_high")
    assert card.side_count(default.case_names("fall")) == 4
    assert not any(arc.default for arc in card.arcs if arc.related_pin == "CLK")
    scan = find_card("sg13g2_sdfbbp_1")
    (clear,) = [arc for arc in scan.arcs if arc.default and arc.name == "RESET_B-Q"]
    assert clear.case_names("fall") == ("clear_clk_low", "clear_clk_low_after_preset",
                                        "clear_clk_high", "clear_clk_high_after_preset")
    # the card's preset defaults take the states with RESET_B released alone, in both histories
    (preset,) = [arc for arc in scan.arcs if arc.default and arc.name == "SET_B-Q"]
    assert preset.case_names("rise") == (
        "preset_clk_low_reset_released", "preset_clk_low_reset_released_after_preset",
        "preset_clk_high_reset_released", "preset_clk_high_reset_released_after_preset")
    assert [arc.name for arc in scan.arcs if arc.default] == [
        "CLK-Q", "CLK-Q_N", "RESET_B-Q", "RESET_B-Q_N", "SET_B-Q", "SET_B-Q_N"]


def test_repeated_arcs_of_two_timing_types_have_no_default(tmp_path):
    arc = GOOD[GOOD.index("[[arc]]"):GOOD.index("[case.one]")]
    twice = (arc.replace('rise = "one"', 'when = "D"\nsdf_cond = "D == 1\'b1"\nrise = "one"')
             + arc.replace('rise = "one"', 'when = "!D"\nsdf_cond = "D == 1\'b0"\nrise = "one"'))
    card = card_from(tmp_path, GOOD.replace(arc, twice))
    assert [a.name for a in card.arcs] == ["CLK-Q", "CLK-Q@D", "CLK-Q@!D"]
    assert card.arcs[0].cases == {"rise": ("one",)}
    with pytest.raises(CardError, match="no default group"):
        card_from(tmp_path, GOOD.replace(arc, twice.replace('timing_sense = "non_unate"',
                                                            'timing_sense = "positive_unate"', 1)))


DEFAULT_CARD = Path(__file__).resolve().parent.parent / "cells" / "sg13g2_dfrbp_1.toml"


def card_with_default(tmp_path, section):
    text = DEFAULT_CARD.read_text()
    text = text[:text.index("[default.")] + text[text.index("# STIMULUS CASES"):]
    path = tmp_path / "sg13g2_dfrbp_1.toml"
    path.write_text(text + "\n" + section)
    return load_card(path)


def test_default_group_can_leave_its_vectors_out(tmp_path):
    card = card_with_default(tmp_path, '[default."RESET_B-Q_N"]\ncurrents_left_out = "misses"\n')
    (default,) = [arc for arc in card.arcs if arc.default and arc.pin == "Q_N"]
    assert default.currents_left_out == "misses"
    assert not any(arc.currents_left_out for arc in card.arcs if arc is not default)
    assert not card_with_default(tmp_path, "").arcs[4].currents_left_out


def test_default_group_can_take_some_whens(tmp_path):
    card = card_with_default(tmp_path, '[default."RESET_B-Q"]\nwhens = ["CLK"]\n'
                                       'reason = "test"\n')
    (default,) = [arc for arc in card.arcs if arc.default and arc.pin == "Q"]
    assert default.cases == {"fall": ("clear_clk_high",)}


@pytest.mark.parametrize("section", [
    '[default."CLK-Q"]\ncurrents_left_out = "x"\n',
    '[default."RESET_B-Q"]\nleft_out = "x"\n',
    '[default."RESET_B-Q"]\ncurrents_left_out = 3\n',
    '[default."RESET_B-Q"]\n',
    '[default."RESET_B-Q"]\nwhens = ["CLK"]\n',
    '[default."RESET_B-Q"]\nwhens = ["RESET_B"]\nreason = "x"\n',
    '[default."RESET_B-Q"]\nwhens = ["CLK", "CLK"]\nreason = "x"\n',
    '[default."RESET_B-Q"]\nwhens = []\nreason = "x"\n',
])
def test_broken_default_section_fails(tmp_path, section):
    with pytest.raises(CardError, match="default"):
        card_with_default(tmp_path, section)
