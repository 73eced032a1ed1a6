import re

import pytest

from plover.cards import find_card
from plover.checks import sta
from plover.liberty.tables import library_tables
from plover.kit import Kit
from plover.runner import Runner
from tests.spice import CASES, NOMINAL_LIBRARY

REPORT = (CASES / "sta_dfrbp_1_short.txt").read_text()


# SPEF READ BACK
@pytest.mark.parametrize("model", sta.PI_MODELS, ids=lambda model: model.name)
def test_spef_total_capacitance_read_back_by_opensta(tmp_path, model):
    card = find_card("sg13g2_dfrbp_1")
    net, _ = sta.run_sta(tmp_path, card, NOMINAL_LIBRARY, model, "ccs_ceff")
    assert net["total"] == pytest.approx((model.near_ff + model.far_ff) / 1000, abs=1e-6)
    assert net["wire"] == pytest.approx(net["total"], abs=1e-6)


def test_spef_in_picofarads_fails_the_run(tmp_path, monkeypatch):
    written = sta.spef_text
    monkeypatch.setattr(sta, "spef_text", lambda *args: written(*args).replace("*C_UNIT 1 FF",
                                                                               "*C_UNIT 1 PF"))
    with pytest.raises(sta.StaError, match="reads 25 pF"):
        sta.run_sta(tmp_path, find_card("sg13g2_dfrbp_1"), NOMINAL_LIBRARY, sta.PI_MODELS[0],
                    "ccs_ceff")


def test_library_warning_fails_the_run(tmp_path):
    text = NOMINAL_LIBRARY.read_text().replace('related_pin : "CLK";', 'related_pin : "CLKX";', 1)
    library = tmp_path / "warned.lib"
    library.write_text(text)
    with pytest.raises(sta.StaError, match="Warning"):
        sta.run_sta(tmp_path / "run", find_card("sg13g2_dfrbp_1"), library, sta.PI_MODELS[0],
                    "ccs_ceff")


def test_missing_opensta_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(sta, "STA", "sta-not-installed")
    with pytest.raises(sta.StaError, match="cannot run"):
        sta.run_sta(tmp_path, find_card("sg13g2_dfrbp_1"), NOMINAL_LIBRARY, sta.PI_MODELS[0],
                    "ccs_ceff")


def test_netlist_leaves_other_outputs_open():
    assert ".Q_N()" in sta.verilog_text(find_card("sg13g2_dfrbp_1"))
    text = sta.verilog_text(find_card("sg13g2_dfrbpq_1"))
    assert "Q_N" not in text and ".Q(Q)" in text


# REPORT PARSER
def test_recorded_report_parses():
    net, paths = sta.parse_run(REPORT)
    assert net["total"] == pytest.approx(0.025)
    rise, fall = paths["rise"], paths["fall"]
    assert rise.clock_slew == pytest.approx(0.0966)
    assert rise.driver_delay == pytest.approx(0.269473)
    assert rise.far_delay == pytest.approx(0.279345)
    assert rise.far_slew == pytest.approx(0.10875)
    assert fall.driver_delay == pytest.approx(0.241349)
    assert fall.driver_slew == pytest.approx(0.083133)


@pytest.mark.parametrize("old, new", [
    ("0.108750    0.009873    0.279345 ^ Q (out)", "0.108750    0.009873    garbled ^ Q (out)"),
    ("^ flop/Q (sg13g2_dfrbp_1)", "^ flop/Q sg13g2_dfrbp_1"),
    ("Path Group: clk", "Path Grope: clk"),
    (" Total capacitance: 0.025000", " Total capacitance: 0.025000-0.026000"),
], ids=["number", "pin", "heading", "net"])
def test_garbled_line_fails(old, new):
    assert old in REPORT
    with pytest.raises(sta.StaError, match="not understood"):
        sta.parse_run(REPORT.replace(old, new, 1))


@pytest.mark.parametrize("line", [
    "               0.108750    0.009873    0.279345 ^ Q (out)",
    "   0.025000    0.083133    0.241349    0.241349 v flop/Q (sg13g2_dfrbp_1)",
    "               0.096600    0.000000    0.000000 ^ flop/CLK (sg13g2_dfrbp_1)",
    " Total capacitance: 0.025000",
    "== plover done",
    "== plover fall",
])
def test_missing_line_fails(line):
    assert line in REPORT
    with pytest.raises(sta.StaError):
        sta.parse_run(REPORT.replace(line + "\n", "", 1))


