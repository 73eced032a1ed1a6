import re
import shutil
import subprocess

import pytest

from plover import cli
from plover.cards import find_card
from plover.checks import receiver as check
from plover.deck import NOMINAL
from plover.kit import Kit
from plover.liberty.writer import write_library
from plover.receiver import TABLES
from plover.runner import DeckResult
from tests.test_liberty import fake_cell

CELL = "sg13g2_dfrbp_1"


# Linear in slew, so that interpolation is exact, and every pin and table differs.
def written_farads(pin, kind, slew):
    pins = ("CLK", "D", "RESET_B")
    return (1.0 + 0.3 * pins.index(pin) + 0.05 * TABLES.index(kind) + 0.2 * slew) * 1e-15


class RampStandIn:
    """Draws the charge that written_farads gives, lower in every state after the first."""

    def run(self, decks):
        results = []
        for deck in decks:
            meta = deck.meta
            sign = -1 if meta["edge"] == "rise" else 1
            values = []
            for point in deck.points:
                share = 1 - 0.02 * meta["state"]
                first = written_farads(meta["pin"], f"receiver_capacitance1_{meta['edge']}",
                                       point["slew"]) * share
                second = written_farads(meta["pin"], f"receiver_capacitance2_{meta['edge']}",
                                        point["slew"]) * share
                values.append({"ta": 0.0, "tb": 0.0, "tc": 0.0, "qa": sign * first * meta["step"],
                               "qb": sign * second * meta["step"]})
            results.append(DeckResult(deck, "key", False, values, []))
        return results


@pytest.fixture(scope="module")
def library(tmp_path_factory):
    card = find_card(CELL)
    cell = fake_cell(card)
    cell.receiver_slews = cell.grid[0]
    for pin in card.inputs:
        cell.receiver[pin] = {kind: [written_farads(pin, kind, slew) for slew in cell.grid[0]]
                              for kind in TABLES}
    path = tmp_path_factory.mktemp("receiver") / "receiver.lib"
    write_library(path, [cell], Kit(), NOMINAL, "plover_test_1p20V_25C", "test",
                  "0123456789abcdef")
    return path


def run_check(monkeypatch, tmp_path, path, capsys):
    monkeypatch.setattr(cli, "Runner", lambda kit, build, jobs: RampStandIn())
    status = cli.main(["receiver", "--library", str(path), "--cells", CELL,
                       "--report", str(tmp_path / "receiver.csv")])
    return status, capsys.readouterr().out


# WRITTEN GROUP
def test_receiver_group_is_written_in_pf(library):
    text = library.read_text()
    template = re.search(r"lu_table_template \((receiver_3_\d+)\) \{\s*"
                         r"variable_1 : input_net_transition;\s*"
                         r'index_1 \("0.0186, 0.2, 2.5074"\);\s*\}', text)
    assert template
    assert text.count("receiver_capacitance () {") == 3
    block = re.search(r"pin \(D\) \{.*?receiver_capacitance2_fall \((\w+)\) \{\s*"
                      r'index_1 \("0.0186, 0.2, 2.5074"\);\s*values \("([^"]*)"\);', text,
                      flags=re.DOTALL)
    assert block.group(1) == template.group(1)
    first = float(block.group(2).split(",")[0])
    assert first == pytest.approx(written_farads("D", "receiver_capacitance2_fall", 0.0186) * 1e12)


def test_opensta_reads_the_library_without_a_message(library, tmp_path):
    if shutil.which("sta") is None:
        pytest.fail("sta is not on PATH")
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {library}\nexit\n")
    result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)],
                            capture_output=True, text=True, timeout=120,
                            stdin=subprocess.DEVNULL)
    assert result.returncode == 0
    assert (result.stdout + result.stderr).strip() == ""


# A missing template inside cell_rise draws warning 1253. The same fault inside the pin-level
# group draws nothing, because OpenSTA 3.1.0 reads receiver tables only inside timing groups.
@pytest.mark.xfail(strict=True, reason="OpenSTA 3.1.0 does not read the pin-level "
                   "receiver_capacitance group, so the silence of the test above proves little")
def test_opensta_reads_the_pin_level_group(library, tmp_path):
    text = library.read_text().replace("receiver_capacitance1_rise (receiver_3_",
                                       "receiver_capacitance1_rise (nosuch_", 1)
    broken = tmp_path / "broken.lib"
    broken.write_text(text)
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {broken}\nexit\n")
    result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)],
                            capture_output=True, text=True, timeout=120,
                            stdin=subprocess.DEVNULL)
    assert "table template nosuch_" in result.stdout + result.stderr


def test_library_values_are_read_back_in_farads(library):
    pins = check.library_receivers(library)[CELL]
    index, values = pins["RESET_B"]["receiver_capacitance1_rise"]
    assert index == (0.0186, 0.2, 2.5074)
    assert values[2] == pytest.approx(written_farads("RESET_B", "receiver_capacitance1_rise",
                                                     2.5074), rel=1e-5)


