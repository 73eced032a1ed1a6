import re
from dataclasses import replace
from pathlib import Path

import pytest

from plover.checks import mapping
from plover.cli import main

ROOT = Path(__file__).resolve().parent.parent
LIBRARIES = sorted((ROOT / "lib").rglob("*.lib"))
CI_LIBRARY = ROOT / "lib" / "ci" / "plover_ci_typ_1p20V_25C.lib"
PROC_WARNING = "Complex async reset for dff `\\set_reset_q'."
LATCH_WARNING = "Latch inferred for signal `\\map_check.\\latch_q'"


def cell_text(text, cell):
    start = text.index(f"  cell ({cell})")
    depth = 0
    for position in range(text.index("{", start), len(text)):
        depth += {"{": 1, "}": -1}.get(text[position], 0)
        if depth == 0:
            return text[start:position + 2]
    raise AssertionError(f"cell {cell} does not close")


def with_set_reset_flop(tmp_path, next_state, extra_pins):
    """A copy of the CI library with one more cell: sg13g2_dfrbp_1 renamed, with a SET_B pin and
    an ff group that has clear and preset."""
    text = CI_LIBRARY.read_text()
    cell = cell_text(text, "sg13g2_dfrbp_1").replace("cell (sg13g2_dfrbp_1)",
                                                     "cell (set_reset_flop)")
    group = ("ff (IQ,IQN) {\n      clear : \"!RESET_B\";\n      preset : \"!SET_B\";\n"
             "      clear_preset_var1 : L;\n      clear_preset_var2 : H;\n"
             "      clocked_on : \"CLK\";\n"
             f"      next_state : \"{next_state}\";\n    }}\n")
    group += "".join(f"    pin ({pin}) {{\n      direction : input;\n    }}\n"
                     for pin in ("SET_B",) + extra_pins)
    cell, count = re.subn(r"ff \(IQ,IQN\) \{.*?\}\n", group, cell, count=1, flags=re.DOTALL)
    assert count == 1
    closing = text.rindex("}")
    path = tmp_path / "set_reset.lib"
    path.write_text(text[:closing] + cell + text[closing:])
    return path


def with_cell(tmp_path, name, cell):
    text = CI_LIBRARY.read_text()
    closing = text.rindex("}")
    path = tmp_path / name
    path.write_text(text[:closing] + cell + text[closing:])
    return path


# A clock gate and a latch of our own, with pins and functional groups but no tables
CLOCK_GATE = """  cell (test_clock_gate) {
    area : 20;
    clock_gating_integrated_cell : "latch_posedge_precontrol";
    statetable ("CLK GATE SCE", "int_GATE") {
      table : "L L L : - : L, L L H : - : H, L H L : - : H, L H H : - : H, H - - : - : N";
    }
    pin (int_GATE) {
      direction : internal;
      internal_node : "int_GATE";
    }
    pin (CLK) {
      direction : input;
      clock : true;
      clock_gate_clock_pin : true;
    }
    pin (GATE) {
      direction : input;
      clock_gate_enable_pin : true;
    }
    pin (SCE) {
      direction : input;
      clock_gate_test_pin : true;
    }
    pin (GCLK) {
      direction : output;
      clock_gate_out_pin : true;
      state_function : "CLK * int_GATE";
    }
  }
"""
LATCH = """  cell (test_latch) {
    area : 30;
    latch (IQ,IQN) {
      enable : "GATE";
      data_in : "D";
    }
    pin (D) {
      direction : input;
    }
    pin (GATE) {
      direction : input;
      clock : true;
    }
    pin (Q) {
      direction : output;
      function : "IQ";
    }
  }
"""


def findings_on(outcome, register):
    return [found.message for found in outcome.findings if found.register == register]


# COMMITTED LIBRARIES
@pytest.mark.xfail(strict=True, reason="Yosys 0.69 proc warns 'Complex async reset' on the "
                   "set_reset_q register of designs/map_check.v, for every library")
