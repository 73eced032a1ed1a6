import os
import stat
from dataclasses import dataclass
from pathlib import Path

import pytest

from plover import runner as runner_module
from plover.deck import Deck
from plover.runner import Runner, deck_key, inputs_digest, parse_output


def deck(count=3, fields=("delay",), expected=()):
    return Deck("test", "* test\n", [{} for _ in range(count)], fields, expected)


def lines(*blocks):
    return "\n".join(blocks) + "\n"


# PARSING
def test_clean_output():
    values, failures = parse_output(deck(2), lines("point = 0", "delay[0] = 1.5e-10",
                                                   "point = 1", "delay[1] = 2E-10"), "k")
    assert failures == []
    assert values == [{"delay": 1.5e-10}, {"delay": 2e-10}]


def test_error_line_fails_its_point_only():
    text = lines("point = 0", "delay[0] = 1e-10", "point = 1",
                 "Error: measure  delay  when(WHEN) : out of interval", "delay[1] = ",
                 "point = 2", "delay[2] = 3e-10")
    values, failures = parse_output(deck(), text, "k")
    assert values[0] == {"delay": 1e-10} and values[2] == {"delay": 3e-10}
    assert values[1] is None
    assert [f.point for f in failures] == [1]
    assert "out of interval" in failures[0].message


# Recorded from a constraint probe of sg13g2_dfrbp_1 run with a 1 ps maximum step: the
# transient stopped at 3.62 ns, and the loop still printed Q at 0 V.
@pytest.mark.parametrize("message", [
    "doAnalyses: TRAN:  Timestep too small; time = 3.6235e-09, timestep = 1.25e-24: trouble "
    "with node \"vmq_n#branch\"",
    "tran simulation(s) aborted",
])
def test_aborted_transient_fails_the_deck(message):
    text = lines("point = 0", "delay[0] = 1e-10", "point = 1", "delay[1] = 5.4e-08", message)
    values, failures = parse_output(deck(2), text, "k")
    assert values == [None, None]
    assert [f.point for f in failures] == [None] and message in failures[0].message
    # where standard error comes first it still fails the deck
    text = lines(message, "point = 0", "delay[0] = 1e-10", "point = 1", "delay[1] = 5.4e-08")
    assert parse_output(deck(2), text, "k")[0] == [None, None]


def test_expected_error_is_an_outcome():
    text = lines("point = 0", "Error: measure  probe  when(WHEN) : out of interval",
                 "delay[0] = 1e-10")
    values, failures = parse_output(deck(1, expected=(r"measure\s+probe",)), text, "k")
    assert failures == [] and values == [{"delay": 1e-10}]
    values, failures = parse_output(deck(1, expected=(r"measure\s+other",)), text, "k")
    assert values == [None] and failures


def test_missing_indexed_line_fails_the_point():
    values, failures = parse_output(deck(2), lines("point = 0", "delay[0] = 1e-10",
                                                   "point = 1"), "k")
    assert values[1] is None and failures[0].point == 1
    assert "no value for delay" in failures[0].message


@pytest.mark.parametrize("text", ["nan", "NaN", "inf", "-inf", "1.2.3", ""])
def test_non_finite_or_garbled_value_fails(text):
    values, failures = parse_output(deck(1), lines("point = 0", f"delay[0] = {text}"), "k")
    assert values == [None] and failures[0].point == 0


def test_value_under_the_wrong_point_fails_the_deck():
    values, failures = parse_output(deck(2), lines("point = 0", "delay[1] = 1e-10"), "k")
    assert any(f.point is None for f in failures)


def test_error_before_any_point_fails_the_deck():
    text = lines("Error: Library psp103.osdi couldn't be loaded!", "point = 0", "delay[0] = 1")
    values, failures = parse_output(deck(1), text, "k")
    assert failures[0].point is None


# CACHE KEY
def test_key_follows_every_included_file_and_version(tmp_path):
    files = []
    for name in ("cells.spice", "models.lib", ".spiceinit", "psp103.osdi"):
        path = tmp_path / name
        path.write_bytes(b"original " + name.encode())
        files.append(path)
    base = inputs_digest(files, "ngspice-45")
    assert inputs_digest(files, "ngspice-44") != base
    for path in files:
        saved = path.read_bytes()
        path.write_bytes(saved + b" ")
        assert inputs_digest(files, "ngspice-45") != base, path.name
        path.write_bytes(saved)
    assert inputs_digest(files, "ngspice-45") == base
    assert deck_key("deck a", base) != deck_key("deck b", base)
    assert deck_key("deck a", base) != deck_key("deck a", inputs_digest(files[:-1], "ngspice-45"))


