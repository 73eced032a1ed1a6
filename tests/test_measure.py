import numpy as np
import pytest

from plover.measure import edge_figures, slowest, split_points
from tests.standins import InlinePool

VDD = 1.2


def values(final, tin=1e-9, tmid=1.2e-9, tlow=1.1e-9, thigh=1.3e-9):
    return {"tin": tin, "tmid_q": tmid, "tlow_q": tlow, "thigh_q": thigh, "vend_q": final}


def test_slowest_side_state_either_order():
    assert slowest([(0.30, 0.10), (0.32, 0.09)]) == (0.32, 0.10)
    assert slowest([(0.32, 0.09), (0.30, 0.10)]) == (0.32, 0.10)


def test_rise_figures():
    figures, problem = edge_figures(values(VDD), "Q", "rise", VDD)
    assert problem is None
    assert figures[0] == pytest.approx(0.2)
    assert figures[1] == pytest.approx(0.2)


def test_fall_slew_runs_from_upper_to_lower_threshold():
    data = values(0.0, tlow=1.35e-9, thigh=1.15e-9)
    figures, problem = edge_figures(data, "Q", "fall", VDD)
    assert problem is None
    assert figures[1] == pytest.approx(0.2)


def test_swapped_thresholds_are_refused():
    figures, problem = edge_figures(values(0.0, tlow=1.15e-9, thigh=1.35e-9), "Q", "fall", VDD)
    assert figures is None and "slew" in problem


def test_settling_limit_both_sides():
    assert edge_figures(values(0.9899 * VDD), "Q", "rise", VDD)[1] is not None
    assert edge_figures(values(0.9901 * VDD), "Q", "rise", VDD)[1] is None
    assert edge_figures(values(0.0101 * VDD, tlow=1.3e-9, thigh=1.1e-9), "Q", "fall", VDD)[1]
    assert edge_figures(values(0.0099 * VDD, tlow=1.3e-9, thigh=1.1e-9), "Q", "fall", VDD)[1] is None


# An output must stand within 0.5 % of the swing of its rail when the measured edge starts.
def test_unsettled_start_fails_the_point():
    for share, settled in ((0.0049, True), (0.0051, False)):
        rise = dict(values(VDD), vstart_q=share * VDD)
        assert (edge_figures(rise, "Q", "rise", VDD)[1] is None) is settled
        fall = dict(values(0.0, tlow=1.35e-9, thigh=1.15e-9), vstart_q=(1 - share) * VDD)
        assert (edge_figures(fall, "Q", "fall", VDD)[1] is None) is settled
    problem = edge_figures(dict(values(VDD), vstart_q=0.1), "Q", "rise", VDD)[1]
    assert "not settled" in problem


def test_missing_figure_fails():
    data = values(VDD)
    del data["tmid_q"]
    with pytest.raises(KeyError):
        edge_figures(data, "Q", "rise", VDD)


def test_points_split_into_balanced_decks_per_side():
    points = list(range(49))
    chunks = split_points(points, 4)
    assert len(chunks) == 4 * 9
    assert sorted(p for side, chunk in chunks if side == 2 for p in chunk) == points
    assert max(len(chunk) for _, chunk in chunks) - min(len(chunk) for _, chunk in chunks) <= 1


def test_slew_is_scaled_by_the_library_derate():
    figures, _ = edge_figures(values(VDD), "Q", "rise", VDD, derate=0.5)
    assert figures[1] == pytest.approx(0.1)


# CHARACTERISATION WITH A STAND-IN RUNNER
def ramp_wave(path, deck, point, delay):
    """Waveform file of a point whose outputs ramp through 60 ps around the delay."""
    tedge = point["tedge"]
    time = np.concatenate(([0.0], np.linspace(tedge, tedge + delay + 1e-10, 201)))
    columns = {"time": time, "v(in)": np.zeros_like(time)}
    for pin, edge in sorted(deck.meta["outputs"].items()):
        share = np.clip((time - tedge - delay + 3e-11) / 6e-11, 0, 1)
        voltage = 1.2 * (share if edge == "rise" else 1 - share)
        columns[f"v({pin.lower()})"] = voltage
        columns[f"i(vm{pin.lower()})"] = np.gradient(voltage, time) * point["load"] * 1e-12
    np.savetxt(path, np.column_stack(list(columns.values())), header=" ".join(columns),
               comments="")


