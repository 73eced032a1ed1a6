import pytest

from plover.report.histograms import ReportError, load, table

HEADER = "cell,arc,timing_type,table,index,own_ps,kit_ps\n"


def write(tmp_path, body):
    path = tmp_path / "reference.typ.csv"
    path.write_text(HEADER + body)
    return path


def test_error_sign_and_classes(tmp_path):
    frame = load(write(tmp_path, "c,CLK-Q,rising_edge,cell_rise,0 0,110,100\n"
                                 "c,RESET_B-Q,clear,fall_transition,0 0,45,50\n"))
    assert list(frame["error_pct"]) == pytest.approx([10.0, -10.0])
    assert list(frame["class"]) == ["clock to output delay", "asynchronous transition"]
    assert "+10.00 %" in table(frame)


def test_unknown_timing_type_fails(tmp_path):
    with pytest.raises(ReportError):
        load(write(tmp_path, "c,D-Q,combinational,cell_rise,0 0,110,100\n"))


@pytest.mark.parametrize("body", ["", "c,CLK-Q,rising_edge,cell_rise,0 0,110,0\n",
                                  "c,CLK-Q,rising_edge,cell_rise,0 0,110,\n"])
def test_empty_or_bad_rows_fail(tmp_path, body):
    with pytest.raises(ReportError):
        load(write(tmp_path, body))


def test_missing_file_and_columns_fail(tmp_path):
    with pytest.raises(ReportError):
        load(tmp_path / "absent.csv")
    path = tmp_path / "short.csv"
    path.write_text("cell,arc\nc,CLK-Q\n")
    with pytest.raises(ReportError):
        load(path)


def test_largest_error_in_either_order(tmp_path):
    rows = ["c,CLK-Q,rising_edge,cell_rise,0 0,101,100\n", "c,CLK-Q,rising_edge,cell_rise,0 1,70,100\n"]
    for body in (rows[0] + rows[1], rows[1] + rows[0]):
        text = table(load(write(tmp_path, body)))
        assert "| clock to output delay | 2 | -14.50 % | 15.50 % | 30.00 % |" in text


# LARGEST ERRORS AND THEIR SIDE STATES
def test_largest_keeps_the_order_of_size_and_sign(tmp_path):
    from plover.report.histograms import largest

    frame = load(write(tmp_path, "c,CLK-Q,rising_edge,cell_rise,0 0,101,100\n"
                                 "c,CLK-Q,rising_edge,cell_rise,0 1,70,100\n"
                                 "c,CLK-Q,rising_edge,cell_rise,0 2,120,100\n"))
    assert list(largest(frame, 2)["index"]) == ["0 1", "0 2"]


def reference_row(arc="RESET_B-Q_N@!CLK", kind="rise_transition", index="1 0"):
    return {"cell": "sg13g2_dfrbp_1", "arc": arc, "table": kind, "index": index}


def test_index_is_placed_on_our_own_table():
    from plover.cards import find_card
    from plover.report.histograms import arc_point
    from plover.table import Table

    card = find_card("sg13g2_dfrbp_1")
    tables = {("RESET_B-Q_N@!CLK", "rise_transition"): Table((0.1, 0.2), (0.001, 0.004, 0.009),
                                                              [[1, 2, 3], [4, 5, 6]])}
    arc, case, edge, point = arc_point(card, tables, reference_row(index="1 2"))
    assert (arc.name, case, edge, point) == ("RESET_B-Q_N@!CLK", ("clear_clk_low",), "rise",
                                             (0.2, 0.009))
    for row in (reference_row(index="2 0"), reference_row(index="x"),
                reference_row(arc="CLK-QQ"), reference_row(kind="cell_fall")):
        with pytest.raises(ReportError):
            arc_point(card, tables, row)


class SideRunner:
    """Gives each side state of a one-point deck its own Q_N rise transition."""

    def __init__(self, slews_ps):
        self.slews_ps = slews_ps   # per side state, or case name -> per side state

    def run(self, decks):
        from plover.runner import DeckResult

        results = []
        for deck in decks:
            values = []
            slews = self.slews_ps
            if isinstance(slews, dict):
                slews = slews[deck.meta["case"]]
            for point in deck.points:
                slew = slews[point["side"]] * 1e-12
                values.append({"tin": 0.0, "tmid_q": 1e-10, "tlow_q": 1.2e-10,
                               "thigh_q": 1.0e-10, "vend_q": 0.0, "tmid_q_n": 1e-10,
                               "tlow_q_n": 1e-10, "thigh_q_n": 1e-10 + slew, "vend_q_n": 1.2})
            results.append(DeckResult(deck, "key", False, values, []))
        return results


