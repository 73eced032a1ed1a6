import re
from dataclasses import replace

import pytest
from liberty.parser import parse_liberty

from plover.cards import find_card
from plover.liberty.tables import library_tables
from plover.deck import NOMINAL
from plover.kit import Kit
from plover.liberty.writer import write_library
from plover.measure import ArcTables, CellResult
from plover.receiver import TABLES as RECEIVER_TABLES
from plover.table import Table

SLEWS = (0.0186, 0.2, 2.5074)
LOADS = (0.001, 0.05, 0.3)
CONSTRAINED = (0.0186, 0.3, 2.5074)
RELATED = (0.0186, 2.5074)


def fake_cell(card):
    cell = CellResult(card, NOMINAL, (SLEWS, LOADS))
    for number, arc in enumerate(card.arcs):
        entry = ArcTables(arc)
        for edge in arc.cases:
            # corners all differ, and rows follow the slew index
            values = [[0.1 * number + i + 0.01 * j + (0.5 if edge == "fall" else 0)
                       for j in range(3)] for i in range(3)]
            entry.tables[f"cell_{edge}"] = Table(SLEWS, LOADS, values)
            entry.tables[f"{edge}_transition"] = Table(SLEWS, LOADS, values)
        cell.arcs.append(entry)
    for pin in card.inputs:
        cell.capacitance[pin] = {"rise": 0.0021, "fall": 0.0019, "rise_range": (0.002, 0.0022),
                                 "fall_range": (0.0018, 0.002)}
        cell.receiver_slews = SLEWS
        cell.receiver[pin] = {kind: [(2 + 0.1 * number + 0.01 * i) * 1e-15 for i in range(3)]
                              for number, kind in enumerate(RECEIVER_TABLES)}
    for number, constraint in enumerate(card.constraints):
        for edge in constraint.probes:
            # constrained slew down the rows, related slew across
            values = [[number + 0.1 * i - 0.01 * j + (0.5 if edge == "fall" else 0)
                       for j in range(2)] for i in range(3)]
            cell.constraints[(constraint, edge)] = Table(CONSTRAINED, RELATED, values)
    return cell


# The preset arc with CLK low is left out, and with it the default group of its pins, which
# cannot hold the slowest state without it.
def leave_out_preset_clk_low(card):
    card.arcs = [replace(arc, left_out="test") if arc.name == "RESET_B-Q_N@!CLK"
                 or (arc.default and arc.pin == "Q_N") else arc for arc in card.arcs]
    return card


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    kit = Kit()
    card = leave_out_preset_clk_low(find_card("sg13g2_dfrbp_1"))
    path = tmp_path_factory.mktemp("lib") / "test.lib"
    write_library(path, [fake_cell(card)], kit, NOMINAL, "plover_test_1p20V_25C", "test",
                  "0123456789abcdef")
    return path, card


def test_header_follows_the_kit(written):
    path, _ = written
    library = parse_liberty(path.read_text())
    assert str(library["time_unit"]).strip('"') == "1ns"
    assert float(library["slew_lower_threshold_pct_rise"]) == 20
    assert float(library["slew_derate_from_library"]) == 1
    assert float(library["nom_voltage"]) == 1.2
    assert library.get_groups("operating_conditions")[0]["voltage"] == 1.2
    assert "fingerprint: 0123456789abcdef" in path.read_text()[:300]


def test_every_signal_pin_names_its_supplies(written):
    path, _ = written
    cell = parse_liberty(path.read_text()).get_groups("cell")[0]
    assert {str(g.args[0]) for g in cell.get_groups("pg_pin")} == {"VDD", "VSS"}
    for pin in cell.get_groups("pin"):
        assert str(pin["related_power_pin"]) == "VDD"
        assert str(pin["related_ground_pin"]) == "VSS"


def test_tables_are_read_back_in_slew_then_load_order(written):
    path, card = written
    tables = library_tables(path)["sg13g2_dfrbp_1"]
    table = tables[("CLK-Q", "cell_rise")]
    assert table.lookup(2.5074, 0.001) == pytest.approx(2.0)
    assert table.lookup(0.0186, 0.3) == pytest.approx(0.02)
    assert tables[("CLK-Q", "cell_fall")].lookup(0.0186, 0.001) == pytest.approx(0.5)


