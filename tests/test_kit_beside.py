import hashlib
import re
from pathlib import Path

import pytest

from plover.cards import all_cards
from plover.checks.beside import (ARC_CAUSE, CHECK_CAUSE, DESIGNS, GCD, GCD_DESIGN,
                                  NON_SEQ_CAUSE, NON_SEQ_ROW, PG_CAUSE, WHEN_CAUSE, WIDTH_CAUSE,
                                  BesideError, LeftOut, check_design, finding_cause,
                                  left_out_cause, left_out_parts, parse_output, pending_keys,
                                  pending_row, unlisted, warning_cause)
from plover.checks.sdf import Check, Event, Finding, Path as SpecifyPath
from plover.kit import Kit

ROOT = Path(__file__).resolve().parent.parent
LIBRARY = ROOT / "lib" / "plover_typ_1p20V_25C.lib"
OURS = "plover_typ_1p20V_25C"
KIT = "sg13g2_stdcell_typ_1p20V_25C"
STATES = {("sg13g2_dfrbp_1", "RESET_B", "Q")}
LEFT_OUT = LeftOut({("sg13g2_slgcp_1", "GATE", "setup"): "plover:constraints:slgcp_1",
                    ("sg13g2_sdfbbp_1", "SET_B", "non_seq_setup"): "plover:constraints:sdfbbp_1"},
                   {("sg13g2_dfrbp_2", "RESET_B", "Q_N"): "plover:arcs:test"})


def test_fixture_files_are_the_copies_their_source_names():
    listed = re.findall(r"^\| (\S+) \| `[^`]+` \| ([0-9a-f]{64}) \|$",
                        (GCD / "SOURCE.md").read_text(), re.MULTILINE)
    assert len(listed) == 4
    for name, digest in listed:
        assert hashlib.sha256((GCD / name).read_bytes()).hexdigest() == digest, name


# WARNING CAUSES
def pair(number, first, what, second, cell="sg13g2_dfrbp_1"):
    return f"Warning {number}: cell {first}/{cell} {what} not found in cell {second}/{cell}."


@pytest.mark.parametrize("line, text, row", [
    (pair(1110, OURS, "port VDD", KIT), PG_CAUSE, None),
    (pair(1111, OURS, "RESET_B -> Q timing group Reg Set/Clr", KIT), WHEN_CAUSE, None),
    (pair(1111, KIT, "CLK -> CLK timing group width", OURS), WIDTH_CAUSE,
     "plover:min_pulse_width"),
    (pair(1111, KIT, "CLK -> GATE timing group setup", OURS, "sg13g2_slgcp_1"), CHECK_CAUSE,
     "plover:constraints:slgcp_1"),
    (pair(1111, KIT, "RESET_B -> SET_B timing group non-sequential setup", OURS,
          "sg13g2_sdfbbp_1"), CHECK_CAUSE, "plover:constraints:sdfbbp_1"),
    (pair(1111, KIT, "RESET_B -> Q_N timing group Reg Set/Clr", OURS, "sg13g2_dfrbp_2"),
     ARC_CAUSE, "plover:arcs:test"),
])
def test_listed_warning_causes(line, text, row):
    cause = warning_cause(line, OURS, STATES, LEFT_OUT)
    assert (cause.text, cause.pending) == (text, row)


