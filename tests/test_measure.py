import pytest

from plover.measure import edge_figures, slowest, split_points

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


def test_missing_figure_fails():
    data = values(VDD)
    del data["tmid_q"]
    with pytest.raises(KeyError):
        edge_figures(data, "Q", "rise", VDD)


def test_points_split_into_balanced_decks_per_side():
    points = list(range(49))
    chunks = split_points(points, 4)
    assert len(chunks) == 4 * 3
    assert sorted(p for side, chunk in chunks if side == 2 for p in chunk) == points
    assert max(len(chunk) for _, chunk in chunks) - min(len(chunk) for _, chunk in chunks) <= 1


def test_slew_is_scaled_by_the_library_derate():
    figures, _ = edge_figures(values(VDD), "Q", "rise", VDD, derate=0.5)
    assert figures[1] == pytest.approx(0.1)


# CHARACTERISATION WITH A STAND-IN RUNNER
class StandInRunner:
    """Makes up point values from each point's slew, load and side state."""

    def __init__(self, fail_case=None):
        self.fail_case = fail_case

    def run(self, decks):
        from plover.runner import DeckResult, Failure

        results = []
        for deck in decks:
            values = []
            failures = []
            for index, point in enumerate(deck.points):
                if "case" not in deck.meta:
                    values.append({"qrise": -2.4e-15, "qfall": 2.4e-15})
                    continue
                if deck.meta["case"] == self.fail_case and index == 0:
                    values.append(None)
                    failures.append(Failure(deck.name, "key", 0, "Error: timestep too small"))
                    continue
                delay = 1e-10 + point["slew"] * 1e-10 + point["load"] * 1e-9 \
                    + point["side"] * 1e-12
                entry = {"tin": 0.0}
                for pin, edge in deck.meta["outputs"].items():
                    name = pin.lower()
                    entry[f"tmid_{name}"] = delay
                    low, high = (delay - 2e-11, delay + 2e-11)
                    entry[f"tlow_{name}"], entry[f"thigh_{name}"] = \
                        (low, high) if edge == "rise" else (high, low)
                    entry[f"vend_{name}"] = 1.2 if edge == "rise" else 0.0
                values.append(entry)
            results.append(DeckResult(deck, "key", False, values, failures))
        return results


def test_tables_take_the_slowest_side_state_and_a_failed_point_drops_the_cell():
    from plover.cards import find_card
    from plover.kit import Kit
    from plover.measure import characterise

    kit = Kit()
    card = find_card("sg13g2_dfrbp_1")
    (cell,) = characterise([card], kit, StandInRunner())
    assert cell.ok
    tables = {(entry.arc.name, kind): table for entry in cell.arcs
              for kind, table in entry.tables.items()}
    slews, loads = cell.grid
    # the clear case has four side states; side 3 is the slowest by 3 ps
    clear = tables[("RESET_B-Q", "cell_fall")]
    assert clear.values[0][0] == pytest.approx(0.1 + slews[0] * 0.1 + loads[0] + 0.003)
    capture = tables[("CLK-Q", "cell_rise")]
    assert capture.values[-1][-1] == pytest.approx(0.1 + slews[-1] * 0.1 + loads[-1])
    assert tables[("CLK-Q", "rise_transition")].values[0][0] == pytest.approx(0.04)
    assert cell.capacitance["D"]["rise"] == pytest.approx(2.0e-3)

    (cell,) = characterise([card], kit, StandInRunner(fail_case="clear"))
    assert not cell.ok
    assert any("timestep" in failure.message for failure in cell.failures)
    assert not any(entry.tables for entry in cell.arcs if entry.arc.related_pin == "RESET_B")


def test_capacitance_range_in_either_order_and_wrong_sign():
    from types import SimpleNamespace

    from plover.measure import pin_capacitance

    low, high = {"qrise": -1.2e-15, "qfall": 2.4e-15}, {"qrise": -3.6e-15, "qfall": 1.2e-15}
    for order in ([low, high], [high, low]):
        figures = pin_capacitance(SimpleNamespace(values=order), 1.2)
        assert figures["rise_range"] == pytest.approx((1e-3, 3e-3))
        assert figures["fall_range"] == pytest.approx((1e-3, 2e-3))
        assert figures["rise"] == pytest.approx(2e-3)
    flipped = {"qrise": 1.2e-15, "qfall": 2.4e-15}
    assert pin_capacitance(SimpleNamespace(values=[low, flipped]), 1.2) is None
