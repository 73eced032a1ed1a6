from dataclasses import replace

import pytest

from plover.cards import find_card
from plover.checks.ccs import Units, charge_rows, library_vectors
from plover.cli import main
from plover.kit import Kit
from plover.liberty.writer import write_library
from plover.characterise import characterise
from tests.test_measure import StandInRunner

UNITS = Units(1e-9, 1e-6, 1e-12)


def left_out_preset(card):
    """The card with the current vectors of its preset arc under CLK low left out, and those
    of the default group of its pins, which takes that arc's runs too."""
    names = ("RESET_B-Q_N@!CLK", "RESET_B-Q_N")
    assert sum(arc.name in names for arc in card.arcs) == 2
    card.arcs = [replace(arc, currents_left_out="test") if arc.name in names else arc
                 for arc in card.arcs]
    return card


@pytest.fixture(scope="module")
def stand_in(tmp_path_factory):
    kit = Kit()
    card = left_out_preset(find_card("sg13g2_dfrbp_1"))
    runner = StandInRunner(tmp_path_factory.mktemp("waves"))
    (cell,) = characterise([card], kit, runner)
    assert cell.ok
    vectors = {(entry.arc.name, edge): dict(found) for entry in cell.arcs
               for edge, found in entry.currents.items()}
    return kit, card, runner, vectors


def test_every_vector_is_compared_with_its_load_charge(stand_in):
    kit, card, runner, vectors = stand_in
    rows, problems = charge_rows(card, vectors, UNITS, kit, runner)
    assert problems == []
    # one preset arc's vectors and its default's are left out, so eight arc edges remain
    assert [arc.name for arc in card.arcs if arc.currents_left_out] == ["RESET_B-Q_N",
                                                                        "RESET_B-Q_N@!CLK"]
    assert len(rows) == 8 * 70
    assert "RESET_B-Q_N@!CLK" not in {row.arc for row in rows}
    assert all(row.passed for row in rows)
    assert {row.edge for row in rows if row.expected > 0} == {"rise"}


def test_flipped_vector_misses(stand_in):
    kit, card, runner, vectors = stand_in
    flipped = dict(vectors)
    key = ("CLK-Q", "fall")
    point = sorted(flipped[key])[5]
    flipped[key] = dict(flipped[key])
    vector = flipped[key][point]
    flipped[key][point] = replace(vector, values=-vector.values)
    rows, problems = charge_rows(card, flipped, UNITS, kit, runner)
    missed = [row for row in rows if not row.passed]
    assert problems == []
    assert [(row.arc, row.edge, (row.slew, row.load)) for row in missed] == [("CLK-Q", "fall",
                                                                              point)]


def test_missing_vector_or_raw_run_fails(stand_in, monkeypatch):
    kit, card, runner, vectors = stand_in
    missing = dict(vectors)
    missing[("CLK-Q", "rise")] = dict(missing[("CLK-Q", "rise")])
    point = sorted(missing[("CLK-Q", "rise")])[0]
    del missing[("CLK-Q", "rise")][point]
    del missing[("RESET_B-Q@CLK", "fall")]
    _, problems = charge_rows(card, missing, UNITS, kit, runner)
    assert any("CLK-Q rise" in problem and "no vector" in problem for problem in problems)
    assert any("RESET_B-Q@CLK: no output_current_fall" in problem for problem in problems)

    original = runner.run

    def without_files(decks):
        results = original(decks)
        for result in results:
            if result.deck.meta.get("case") == "capture_one":
                result.files = {}
        return results

    monkeypatch.setattr(runner, "run", without_files)
    _, problems = charge_rows(card, vectors, UNITS, kit, runner)
    assert len([problem for problem in problems if "raw run" in problem]) == 2 * 70


def test_command_fails_on_a_missing_library(tmp_path, capsys):
    assert main(["ccs", "--library", str(tmp_path / "none.lib"), "--cells", "sg13g2_dfrbp_1",
                 "--check", "charge", "--build", str(tmp_path / "build")]) == 1
    assert "plover ccs:" in capsys.readouterr().err


def test_left_out_vectors_stay_out_of_the_written_library(tmp_path):
    kit = Kit()
    card = left_out_preset(find_card("sg13g2_dfrbp_1"))
    folder = tmp_path / "waves"
    folder.mkdir()
    (cell,) = characterise([card], kit, StandInRunner(folder))
    entries = {entry.arc.name: entry for entry in cell.arcs}
    assert entries["RESET_B-Q_N@!CLK"].currents and entries["RESET_B-Q_N"].currents
    path = tmp_path / "stand_in.lib"
    write_library(path, [cell], kit, cell.corner, "stand_in", "test")
    _, libraries = library_vectors(path)
    written = set(libraries["sg13g2_dfrbp_1"])
    assert ("RESET_B-Q_N@!CLK", "rise") not in written and ("RESET_B-Q_N", "rise") not in written
    assert {("CLK-Q", "rise"), ("CLK-Q", "fall"), ("RESET_B-Q", "fall"), ("RESET_B-Q@!CLK", "fall"),
            ("RESET_B-Q_N@CLK", "rise")} <= written
    assert "cell_rise" in path.read_text().split('related_pin : "RESET_B"')[-1]
