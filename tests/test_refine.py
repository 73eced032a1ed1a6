import pytest

from plover.cards import load_card
from plover.refine import GRID_MARK, line_probes, record_grid
from plover.deck import NOMINAL


def test_line_probes_cover_every_interval_on_three_lines():
    index = (0.1, 0.3, 0.7, 1.5)
    probes, grid, middles_1, middles_2 = line_probes(index, index)
    assert middles_1 == middles_2 == [0.2, 0.5, 1.1]
    assert len(probes) == 2 * 3 * 3
    assert (0.1, 0.5) in probes and (1.5, 1.1) in probes and (1.1, 0.7) in probes
    assert (0.2, 0.2) not in probes
    assert all(x in index or y in index for x, y in probes)
    assert len(grid) == 3 * 4 + 3 * 4 - 9


def test_recorded_grids_load_back(tmp_path):
    from pathlib import Path

    source = Path(__file__).resolve().parent.parent / "cells" / "sg13g2_dfrbp_1.toml"
    path = tmp_path / "sg13g2_dfrbp_1.toml"
    path.write_text(source.read_text())
    card = load_card(path)
    record_grid(card, NOMINAL, tables={"setup_rising_D_rise": ((0.0186, 0.2, 2.5074),
                                                               (0.0186, 2.5074))})
    record_grid(card, NOMINAL, (0.0186, 2.5074), (0.001, 0.3))
    again = load_card(path)
    grid = again.grid[NOMINAL.name]
    assert grid["slew"] == [0.0186, 2.5074] and grid["load"] == [0.001, 0.3]
    assert grid["setup_rising_D_rise"] == {"constrained": [0.0186, 0.2, 2.5074],
                                           "related": [0.0186, 2.5074]}
    assert path.read_text().count(GRID_MARK) == 1