class StandInRunner(InlinePool):
    """Makes up point values from each point's slew, load and side state."""

    def __init__(self, folder, fail_case=None, case_delay=None):
        self.folder = folder
        self.fail_case = fail_case
        self.case_delay = case_delay or {}   # case name -> added delay in s

    def run(self, decks):
        from plover.runner import DeckResult, Failure

        results = []
        for deck in decks:
            values = []
            failures = []
            files = {}
            for index, point in enumerate(deck.points):
                if "constraint" in deck.meta:
                    from tests.test_constraint_driver import outcome_values

                    values.append(outcome_values(deck.meta["probe"], point["probe"][2] >= 0.05))
                    continue
                if deck.meta.get("receiver"):
                    # 2 fF and 3 fF, larger in state 0 and growing with slew
                    sign = -1 if deck.meta["edge"] == "rise" else 1
                    scale = (1 + point["slew"]) * (1 - 0.1 * deck.meta["state"])
                    values.append({"t1": 0.0, "t2": 0.0, "t3": 0.0,
                                   "q1": sign * 2e-15 * scale * deck.meta["step"] * 1.2,
                                   "q2": sign * 3e-15 * scale * deck.meta["step"] * 1.2})
                    continue
                if "case" not in deck.meta:
                    first = -2.4e-15 if deck.meta["edges"][0] == "rise" else 2.4e-15
                    values.append({"window": 2e-9, "i0_before": 0.0, "q1_half": first,
                                   "q1_full": first, "i1_end": 0.0, "q2_half": -first,
                                   "q2_full": -first, "i2_end": 0.0})
                    continue
                if deck.meta["case"] == self.fail_case and index == 0:
                    values.append(None)
                    failures.append(Failure(deck.name, "key", 0, "Error: timestep too small"))
                    continue
                delay = 1e-10 + point["slew"] * 1e-10 + point["load"] * 1e-9 \
                    + point["side"] * 1e-12 + self.case_delay.get(deck.meta["case"], 0.0)
                entry = {"tin": 0.0, "tedge": point["tedge"]}
                for pin, edge in deck.meta["outputs"].items():
                    name = pin.lower()
                    entry[f"tmid_{name}"] = delay
                    low, high = (delay - 2e-11, delay + 2e-11)
                    entry[f"tlow_{name}"], entry[f"thigh_{name}"] = \
                        (low, high) if edge == "rise" else (high, low)
                    entry[f"vend_{name}"] = 1.2 if edge == "rise" else 0.0
                values.append(entry)
                path = self.folder / f"{deck.name}.{index}.txt"
                if not path.exists():
                    ramp_wave(path, deck, point, delay)
                files[deck.point_files.format(index)] = path
            results.append(DeckResult(deck, "key", False, values, failures, files=files))
        return results


def test_tables_take_the_slowest_side_state_and_a_failed_point_drops_the_cell(tmp_path):
    from plover.cards import find_card
    from plover.kit import Kit
    from plover.characterise import characterise

    kit = Kit()
    card = find_card("sg13g2_dfrbp_1")
    (cell,) = characterise([card], kit, StandInRunner(tmp_path))
    assert cell.ok
    tables = {(entry.arc.name, kind): table for entry in cell.arcs
              for kind, table in entry.tables.items()}
    slews, loads = cell.grid
    # the clear case with CLK high has two side states; side 1 is the slower by 1 ps
    clear = tables[("RESET_B-Q@CLK", "cell_fall")]
    assert clear.values[0][0] == pytest.approx(0.1 + slews[0] * 0.1 + loads[0] + 0.001)
    capture = tables[("CLK-Q", "cell_rise")]
    assert capture.values[-1][-1] == pytest.approx(0.1 + slews[-1] * 0.1 + loads[-1])
    assert tables[("CLK-Q", "rise_transition")].values[0][0] == pytest.approx(0.04)
    assert cell.capacitance["D"]["rise"] == pytest.approx(2.0e-3)
    receiver = cell.receiver["RESET_B"]
    assert receiver["receiver_capacitance1_fall"][0] == pytest.approx(2e-15 * (1 + slews[0]))
    assert receiver["receiver_capacitance2_rise"][-1] == pytest.approx(3e-15 * (1 + slews[-1]))
    setup = [table for (constraint, edge), table in cell.constraints.items()
             if constraint.timing_type == "setup_rising" and edge == "rise"][0]
    assert 0.05 <= setup.values[0][0] < 0.0505

    # the clear vector ends where side 1 covers 99.5 %, within 0.4 ps of sampling error and
    # 1 ps from the other side state, on a time axis that starts with the measured edge
    assert all(set(entry.currents) == set(entry.arc.cases) for entry in cell.arcs)
    vector = [entry for entry in cell.arcs if entry.arc.name == "RESET_B-Q@CLK"][0] \
        .currents["fall"][(slews[0], loads[0])]
    tedge = [result.deck.points[0]["tedge"] for result in cell.results
             if result.deck.meta.get("case") == "clear_clk_high"][0]
    slowest_delay = 1e-10 + slews[0] * 1e-10 + loads[0] * 1e-9 + 1e-12
    assert vector.times[-1] == pytest.approx((slowest_delay - 3e-11 + 0.995 * 6e-11) * 1e9,
                                             abs=4e-4)
    assert vector.reference_time == pytest.approx(-tedge * 1e9)

    (cell,) = characterise([card], kit, StandInRunner(tmp_path, fail_case="clear_clk_high"))
    assert not cell.ok
    assert any("timestep" in failure.message for failure in cell.failures)
    assert [entry.arc.name for entry in cell.arcs if not entry.tables] == [
        "RESET_B-Q", "RESET_B-Q_N", "RESET_B-Q@CLK", "RESET_B-Q_N@CLK"]
    # the default groups read the failed runs too, and leave them to their arcs to report
    assert len(cell.failures) == len({(f.deck, f.point, f.message) for f in cell.failures})