@pytest.mark.parametrize("inserted", [
    "== plover read\nWarning 1652: net.spef line 28, pin flop:Z not found.\n",
    "== plover read\nsomething printed while reading\n",
    "== plover read\nError: run.tcl, 1 invalid command name\n",
])
def test_output_while_reading_fails(inserted):
    with pytest.raises(sta.StaError):
        sta.parse_run(REPORT.replace("== plover read\n", inserted, 1))


def test_wrong_edge_on_the_path_fails():
    text = REPORT.replace("0.279345 ^ Q (out)", "0.279345 v Q (out)", 1)
    with pytest.raises(sta.StaError, match="on the rise path"):
        sta.parse_run(text)


# GATE AND WORST ROW
def row(far_sta, far_spice, name="a"):
    figures = sta.StaFigures(0.0966, 0.2, 0.1, far_sta, 0.1)
    return sta.Row("cell", name, "rise", "ccs_ceff", figures,
                   sta.SpiceFigures(0.2, 0.1, far_spice, 0.1))


@pytest.mark.parametrize("share, passed", [(0.1001, False), (0.0999, True), (-0.1001, False),
                                           (-0.0999, True)])
def test_gate_just_past_ten_percent(share, passed):
    assert sta.within_gate(share) is passed
    assert row(0.3 * (1 + share), 0.3).passed is passed


@pytest.mark.parametrize("calculator, verdict", [("ccs_ceff", "miss"), ("prima", "miss"),
                                                 (sta.REFERENCE, "reported")])
def test_both_ccs_calculators_are_gated(calculator, verdict):
    over = sta.Row("cell", "a", "rise", calculator, sta.StaFigures(0.0966, 0.2, 0.1, 0.25, 0.1),
                   sta.SpiceFigures(0.2, 0.1, 0.3, 0.1))
    assert not over.within
    assert over.passed is (verdict == "reported")
    assert over.verdict == verdict


# The vectors of this copy start at the feed-through dip, and prima read them as starting early
# by the dip's length (Design review, row K4).
def test_prima_gate_fails_on_vectors_that_keep_the_dip(tmp_path):
    library = CASES / "dip_vectors_dfrbpq_1.lib"
    card = find_card("sg13g2_dfrbpq_1")
    runner = Runner(Kit(), tmp_path / "build", jobs=2)
    rows, problems = sta.check_cell(card, library, Kit(), runner, tmp_path / "sta",
                                    models=[sta.PI_MODELS[0]])
    assert not problems
    prima = [row for row in rows if row.calculator == "prima"]
    assert len(prima) == 2 and not any(row.passed for row in prima)
    assert all(row.far_error < -0.10 for row in prima)
    assert all(row.passed for row in rows if row.calculator == "ccs_ceff")


def test_worst_in_both_orders():
    small, large = row(0.31, 0.30, "small"), row(0.27, 0.30, "large")
    assert sta.worst([small, large]).model == "large"
    assert sta.worst([large, small]).model == "large"
    assert sta.worst([]) is None


def test_non_positive_ngspice_figure_fails():
    with pytest.raises(sta.StaError):
        sta.error_share(0.3, 0.0)


def test_unsettled_or_reversed_ngspice_point_fails():
    values = {"tin": 1e-9, "tmid_drv": 1.3e-9, "tlow_drv": 1.25e-9, "thigh_drv": 1.35e-9,
              "tmid_far": 1.31e-9, "tlow_far": 1.26e-9, "thigh_far": 1.36e-9,
              "vend_drv": 1.2, "vend_far": 1.2}
    good = sta.spice_figures(values, "rise", 1.2, 1.0)
    assert good.far_delay == pytest.approx(0.31) and good.driver_slew == pytest.approx(0.1)
    with pytest.raises(sta.StaError, match="rail"):
        sta.spice_figures(dict(values, vend_far=1.0), "rise", 1.2, 1.0)
    with pytest.raises(sta.StaError, match="slew"):
        sta.spice_figures(dict(values, vend_drv=0.0, vend_far=0.0), "fall", 1.2, 1.0)


