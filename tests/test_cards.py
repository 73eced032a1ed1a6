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
"""


def card_from(tmp_path, text):
    path = tmp_path / "card.toml"
    path.write_text(text)
    return load_card(path)


def test_cards_in_the_project_load():
    cells = {card.cell for card in all_cards()}
    assert {"sg13g2_dfrbp_1", "sg13g2_dfrbpq_1"} <= cells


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
])
def test_broken_cards_fail(tmp_path, old, new):
    assert old in GOOD
    with pytest.raises(CardError):
        card_from(tmp_path, GOOD.replace(old, new))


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