# The default group with no when holds the slower level of CLK at every point, and its current
# vector comes from that level's run.
@pytest.mark.parametrize("slower", ["clear_clk_low", "clear_clk_high"])
def test_default_group_takes_the_slower_case(tmp_path, slower):
    from plover.cards import find_card
    from plover.kit import Kit
    from plover.characterise import characterise

    card = find_card("sg13g2_dfrbp_1")
    (cell,) = characterise([card], Kit(), StandInRunner(tmp_path, case_delay={slower: 5e-12}),
                           constraints=False)
    assert cell.ok, cell.failures
    entries = {entry.arc.name: entry for entry in cell.arcs}
    default = entries["RESET_B-Q"]
    assert default.arc.default and default.arc.when is None
    own = entries["RESET_B-Q@CLK" if slower == "clear_clk_high" else "RESET_B-Q@!CLK"]
    other = entries["RESET_B-Q@!CLK" if slower == "clear_clk_high" else "RESET_B-Q@CLK"]
    slews, loads = cell.grid
    for i, j in ((0, 0), (len(slews) - 1, len(loads) - 1)):
        written = default.tables["cell_fall"].values[i][j]
        assert written == pytest.approx(own.tables["cell_fall"].values[i][j])
        assert written == pytest.approx(other.tables["cell_fall"].values[i][j] + 0.005, abs=2e-3)
    point = (slews[0], loads[0])
    assert default.currents["fall"][point].times[-1] == own.currents["fall"][point].times[-1]
    assert default.currents["fall"][point].times[-1] != other.currents["fall"][point].times[-1]


# An arc with a when that names one case in two input histories holds the slower history at
# every point, and its current vector comes from that history's run. The second history of
# clear with CLK high is made here by loading the one through a second clock pulse.
@pytest.mark.parametrize("slower", ["clear_clk_high", "clear_clk_high_twice"])
def test_when_group_takes_the_slower_history(tmp_path, slower):
    from dataclasses import replace

    from plover.cards import find_card, parse_levels
    from plover.kit import Kit
    from plover.characterise import characterise

    card = find_card("sg13g2_dfrbp_1")
    case = card.cases["clear_clk_high"]
    twice = replace(case, name="clear_clk_high_twice", init=tuple(
        parse_levels(step, card.inputs, "test") for step in
        ["D=1", "RESET_B=1", "CLK=1", "CLK=0", "CLK=1"]))
    histories = ("clear_clk_high", "clear_clk_high_twice")
    arcs = [replace(arc, cases={edge: histories for edge in arc.cases})
            if arc.when == "CLK" and arc.related_pin == "RESET_B" else arc for arc in card.arcs]
    card = replace(card, cases={**card.cases, twice.name: twice}, arcs=arcs)
    (cell,) = characterise([card], Kit(), StandInRunner(tmp_path, case_delay={slower: 5e-12}),
                           constraints=False)
    assert cell.ok, cell.failures
    entries = {entry.arc.name: entry for entry in cell.arcs}
    both = entries["RESET_B-Q@CLK"]
    assert both.arc.case_names("fall") == histories
    low = entries["RESET_B-Q@!CLK"]
    slews, loads = cell.grid
    for i, j in ((0, 0), (len(slews) - 1, len(loads) - 1)):
        written = both.tables["cell_fall"].values[i][j]
        assert written == pytest.approx(low.tables["cell_fall"].values[i][j] + 0.005, abs=2e-3)
    point = (slews[0], loads[0])
    assert both.currents["fall"][point].times[-1] != low.currents["fall"][point].times[-1]