# Each cause holds in one direction only, and a delay group of the kit's that ours lacks, a
# group of ours without a when, or a check of a cell whose tables are written has no cause.
@pytest.mark.parametrize("line", [
    pair(1110, KIT, "port VDD", OURS),
    pair(1110, OURS, "port D", KIT),
    pair(1111, KIT, "RESET_B -> Q timing group Reg Set/Clr", OURS),
    pair(1111, KIT, "CLK -> Q timing group Reg Clk to Q", OURS),
    pair(1111, OURS, "CLK -> Q timing group Reg Clk to Q", KIT),
    pair(1111, OURS, "CLK -> CLK timing group width", KIT),
    pair(1111, KIT, "CLK -> D timing group setup", OURS),
    pair(1111, OURS, "CLK -> GATE timing group setup", KIT, "sg13g2_slgcp_1"),
    pair(1111, KIT, "CLK -> GATE timing group hold", OURS, "sg13g2_slgcp_1"),
    pair(1111, KIT, "CLK -> SCE timing group setup", OURS, "sg13g2_slgcp_1"),
    pair(1111, KIT, "RESET_B -> SET_B timing group non-sequential hold", OURS, "sg13g2_sdfbbp_1"),
    pair(1111, KIT, "RESET_B -> Q timing group Reg Set/Clr", OURS, "sg13g2_dfrbp_2"),
    pair(1111, OURS, "RESET_B -> Q_N timing group Reg Set/Clr", KIT, "sg13g2_dfrbp_2"),
    pair(1111, OURS, "RESET_B -> Q timing group Reg Set/Clr", OURS),
    "Warning 1111: cell plover_typ_1p20V_25C/sg13g2_dfrbp_1 RESET_B -> Q timing group "
    "Reg Set/Clr not found in cell sg13g2_stdcell_typ_1p20V_25C/sg13g2_dfrbp_2.",
    "Warning 1140: read_sdf: something else.",
    "Warning: no number",
])
def test_unlisted_warnings_have_no_cause(line):
    assert warning_cause(line, OURS, STATES, LEFT_OUT) is None


def test_sdf_findings_with_a_cause():
    width = Finding("sg13g2_dfrbp_1", "u1", Check("WIDTH", (Event("CLK", "posedge"),)),
                    "missing")
    assert finding_cause(width, LEFT_OUT).pending == "plover:min_pulse_width"
    setup = Check("SETUP", (Event("GATE", "posedge"), Event("CLK", "posedge")))
    assert finding_cause(Finding("sg13g2_slgcp_1", "u2", setup, "missing"),
                         LEFT_OUT).pending == "plover:constraints:slgcp_1"
    non_seq = Check("SETUP", (Event("SET_B", "posedge"), Event("RESET_B", "posedge")))
    assert finding_cause(Finding("sg13g2_sdfbbp_1", "u3", non_seq, "missing"),
                         LEFT_OUT).pending == "plover:constraints:sdfbbp_1"
    arc = SpecifyPath(Event("RESET_B", "negedge"), "Q_N", None)
    assert finding_cause(Finding("sg13g2_dfrbp_2", "u4", arc, "missing"),
                         LEFT_OUT).pending == "plover:arcs:test"
    conditional = SpecifyPath(Event("CLK"), "Q", "SCE == 1'b0")
    assert finding_cause(Finding("c", "u", conditional, "unclaimed"), LEFT_OUT).pending is None


# A check of a pin or kind that is written, or an arc that is not left out, has no cause.
@pytest.mark.parametrize("finding", [
    Finding("sg13g2_dfrbp_1", "u1", Check("SETUP", (Event("D"), Event("CLK"))), "missing"),
    Finding("sg13g2_slgcp_1", "u2", Check("HOLD", (Event("GATE"), Event("CLK"))), "missing"),
    Finding("sg13g2_slgcp_1", "u2", Check("SETUP", (Event("SCE"), Event("CLK"))), "missing"),
    Finding("sg13g2_sdfbbp_1", "u3", Check("HOLD", (Event("SET_B"), Event("RESET_B"))),
            "missing"),
    Finding("sg13g2_dfrbp_2", "u4", SpecifyPath(Event("RESET_B"), "Q", None), "missing"),
    Finding("c", "u", SpecifyPath(Event("CLK", "posedge"), "Q", None), "missing"),
    Finding("c", "u", SpecifyPath(Event("CLK"), "Q", "SCE == 1'b1"), "missing"),
    Finding("c", "u", SpecifyPath(Event("CLK"), "Q", None), "unclaimed"),
    Finding("c", "u", Check("SETUP", (Event("D"), Event("CLK"))), "unclaimed"),
])
def test_sdf_findings_without_a_cause(finding):
    assert finding_cause(finding, LEFT_OUT) is None


# A non-sequential check that our library writes gets no SDF entry from OpenSTA; the cause
# holds for that pin pair only, in the model's order, and not for a value taken from the kit.
WRITTEN_NON_SEQ = LeftOut(non_seq={("sg13g2_sdfbbp_1", "SET_B", "RESET_B")})