@pytest.mark.parametrize("slews", [(37.0, 26.0), (26.0, 37.0)])
def test_side_state_that_sets_the_value_in_either_order(slews):
    import pandas as pd

    from plover.cards import find_card
    from plover.kit import Kit
    from plover.report.histograms import side_states

    card = find_card("sg13g2_dfrbp_1")
    rows = pd.DataFrame([reference_row()])
    (arc,) = [arc for arc in card.arcs if arc.name == "RESET_B-Q_N@!CLK"]
    places = [(card, arc, ("clear_clk_low",), "rise", (0.0966, 0.001))]
    (states,) = side_states(rows, places, Kit(), SideRunner(slews))
    sides = card.cases["clear_clk_low"].sides
    slowest = sides[slews.index(max(slews))]
    assert states[0] == (pytest.approx(37.0), " ".join(f"{pin}={level}"
                                                       for pin, level in sorted(slowest.items())))
    assert [value for value, _ in states] == pytest.approx(sorted(slews, reverse=True))


# The default group lists the side states of both levels of CLK, the slowest first.
@pytest.mark.parametrize("low, high", [((37.0, 26.0), (30.0, 41.0)), ((30.0, 41.0), (37.0, 26.0))])
def test_default_group_lists_the_states_of_every_case(low, high):
    import pandas as pd

    from plover.cards import find_card
    from plover.kit import Kit
    from plover.report.histograms import side_states

    card = find_card("sg13g2_dfrbp_1")
    (arc,) = [arc for arc in card.arcs if arc.name == "RESET_B-Q_N"]
    assert arc.default and arc.cases == {"rise": ("clear_clk_low", "clear_clk_high")}
    rows = pd.DataFrame([reference_row(arc="RESET_B-Q_N")])
    places = [(card, arc, arc.case_names("rise"), "rise", (0.0966, 0.001))]
    runner = SideRunner({"clear_clk_low": low, "clear_clk_high": high})
    (states,) = side_states(rows, places, Kit(), runner)
    assert [value for value, _ in states] == pytest.approx(sorted(low + high, reverse=True))
    case = "clear_clk_low" if max(low) > max(high) else "clear_clk_high"
    side = card.cases[case].sides[(low if case == "clear_clk_low" else high).index(41.0)]
    assert states[0][1] == " ".join(f"{pin}={level}" for pin, level in sorted(side.items()))


def test_constraints_are_compared_in_ps_and_may_cross_zero(tmp_path):
    from plover.report.histograms import largest

    frame = load(write(tmp_path, "c,CLK-Q,rising_edge,cell_rise,0 0,110,100\n"
                                 "c,CLK-D,setup_rising,rise_constraint,0 0,-8,-2\n"
                                 "c,CLK-D,hold_rising,fall_constraint,0 0,-20,-31.5\n"))
    text = table(frame)
    assert "| setup | 1 | -6.00 ps | 6.00 ps | 6.00 ps |" in text
    assert "| hold | 1 | +11.50 ps | 11.50 ps | 11.50 ps |" in text
    assert "| all delays and transitions | 1 | +10.00 % |" in text
    assert list(largest(frame, 5)["timing_type"]) == ["rising_edge"]


def test_constraint_class_with_a_delay_table_fails(tmp_path):
    with pytest.raises(ReportError):
        load(write(tmp_path, "c,CLK-D,setup_rising,cell_rise,0 0,100,110\n"))


def test_non_sequential_checks_have_classes_of_their_own(tmp_path):
    frame = load(write(tmp_path, "c,RESET_B-SET_B,non_seq_setup_rising,rise_constraint,0 0,90,98\n"
                                 "c,RESET_B-SET_B,non_seq_hold_rising,rise_constraint,0 0,-60,-78\n"))
    assert list(frame["class"]) == ["non-sequential setup", "non-sequential hold"]
    assert list(frame["error_ps"]) == pytest.approx([-8.0, 18.0])
    assert "| non-sequential hold | 1 | +18.00 ps |" in table(frame)


