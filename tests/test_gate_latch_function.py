import pytest

from plover.cards import find_card
from plover.liberty.function import value
from plover.logic import LogicError, level, statetable_next
from tests.spice import run_case

VDD = 1.2

# Inputs at each sample of tests/cases/slgcp_1_function.sp, which visits every row of the
# statetable, the hold row from both stored levels.
GATE_SAMPLES = [dict(CLK=0, GATE=0, SCE=0), dict(CLK=0, GATE=0, SCE=1),
                dict(CLK=0, GATE=1, SCE=0), dict(CLK=0, GATE=1, SCE=1),
                dict(CLK=1, GATE=1, SCE=1), dict(CLK=1, GATE=0, SCE=0),
                dict(CLK=0, GATE=0, SCE=0), dict(CLK=1, GATE=0, SCE=0),
                dict(CLK=1, GATE=1, SCE=1), dict(CLK=0, GATE=1, SCE=1)]

# Inputs at each sample of tests/cases/dlhq_1_function.sp.
LATCH_SAMPLES = [dict(GATE=1, D=0), dict(GATE=1, D=1), dict(GATE=0, D=1), dict(GATE=0, D=0),
                 dict(GATE=1, D=0), dict(GATE=0, D=0), dict(GATE=0, D=1)]


@pytest.fixture(scope="module")
def gate_run(tmp_path_factory):
    return run_case("slgcp_1_function.sp", tmp_path_factory.mktemp("slgcp"))


@pytest.fixture(scope="module")
def latch_run(tmp_path_factory):
    return run_case("dlhq_1_function.sp", tmp_path_factory.mktemp("dlhq"))


def settled(run, name):
    found = level(run[name], VDD)
    assert found is not None, f"{name} = {run[name]} V lies between the rails"
    return found


def test_statetable_of_the_card_matches_the_netlist(gate_run):
    card = find_card("sg13g2_slgcp_1")
    table = card.statetable
    state = 0
    for index, inputs in enumerate(GATE_SAMPLES):
        state = statetable_next(table["rows"], table["inputs"], inputs, state)
        assert settled(gate_run, f"int_{index}") == state, (index, inputs)


def test_gated_clock_follows_the_state_function(gate_run):
    card = find_card("sg13g2_slgcp_1")
    function = card.pins["GCLK"]["state_function"]
    for index, inputs in enumerate(GATE_SAMPLES):
        stored = settled(gate_run, f"int_{index}")
        expected = value(function, dict(inputs, int_GATE=stored))
        assert settled(gate_run, f"gclk_{index}") == expected, (index, inputs)


def test_samples_visit_every_statetable_row_and_both_held_levels(gate_run):
    rows = find_card("sg13g2_slgcp_1").statetable["rows"]
    seen = set()
    for index, inputs in enumerate(GATE_SAMPLES):
        for row in rows:
            entries = row.split(":")[0].split()
            if all(entry == "-" or {"L": 0, "H": 1}[entry] == inputs[pin]
                   for entry, pin in zip(entries, ("CLK", "GATE", "SCE"))):
                seen.add((row, settled(gate_run, f"int_{index}") if inputs["CLK"] else None))
                break
    assert {row for row, _ in seen} == set(rows)
    assert {stored for row, stored in seen if row.startswith("H")} == {0, 1}


def test_latch_follows_d_while_open_and_holds_while_closed(latch_run):
    card = find_card("sg13g2_dlhq_1")
    stored = None
    for index, inputs in enumerate(LATCH_SAMPLES):
        if inputs[card.latch["enable"]]:
            stored = inputs[card.latch["data_in"]]
        q = settled(latch_run, f"q_{index}")
        assert q == stored == value(card.pins["Q"]["function"], {"IQ": stored}), index
        assert settled(latch_run, f"qint_{index}") == q, index


# STATETABLE READING
ROWS = ["L L L : - : L", "L L H : - : H", "L H - : - : H", "H - - : - : N"]


def test_statetable_rows_in_both_orders_of_unequal_inputs():
    inputs = ["CLK", "GATE", "SCE"]
    assert statetable_next(ROWS, inputs, dict(CLK=0, GATE=1, SCE=0), 0) == 1
    assert statetable_next(ROWS, inputs, dict(CLK=0, GATE=0, SCE=1), 0) == 1
    assert statetable_next(ROWS, inputs, dict(CLK=1, GATE=0, SCE=1), 0) == 0
    assert statetable_next(ROWS, inputs, dict(CLK=1, GATE=1, SCE=0), 1) == 1


def test_statetable_without_a_row_or_with_a_garbled_one_fails():
    inputs = ["CLK", "GATE", "SCE"]
    with pytest.raises(LogicError, match="no statetable row"):
        statetable_next(ROWS[:3], inputs, dict(CLK=1, GATE=0, SCE=0), 0)
    with pytest.raises(LogicError, match="is not"):
        statetable_next(["L L : - : L"], inputs, dict(CLK=0, GATE=0, SCE=0), 0)
    with pytest.raises(LogicError, match="need a level"):
        statetable_next(ROWS, inputs, dict(CLK=0, GATE=0), 0)