@pytest.mark.parametrize("kind", ["SETUP", "HOLD"])
def test_written_non_seq_check_has_the_opensta_cause(kind):
    check = Check(kind, (Event("SET_B", "posedge"), Event("RESET_B", "posedge")))
    cause = finding_cause(Finding("sg13g2_sdfbbp_1", "u3", check, "missing"), WRITTEN_NON_SEQ)
    assert (cause.text, cause.pending) == (NON_SEQ_CAUSE, NON_SEQ_ROW)


@pytest.mark.parametrize("cell, check", [
    ("sg13g2_sdfbbp_1", Check("SETUP", (Event("RESET_B", "posedge"), Event("SET_B", "posedge")))),
    ("sg13g2_sdfbbp_1", Check("RECOVERY", (Event("SET_B", "posedge"), Event("RESET_B")))),
    ("sg13g2_sdfbbp_1", Check("SETUP", (Event("SET_B", "posedge"), Event("CLK", "posedge")))),
    ("sg13g2_dfrbp_1", Check("SETUP", (Event("SET_B", "posedge"), Event("RESET_B", "posedge")))),
])
def test_other_checks_have_no_non_seq_cause(cell, check):
    assert finding_cause(Finding(cell, "u3", check, "missing"), WRITTEN_NON_SEQ) is None


def test_non_seq_value_from_the_kit_has_no_cause():
    check = Check("SETUP", (Event("SET_B", "posedge"), Event("RESET_B", "posedge")))
    assert left_out_cause("sg13g2_sdfbbp_1", check, WRITTEN_NON_SEQ, "taken: ") is None
    assert left_out_cause("sg13g2_sdfbbp_1", check, WRITTEN_NON_SEQ) is None
    cause = left_out_cause("sg13g2_sdfbbp_1", check, WRITTEN_NON_SEQ, unwritten=True)
    assert (cause.text, cause.pending) == (NON_SEQ_CAUSE, NON_SEQ_ROW)


def test_left_out_parts_name_their_rows():
    cards = all_cards()
    parts = left_out_parts(cards)
    assert set(parts.checks.values()) <= pending_keys(ROOT / "signoff" / "pending")
    assert set(parts.arcs.values()) <= pending_keys(ROOT / "signoff" / "pending")
    scan = [constraint for card in cards if card.cell == "sg13g2_sdfbbp_1"
            for constraint in card.constraints]
    assert all(("sg13g2_sdfbbp_1", constraint.pin, constraint.kind) in parts.checks
               for constraint in scan if constraint.left_out)
    assert parts.non_seq == {("sg13g2_sdfbbp_1", "SET_B", "RESET_B")}
    assert pending_row("left out (signoff/pending, row plover:constraints:slgcp_1)") == \
        "plover:constraints:slgcp_1"
    assert pending_row("left out, listed in signoff/pending") is None


# OPENSTA OUTPUT
def test_output_is_read_by_section():
    run = parse_output("Warning 1110: a\n== plover read_sdf\nWarning 1: b\n== plover period\n"
                       "clk period_min = 3.10 fmax = 322.58\n== plover registers\n"
                       "_1_ plover_typ_1p20V_25C sg13g2_dfrbpq_1\n== plover done\n")
    assert run.period == pytest.approx(3.1000, abs=1e-4)
    assert run.warnings["read"] == ["Warning 1110: a"]
    assert run.warnings["read_sdf"] == ["Warning 1: b"]
    assert run.registers == [("_1_", "plover_typ_1p20V_25C", "sg13g2_dfrbpq_1")]


@pytest.mark.parametrize("text, message", [
    ("== plover period\nclk period_min = 3.10 fmax = 322.58\n", "stopped"),
    ("== plover period\nclk period = 3.10\n== plover done\n", "minimum period"),
    ("== plover period\nclk period_min = 3.20 fmax = 322.58\n== plover done\n", "disagree"),
    ("== plover registers\n_1_ plover\n== plover done\n", "register line"),
    ("Error: cannot read x\n== plover done\n", "error"),
])
def test_garbled_output_fails(text, message):
    with pytest.raises(BesideError, match=message):
        parse_output(text)