# signoff names each arc with its when; the scan flop's clock arcs keep it to tell them apart.
def test_arc_written_for_two_whens_is_placed_by_its_own_when():
    from plover.cards import find_card
    from plover.report.histograms import arc_point
    from plover.table import Table

    card = find_card("sg13g2_sdfbbp_1")
    grid = Table((0.1, 0.2), (0.001, 0.004), [[1, 2], [3, 4]])
    tables = {("CLK-Q@SCE", "cell_fall"): grid, ("CLK-Q@!SCE", "cell_fall"): grid}
    row = {"cell": "sg13g2_sdfbbp_1", "arc": "CLK-Q@SCE", "table": "cell_fall", "index": "0 1"}
    arc, cases, edge, point = arc_point(card, tables, row)
    assert (cases, edge, point) == (("capture_scan_zero",), "fall", (0.1, 0.004))
    row["arc"] = "CLK-Q@!SCE"
    assert arc_point(card, tables, row)[1] == ("capture_d_zero",)
    row["arc"] = "CLK-Q_N"
    with pytest.raises(ReportError):
        arc_point(card, tables, row)


# The default group with no when takes the cases of both clock arcs.
def test_default_group_is_placed_with_the_cases_of_every_when():
    from plover.cards import find_card
    from plover.report.histograms import arc_point
    from plover.table import Table

    card = find_card("sg13g2_sdfbbp_1")
    tables = {("CLK-Q", "cell_fall"): Table((0.1, 0.2), (0.001, 0.004), [[1, 2], [3, 4]])}
    row = {"cell": "sg13g2_sdfbbp_1", "arc": "CLK-Q", "table": "cell_fall", "index": "1 0"}
    arc, cases, edge, point = arc_point(card, tables, row)
    assert arc.default and arc.when is None
    assert (cases, edge, point) == (("capture_d_zero", "capture_scan_zero"), "fall", (0.2, 0.001))


# The latch and the clock gate have classes of their own, found from their cards.
def test_latch_and_clock_gate_classes(tmp_path):
    frame = load(write(tmp_path,
                       "sg13g2_dlhq_1,D-Q,combinational,cell_rise,0 0,110,100\n"
                       "sg13g2_dlhq_1,GATE-Q,rising_edge,fall_transition,0 0,45,50\n"
                       "sg13g2_dlhq_1,GATE-D,setup_falling,rise_constraint,0 0,60,50\n"
                       "sg13g2_dlhq_1,GATE-D,hold_falling,fall_constraint,0 0,-40,-36\n"
                       "sg13g2_slgcp_1,CLK-GCLK,combinational,cell_fall,0 0,90,100\n"
                       "sg13g2_slgcp_1,CLK-GATE,setup_rising,rise_constraint,0 0,92,64\n"
                       "sg13g2_slgcp_1,CLK-SCE,hold_rising,fall_constraint,0 0,-80,-74\n"
                       "sg13g2_dfrbp_1,CLK-D,setup_rising,rise_constraint,0 0,20,18\n"))
    assert list(frame["class"]) == [
        "latch transparent delay", "latch opening transition", "latch setup", "latch hold",
        "gated clock delay", "clock gate setup", "clock gate hold", "setup"]
    assert list(frame["constraint"]) == [False, False, True, True, False, True, True, True]
    assert "| latch setup | 1 | +10.00 ps |" in table(frame)


def test_latch_timing_type_on_a_flop_or_a_flop_type_on_a_latch_fails(tmp_path):
    with pytest.raises(ReportError, match="setup_falling"):
        load(write(tmp_path, "sg13g2_dfrbp_1,GATE-D,setup_falling,rise_constraint,0 0,60,50\n"))
    with pytest.raises(ReportError, match="of a latch"):
        load(write(tmp_path, "sg13g2_dlhq_1,RESET_B-Q,clear,cell_fall,0 0,60,50\n"))
    with pytest.raises(ReportError, match="table"):
        load(write(tmp_path, "sg13g2_dlhq_1,GATE-D,setup_falling,cell_rise,0 0,60,50\n"))