def test_capacitance_takes_the_largest_state_in_either_order():
    from plover.measure import pin_capacitance

    low, high = {"rise": 1e-3, "fall": 2e-3}, {"rise": 3e-3, "fall": 1.5e-3}
    for order in ([low, high], [high, low]):
        figures = pin_capacitance(order)
        assert figures["rise"] == pytest.approx(3e-3)
        assert figures["fall"] == pytest.approx(2e-3)
        assert figures["rise_range"] == pytest.approx((1e-3, 3e-3))
        assert figures["fall_range"] == pytest.approx((1.5e-3, 2e-3))


# CHARGE SETTLING
def charge_values(first, second, moved=0.0, before=0.0, after=0.0, window=2e-9):
    return {"window": window, "i0_before": before, "i1_end": after, "i2_end": before,
            "q1_full": first, "q1_half": first * (1 - moved), "q2_full": second,
            "q2_half": second}


def test_settling_limit_both_sides():
    from plover.measure import state_capacitance

    figures, problem = state_capacitance(charge_values(-2.4e-15, 2.4e-15, moved=0.0049),
                                         ("rise", "fall"), 1.2, 1.6e-10)
    assert problem is None
    assert figures == pytest.approx({"rise": 2e-3, "fall": 2e-3})
    figures, problem = state_capacitance(charge_values(-2.4e-15, 2.4e-15, moved=0.0051),
                                         ("rise", "fall"), 1.2, 1.6e-10)
    assert figures is None and "moves by 0.51 %" in problem


def test_static_current_is_taken_out():
    from plover.measure import settled_charge

    # 1 nA before the edge and 3 nA after it, over a 2 ns window with a 0.2 ns ramp
    static = 1e-9 * 0.1e-9 + 3e-9 * 1.9e-9
    half_static = 1e-9 * 0.1e-9 + 3e-9 * 0.9e-9
    charge, problem = settled_charge(2e-15 + half_static, 2e-15 + static, 1e-9, 3e-9, 2e-9,
                                     0.2e-9)
    assert problem is None
    assert charge == pytest.approx(2e-15)


def test_falling_first_edge_and_wrong_sign():
    from plover.measure import state_capacitance

    figures, problem = state_capacitance(charge_values(3.6e-15, -2.4e-15), ("fall", "rise"), 1.2,
                                         1.6e-10)
    assert figures == pytest.approx({"fall": 3e-3, "rise": 2e-3})
    figures, problem = state_capacitance(charge_values(2.4e-15, -2.4e-15), ("rise", "fall"), 1.2,
                                         1.6e-10)
    assert figures is None and "wrong sign" in problem


@pytest.mark.parametrize("line, message", [
    ("q1_full[0] = 2.4e-15\n", "no value for q1_full"),
    ("q1_full[0] = -2.4e-15 fC\n", "q1_full is"),
    ("q1_full[0] = nan\n", "q1_full is nan"),
])
def test_missing_or_garbled_capacitance_line_fails_the_point(line, message):
    from plover.cards import find_card
    from plover.deck import pincap_deck
    from plover.kit import Kit
    from plover.runner import parse_output

    deck = pincap_deck(find_card("sg13g2_dfrbp_1"), "D", 0, Kit())
    good = ("point = 0\nwindow[0] = 2e-09\ni0_before[0] = 1e-12\nq1_half[0] = -2.4e-15\n"
            "q1_full[0] = -2.4e-15\ni1_end[0] = 1e-12\nq2_half[0] = 2.4e-15\n"
            "q2_full[0] = 2.4e-15\ni2_end[0] = 1e-12\n")
    values, failures = parse_output(deck, good, "key")
    assert not failures and values[0]["q1_full"] == pytest.approx(-2.4e-15)
    broken = good.replace("q1_full[0] = -2.4e-15\n", "" if "no value" in message else line)
    values, failures = parse_output(deck, broken, "key")
    assert values == [None]
    assert message in failures[0].message
