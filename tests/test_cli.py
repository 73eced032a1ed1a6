import stat
from pathlib import Path

import pytest

from plover import cards, cli
from plover import runner as runner_module
from plover.cli import main, recorded_command
from plover.constraints import table_points
from plover.kit import Kit

ROOT = Path(__file__).resolve().parent.parent
CARD = ROOT / "cells" / "sg13g2_dfrbp_1.toml"
PENDING = ROOT / "signoff" / "pending"
CI_LIBRARY = ROOT / "lib" / "ci" / "plover_ci_typ_1p20V_25C.lib"


def test_jobs_stay_out_of_the_recorded_command():
    assert recorded_command(["characterise", "--jobs", "8", "--cells", "a"]) == \
        "plover characterise --cells a"
    assert recorded_command(["characterise", "--jobs=2", "--out", "x y"]) == \
        "plover characterise --out 'x y'"


def one_line(capsys):
    out, err = capsys.readouterr()
    lines = err.splitlines()
    assert len(lines) == 1, err
    assert "Traceback" not in out + err
    return lines[0]


# ARGUMENTS
@pytest.mark.parametrize("jobs", ["-1", "0", "two", "1.5"])
def test_jobs_must_be_a_positive_count(capsys, tmp_path, jobs):
    assert main(["characterise", "--cells", "sg13g2_dfrbp_1", "--library", "x",
                 "--out", str(tmp_path / "x.lib"), "--jobs", jobs]) == 2
    assert "--jobs" in one_line(capsys)
    assert not (tmp_path / "x.lib").exists()


def test_one_job_is_accepted(capsys, tmp_path):
    assert main(["characterise", "--cells", "nocell", "--library", "x",
                 "--out", str(tmp_path / "x.lib"), "--jobs", "1"]) == 2
    line = one_line(capsys)
    assert "no cell card for nocell" in line and "--jobs" not in line


# CARDS THAT FAIL WHEN THEY LOAD
@pytest.mark.parametrize("old, new, named", [
    ('cell = "sg13g2_dfrbp_1"', 'cell = "sg13g2_dfrbpq_1"', "differs from the file name"),
    ("step_ns = 3.0", 'step_ns = "fast"', "step_ns is 'fast'"),
    ("slew = [0.0186, 0.0966,", 'slew = [0.0186, "0.0966",', "slew entry 1"),
    ('Q_N = { direction = "output", function = "IQN" }',
     'Q_N = { direction = "output", function = "IQN" }\n'
     'QQ = { direction = "output", function = "IQ" }', "pin QQ is not a port"),
])
def test_bad_card_ends_in_one_line(capsys, monkeypatch, tmp_path, old, new, named):
    text = CARD.read_text()
    assert old in text
    text = text.replace(old, new)
    if "QQ" in new:
        text = text.replace('pin = "Q"\n', 'pin = "QQ"\n', 1)
    (tmp_path / CARD.name).write_text(text)
    monkeypatch.setattr(cli, "find_card",
                        lambda name, kit=None: cards.find_card(name, tmp_path, kit))
    assert main(["characterise", "--cells", "sg13g2_dfrbp_1", "--library", "x",
                 "--out", str(tmp_path / "x.lib"), "--build", str(tmp_path / "build"),
                 "--jobs", "1"]) == 2
    assert named in one_line(capsys)
    assert not (tmp_path / "build").exists()


# FAILING CELLS
# Every point of every deck prints an error, as a deck whose output never crosses would.
FAILING = """#!/bin/sh
if [ "$1" = "--version" ]; then echo "** ngspice-45 : failing stand-in"; exit 0; fi
count=$(sed -n 's/^while n < \\([0-9]*\\)$/\\1/p' deck.sp)
n=0
while [ "$n" -lt "$count" ]; do
  echo "point = $n"
  echo "Error: measure  tmid_q  when(WHEN) : out of interval"
  n=$((n + 1))
done
"""


@pytest.fixture
def failing_ngspice(tmp_path, monkeypatch):
    script = tmp_path / "ngspice"
    script.write_text(FAILING)
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setattr(runner_module, "NGSPICE", str(script))


def characterise_ci(tmp_path, out, pending):
    return main(["characterise", "--cells", "sg13g2_dfrbp_1", "--library",
                 "plover_ci_typ_1p20V_25C", "--config", "ci", "--out", str(out),
                 "--pending", str(pending), "--build", str(tmp_path / "build"), "--jobs", "2"])


def test_failing_cell_leaves_committed_files_alone(capsys, tmp_path, failing_ngspice):
    saved = {path: path.read_bytes() for path in (PENDING, CI_LIBRARY)}
    try:
        status = characterise_ci(tmp_path, CI_LIBRARY, PENDING)
        changed = [path.name for path, data in saved.items() if path.read_bytes() != data]
    finally:
        for path, data in saved.items():
            path.write_bytes(data)
    assert status == 1
    assert changed == []

    err = capsys.readouterr().err.splitlines()
    failures = [line for line in err if line.startswith("FAIL sg13g2_dfrbp_1 deck ")]
    card = cards.find_card("sg13g2_dfrbp_1")
    assert "point 0 (slew 0.0186 ns, load 0.001 pF): Error: measure  tmid_q" in failures[0]
    # 70 grid points for capture_one, capture_zero and each of the four clear side states,
    # three capacitance states for each of the three inputs, and one search for every point of
    # every constraint table, and the recorded receiver slews of every receiver state
    from plover.receiver import receiver_slews

    constraint_points = sum(len(points) for points in table_points(card, Kit()).values())
    receiver_states = sum(len(states) for edges in card.receiver.values()
                          for states in edges.values())
    assert receiver_states == 23
    receiver_points = len(receiver_slews(card, Kit())) * receiver_states
    assert len(failures) == 7 * 10 * (1 + 1 + 4) + 3 * 3 + constraint_points + receiver_points
    assert err[-1].startswith("plover characterise: sg13g2_dfrbp_1 failed;")

    proposal = tmp_path / "build" / "reports" / "plover_ci_typ_1p20V_25C.pending.txt"
    (row,) = proposal.read_text().splitlines()
    assert row.startswith(f"ci:liberty:sg13g2_dfrbp_1/typ/present  left out: {len(failures)} "
                          f"failed points")
    assert not any((tmp_path / "build" / "cache").iterdir())


