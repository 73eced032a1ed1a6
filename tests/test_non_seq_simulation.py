import pytest

from plover.cards import find_card
from plover.constraints import plan_searches, run_searches
from plover.kit import Kit
from plover.runner import Runner
from tests.spice import run_case


# The release criterion's search against a bisection written apart from the templates, at the
# kit's first slews. Both end within 1 ps of the flip, so 3 ps catches a swapped order of release
# (the hold limit lies near -80 ps) or a lost half of a ramp (16 ps).
def test_non_sequential_setup_against_a_separate_deck(tmp_path):
    kit = Kit()
    card = find_card("sg13g2_sdfbbp_1", kit=kit)
    (setup,) = [c for c in card.constraints if c.timing_type == "non_seq_setup_rising"]
    point = (0.0186, 0.0186)
    searches = plan_searches(card, kit, {(setup, "rise"): [point]})
    assert run_searches(kit, Runner(kit, tmp_path / "build", 2), searches) == []
    direct = run_case("sdfbbp_1_non_seq.sp", tmp_path)
    assert direct["passing"] - direct["failing"] < 1.1e-12
    assert searches[0].value == pytest.approx(direct["passing"] * 1e9, abs=0.003)