# PROCESS HANDLING
@dataclass
class FakeKit:
    root: Path

    name = "ihp-sg13g2"

    @property
    def pdk_root(self):
        return self.root

    @property
    def spiceinit(self):
        return self.root / ".spiceinit"

    def input_files(self):
        return [self.spiceinit]


def fake_ngspice(tmp_path, body):
    script = tmp_path / "ngspice"
    script.write_text("#!/bin/sh\n"
                      'if [ "$1" = "--version" ]; then echo "** ngspice-45 : fake"; exit 0; fi\n'
                      f'echo run >> "{tmp_path}/calls"\n' + body)
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    return script


@pytest.fixture
def kit(tmp_path):
    (tmp_path / ".spiceinit").write_text("* init\n")
    return FakeKit(tmp_path)


def calls(tmp_path):
    path = tmp_path / "calls"
    return len(path.read_text().splitlines()) if path.exists() else 0


def test_non_zero_exit_fails_every_point_after_bounded_retries(tmp_path, kit, monkeypatch):
    monkeypatch.setattr(runner_module, "NGSPICE", str(fake_ngspice(tmp_path, 'echo "point = 0"\n'
                                                                   'echo "delay[0] = 1"\nexit 1\n')))
    runner = Runner(kit, tmp_path / "build", jobs=1)
    (result,) = runner.run([deck(1)])
    assert result.values == [None]
    assert "exited 1" in result.failures[0].message
    assert calls(tmp_path) == 1 + runner_module.RETRIES
    assert not any((tmp_path / "build" / "cache").iterdir())


def test_good_run_is_cached_and_parsed_again(tmp_path, kit, monkeypatch):
    monkeypatch.setattr(runner_module, "NGSPICE", str(fake_ngspice(
        tmp_path, 'echo "point = 0"\necho "delay[0] = 1.5e-10"\n')))
    runner = Runner(kit, tmp_path / "build", jobs=2)
    first, = runner.run([deck(1)])
    second, = runner.run([deck(1)])
    assert first.values == second.values == [{"delay": 1.5e-10}]
    assert not first.cached and second.cached
    assert calls(tmp_path) == 1
    entry = tmp_path / "build" / "cache" / first.key
    assert (entry / "output.txt").read_text().startswith("point = 0")


def test_worker_folder_gets_the_spiceinit_and_one_thread(tmp_path, kit, monkeypatch):
    monkeypatch.setattr(runner_module, "NGSPICE", str(fake_ngspice(
        tmp_path, f'pwd > "{tmp_path}/cwd"\n'
                  'echo "point = 0"\necho "delay[0] = $OMP_NUM_THREADS"\n'
                  'test -f .spiceinit || echo "Error: no spiceinit"\n')))
    runner = Runner(kit, tmp_path / "build", jobs=1)
    (result,) = runner.run([deck(1)])
    assert result.ok and result.values == [{"delay": 1.0}]
    folder = tmp_path / "build" / "runs" / f"{os.getpid()}-worker0"
    assert (tmp_path / "cwd").read_text().strip() == str(folder)
    assert not folder.exists()


# CACHE ENTRIES
GOOD_RUN = ('echo "point = 0"\necho "delay[0] = 1.5e-10"\n'
            'echo "point = 1"\necho "delay[1] = 2.5e-10"\n')


def cached_entry(tmp_path, kit, monkeypatch):
    monkeypatch.setattr(runner_module, "NGSPICE", str(fake_ngspice(tmp_path, GOOD_RUN)))
    (first,) = Runner(kit, tmp_path / "build", jobs=1).run([deck(2)])
    assert first.ok and not first.cached
    return tmp_path / "build" / "cache" / first.key