def test_cell_listed_as_left_out_is_left_out_without_failing(capsys, tmp_path, failing_ngspice):
    pending = tmp_path / "pending"
    pending.write_text(PENDING.read_text() + "ci:liberty:sg13g2_dfrbp_1/typ/present  "
                       "left out: CLK-Q cell_rise 12 % off the direct run\n")
    out = tmp_path / "lib" / "ci.lib"
    assert characterise_ci(tmp_path, out, pending) == 0
    assert "cell (" not in out.read_text()
    assert "left out as" in capsys.readouterr().out

    # a row without a reason does not count
    pending.write_text("ci:liberty:sg13g2_dfrbp_1/typ/present\n")
    out.unlink()
    assert characterise_ci(tmp_path, out, pending) == 1
    assert not out.exists()


@pytest.mark.parametrize("selection, kept", [
    (["setup_rising"], {("setup_rising", "rise"), ("setup_rising", "fall")}),
    (["setup_rising:rise"], {("setup_rising", "rise")}),
    (["setup_rising:rise", "removal_rising"], {("setup_rising", "rise"),
                                               ("removal_rising", "rise")}),
])
def test_constraint_selection(selection, kept):
    from plover.cli import only_constraints

    card = only_constraints(cards.find_card("sg13g2_dfrbp_1"), selection)
    assert {(c.timing_type, edge) for c in card.constraints for edge in c.probes} == kept


@pytest.mark.parametrize("selection", [["setup_falling"], ["removal_rising:fall"], ["setup"]])
def test_unknown_constraint_selection_fails(selection):
    from plover.cli import only_constraints

    with pytest.raises(cards.CardError):
        only_constraints(cards.find_card("sg13g2_dfrbp_1"), selection)


# CONSTRAINT CHECK OF A CELL WHOSE CARD LEAVES ITS CONSTRAINTS OUT
# lib/ci holds one constraint table of sg13g2_dfrbp_1 and none of sg13g2_sdfbbp_1. No case below
# reaches a simulation.


def check_constraints(tmp_path, cells):
    return main(["constraints", "--library", str(CI_LIBRARY), "--cells", *cells, "--points",
                 "corners", "--report", str(tmp_path / "c.csv"), "--build",
                 str(tmp_path / "build"), "--jobs", "1"])


def with_left_out(monkeypatch, cell, keep=()):
    """find_card gives CELL with every constraint left out but those of the timing types in
    keep."""
    from dataclasses import replace

    real = cards.find_card

    def find_card(name, kit=None):
        card = real(name, kit=kit)
        if name != cell:
            return card
        return replace(card, constraints=[
            replace(c, left_out=None if c.timing_type in keep else "test")
            for c in card.constraints])
    monkeypatch.setattr(cli, "find_card", find_card)


def test_cell_with_every_constraint_left_out_is_named_and_nothing_passes(capsys, monkeypatch,
                                                                       tmp_path):
    with_left_out(monkeypatch, "sg13g2_sdfbbp_1")
    assert check_constraints(tmp_path, ["sg13g2_sdfbbp_1"]) == 1
    out = capsys.readouterr().out
    assert "LEFT OUT sg13g2_sdfbbp_1" in out and "FAIL" not in out
    assert "0 compared" in out


def test_one_kept_constraint_without_a_table_fails(capsys, monkeypatch, tmp_path):
    with_left_out(monkeypatch, "sg13g2_sdfbbp_1", keep=("setup_rising",))
    assert check_constraints(tmp_path, ["sg13g2_sdfbbp_1"]) == 1
    out = capsys.readouterr().out
    assert "FAIL sg13g2_sdfbbp_1: no constraint table" in out and "LEFT OUT" not in out


def test_tables_of_a_cell_that_leaves_every_constraint_out_fail(capsys, monkeypatch, tmp_path):
    with_left_out(monkeypatch, "sg13g2_dfrbp_1")
    assert check_constraints(tmp_path, ["sg13g2_dfrbp_1"]) == 1
    out = capsys.readouterr().out
    assert "its card leaves every constraint out, but" in out and "LEFT OUT" not in out


# BENCH REPORT OF ANOTHER COMMIT
def test_bench_figures_are_read_back_and_a_garbled_report_fails(tmp_path):
    from plover.cli import BenchError, bench_figures, seconds

    report = tmp_path / "bench.txt"
    report.write_text("Made by `plover bench`. Generated file.\n\n"
                      "ngspice transients           12219\n"
                      "ngspice CPU time             5935.2 s\n"
                      "constraint transients        11790\n")
    found = bench_figures(report)
    assert seconds(found["ngspice CPU time"]) == 5935.2
    assert found["constraint transients"] == "11790"
    report.write_text(report.read_text().replace("ngspice CPU time", "ngspice CPU"))
    with pytest.raises(BenchError, match="no line 'ngspice CPU time'"):
        bench_figures(report)
    with pytest.raises(BenchError):
        seconds("5935.2 min")
    with pytest.raises(BenchError):
        bench_figures(tmp_path / "none.txt")
