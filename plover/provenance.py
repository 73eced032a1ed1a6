import hashlib
import re
import shlex
from pathlib import Path

from plover.liberty.writer import FINGERPRINT_SOURCES, ROOT

CARDS = "cells/*.toml"


class ProvenanceError(Exception):
    pass


# A library or report is made from the shared sources and the cards of its own cells, so the
# fingerprint covers those cards only: a change to one card leaves what the other cells' reports
# and libraries were made from unchanged. Over every card it is the fingerprint that the
# library writer stamps when no value is given.
def fingerprint(cells=None, root=ROOT):
    root = Path(root)
    wanted = None if cells is None else set(cells)
    digest = hashlib.sha256()
    for pattern in FINGERPRINT_SOURCES:
        paths = sorted(root.glob(pattern))
        if pattern == CARDS and wanted is not None:
            missing = wanted - {path.stem for path in paths}
            if missing:
                raise ProvenanceError(f"no card for {', '.join(sorted(missing))}")
            paths = [path for path in paths if path.stem in wanted]
        for path in paths:
            digest.update(str(path.relative_to(root)).encode())
            digest.update(path.read_bytes())
    return digest.hexdigest()[:16]


def command_cells(command):
    """The cells that a recorded plover command names with --cells or --cell, or None when it
    names none, which stands for every card."""
    words = shlex.split(command)
    cells = []
    for index, word in enumerate(words):
        if word in ("--cells", "--cell"):
            for following in words[index + 1:]:
                if following.startswith("--"):
                    break
                cells.append(following)
            if not cells:
                raise ProvenanceError(f"{word} names no cell in: {command}")
        elif word.startswith("--cell=") or word.startswith("--cells="):
            cells.append(word.partition("=")[2])
    return cells or None


# A run is named by what was run and the sources it ran on. No commit or date is written, so a
# report made again from unchanged sources comes out byte for byte the same.
def run_line(command, cells=None):
    if cells is None:
        cells = command_cells(command)
    return f"`{command}` at source fingerprint {fingerprint(cells)}"


RUN = re.compile(r"`([^`]*)` at source fingerprint ([0-9a-f]{16})")


def stamped_runs(text):
    """(command, fingerprint) of every run that a report names."""
    return RUN.findall(text)
