import subprocess
from dataclasses import replace
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from plover.cards import CardError, find_card, load_card
from plover.checks.ccs import library_vectors
from plover.liberty.tables import library_tables
from plover.deck import NOMINAL
from plover.kit import Kit
from plover.liberty.writer import write_library
from plover.report.histograms import matching_name
from tests.test_liberty import fake_cell

CARD = Path(__file__).resolve().parent.parent / "cells" / "sg13g2_sdfbbp_1.toml"
WHEN_D = "!SCE"
WHEN_SCAN = "SCE"


def edited(tmp_path, old, new):
    text = CARD.read_text()
    assert old in text
    path = tmp_path / CARD.name
    path.write_text(text.replace(old, new, 1))
    return load_card(path)


# The card leaves every constraint out of this release until its grid is refined
# (signoff/pending); these tests write made-up tables, so the copy takes them back in.
@pytest.fixture(scope="module")
def card():
    card = find_card("sg13g2_sdfbbp_1", kit=Kit())
    return replace(card, constraints=[replace(constraint, left_out=None)
                                      for constraint in card.constraints])


# ARC IDENTITY
def test_arcs_written_twice_carry_their_when(card):
    names = [arc.name for arc in card.arcs]
    assert len(set(names)) == len(names)
    assert f"CLK-Q@{WHEN_D}" in names and f"CLK-Q@{WHEN_SCAN}" in names
    # a default group with no when stands before them under the plain name
    assert "RESET_B-Q@SET_B&CLK" in names and "SET_B-Q_N@!RESET_B&!CLK" in names
    assert names.index("CLK-Q") < names.index(f"CLK-Q@{WHEN_D}")
    assert [arc.name for arc in find_card("sg13g2_dfrbp_1").arcs][:2] == ["CLK-Q", "CLK-Q_N"]


def test_repeated_arc_without_its_own_when_fails(tmp_path):
    with pytest.raises(CardError, match="when of its own"):
        edited(tmp_path, f'when = "{WHEN_SCAN}"\nsdf_cond = "SCE == 1\'b1"\n'
                         f'rise = "capture_scan_one"', 'rise = "capture_scan_one"')
    with pytest.raises(CardError, match="when of its own"):
        edited(tmp_path, f'when = "{WHEN_SCAN}"\nsdf_cond', f'when = "{WHEN_D}"\nsdf_cond')


def test_library_readers_tell_the_two_clock_arcs_apart(tmp_path, card):
    path = tmp_path / "scan.lib"
    write_library(path, [fake_cell(card)], Kit(), NOMINAL, "plover_test_1p20V_25C", "test",
                  "0123456789abcdef")
    tables = library_tables(path)["sg13g2_sdfbbp_1"]
    arcs = {arc.name: number for number, arc in enumerate(card.arcs)}
    # fake_cell puts 0.1 times the arc's place into the first corner of every table, 0.5 more
    # on a falling edge
    for name, kind, extra in ((f"CLK-Q@{WHEN_D}", "cell_rise", 0), (f"CLK-Q@{WHEN_SCAN}",
                              "cell_rise", 0), ("RESET_B-Q@SET_B&!CLK", "cell_fall", 0.5),
                              ("SET_B-Q@!RESET_B&CLK", "cell_rise", 0)):
        assert tables[(name, kind)].values[0][0] == pytest.approx(0.1 * arcs[name] + extra), name
    constraints = library_tables(path, constraints=True)["sg13g2_sdfbbp_1"]
    assert ("RESET_B-SET_B non_seq_setup_rising", "rise_constraint") in constraints
    assert ("CLK-SCE setup_rising", "fall_constraint") in constraints
    _, vectors = library_vectors(path)
    assert vectors == {"sg13g2_sdfbbp_1": {}}