def test_when_sdf_cond_and_left_out_arc(written):
    path, card = written
    text = path.read_text()
    # CLK to Q exists with RESET_B high only, so it carries no when (issue of the kit's models)
    assert "RESET_B ==" not in text and 'when : "RESET_B"' not in text
    assert [arc.name for arc in card.arcs if arc.left_out] == ["RESET_B-Q_N",
                                                               "RESET_B-Q_N@!CLK"]
    tables = library_tables(path)["sg13g2_dfrbp_1"]
    assert ("RESET_B-Q_N@!CLK", "cell_rise") not in tables
    # its twin is now the only RESET_B group of Q_N and keeps its own name (rows D4 and E5)
    assert ("RESET_B-Q_N@CLK", "cell_rise") in tables and ("RESET_B-Q_N", "cell_rise") not in tables
    # only the preset arc with CLK high is written, and the clear arcs with their default
    assert len(re.findall(r"timing_type : preset;", text)) == 1
    assert len(re.findall(r"timing_type : clear;", text)) == 3
    assert text.count('when : "!CLK";') == 1 and text.count('when : "CLK";') == 2
    assert ("RESET_B-Q", "cell_fall") in tables and ("RESET_B-Q@CLK", "cell_fall") in tables


def test_capacitance_is_written_in_pf(written):
    path, _ = written
    cell = parse_liberty(path.read_text()).get_groups("cell")[0]
    pins = {str(pin.args[0]): pin for pin in cell.get_groups("pin")}
    assert float(pins["D"]["rise_capacitance"]) == pytest.approx(0.0021)
    assert float(pins["D"]["capacitance"]) == pytest.approx(0.002)


def test_constraints_sit_on_the_constrained_pin_in_index_order(written):
    path, card = written
    text = path.read_text()
    tables = library_tables(path, constraints=True)["sg13g2_dfrbp_1"]
    setup = tables[("CLK-D setup_rising", "fall_constraint")]
    assert setup.index_1 == CONSTRAINED and setup.index_2 == RELATED
    assert setup.values[2][0] == pytest.approx(0.7)
    assert setup.values[0][1] == pytest.approx(0.49)
    assert ("CLK-RESET_B removal_rising", "rise_constraint") in tables
    assert ("CLK-RESET_B removal_rising", "fall_constraint") not in tables
    template = re.search(r"lu_table_template \((constraint_3x2_\d+)\) \{\s*"
                         r"variable_1 : constrained_pin_transition;\s*"
                         r"variable_2 : related_pin_transition;", text)
    assert template and f"rise_constraint ({template.group(1)})" in text


# CURRENT VECTORS
def test_vector_times_are_written_to_a_hundredth_of_a_picosecond():
    from plover.liberty.writer import vector_times

    assert vector_times([0.0, 0.17316163, 0.2, 1.234564]) == "0, 0.17316, 0.2, 1.23456"


def test_vector_times_closer_than_the_rounding_keep_more_decimals():
    from plover.liberty.writer import vector_times

    assert vector_times([0.100001, 0.100004, 0.1001]) == "0.100001, 0.100004, 0.1001"


def test_vector_times_that_do_not_increase_fail():
    from plover.liberty.writer import vector_times

    with pytest.raises(ValueError, match="do not increase"):
        vector_times([0.2, 0.1])
    with pytest.raises(ValueError, match="do not increase"):
        vector_times([0.1, 0.1])


def test_vector_values_keep_four_significant_digits():
    from plover.liberty.writer import vector_values

    assert vector_values([10.3418, 0.758709, -41.4275, 1e-05]) == "10.34, 0.7587, -41.43, 1e-05"


