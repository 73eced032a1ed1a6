import pytest

from plover.cards import find_card
from plover.deck import constraint_deck
from plover.kit import Kit
from plover.runner import parse_output


@pytest.fixture(scope="module")
def deck():
    card = find_card("sg13g2_dfrbp_1")
    setup = [c for c in card.constraints if c.timing_type == "setup_rising"][0]
    return constraint_deck(card, setup, "rise", [(0.0186, 0.0186, -0.5), (0.0186, 0.0186, 0.2)],
                           Kit())


def probe_lines(index, switched):
    lines = [f"point = {index}", f"tc[{index}] = 2e-09", f"out_end[{index}] = "
             f"{1.2 if switched else 0.0}", f"out_max[{index}] = 1.2", f"out_min[{index}] = 0",
             f"node_end[{index}] = 1.2"]
    if switched:
        lines.append(f"tout[{index}] = 2.18e-09")
    return lines


def test_negative_offsets_are_bracketed_for_compose(deck):
    assert "compose offsets values (-5e-10) 2e-10 2e-10" in deck.text


def test_expected_failing_probe_is_an_outcome(deck):
    text = "\n".join(probe_lines(0, False)
                     + ["Error: measure  tout  when(WHEN) : out of interval"]
                     + probe_lines(1, True)) + "\n"
    values, failures = parse_output(deck, text, "key")
    assert not failures
    assert "tout" not in values[0] and values[1]["tout"] == pytest.approx(2.18e-9)


def test_unexpected_error_still_fails_its_point(deck):
    text = "\n".join(probe_lines(0, False) + ["Error: timestep too small"]
                     + probe_lines(1, True)) + "\n"
    values, failures = parse_output(deck, text, "key")
    assert values[0] is None and values[1] is not None
    assert "timestep too small" in failures[0].message


def test_each_probe_places_its_edges_after_the_init_steps(deck):
    assert "Vd d 0 PWL(0 0 {tc-off-0.5*sd/0.6} 0 {tc-off+0.5*sd/0.6} 1.2)" in deck.text
    assert "Vclk clk 0 PWL(0 0 {tc-0.5*sc/0.6} 0 {tc+0.5*sc/0.6} 1.2)" in deck.text