@pytest.mark.parametrize("library", LIBRARIES, ids=lambda path: path.name)
def test_design_maps_onto_every_committed_library_with_no_finding(tmp_path, library):
    outcome = mapping.check_library(library, tmp_path)
    assert outcome.findings == []


@pytest.mark.parametrize("library", LIBRARIES, ids=lambda path: path.name)
def test_every_register_with_a_cell_maps_onto_every_committed_library(tmp_path, library):
    outcome = mapping.check_library(library, tmp_path)
    registers = {register.name: register for register in outcome.registers}
    assert sorted(registers) == ["bank_q", "enable_q", "latch_q", "plain_q", "reset_q",
                                 "set_reset_q"]
    for name, bits in (("reset_q", 4), ("enable_q", 4), ("plain_q", 4), ("bank_q", 8)):
        assert registers[name].unmapped == {}
        assert sum(registers[name].mapped.values()) == bits
        assert set(registers[name].mapped) <= set(registers[name].holders)
    # the nominal library holds the latch and the clock gate, the CI sample neither
    text = library.read_text()
    if "sg13g2_dlhq_1" in text:
        assert registers["latch_q"].holders == ["sg13g2_dlhq_1"]
        assert registers["latch_q"].mapped == {"sg13g2_dlhq_1": 4}
        assert registers["latch_q"].unmapped == {}
    else:
        assert registers["latch_q"].holders == []
        assert registers["latch_q"].unmapped == {"$_DLATCH_P_": 4}
    if "sg13g2_slgcp_1" in text:
        assert registers["bank_q"].gated == {"liberty": 8, "pos": 8}
    else:
        assert registers["bank_q"].gated == {}
        assert "no cell of the library gates a clock" in mapping.register_line(
            registers["bank_q"])
    # only sg13g2_sdfbbp_1 has clear and preset, and dfflibmap leaves it unused (row Y3)
    scan_flop = ["sg13g2_sdfbbp_1"] if "sg13g2_sdfbbp_1" in library.read_text() else []
    assert registers["set_reset_q"].holders == scan_flop
    assert registers["set_reset_q"].unmapped == {"$_DFFSR_PPP_": 4}
    assert [found.item for found in outcome.findings if found.register != "set_reset_q"] == [
        "latch_q/warning"]


@pytest.mark.xfail(strict=True, reason="Yosys 0.69 dfflibmap does not use a flop whose "
                   "next_state is not a single pin, so the set-and-reset register stays "
                   "unmapped although sg13g2_sdfbbp_1 holds it (Design review, row Y3)")
def test_set_and_reset_register_maps_onto_the_scan_flop(tmp_path):
    outcome = mapping.check_library(ROOT / "lib" / "plover_typ_1p20V_25C.lib", tmp_path)
    (register,) = [register for register in outcome.registers if register.name == "set_reset_q"]
    assert register.mapped == {"sg13g2_sdfbbp_1": 4}


# The areas are read from the file here, apart from the parser of the check.
@pytest.mark.parametrize("library", LIBRARIES, ids=lambda path: path.name)
def test_stat_area_is_the_sum_of_the_mapped_cell_areas(tmp_path, library):
    areas = {name: float(area) for name, area in re.findall(
        r"^\s*cell \((\w+)\) \{\s*area : ([0-9.]+);", library.read_text(), flags=re.MULTILINE)}
    outcome = mapping.check_library(library, tmp_path)
    expected = sum(count * areas[cell] for register in outcome.registers
                   for cell, count in register.mapped.items())
    latches = 4 if "sg13g2_dlhq_1" in library.read_text() else 0
    assert sum(sum(register.mapped.values()) for register in outcome.registers) == 20 + latches
    assert outcome.area == pytest.approx(expected, rel=1e-9)


# 20 flops of sg13g2_dfrbp_1 at 52.6176 each
def test_stat_area_of_the_ci_sample_by_hand(tmp_path):
    assert mapping.check_library(CI_LIBRARY, tmp_path).area == pytest.approx(1052.352, abs=1e-4)