@pytest.mark.parametrize("damage", ["byte", "half", "checksum", "no checksum", "no deck"])
def test_damaged_entry_is_named_and_simulated_again(tmp_path, kit, monkeypatch, capsys, damage):
    entry = cached_entry(tmp_path, kit, monkeypatch)
    output = entry / "output.txt"
    text = output.read_text()
    if damage == "byte":
        output.write_text(text.replace("2.5e-10", "2.6e-10"))
    elif damage == "half":
        output.write_text(text[:len(text) // 2])
    elif damage == "checksum":
        checksum = entry / "sha256"
        checksum.write_text(checksum.read_text().replace("0", "1", 1))
    elif damage == "no checksum":
        (entry / "sha256").unlink()
    else:
        (entry / "deck.sp").unlink()
    capsys.readouterr()

    (again,) = Runner(kit, tmp_path / "build", jobs=1).run([deck(2)])
    assert not again.cached and again.values == [{"delay": 1.5e-10}, {"delay": 2.5e-10}]
    assert calls(tmp_path) == 2
    err = capsys.readouterr().err
    assert f"cache entry {entry.name} (test) " in err and "simulating again" in err
    assert output.read_text() == text

    (third,) = Runner(kit, tmp_path / "build", jobs=1).run([deck(2)])
    assert third.cached and calls(tmp_path) == 2


def test_entry_that_no_longer_parses_is_simulated_again(tmp_path, kit, monkeypatch, capsys):
    entry = cached_entry(tmp_path, kit, monkeypatch)
    capsys.readouterr()
    (again,) = Runner(kit, tmp_path / "build", jobs=1).run([deck(2, fields=("delay", "slew"))])
    assert not again.cached and calls(tmp_path) == 2
    assert "has 2 failures in its output" in capsys.readouterr().err
    assert not entry.exists()


def test_failed_simulation_is_never_cached(tmp_path, kit, monkeypatch):
    monkeypatch.setattr(runner_module, "NGSPICE", str(fake_ngspice(
        tmp_path, 'echo "point = 0"\necho "Error: no such vector tout"\n'
                  'echo "point = 1"\necho "delay[1] = 2.5e-10"\n')))
    for count in (1, 2):
        (result,) = Runner(kit, tmp_path / "build", jobs=1).run([deck(2)])
        assert result.values[0] is None and result.values[1] == {"delay": 2.5e-10}
        assert not result.cached and calls(tmp_path) == count
    assert not any((tmp_path / "build" / "cache").iterdir())


# PROGRESS
def test_one_progress_line_per_finished_deck(tmp_path, kit, monkeypatch, capsys):
    cached_entry(tmp_path, kit, monkeypatch)
    capsys.readouterr()
    decks = [deck(2), Deck("other", "* other\n", [{}, {}], ("delay",))]
    Runner(kit, tmp_path / "build", jobs=1).run(decks)
    lines = capsys.readouterr().err.splitlines()
    assert len(lines) == 2
    assert lines[0].startswith("deck 1 of 2 done, 1 cached, 0 CPU-s, ")
    assert lines[0].endswith(" s (test, cached)")
    assert lines[1].startswith("deck 2 of 2 done, 1 cached, ")
    assert lines[1].endswith(" s (other)")


# The fake ngspice logs each deck's title as it starts, with one worker so the order is strict.
@pytest.mark.parametrize("costs", [(1e-9, 5e-9), (5e-9, 1e-9)])
def test_longest_deck_starts_first_and_results_keep_their_order(tmp_path, kit, monkeypatch, costs):
    monkeypatch.setattr(runner_module, "NGSPICE", str(fake_ngspice(
        tmp_path, 'head -n 1 deck.sp >> "$(dirname "$0")/started"\n'
                  'echo "point = 0"\necho "delay[0] = $(head -n 1 deck.sp | cut -c3-)"\n')))
    decks = [Deck(f"d{index}", f"* {index}\n", [{}], ("delay",), meta={"cost": cost})
             for index, cost in enumerate(costs)]
    results = Runner(kit, tmp_path / "build", jobs=1).run(decks)
    assert [result.values[0]["delay"] for result in results] == [0.0, 1.0]
    started = (tmp_path / "started").read_text().split()
    longest = costs.index(max(costs))
    assert started[1] == str(longest)


# WAVEFORM FILES
WAVE_RUN = ('echo "point = 0"\necho "delay[0] = 1.5e-10"\necho "0 1" > wave_0.txt\n'
            'echo "point = 1"\necho "delay[1] = 2.5e-10"\necho "0 2" > wave_1.txt\n')


def wave_deck(text="* waves\n", cost=0.0):
    return Deck("waves", text, [{}, {}], ("delay",), meta={"cost": cost},
                point_files="wave_{}.txt")


def test_waveform_files_are_cached_with_the_entry(tmp_path, kit, monkeypatch):
    monkeypatch.setattr(runner_module, "NGSPICE", str(fake_ngspice(tmp_path, WAVE_RUN)))
    (first,) = Runner(kit, tmp_path / "build", jobs=1).run([wave_deck()])
    assert first.ok and not first.cached
    entry = tmp_path / "build" / "cache" / first.key
    assert first.files == {"wave_0.txt": entry / "wave_0.txt", "wave_1.txt": entry / "wave_1.txt"}
    assert (entry / "wave_1.txt").read_text() == "0 2\n"
    assert "wave_1.txt" in (entry / "sha256").read_text()
    (second,) = Runner(kit, tmp_path / "build", jobs=1).run([wave_deck()])
    assert second.cached and second.files == first.files and calls(tmp_path) == 1


@pytest.mark.parametrize("damage", ["missing", "altered"])
def test_entry_with_a_damaged_waveform_is_simulated_again(tmp_path, kit, monkeypatch, capsys,
                                                          damage):
    monkeypatch.setattr(runner_module, "NGSPICE", str(fake_ngspice(tmp_path, WAVE_RUN)))
    (first,) = Runner(kit, tmp_path / "build", jobs=1).run([wave_deck()])
    wave = first.files["wave_1.txt"]
    if damage == "missing":
        wave.unlink()
    else:
        wave.write_text("0 3\n")
    capsys.readouterr()
    (again,) = Runner(kit, tmp_path / "build", jobs=1).run([wave_deck()])
    assert not again.cached and again.ok and calls(tmp_path) == 2
    assert "simulating again" in capsys.readouterr().err
    assert wave.read_text() == "0 2\n"


def test_point_without_its_waveform_fails(tmp_path, kit, monkeypatch):
    monkeypatch.setattr(runner_module, "NGSPICE", str(fake_ngspice(
        tmp_path, WAVE_RUN.replace('echo "0 2" > wave_1.txt\n', ""))))
    (result,) = Runner(kit, tmp_path / "build", jobs=1).run([wave_deck()])
    assert result.values[0] == {"delay": 1.5e-10} and result.values[1] is None
    assert [failure.point for failure in result.failures] == [1]
    assert "wave_1.txt" in result.failures[0].message
    assert not any((tmp_path / "build" / "cache").iterdir()) and result.files == {}


# The worker folder is reused, so a file left by the deck before must not count. The first deck
# costs more, so it starts first.
def test_waveform_of_an_earlier_deck_is_not_taken(tmp_path, kit, monkeypatch):
    monkeypatch.setattr(runner_module, "NGSPICE", str(fake_ngspice(
        tmp_path, 'if grep -q first deck.sp; then\n' + WAVE_RUN + 'else\n'
                  + WAVE_RUN.replace('echo "0 2" > wave_1.txt\n', "") + 'fi\n')))
    runner = Runner(kit, tmp_path / "build", jobs=1)
    first, second = runner.run([wave_deck("* first\n", 2e-9), wave_deck("* second\n")])
    assert first.ok
    assert [failure.point for failure in second.failures] == [1]


def test_each_simulated_deck_adds_its_transients_to_the_tally(tmp_path, kit, monkeypatch):
    monkeypatch.setattr(runner_module, "NGSPICE", str(fake_ngspice(
        tmp_path, 'echo "Initial Transient Solution"\necho "point = 0"\necho "delay[0] = 1"\n'
                  'echo "Initial Transient Solution"\n')))
    tally = tmp_path / "tally"
    monkeypatch.setenv(runner_module.TALLY, str(tally))
    runner = Runner(kit, tmp_path / "build", jobs=1)
    runner.run([deck(1)])
    runner.run([deck(1)])
    (line,) = tally.read_text().splitlines()
    assert line.split()[0] == "2"