def test_mixed_zero_and_resistive_wires_are_refused():
    with pytest.raises(sta.StaError):
        sta.wire_line([sta.PiModel("a", 1, 0, 1), sta.PiModel("b", 1, 100, 1)], "q")
    with pytest.raises(sta.StaError):
        sta.wire_line([sta.PiModel("a", 1, 0.5, 1)], "q")


# NGSPICE DECK AGAINST THE LIBRARY AND THE ELMORE DELAY
# C1 + C2 is the load index 23.4 fF and the clock slew the index 96.6 ps, so the deck must give
# the table's own values. Rise and fall differ by far more than 2 %, so a swapped edge fails.
LUMPED = sta.PiModel("lumped", 3.4, 0.0, 20.0)
SLEW, LOAD = 0.0966, 0.0234


@pytest.fixture(scope="module")
def runner(tmp_path_factory):
    return Runner(Kit(), tmp_path_factory.mktemp("build"), jobs=2)


def against_table(cell, figures):
    tables = library_tables(NOMINAL_LIBRARY)[cell]
    for edge in ("rise", "fall"):
        found = figures[(edge, LUMPED.name)]
        delay = tables[("CLK-Q", f"cell_{edge}")].lookup(SLEW, LOAD)
        slew = tables[("CLK-Q", f"{edge}_transition")].lookup(SLEW, LOAD)
        assert found.driver_delay == pytest.approx(delay, rel=0.02), edge
        assert found.far_delay == pytest.approx(delay, rel=0.02), edge
        assert found.driver_slew == pytest.approx(slew, rel=0.02), edge
    rise, fall = (figures[(edge, LUMPED.name)].driver_delay for edge in ("rise", "fall"))
    assert abs(rise - fall) > 0.04 * max(rise, fall)


def test_zero_ohm_deck_matches_the_table_without_other_outputs(runner):
    card = find_card("sg13g2_dfrbpq_1")
    figures, problems = sta.spice_runs(card, Kit(), runner, [LUMPED])
    assert not problems
    against_table(card.cell, figures)


# The library was characterised with Q_N carrying the same load as Q, so the deck matches it
# when Q_N is loaded alike.
def test_zero_ohm_deck_matches_the_table_with_q_n_loaded_as_characterised(runner):
    card = find_card("sg13g2_dfrbp_1")
    figures, problems = sta.spice_runs(card, Kit(), runner, [LUMPED],
                                       side_load_ff=LUMPED.near_ff + LUMPED.far_ff)
    assert not problems
    against_table(card.cell, figures)


@pytest.mark.xfail(strict=True, reason="open Q_N makes the dfrbp_1 clock-to-Q 3.6 % slower on "
                                       "rise and 2.1 % on fall than the table, which was "
                                       "characterised with Q_N loaded like Q")
def test_zero_ohm_deck_matches_the_table_with_q_n_open(runner):
    card = find_card("sg13g2_dfrbp_1")
    figures, problems = sta.spice_runs(card, Kit(), runner, [LUMPED])
    assert not problems
    against_table(card.cell, figures)


# With a driver much slower than the wire, the far node lags the driver pin by about R times C2
# (Elmore). A swap of C1 and C2 or a slip of the ohm would move the lag by a factor of 2 or more.
def test_far_node_lag_is_the_elmore_delay(runner):
    card = find_card("sg13g2_dfrbpq_1")
    models = [model for model in sta.PI_MODELS if model.wire_ohm * model.far_ff >= 5e4]
    assert models
    figures, problems = sta.spice_runs(card, Kit(), runner, models)
    assert not problems
    for model in models:
        elmore = model.wire_ohm * model.far_ff * 1e-6
        for edge in ("rise", "fall"):
            found = figures[(edge, model.name)]
            assert found.far_delay - found.driver_delay == pytest.approx(elmore, rel=0.2)
            assert found.far_slew > found.driver_slew


# COMMAND AND SUMMARY
def test_missing_library_fails_the_command(tmp_path):
    from plover.cli import main

    status = main(["sta", "--library", str(tmp_path / "none.lib"), "--cells", "sg13g2_dfrbp_1",
                   "--report", str(tmp_path / "sta.csv"), "--build", str(tmp_path), "--jobs", "1"])
    assert status == 1