# BROKEN LIBRARIES
def test_flop_without_its_ff_group_fails(tmp_path):
    text, count = re.subn(r"    ff \(IQ,IQN\) \{.*?\}\n", "", CI_LIBRARY.read_text(),
                          flags=re.DOTALL)
    assert count == 1
    library = tmp_path / "no_ff.lib"
    library.write_text(text)
    outcome = mapping.check_library(library, tmp_path / "run")
    messages = " | ".join(found.message for found in outcome.findings)
    assert "sg13g2_dfrbp_1 has clock pin CLK but no ff, latch or statetable group" in messages
    assert "function names IQ" in messages
    assert "no register was mapped" in messages
    assert mapping.verdict([outcome], {"set_reset_q/warning": "listed"})[0] == "FAIL"


def test_register_left_unmapped_while_a_cell_holds_its_kind_fails(tmp_path):
    library = with_set_reset_flop(tmp_path, "(SCE*SCD)+(!SCE*D)", ("SCD", "SCE"))
    outcome = mapping.check_library(library, tmp_path / "run")
    registers = {register.name: register for register in outcome.registers}
    assert registers["set_reset_q"].holders == ["set_reset_flop"]
    assert registers["set_reset_q"].unmapped == {"$_DFFSR_PPP_": 4}
    messages = findings_on(outcome, "set_reset_q")
    assert any("cannot be legalized" in message for message in messages)
    assert any("left unmapped, although set_reset_flop can hold" in message
               for message in messages)
    assert {found.item for found in outcome.findings} == {
        "set_reset_q/error", "set_reset_q/unmapped", "set_reset_q/warning", "latch_q/warning"}
    assert mapping.verdict([outcome], {"set_reset_q/warning": "listed"})[0] == "FAIL"

    # the other registers still map in the second Yosys run
    assert all(sum(registers[name].mapped.values()) == 4
               for name in ("reset_q", "enable_q", "plain_q"))
    assert sum(registers["bank_q"].mapped.values()) == 8


def test_set_reset_flop_with_a_plain_next_state_holds_the_register(tmp_path):
    library = with_set_reset_flop(tmp_path, "D", ())
    outcome = mapping.check_library(library, tmp_path / "run")
    registers = {register.name: register for register in outcome.registers}
    assert registers["set_reset_q"].mapped == {"set_reset_flop": 4}
    assert findings_on(outcome, "set_reset_q") == [f"Yosys warning: {PROC_WARNING}"]


# Yosys's own table of direct matches is a second reading of the ff groups.
def test_ff_reading_that_loses_the_clear_is_caught_by_the_yosys_table(tmp_path, monkeypatch):
    read = mapping.read_flop
    monkeypatch.setattr(mapping, "read_flop", lambda *arguments: replace(read(*arguments),
                                                                          clear=False))
    outcome = mapping.check_library(CI_LIBRARY, tmp_path)
    assert ("dfflibmap matches $_DFF_PN0_ directly to sg13g2_dfrbp_1, but no ff or latch group "
            "read here holds a register of kind async reset") in [found.message for found in outcome.findings]


def test_missing_library_fails(tmp_path):
    with pytest.raises(mapping.MappingError, match="cannot read"):
        mapping.check_library(tmp_path / "nokit.lib", tmp_path)


def test_garbled_library_fails(tmp_path):
    library = tmp_path / "garbled.lib"
    library.write_text(CI_LIBRARY.read_text()[:5000])
    with pytest.raises(mapping.MappingError, match=r"garbled\.lib:\d+: the file ends where"):
        mapping.check_library(library, tmp_path)


def test_missing_design_fails(tmp_path):
    with pytest.raises(mapping.MappingError, match="design not found"):
        mapping.check_library(CI_LIBRARY, tmp_path, design=tmp_path / "absent.v")


# YOSYS LOGS
def fake_yosys(tmp_path, log, status):
    program = tmp_path / "yosys"
    program.write_text(f"#!/bin/sh\ncat > \"$3\" <<'LOG'\n{log}\nLOG\nexit {status}\n")
    program.chmod(0o755)
    return str(program)


def test_missing_yosys_fails(tmp_path):
    with pytest.raises(mapping.MappingError, match="cannot run"):
        mapping.check_library(CI_LIBRARY, tmp_path, yosys=str(tmp_path / "absent"))