# THE CHECK
def test_check_passes_on_the_written_library(monkeypatch, tmp_path, library, capsys):
    status, out = run_check(monkeypatch, tmp_path, library, capsys)
    assert status == 0, out
    # three inputs, four tables, four off-grid slews each
    assert "receiver points: 48 compared, 0 outside 3 % or 0.1 fF" in out
    assert len(re.findall(r"^  ok   ", out, flags=re.MULTILINE)) == 12


def test_check_fails_on_values_a_thousand_times_too_large(monkeypatch, tmp_path, library,
                                                          capsys):
    text = library.read_text()

    def scaled(match):
        values = ", ".join(f"{float(v) * 1000:.6g}" for v in match.group(2).split(","))
        return f'{match.group(1)}values ("{values}");'

    edited = re.sub(r'(receiver_capacitance\w+ \(\w+\) \{\s*index_1 \("[^"]*"\);\s*)'
                    r'values \("([^"]*)"\);', scaled, text)
    assert edited != text
    copy = tmp_path / "scaled.lib"
    copy.write_text(edited)
    status, out = run_check(monkeypatch, tmp_path, copy, capsys)
    assert status == 1
    assert "48 outside" in out
    assert f"MISS {CELL} D receiver_capacitance1_rise at slew 0.079067 ns" in out


def test_check_fails_on_a_missing_group(monkeypatch, tmp_path, library, capsys):
    text = library.read_text()
    start = text.index("      receiver_capacitance () {", text.index("pin (D)"))
    end = text.index("\n      }\n", text.index("receiver_capacitance2_fall", start)) + 9
    edited = text[:start] + text[end:]
    assert edited.count("receiver_capacitance () {") == 2
    copy = tmp_path / "missing.lib"
    copy.write_text(edited)
    status, out = run_check(monkeypatch, tmp_path, copy, capsys)
    assert status == 1
    assert f"FAIL {CELL}/D: no receiver_capacitance group" in out


def test_check_fails_on_a_missing_table(monkeypatch, tmp_path, library, capsys):
    text = library.read_text()
    edited = text.replace("receiver_capacitance2_rise (", "receiver_capacitance3_rise (", 1)
    copy = tmp_path / "table.lib"
    copy.write_text(edited)
    status, out = run_check(monkeypatch, tmp_path, copy, capsys)
    assert status == 1
    assert "no receiver_capacitance2_rise" in out


@pytest.mark.parametrize("old, new, message", [
    ("capacitive_load_unit (1,pf);", "", "capacitive_load_unit"),
    ("capacitive_load_unit (1,pf);", "capacitive_load_unit (1,xf);", "is not a scale"),
    ('values ("0.00', 'values ("0.0x', r"garbled\.lib: cell \(sg13g2_dfrbp_1\) pin \(\w+\)"),
])
def test_check_fails_on_a_garbled_library(monkeypatch, tmp_path, library, capsys, old, new,
                                          message):
    text = library.read_text()
    assert old in text
    copy = tmp_path / "garbled.lib"
    copy.write_text(text.replace(old, new, 1))
    monkeypatch.setattr(cli, "Runner", lambda kit, build, jobs: RampStandIn())
    status = cli.main(["receiver", "--library", str(copy), "--cells", CELL,
                       "--report", str(tmp_path / "receiver.csv")])
    assert status == 1
    assert re.search(message, capsys.readouterr().err)


def test_check_fails_on_a_missing_library(monkeypatch, tmp_path, capsys):
    status, _ = run_check(monkeypatch, tmp_path, tmp_path / "none.lib", capsys)
    assert status == 1


def test_check_fails_on_a_failed_run(monkeypatch, tmp_path, library, capsys):
    class Failing(RampStandIn):
        def run(self, decks):
            from plover.runner import Failure

            results = super().run(decks)
            first = results[0]
            first.values[1] = None
            first.failures.append(Failure(first.deck.name, "key", 1, "Error: timestep too small"))
            return results

    monkeypatch.setattr(cli, "Runner", lambda kit, build, jobs: Failing())
    status = cli.main(["receiver", "--library", str(library), "--cells", CELL,
                       "--report", str(tmp_path / "receiver.csv")])
    out = capsys.readouterr().out
    assert status == 1
    assert "timestep too small" in out and "states have no value" in out


# PLANTED FAULT
# The patch is applied to a copy of the package, and the check's own test must fail there.
def test_unit_fault_is_caught_on_a_patched_copy(tmp_path):
    import sys

    from tests.spice import ROOT

    for folder in ("plover", "cells", "tests"):
        shutil.copytree(ROOT / folder, tmp_path / folder,
                        ignore=shutil.ignore_patterns("__pycache__"))
    patch = ROOT / "tests" / "faults" / "receiver_units.patch"
    applied = subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=tmp_path,
                             capture_output=True, text=True, stdin=subprocess.DEVNULL)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    result = subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider",
                             "tests/test_receiver_check.py::test_check_passes_on_the_written_library"],
                            cwd=tmp_path, capture_output=True, text=True, timeout=300,
                            stdin=subprocess.DEVNULL)
    assert result.returncode == 1, result.stdout[-2000:]
    assert "48 outside 3 % or 0.1 fF" in result.stdout