def test_period_comes_from_fmax():
    run = parse_output("== plover period\nclk period_min = 3.10 fmax = 322.55\n== plover done\n")
    assert run.period == pytest.approx(3.10029, abs=1e-5)
    run = parse_output("== plover period\nclk period_min = 0.00 fmax = inf\n== plover done\n")
    assert run.period == 0.0


# THE DESIGNS
# gcd is mapped onto the kit's cells, map_check.v onto ours, and sdf_cells.v holds one instance of
# each of the six cells. OpenSTA reads the kit's library first and ours after it.
@pytest.fixture(scope="module")
def results(tmp_path_factory):
    folder = tmp_path_factory.mktemp("beside")
    parts = left_out_parts(all_cards())
    return {design.name: check_design(design, LIBRARY, Kit(), folder, parts)
            for design in DESIGNS}


@pytest.mark.parametrize("name", [design.name for design in DESIGNS])
def test_design_beside_the_kit(results, name):
    result = results[name]
    assert result.problems == []
    assert result.instances > 0
    assert result.registers and all(register[2].startswith("sg13g2_")
                                    for register in result.registers)


def test_gcd_period_and_registers(results):
    gcd = results["gcd"]
    assert len(gcd.registers) == 35
    assert {register[2] for register in gcd.registers} == {"sg13g2_dfrbpq_1"}
    assert abs(gcd.period_error) <= 0.05
    assert {cause.text for cause in gcd.warnings} >= {PG_CAUSE, WIDTH_CAUSE}
    # read first, our library takes the links and the kit's the timing
    assert gcd.linked_ours_first == 35
    assert gcd.period_ours_first == pytest.approx(gcd.period_kit, abs=1e-9)
    assert gcd.period != pytest.approx(gcd.period_kit, abs=1e-9)


def test_every_cell_is_timed_from_our_tables(results):
    cells = results["sdf_cells"]
    assert {register[2] for register in cells.registers} == {
        "sg13g2_dfrbp_1", "sg13g2_dfrbp_2", "sg13g2_dfrbpq_1", "sg13g2_sdfbbp_1", "sg13g2_dlhq_1"}
    assert cells.instances == 6
    assert cells.entries_equal > 30
    equal_kit, shared = cells.entries_kit_first
    assert equal_kit == shared > 30


def test_causes_name_pending_rows(results):
    assert unlisted(results.values(), pending_keys(ROOT / "signoff" / "pending")) == []


def with_reset_when(text):
    """The library with when : "RESET_B" on every CLK to Q group of the sg13g2_dfrbp cells."""
    lines = text.splitlines()
    out = []
    cell = None
    for number, line in enumerate(lines):
        found = re.match(r"\s*cell \((\w+)\)", line)
        if found:
            cell = found.group(1)
        out.append(line)
        if (cell or "").startswith("sg13g2_dfrbp") and line.strip() == "timing_type : rising_edge;" \
                and lines[number - 2].strip() == 'related_pin : "CLK";':
            indent = line[:len(line) - len(line.lstrip())]
            out += [f'{indent}when : "RESET_B";', f"{indent}sdf_cond : \"RESET_B == 1'b1\";"]
    return "\n".join(out) + "\n"


# A library whose flops keep when : "RESET_B" on CLK to Q, as ours did, must fail: the kit's CLK
# to Q finds no group of ours, so OpenSTA times it from the kit's table.
@pytest.mark.parametrize("design, problem", [
    (GCD_DESIGN, "no listed cause"),
    ([design for design in DESIGNS if design.name == "sdf_cells"][0], "comes from the kit's cell"),
])
def test_clock_arc_with_a_when_fails(tmp_path, design, problem):
    changed = with_reset_when(LIBRARY.read_text())
    assert changed.count('when : "RESET_B";') == 5
    library = tmp_path / "with_when.lib"
    library.write_text(changed)
    result = check_design(design, library, Kit(), tmp_path / "run", left_out_parts(all_cards()))
    assert any(problem in line and ("Reg Clk to Q" in line or "(CLK => Q)" in line)
               for line in result.problems), result.problems