@pytest.mark.parametrize("log, status, message", [
    ("-- Running command\nstat\n", 0, "does not end its script cleanly"),
    ("Warning: one\nWarnings: 2 unique messages, 2 total\nEnd of script.", 0, "counts 2 warnings"),
    ("Warning: one\nEnd of script.", 0, "no warning summary"),
    ("ERROR: stopped\nEnd of script.", 0, "does not end its script cleanly"),
    ("stopped without a word", 1, "no ERROR line"),
])
def test_garbled_yosys_log_fails(tmp_path, log, status, message):
    with pytest.raises(mapping.MappingError, match=message):
        mapping.run_yosys(tmp_path, "stat\n", "read", fake_yosys(tmp_path, log, status))


def test_error_log_is_read_without_a_summary():
    warnings, errors = mapping.scan_log("Warning: one\nERROR: two", finished=False)
    assert (warnings, errors) == (["one"], ["two"])


def test_mapping_table_with_an_unparsed_row_fails():
    log = ("  final dff/dlatch cell mappings:\n    unmapped dff/dlatch cell: $_DFF_N_\n"
           "    \\sg13g2_dfrbp_1 _DFF_PN0_ (.CLK( C), .D( D), .Q( Q), .RESET_B( R));\n")
    assert mapping.direct_matches(log) == {"$_DFF_PN0_": "sg13g2_dfrbp_1"}
    with pytest.raises(mapping.MappingError, match="does not parse"):
        mapping.direct_matches(log + "    mapped somehow\n")
    with pytest.raises(mapping.MappingError, match="0 mapping tables"):
        mapping.direct_matches("nothing here\n")


def test_garbled_stat_fails(tmp_path):
    (tmp_path / "stat.json").write_text('{"modules": ')
    with pytest.raises(mapping.MappingError, match="garbled"):
        mapping.read_json(tmp_path / "stat.json", "Yosys stat")


# FUNCTIONS AND KINDS
@pytest.mark.parametrize("function, state, expected", [
    ("D", (), ("D", False, ())),
    ("!CLK", (), ("CLK", True, ())),
    ("CLK'", (), ("CLK", True, ())),
    ("(SCE*SCD)+(!SCE*D)", (), ("D", False, (("SCD", 0), ("SCE", 0)))),
    ("(SCD SCE)|(D !SCE)", (), ("D", False, (("SCD", 0), ("SCE", 0)))),
    ("(D&EN)|(IQ&!EN)", ("IQ",), ("D", False, (("EN", 1),))),
    ("D^INV", (), ("D", False, (("INV", 0),))),
    ("IQ", ("IQ",), None),
    ("D*IQ", ("IQ",), None),
    ("1", (), None),
])
def test_single_pin_of_a_function(function, state, expected):
    pins = ["CLK", "D", "EN", "INV", "SCD", "SCE", "A", "B"]
    assert mapping.single_pin(mapping.parse_function(function), pins, state) == expected


def test_garbled_function_fails_as_a_mapping_error():
    with pytest.raises(mapping.MappingError, match="ends early"):
        mapping.parse_function("A+")


def test_function_naming_an_unknown_pin_fails():
    with pytest.raises(mapping.MappingError, match="neither a pin"):
        mapping.single_pin(mapping.parse_function("D*SE"), ["D"])


@pytest.mark.parametrize("cell_type, kind", [
    ("$_DFF_P_", "plain"), ("$_DFFE_PP_", "enable"), ("$_DFF_PN0_", "async reset"),
    ("$_DFFE_PN1P_", "async reset"), ("$_DFFSR_PPP_", "set and reset"),
    ("$_SDFF_PP0_", "sync reset"), ("$_DLATCH_P_", "latch"), ("$_DLATCH_PP0_", None),
    ("$_ALDFF_PP_", None)])
def test_kind_of_a_flop_type(cell_type, kind):
    assert mapping.kind_of(cell_type) == kind