def test_rounded_vector_keeps_its_charge():
    import numpy as np

    from plover.liberty.writer import vector_times, vector_values

    times = np.linspace(0.0, 0.3, 20) + 0.0123456789
    currents = 40.0 * np.exp(-((times - 0.15) / 0.05) ** 2) + 0.123456
    written_times = [float(x) for x in vector_times(times).split(", ")]
    written_values = [float(x) for x in vector_values(currents).split(", ")]
    exact = np.trapezoid(currents, times)
    assert abs(np.trapezoid(written_values, written_times) / exact - 1) < 5e-4


# LATCH AND CLOCK GATE
@pytest.fixture(scope="module")
def storage_cells(tmp_path_factory):
    kit = Kit()
    cards = [find_card("sg13g2_dlhq_1"), find_card("sg13g2_slgcp_1")]
    path = tmp_path_factory.mktemp("lib") / "storage.lib"
    write_library(path, [fake_cell(card) for card in cards], kit, NOMINAL,
                  "plover_test_1p20V_25C", "test", "0123456789abcdef")
    return path


def cell_group(path, name):
    library = parse_liberty(path.read_text())
    return next(cell for cell in library.get_groups("cell") if cell.args[0] == name)


def test_latch_group_names_its_enable_and_data(storage_cells):
    cell = cell_group(storage_cells, "sg13g2_dlhq_1")
    assert not cell.get_groups("ff")
    (latch,) = cell.get_groups("latch")
    assert [str(arg) for arg in latch.args] == ["IQ", "IQN"]
    assert str(latch["enable"]).strip('"') == "GATE"
    assert str(latch["data_in"]).strip('"') == "D"
    pins = {pin.args[0]: pin for pin in cell.get_groups("pin")}
    assert str(pins["GATE"]["clock"]) == "true"
    types = {str(timing["related_pin"]).strip('"'): str(timing["timing_type"])
             for timing in pins["Q"].get_groups("timing")}
    assert types == {"D": "combinational", "GATE": "rising_edge"}
    constraints = {str(timing["timing_type"]) for timing in pins["D"].get_groups("timing")}
    assert constraints == {"setup_falling", "hold_falling"}


def test_clock_gate_has_its_statetable_internal_pin_and_roles(storage_cells):
    cell = cell_group(storage_cells, "sg13g2_slgcp_1")
    assert str(cell["clock_gating_integrated_cell"]).strip('"') == "latch_posedge_precontrol"
    (table,) = cell.get_groups("statetable")
    assert [str(arg).strip('"') for arg in table.args] == ["CLK GATE SCE", "int_GATE"]
    rows = [row.strip() for row in
            re.sub(r"\\\s*\n", "", str(table["table"])).strip('"').split(",")]
    assert rows == ["L L L : - : L", "L L H : - : H", "L H - : - : H", "H - - : - : N"]
    pins = {pin.args[0]: pin for pin in cell.get_groups("pin")}
    assert str(pins["int_GATE"]["direction"]).strip('"') == "internal"
    assert str(pins["int_GATE"]["internal_node"]).strip('"') == "int_GATE"
    roles = {name: [key for key in ("clock_gate_clock_pin", "clock_gate_enable_pin",
                                    "clock_gate_test_pin", "clock_gate_out_pin")
                    if pin.get(key) is not None] for name, pin in pins.items()}
    assert roles == {"CLK": ["clock_gate_clock_pin"], "GATE": ["clock_gate_enable_pin"],
                     "SCE": ["clock_gate_test_pin"], "GCLK": ["clock_gate_out_pin"],
                     "int_GATE": []}
    assert str(pins["GCLK"]["state_function"]).strip('"') == "CLK * int_GATE"
    assert pins["GCLK"].get("function") is None


def test_mapping_check_reads_our_latch_and_clock_gate(storage_cells):
    from plover.checks.mapping import read_library

    view = read_library(storage_cells)
    assert view.problems == []
    (latch,) = view.latches
    assert (latch.cell, latch.enable, latch.data) == ("sg13g2_dlhq_1", "GATE", "D")
    (gate,) = view.clock_gates
    assert (gate.cell, gate.kind, gate.clock, gate.enable, gate.out, gate.tests) == (
        "sg13g2_slgcp_1", "latch_posedge_precontrol", "CLK", "GATE", "GCLK", ("SCE",))