def test_signoff_names_map_onto_card_arcs(card):
    assert matching_name(card, f"CLK-Q_N@{WHEN_SCAN}") == f"CLK-Q_N@{WHEN_SCAN}"
    assert matching_name(card, "RESET_B-Q@SET_B&CLK") == "RESET_B-Q@SET_B&CLK"
    assert matching_name(find_card("sg13g2_dfrbp_1"), "CLK-Q") == "CLK-Q"
    # a when that the card does not write is no arc, not its default group
    from plover.report.histograms import ReportError
    with pytest.raises(ReportError):
        matching_name(card, "CLK-Q@RESET_B&SET_B&SCE")


# PIN ATTRIBUTES AND TEST CELL
@pytest.fixture(scope="module")
def written(tmp_path_factory, card):
    path = tmp_path_factory.mktemp("scan") / "scan.lib"
    write_library(path, [fake_cell(card)], Kit(), NOMINAL, "plover_test_1p20V_25C", "test",
                  "0123456789abcdef")
    return path


def test_scan_pins_and_test_cell_are_written(written):
    cell = parse_liberty(written.read_text()).get_groups("cell")[0]
    pins = {str(pin.args[0]).strip('"'): pin for pin in cell.get_groups("pin")}
    assert str(pins["SCE"]["nextstate_type"]) == "scan_enable"
    assert str(pins["SCD"]["nextstate_type"]) == "scan_in"
    assert str(pins["D"]["nextstate_type"]) == "data"
    ff = cell.get_groups("ff")[0]
    assert str(ff["next_state"]).strip('"') == "(SCE*SCD)+(!SCE*D)"
    assert str(ff["clear_preset_var1"]).strip('"') == "H"
    assert str(ff["clear_preset_var2"]).strip('"') == "L"
    (test,) = cell.get_groups("test_cell")
    kinds = {str(pin.args[0]).strip('"'): pin["signal_type"] for pin in test.get_groups("pin")}
    assert str(kinds["SCE"]) == "test_scan_enable" and str(kinds["SCD"]) == "test_scan_in"
    assert kinds["D"] is None and str(kinds["Q_N"]) == "test_scan_out_inverted"
    assert str(test.get_groups("ff")[0]["next_state"]).strip('"') == "D"


def test_opensta_reads_the_scan_cell_without_a_warning(written, tmp_path):
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {written}\nexit\n")
    result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)],
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0
    assert "warning" not in (result.stdout + result.stderr).lower(), result.stdout + result.stderr


@pytest.mark.parametrize("old, new", [
    ('nextstate_type = "scan_enable"', 'nextstate_type = "scan_select"'),
    ('signal_type = "test_scan_in"', 'signal_type = "scan_in"'),
    ('Q = { direction = "output",', 'Q = { direction = "output", nextstate_type = "data",'),
    ('[test_cell]\nnext_state = "D"', ''),
])
def test_broken_scan_attributes_fail(tmp_path, old, new):
    with pytest.raises(CardError):
        edited(tmp_path, old, new)


def test_probe_lists_must_name_known_distinct_probes(tmp_path):
    with pytest.raises(CardError, match="distinct"):
        edited(tmp_path, 'rise = ["sce_setup_rise_d1", "sce_setup_rise_d0",',
               'rise = ["sce_setup_rise_d1", "sce_setup_rise_d1",')
    with pytest.raises(CardError, match="unknown probe"):
        edited(tmp_path, 'rise = ["sce_setup_rise_d1", "sce_setup_rise_d0",',
               'rise = ["sce_setup_rise_d1", "sce_setup_rise_d2",')
    with pytest.raises(CardError, match="does not suit"):
        edited(tmp_path, 'output = "Q=1"\nstorage = "pre_q=1"\n\n[probe.set_first]',
               'output = "Q=1"\n\n[probe.set_first]')


# A constraint left out of the library stands in signoff/pending, and the row goes with the last
# of them.
def test_constraints_left_out_are_listed_as_pending():
    card = find_card("sg13g2_sdfbbp_1", kit=Kit())
    left_out = [constraint for constraint in card.constraints if constraint.left_out]
    pending = (Path(__file__).resolve().parent.parent / "signoff" / "pending").read_text()
    listed = any(line.startswith("plover:constraints:sdfbbp_1 ") for line in pending.splitlines())
    assert listed == bool(left_out)