def test_set_and_reset_needs_both_clear_and_preset():
    clear = mapping.Flop("clear_only", 1.0, "CLK", "D", (), True, False)
    preset = mapping.Flop("preset_only", 1.0, "CLK", "D", (), False, True)
    both = mapping.Flop("both", 2.0, "CLK", "D", (), True, True)
    plain = mapping.Flop("plain", 0.5, "CLK", "D", (), False, False)
    assert mapping.holders("set and reset", [clear, preset]) == []
    assert mapping.holders("set and reset", [clear, both]) == [both]
    assert mapping.holders("set and reset", [both, clear]) == [both]
    assert mapping.holders("async reset", [plain, preset]) == [preset]
    assert mapping.holders("async reset", [plain]) == []
    assert mapping.holders("plain", [plain, both]) == [plain, both]
    latch = mapping.Latch("latch", 1.0, "GATE", "D", ())
    assert mapping.holders("latch", [plain, both], [latch]) == [latch]
    assert mapping.holders("latch", [plain, both]) == []
    assert mapping.holders("plain", [plain], [latch]) == [plain]
    with pytest.raises(mapping.MappingError, match="no rule"):
        mapping.holders("ring", [plain])


# NETLISTS
def test_register_behind_an_inverter_counts_as_mapped():
    module = {"cells": {
        "flop": {"type": "sg13g2_dfrbp_1", "connections": {"Q": [10], "Q_N": [11]}},
        "inverter": {"type": "$_NOT_", "port_directions": {"A": "input", "Y": "output"},
                     "connections": {"A": [11], "Y": [12]}},
        "left": {"type": "$_DFFSR_PPP_", "port_directions": {"Q": "output"},
                 "connections": {"Q": [13]}}},
        "netnames": {}}
    drivers = mapping.drivers_of(module, {"sg13g2_dfrbp_1": ["Q", "Q_N"]})
    assert mapping.flop_behind(12, module, drivers) == "sg13g2_dfrbp_1"
    assert mapping.flop_behind(13, module, drivers) == "$_DFFSR_PPP_"
    assert mapping.flop_behind(14, module, drivers) is None


def test_cell_of_unknown_outputs_fails():
    module = {"cells": {"box": {"type": "mystery", "connections": {"Y": [3]}}}}
    with pytest.raises(mapping.MappingError, match="no known outputs"):
        mapping.drivers_of(module, {})


# VERDICT AND PENDING ROWS
def outcome_with(*findings):
    return mapping.Outcome(Path("nokit.lib"), [], [mapping.Finding("nokit.lib", register,
                                                                   "message", category)
                                                  for register, category in findings])


def test_listed_finding_is_open_and_others_fail():
    listed = {"set_reset_q/warning": "why"}
    assert mapping.verdict([outcome_with(("set_reset_q", "warning"))], listed)[0] == "OPEN"
    assert mapping.verdict([outcome_with(("set_reset_q", "warning"))], {})[0] == "FAIL"
    assert mapping.verdict([outcome_with(("set_reset_q", "warning"), ("set_reset_q", "error"))],
                           listed)[0] == "FAIL"
    assert mapping.verdict([outcome_with(("set_reset_q", "warning"), (None, "netlist"))],
                           listed)[0] == "FAIL"
    assert mapping.verdict([outcome_with()], {})[0] == "PASS"


def test_listed_finding_that_no_library_has_fails():
    state, lines = mapping.verdict([outcome_with(("set_reset_q", "warning"))],
                                   {"set_reset_q/warning": "why", "set_reset_q/unmapped": "why"})
    assert state == "FAIL"
    assert "set_reset_q/unmapped is listed as pending" in lines[-1]


