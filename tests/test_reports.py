import re
from pathlib import Path

import pytest

from plover.provenance import command_cells, fingerprint, stamped_runs

ROOT = Path(__file__).resolve().parent.parent
REPORTS = sorted(path for path in (ROOT / "reports").rglob("*") if path.is_file())
RUN = re.compile(r"at source fingerprint ([0-9a-f]{16})")

# Timing records hold the wall and CPU times of one run on this machine. make does not remake
# them and a change that moves no figure does not call for timing again, so their fingerprint
# is not compared with the sources. Each must still name the commit or fingerprint it timed.
TIMING_RECORDS = ("ci_times.md", "bench_sg13g2_dfrbp_1.txt")
TIMED = re.compile(r"commit [0-9a-f]{7,}|source fingerprint [0-9a-f]{16}")


def made_by_make():
    return [path for path in REPORTS if path.suffix in (".md", ".txt")
            and path.name not in TIMING_RECORDS]


# A report is compared with the fingerprint of the cells that its command names, or of every
# card where it names none.
def problems(text):
    found = RUN.findall(text)
    if len(found) != 1:
        return [f"names {len(found)} source fingerprints"]
    runs = stamped_runs(text)
    if len(runs) != 1:
        return ["names no command beside its source fingerprint"]
    faults = []
    command, stamp = runs[0]
    if stamp != fingerprint(command_cells(command)):
        faults.append("was made from other sources: make it again (make, or make refine)")
    if re.search(r"\bcommit\b|\b\d{4}-\d{2}-\d{2}\b", text):
        faults.append("names a commit or a date, so remaking it would change the file")
    return faults


@pytest.mark.parametrize("path", made_by_make(),
                         ids=lambda path: str(path.relative_to(ROOT / "reports")))
def test_report_was_made_from_the_current_sources(path):
    assert problems(path.read_text()) == []


def test_check_of_a_report_made_now(tmp_path):
    from plover.report import histograms

    reference = tmp_path / "reference.typ.csv"
    reference.write_text("cell,arc,timing_type,table,index,own_ps,kit_ps\n"
                         "sg13g2_dfrbp_1,CLK-Q,rising_edge,cell_rise,0 0,170,180\n")
    markdown = tmp_path / "kit_error.md"
    assert histograms.main([str(reference), "--markdown", str(markdown), "--plot",
                            str(tmp_path / "kit_error.png"), "--run",
                            "signoff run signoff/nominal.toml", "--library",
                            str(ROOT / "lib" / "plover_typ_1p20V_25C.lib"), "--largest", "1",
                            "--build", str(tmp_path / "build"), "--jobs", "1"]) == 0
    text = markdown.read_text()
    assert problems(text) == []
    assert problems(text.replace(fingerprint(), "0123456789abcdef")) != []
    assert problems(text.replace("(plain", "on 2026-12-19 (plain")) != []


def test_report_of_one_cell_is_judged_by_that_cells_card():
    command = "plover unseen --library lib/x.lib --cells sg13g2_dfrbp_1 --report r.csv"
    own = f"Made by `{command}` at source fingerprint {fingerprint(['sg13g2_dfrbp_1'])}."
    every = f"Made by `{command}` at source fingerprint {fingerprint()}."
    assert problems(own) == []
    assert problems(every) != []
    assert problems(own.replace("`", "")) != []


@pytest.mark.parametrize("name", TIMING_RECORDS)
def test_timing_record_names_what_it_timed(name):
    assert TIMED.search((ROOT / "reports" / name).read_text())


# An image is judged by the report that shows it, and any other kind of file is unknown here.
def test_every_report_is_checked():
    shown = {match for path in made_by_make()
             for match in re.findall(r"!\[[^\]]*\]\(([^)]+)\)", path.read_text())}
    for path in REPORTS:
        if path.suffix == ".png":
            assert path.name in shown, f"{path.name} is shown by no checked report"
        else:
            assert path.suffix in (".md", ".txt"), f"{path.name} is of a kind no test reads"


# MAKE'S CONSTRAINT CELLS
# make runs the constraint checks on the cells of CONSTRAINT_CELLS alone; a cell whose card
# leaves every constraint out has nothing to compare, and a check that compares nothing fails.
def make_list(text, name):
    found = re.findall(rf"^{name} :?= (.+)$", text, re.MULTILINE)
    if len(found) != 1:
        raise ValueError(f"Makefile sets {name} {len(found)} times")
    return found[0].split()


def cells_keeping_a_constraint(cells):
    from plover.cards import find_card
    return [cell for cell in cells
            if any(not constraint.left_out for constraint in find_card(cell).constraints)]


def test_constraint_cells_of_make_are_the_cells_whose_cards_keep_a_constraint():
    text = (ROOT / "Makefile").read_text()
    cells = make_list(text, "CELLS")
    assert make_list(text, "CONSTRAINT_CELLS") == cells_keeping_a_constraint(cells)


@pytest.mark.parametrize("text", ["CELLS := a b\n", "CELLS := a\nCONSTRAINT_CELLS := a\n"
                                  "CONSTRAINT_CELLS := a\n"])
def test_missing_or_twice_set_make_list_fails(text):
    with pytest.raises(ValueError):
        make_list(text, "CONSTRAINT_CELLS")


# A copy of a card with every constraint left out, and one with a single constraint kept, in both
# orders of the cells.
def test_a_cell_that_leaves_every_constraint_out_is_not_a_constraint_cell(monkeypatch):
    from dataclasses import replace

    import plover.cards

    real = plover.cards.find_card

    def find_card(cell, kit=None):
        card = real(cell, kit=kit)
        keep = 1 if cell == "sg13g2_dfrbp_2" else 0
        if cell == "sg13g2_dfrbp_1":
            return card
        return replace(card, constraints=[replace(c, left_out=None if n < keep else "test")
                                          for n, c in enumerate(card.constraints)])
    monkeypatch.setattr(plover.cards, "find_card", find_card)
    assert cells_keeping_a_constraint(["sg13g2_sdfbbp_1", "sg13g2_dfrbp_1"]) == ["sg13g2_dfrbp_1"]
    assert cells_keeping_a_constraint(["sg13g2_dfrbp_1", "sg13g2_sdfbbp_1"]) == ["sg13g2_dfrbp_1"]
    assert cells_keeping_a_constraint(["sg13g2_sdfbbp_1", "sg13g2_dfrbp_2"]) == ["sg13g2_dfrbp_2"]
