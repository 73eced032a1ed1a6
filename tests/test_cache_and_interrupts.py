import io
import os
import signal
import subprocess
import sys
import time
from pathlib import Path

import pytest

from plover.liberty.tables import library_tables
from plover.kit import Kit
from plover.measure import edge_figures
from plover.runner import Runner
from tests.two_decks import decks

ROOT = Path(__file__).resolve().parent.parent
NOMINAL_LIBRARY = ROOT / "lib" / "plover_typ_1p20V_25C.lib"


# DAMAGED CACHE ENTRIES, with real ngspice
def clock_to_q_rise(result):
    figures, problem = edge_figures(result.values[0], "Q", "rise", 1.2)
    assert problem is None
    return figures[0]


@pytest.mark.parametrize("damage", ["one byte", "half"])
def test_damaged_entry_is_simulated_again_to_the_committed_value(tmp_path, damage):
    committed = library_tables(NOMINAL_LIBRARY)["sg13g2_dfrbp_1"][("CLK-Q", "cell_rise")]
    kit = Kit()
    deck = decks(kit)[1]
    (first,) = Runner(kit, tmp_path, jobs=1, progress=io.StringIO()).run([deck])
    assert clock_to_q_rise(first) == pytest.approx(committed.values[0][0], rel=1e-5)

    output = tmp_path / "cache" / first.key / "output.txt"
    text = output.read_text()
    if damage == "one byte":
        line = next(line for line in text.splitlines() if line.startswith("tmid_q[0] = "))
        value = line.split(" = ")[1]
        changed = value[0] + "." + str((int(value[2]) + 5) % 10) + value[3:]
        output.write_text(text.replace(line, f"tmid_q[0] = {changed}"))
    else:
        output.write_text(text[:len(text) // 2])

    progress = io.StringIO()
    (again,) = Runner(kit, tmp_path, jobs=1, progress=progress).run([deck])
    assert f"cache entry {first.key} ({deck.name}) does not match its checksum" in \
        progress.getvalue()
    assert not again.cached and again.ok
    assert clock_to_q_rise(again) == pytest.approx(committed.values[0][0], rel=1e-5)
    (third,) = Runner(kit, tmp_path, jobs=1, progress=io.StringIO()).run([deck])
    assert third.cached and third.values == again.values


# INTERRUPTS
def ngspice_under(folder):
    """Process ids of ngspice processes working in a folder under this one."""
    found = []
    for entry in Path("/proc").iterdir():
        try:
            if (entry / "comm").read_text().strip() == "ngspice" and \
                    os.readlink(entry / "cwd").startswith(str(folder)):
                found.append(int(entry.name))
        except (OSError, ValueError):
            continue
    return found


def interrupted_run(build, number):
    process = subprocess.Popen([sys.executable, "-m", "tests.two_decks", str(build)], cwd=ROOT,
                               stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
    try:
        first = process.stderr.readline()
        assert first.startswith("deck 1 of 2 done, 0 cached"), first
        running = []
        for _ in range(400):
            running = ngspice_under(build / "runs")
            if running:
                break
            time.sleep(0.025)
        assert running, "the second deck never started"
        process.send_signal(number)
        _, err = process.communicate(timeout=120)
    finally:
        if process.poll() is None:
            process.kill()
            process.wait()
    return process, running, err


@pytest.mark.parametrize("number, status, word", [(signal.SIGINT, 130, "interrupted by SIGINT"),
                                                  (signal.SIGTERM, 143, "terminated by SIGTERM")])
def test_interrupt_after_the_first_deck(tmp_path, number, status, word):
    process, running, err = interrupted_run(tmp_path, number)
    assert process.returncode == status
    (line,) = err.splitlines()
    assert line.startswith(f"plover: {word};")

    assert ngspice_under(tmp_path) == []
    assert not any(Path(f"/proc/{pid}").exists() for pid in running)
    assert list((tmp_path / "runs").iterdir()) == []
    entries = list((tmp_path / "cache").iterdir())
    assert len(entries) == 1 and (entries[0] / "sha256").exists()

    if number == signal.SIGINT:
        rerun = subprocess.run([sys.executable, "-m", "tests.two_decks", str(tmp_path)],
                               cwd=ROOT, capture_output=True, text=True, timeout=300)
        assert rerun.returncode == 0, rerun.stderr
        progress = rerun.stderr.splitlines()
        assert progress[0].startswith("deck 1 of 2 done, 1 cached, 0 CPU-s")
        assert progress[1].startswith("deck 2 of 2 done, 1 cached")
        assert [line.split()[1] for line in rerun.stdout.splitlines()] == ["cached", "simulated"]