def test_pending_rows_are_read_by_register_and_category(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("plover:timing:yosys_mapping:set_reset_q/warning   the reason\n"
                       "plover:timing:yosys_mapping:reset_q    no category\n"
                       "plover:timing:yosys_mapping               whole check\n"
                       "nominal:liberty:sg13g2_dfrbp_1/tt/present  left out\n")
    assert mapping.listed_items(pending) == {"set_reset_q/warning": "the reason"}
    assert mapping.listed_items(tmp_path / "absent") == {}


@pytest.mark.parametrize("message, register", [
    (PROC_WARNING, "set_reset_q"),
    ("Complex async reset for dff `{ \\set_reset_q \\reset_q }'.", None),
    ("Complex async reset for dff `\\set_reset_q_b'.", None),
    ("Replacing memory set_reset_q with list of registers.", None)])
def test_warning_is_given_to_the_one_register_it_names(message, register):
    assert mapping.owner(message, ["reset_q", "set_reset_q"]) == register


# COMMAND LINE
def test_command_fails_in_one_line_on_a_missing_library(tmp_path, capsys):
    status = main(["map", "--libraries", str(tmp_path / "nokit.lib"), "--build", str(tmp_path)])
    assert status == 1
    assert capsys.readouterr().err.count("\n") == 1


def test_command_is_open_with_the_set_reset_row_and_fails_without(tmp_path, capsys):
    pending = tmp_path / "pending"
    pending.write_text("plover:timing:yosys_mapping:set_reset_q/warning   proc warning\n"
                       "plover:timing:yosys_mapping:latch_q/warning       latch warning\n")
    arguments = ["map", "--libraries", str(CI_LIBRARY), "--build", str(tmp_path),
                 "--design", str(mapping.DESIGN), "--summary", str(tmp_path / "map.md")]
    assert main(arguments + ["--pending", str(pending)]) == 0
    assert "mapping OPEN" in capsys.readouterr().out
    assert "| reset_q | async reset | 4 | sg13g2_dfrbp_1 | 4 bits onto sg13g2_dfrbp_1 |" in (
        tmp_path / "map.md").read_text()
    assert main(arguments + ["--pending", str(tmp_path / "absent")]) == 1
    assert "mapping FAIL" in capsys.readouterr().out


# LATCH AND CLOCK GATE
def test_latch_register_maps_onto_a_latch_cell(tmp_path):
    outcome = mapping.check_library(with_cell(tmp_path, "latch.lib", LATCH), tmp_path / "run")
    registers = {register.name: register for register in outcome.registers}
    assert registers["latch_q"].holders == ["test_latch"]
    assert registers["latch_q"].mapped == {"test_latch": 4}
    assert registers["latch_q"].unmapped == {}
    assert findings_on(outcome, "latch_q") == [message for message in findings_on(
        outcome, "latch_q") if LATCH_WARNING in message] != []


def test_latch_group_without_data_in_is_a_problem(tmp_path):
    broken = LATCH.replace('      data_in : "D";\n', "")
    view = mapping.read_library(with_cell(tmp_path, "broken.lib", broken))
    assert view.latches == []
    assert "test_latch latch group: no data_in" in view.problems


def test_clock_gate_pins_come_from_the_library(tmp_path):
    view = mapping.read_library(with_cell(tmp_path, "gate.lib", CLOCK_GATE))
    assert view.clock_gates == [mapping.ClockGate("test_clock_gate", 20.0,
                                                  "latch_posedge_precontrol", "CLK", "GATE",
                                                  "GCLK", ("SCE",))]
    assert view.problems == []
    assert (mapping.clockgate_command("pos", "gate.lib", view.clock_gates[0])
            == "clockgate -pos test_clock_gate GATE:CLK:GCLK -tie_lo SCE -min_net_size 8")


def test_clock_gate_with_two_enable_pins_is_a_problem(tmp_path):
    broken = CLOCK_GATE.replace("clock_gate_test_pin", "clock_gate_enable_pin")
    view = mapping.read_library(with_cell(tmp_path, "broken.lib", broken))
    assert view.clock_gates == []
    assert "test_clock_gate clock gate: 2 pins carry clock_gate_enable_pin" in view.problems


# The fewest test pins first, then the least area, as clockgate -liberty ranks them; a falling
# gate never serves the rising clock.
def test_rising_gate_is_picked_in_both_orders():
    small = mapping.ClockGate("small", 10.0, "latch_posedge_precontrol", "C", "E", "G", ("T",))
    large = mapping.ClockGate("large", 30.0, "latch_posedge", "C", "E", "G", ())
    larger = mapping.ClockGate("larger", 40.0, "latch_posedge_postcontrol", "C", "E", "G",
                               ("T",))
    falling = mapping.ClockGate("falling", 1.0, "latch_negedge", "C", "E", "G", ())
    view = mapping.LibraryView(Path("nokit.lib"), {}, {}, [], [])
    for gates, expected in (([small, large], large), ([large, small], large),
                            ([small, larger], small), ([larger, small], small),
                            ([falling, small], small), ([falling], None)):
        view.clock_gates = gates
        assert mapping.rising_gate(view) == expected


def test_bank_is_gated_by_both_routes(tmp_path):
    outcome = mapping.check_library(with_cell(tmp_path, "gate.lib", CLOCK_GATE),
                                    tmp_path / "run")
    (bank,) = [register for register in outcome.registers if register.name == "bank_q"]
    assert bank.enable == "bank_enable"
    assert bank.gated == {"liberty": 8, "pos": 8}
    assert bank.mapped == {"sg13g2_dfrbp_1": 8}
    # enable_q is narrower than a bank and keeps its multiplexer
    (enable,) = [register for register in outcome.registers if register.name == "enable_q"]
    assert enable.enable is None and enable.gated == {}
    assert {found.item for found in outcome.findings} == {"set_reset_q/warning",
                                                          "latch_q/warning"}


def test_route_that_gates_nothing_is_a_finding_and_no_route_fails(tmp_path, monkeypatch):
    library = with_cell(tmp_path, "gate.lib", CLOCK_GATE)
    command = mapping.clockgate_command
    monkeypatch.setattr(mapping, "clockgate_command", lambda route, path, gate: (
        "clockgate -min_net_size 8" if route == "liberty" else command(route, path, gate)))
    outcome = mapping.check_library(library, tmp_path / "one")
    items = {found.item for found in outcome.findings}
    assert "bank_q/clockgate_liberty" in items and "bank_q/clockgate_pos" not in items
    assert not any(found.register is None for found in outcome.findings)

    monkeypatch.setattr(mapping, "clockgate_command",
                        lambda route, path, gate: "clockgate -min_net_size 8")
    outcome = mapping.check_library(library, tmp_path / "none")
    assert {"bank_q/clockgate_liberty", "bank_q/clockgate_pos"} <= {
        found.item for found in outcome.findings}
    assert any(found.register is None and "no clockgate route" in found.message
               for found in outcome.findings)


# clockgate -pos names its cell without looking for it in the library; only hierarchy -check
# stops on it (Design review, row W3).
def test_pos_route_onto_a_library_without_the_cell_stops_at_the_hierarchy_check(tmp_path):
    gate = mapping.ClockGate("sg13g2_slgcp_1", 0.0, "latch_posedge_precontrol", "CLK", "GATE",
                             "GCLK", ("SCE",))
    keep = ["$_DFFSR_PPP_", "$_DLATCH_P_"]
    script = mapping.script_text(mapping.DESIGN, mapping.TOP, CI_LIBRARY, keep,
                                 clockgate=mapping.clockgate_command("pos", CI_LIBRARY, gate))
    run = mapping.run_yosys(tmp_path / "checked", script, "map")
    assert run.returncode != 0
    assert "Module `\\sg13g2_slgcp_1' referenced in module `\\map_check'" in run.errors[0]
    unchecked = script.replace(f"hierarchy -check -top {mapping.TOP}\n", "")
    assert unchecked != script
    assert mapping.run_yosys(tmp_path / "unchecked", unchecked, "map").returncode == 0
    assert "Converted 8 FFs." in (tmp_path / "unchecked" / "map.log").read_text()


def test_no_clock_gate_in_the_ci_sample_reports_no_cell(tmp_path):
    outcome = mapping.check_library(CI_LIBRARY, tmp_path)
    (bank,) = [register for register in outcome.registers if register.name == "bank_q"]
    assert bank.gated == {}
    assert mapping.register_line(bank).endswith("clock gate: no cell of the library gates a clock")
