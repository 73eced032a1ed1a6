import pytest

from plover.cards import find_card
from plover.liberty.function import FunctionError, evaluate, parse, value
from plover.logic import LogicError, clear_preset_value, level
from tests.spice import run_case

VDD = 1.2

# Inputs at each sample of tests/cases/sdfbbp_1_function.sp, 1 ns after the last change, and
# what the sample shows. Captures sample Q after a rising CLK.
SAMPLES = [
    ("capture", dict(CLK=1, D=1, SCD=0, SCE=0, RESET_B=1, SET_B=1)),
    ("capture", dict(CLK=1, D=1, SCD=0, SCE=1, RESET_B=1, SET_B=1)),
    ("capture", dict(CLK=1, D=0, SCD=1, SCE=1, RESET_B=1, SET_B=1)),
    ("capture", dict(CLK=1, D=0, SCD=1, SCE=0, RESET_B=1, SET_B=1)),
    ("preset", dict(CLK=0, D=0, SCD=1, SCE=0, RESET_B=1, SET_B=0)),
    ("held 1", dict(CLK=0, D=0, SCD=1, SCE=0, RESET_B=1, SET_B=1)),
    ("clear", dict(CLK=0, D=0, SCD=1, SCE=0, RESET_B=0, SET_B=1)),
    ("both from 0", dict(CLK=0, D=0, SCD=1, SCE=0, RESET_B=0, SET_B=0)),
    ("SET_B released first", dict(CLK=0, D=0, SCD=1, SCE=0, RESET_B=1, SET_B=1)),
    ("held 1", dict(CLK=0, D=0, SCD=1, SCE=0, RESET_B=1, SET_B=1)),
    ("both from 1", dict(CLK=0, D=0, SCD=1, SCE=0, RESET_B=0, SET_B=0)),
    ("RESET_B released first", dict(CLK=0, D=0, SCD=1, SCE=0, RESET_B=1, SET_B=1)),
    ("both with CLK high", dict(CLK=1, D=0, SCD=1, SCE=0, RESET_B=0, SET_B=0)),
]


@pytest.fixture(scope="module")
def run(tmp_path_factory):
    return run_case("sdfbbp_1_function.sp", tmp_path_factory.mktemp("function"))


@pytest.fixture(scope="module")
def card():
    return find_card("sg13g2_sdfbbp_1")


def q_level(run, index):
    found = level(run[f"q_{index}"], VDD)
    assert found is not None and found != level(run[f"qn_{index}"], VDD), index
    return found


def test_next_state_from_the_captures(run, card):
    for index, (what, inputs) in enumerate(SAMPLES):
        if what == "capture":
            assert q_level(run, index) == value(card.ff["next_state"], inputs), index


def test_clear_and_preset_from_single_assertion(run, card):
    for index, (what, inputs) in enumerate(SAMPLES):
        if what in ("clear", "preset"):
            assert value(card.ff["clear"], inputs) == (what == "clear")
            assert value(card.ff["preset"], inputs) == (what == "preset")
            assert q_level(run, index) == (what == "preset")


# The run sets the flop to 0 and to 1 before asserting both, so H (or L) is told from N and T.
def test_clear_preset_vars_from_both_asserted(run, card):
    var1 = clear_preset_value({0: run["q_7"], 1: run["q_10"]}, VDD)
    var2 = clear_preset_value({0: run["qn_7"], 1: run["qn_10"]}, VDD)
    assert (var1, var2) == (card.ff["clear_preset_var1"], card.ff["clear_preset_var2"])
    assert level(run["q_12"], VDD) == {"H": 1, "L": 0}[var1]


# The non-sequential probes of the card expect the input released last to decide the state.
def test_release_order_matches_the_non_sequential_probes(run, card):
    probes = {constraint.timing_type: card.probes[constraint.probes["rise"]]
              for constraint in card.constraints if constraint.related_pin == "RESET_B"}
    setup, hold = probes["non_seq_setup_rising"], probes["non_seq_hold_rising"]
    assert q_level(run, 8) == {"fall": 0, "rise": 1}[setup.expect] == setup.storage[1]
    assert q_level(run, 11) == int(hold.expect) == hold.storage[1]


# LETTERS
def test_letters_of_each_outcome():
    assert clear_preset_value({0: VDD, 1: VDD}, VDD) == "H"
    assert clear_preset_value({0: 0.0, 1: 0.0}, VDD) == "L"
    assert clear_preset_value({0: 0.0, 1: VDD}, VDD) == "N"
    assert clear_preset_value({0: VDD, 1: 0.0}, VDD) == "T"
    assert clear_preset_value({0: VDD, 1: 0.5 * VDD}, VDD) == "X"


def test_rail_share_just_past_its_limit_both_ways():
    assert level(0.1 * VDD - 0.001, VDD) == 0
    assert level(0.1 * VDD + 0.001, VDD) is None
    assert level(0.9 * VDD + 0.001, VDD) == 1
    assert level(0.9 * VDD - 0.001, VDD) is None


def test_missing_or_garbled_runs_fail():
    with pytest.raises(LogicError):
        clear_preset_value({1: VDD}, VDD)
    with pytest.raises(LogicError):
        clear_preset_value({0: float("nan"), 1: VDD}, VDD)
    with pytest.raises(FunctionError):
        value("(SCE*SCD)+(!SCE*X)", {"SCE": 1, "SCD": 0})
    with pytest.raises(FunctionError):
        value("SCE*", {"SCE": 1})


def test_expression_operators():
    assert value("(SCE*SCD)+(!SCE*D)", {"SCE": 1, "SCD": 0, "D": 1}) == 0
    assert value("(SCE*SCD)+(!SCE*D)", {"SCE": 0, "SCD": 0, "D": 1}) == 1
    assert value("RESET_B&SET_B&!SCE", {"RESET_B": 1, "SET_B": 1, "SCE": 0}) == 1
    assert value("A|B", {"A": 0, "B": 0}) == 0


def test_or_binds_looser_than_and():
    tree = parse("A+B*C")
    assert evaluate(tree, {"A": 0, "B": 1, "C": 0}) == 0
    assert evaluate(tree, {"A": 1, "B": 0, "C": 0}) == 1


def test_side_by_side_postfix_and_exclusive_or():
    assert value("(SCD SCE)|(D !SCE)", {"SCD": 1, "SCE": 1, "D": 0}) == 1
    assert value("CLK'", {"CLK": 0}) == 1
    assert value("D^INV", {"D": 1, "INV": 1}) == 0
    assert value("D^INV", {"D": 1, "INV": 0}) == 1


@pytest.mark.parametrize("function, message", [
    ("(A+B", "unclosed"), ("A+", "ends early"), ("A)", "does not parse past"), ("*A", "operand")])
def test_garbled_function_fails(function, message):
    with pytest.raises(FunctionError, match=message):
        parse(function)
