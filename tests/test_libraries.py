import re
import tomllib
from pathlib import Path

import pytest

from plover.cards import all_cards
from plover.liberty import writer
from plover.provenance import ProvenanceError, command_cells, fingerprint

ROOT = Path(__file__).resolve().parent.parent
CONFIGS = sorted((ROOT / "signoff").glob("*.toml"))


# Each configured library, or its committed copy where signoff pairs a fresh build with one.
def committed_libraries():
    for config in CONFIGS:
        data = tomllib.loads(config.read_text())
        for corner in data["corner"]:
            for pattern in corner["lib"]:
                for rebuilt in data.get("rebuilt", []):
                    if rebuilt["built"] == pattern:
                        pattern = rebuilt["committed"]
                yield config, data, corner, pattern


def library_path(pattern):
    paths = sorted(ROOT.glob(pattern))
    assert len(paths) == 1, f"{pattern} matches {len(paths)} files"
    return paths[0]


def left_out(config_name, corner_name):
    rows = (ROOT / "signoff" / "pending").read_text().splitlines()
    found = set()
    for row in rows:
        match = re.match(rf"^{re.escape(config_name)}:liberty:(\w+)/{corner_name}/present\s", row)
        if match:
            found.add(match.group(1))
    return found


def cells_in(path):
    return re.findall(r"^\s*cell \((\w+)\)", path.read_text(), flags=re.MULTILINE)


LIBRARIES = list(committed_libraries())


@pytest.mark.parametrize("config, data, corner, pattern", LIBRARIES,
                         ids=[f"{c.stem}-{Path(p).name}" for c, _, _, p in LIBRARIES])
def test_committed_cells_are_the_configured_cells_less_those_left_out(config, data, corner,
                                                                      pattern):
    path = library_path(pattern)
    expected = set(data["library"]["cells"]) - left_out(config.stem, corner["name"])
    assert sorted(cells_in(path)) == sorted(expected)


@pytest.mark.parametrize("config, data, corner, pattern", LIBRARIES,
                         ids=[f"{c.stem}-{Path(p).name}" for c, _, _, p in LIBRARIES])
def test_committed_library_matches_its_sources(config, data, corner, pattern):
    path = library_path(pattern)
    head = path.read_text()[:2000]
    match = re.search(r"fingerprint: (\w+)", head)
    assert match, f"{path.name} has no fingerprint"
    command = re.search(r"command: (plover characterise .*)", head)
    assert command, f"{path.name} names no characterise command"
    assert match.group(1) == fingerprint(command_cells(command.group(1))), (
        f"{path.name} was built from other sources: rebuild it (make, or make lib/ci/...)")


def test_nominal_configuration_covers_every_card():
    data = tomllib.loads((ROOT / "signoff" / "nominal.toml").read_text())
    assert sorted(data["library"]["cells"]) == sorted(card.cell for card in all_cards())


def test_fingerprint_follows_the_sources(tmp_path):
    for folder in ("cells", "plover/decks"):
        (tmp_path / folder).mkdir(parents=True)
    (tmp_path / "cells" / "a.toml").write_text("cell = 'a'\n")
    (tmp_path / "plover" / "deck.py").write_text("x = 1\n")
    before = fingerprint(None, tmp_path)
    (tmp_path / "plover" / "deck.py").write_text("x = 2\n")
    assert fingerprint(None, tmp_path) != before


def scoped_sources(root):
    for folder in ("cells", "plover/decks"):
        (root / folder).mkdir(parents=True)
    (root / "cells" / "a.toml").write_text("cell = 'a'\n")
    (root / "cells" / "b.toml").write_text("cell = 'b'\n")
    (root / "plover" / "deck.py").write_text("x = 1\n")


def test_fingerprint_of_some_cards_follows_only_those_cards(tmp_path):
    scoped_sources(tmp_path)
    before_a = fingerprint(["a"], tmp_path)
    before_b = fingerprint(["b"], tmp_path)
    assert before_a != before_b
    (tmp_path / "cells" / "b.toml").write_text("cell = 'b'\nx = 2\n")
    assert fingerprint(["a"], tmp_path) == before_a
    assert fingerprint(["b"], tmp_path) != before_b
    (tmp_path / "plover" / "deck.py").write_text("x = 2\n")
    assert fingerprint(["a"], tmp_path) != before_a


def test_fingerprint_of_every_card_is_the_writers(tmp_path):
    scoped_sources(tmp_path)
    assert fingerprint(["b", "a"], tmp_path) == fingerprint(None, tmp_path)
    assert fingerprint(None, tmp_path) == writer.fingerprint(tmp_path)
    assert fingerprint(["a"], tmp_path) != writer.fingerprint(tmp_path)


# Design review, row V3: the sweep's steps and grids lie under cells/sweep/, which neither the
# fingerprint of the nominal library and its reports nor the card loader reads.
def test_sweep_files_leave_the_nominal_fingerprint_unchanged(tmp_path):
    scoped_sources(tmp_path)
    before = (fingerprint(None, tmp_path), fingerprint(["a"], tmp_path))
    (tmp_path / "cells" / "sweep").mkdir()
    (tmp_path / "cells" / "sweep" / "steps.toml").write_text("[[step]]\nvdd = 0.6\n")
    (tmp_path / "cells" / "sweep" / "a.toml").write_text("[grid]\n")
    assert (fingerprint(None, tmp_path), fingerprint(["a"], tmp_path)) == before
    # the committed steps file is no card
    assert (ROOT / "cells" / "sweep" / "steps.toml").exists()
    assert "steps" not in {card.cell for card in all_cards()}


def test_fingerprint_of_a_cell_without_a_card_fails(tmp_path):
    scoped_sources(tmp_path)
    with pytest.raises(ProvenanceError, match="nokit_cell"):
        fingerprint(["a", "nokit_cell"], tmp_path)


def test_cells_of_a_recorded_command():
    assert command_cells("plover unseen --library x.lib --cells a b --report r.csv") == ["a", "b"]
    assert command_cells("plover bench --cell a --report r.txt") == ["a"]
    assert command_cells("plover map --libraries x.lib y.lib") is None
    assert command_cells("signoff run signoff/nominal.toml") is None
    with pytest.raises(ProvenanceError):
        command_cells("plover unseen --cells --report r.csv")