def nldm_only(tmp_path):
    """A copy of the committed library without its current vectors."""
    text = NOMINAL_LIBRARY.read_text()
    assert sta.has_ccs(NOMINAL_LIBRARY)
    plain = tmp_path / "nldm.lib"
    plain.write_text(re.sub(r"\boutput_current_(rise|fall)\b", r"nldm_only_\1", text))
    return plain


def test_summary_says_whether_the_library_carries_ccs(tmp_path):
    rows = [row(0.30, 0.31)]
    plain = sta.summary(rows, nldm_only(tmp_path), "`plover sta`")
    assert plain.startswith("Made by `plover sta`, with the OpenSTA delay calculators ccs_ceff.")
    assert "no output_current groups" in plain and "NLDM baseline" in plain
    assert "carries output_current vectors" in sta.summary(rows, NOMINAL_LIBRARY, "`plover sta`")


def test_ccs_library_timed_as_nldm_fails(tmp_path):
    library = NOMINAL_LIBRARY
    ignored = sta.Row("cell", "short", "rise", "ccs_ceff", row(0.3, 0.3).sta,
                      row(0.3, 0.3).spice, as_nldm=True)
    used = row(0.3, 0.3)
    assert sta.ccs_problems([used, ignored], library) and sta.ccs_problems([ignored, used], library)
    assert sta.ccs_problems([used], library) == []
    assert sta.ccs_problems([ignored], nldm_only(tmp_path)) == []


# SCAN FLOP: CLOCK ARCS FOR TWO WHENS, EACH WITH SIDE STATES
class DelayRunner:
    """Gives each (case, side) its own driver delay in ps."""

    def __init__(self, delays):
        self.delays = delays

    def run(self, decks):
        from plover.runner import DeckResult

        results = []
        for deck in decks:
            meta = deck.meta
            delay = self.delays[(meta["case"], meta["side"])] * 1e-12
            rise = meta["edge"] == "rise"
            values = []
            for _ in deck.points:
                low, high = (delay - 10e-12, delay + 10e-12)
                values.append({"tin": 0.0, "tmid_drv": delay, "tmid_far": delay + 1e-12,
                               "tlow_drv": low if rise else high, "thigh_drv": high if rise else low,
                               "tlow_far": low if rise else high,
                               "thigh_far": high if rise else low,
                               "vend_drv": 1.2 if rise else 0.0, "vend_far": 1.2 if rise else 0.0})
            results.append(DeckResult(deck, "key", False, values, []))
        return results


@pytest.mark.parametrize("order", [0, 1])
def test_scan_flop_keeps_the_slowest_when_and_side_in_either_order(order):
    card = find_card("sg13g2_sdfbbp_1")
    cases = ["capture_d_one", "capture_scan_one"]
    delays = {(case, side): 200.0 + number for number, (case, side) in
              enumerate((case, side) for case in cases for side in (0, 1))}
    delays.update({(case, side): 190.0 for case in ("capture_d_zero", "capture_scan_zero")
                   for side in (0, 1)})
    slowest = (cases[order], 1 - order)
    delays[slowest] = 260.0
    figures, problems = sta.spice_runs(card, Kit(), DelayRunner(delays), [LUMPED])
    assert not problems
    assert figures[("rise", LUMPED.name)].driver_delay == pytest.approx(0.26)
    assert figures[("fall", LUMPED.name)].driver_delay == pytest.approx(0.19)


def test_case_with_side_states_needs_one_of_them():
    card = find_card("sg13g2_sdfbbp_1")
    with pytest.raises(sta.StaError, match="not one rising"):
        sta.rc_deck(card, "capture_d_one", [LUMPED], Kit())
    with pytest.raises(sta.StaError, match="no side state 2"):
        sta.rc_deck(card, "capture_d_one", [LUMPED], Kit(), side=2)
    deck = sta.rc_deck(card, "capture_d_one", [LUMPED], Kit(), side=1)
    assert "_side1." in deck.name and deck.meta["side"] == 1
    # the side state SCD=1 is the last init step, 3 ns before the clock edge at 9 ns
    assert "Vscd scd 0 PWL(0 0 6e-09 0 6.02e-09 1.2)" in deck.text
    assert deck.meta["case"] == "capture_d_one"
