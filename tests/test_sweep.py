import re
from pathlib import Path

import pytest

from plover.cli import main
from plover.deck import NOMINAL
from plover.sweep import (STEPS_FILE, VDDS, Step, SweepError, disagreements, read_steps, rounded,
                          scales, step_corner, step_name, steps_text)

ROOT = Path(__file__).resolve().parent.parent


def test_thirteen_steps_of_50_mv_from_0p60_to_1p20_v():
    assert len(VDDS) == 13 and VDDS[0] == 0.6 and VDDS[-1] == 1.2
    assert all(round(b - a, 4) == 0.05 for a, b in zip(VDDS, VDDS[1:]))
    assert [step_name(v) for v in (0.6, 0.65, 1.2)] == ["0p60V", "0p65V", "1p20V"]


def test_the_nominal_step_is_the_nominal_corner_and_the_others_change_only_the_supply():
    assert step_corner(1.2) is NOMINAL
    low = step_corner(0.6)
    assert (low.name, low.vdd) == ("typ_0p60V_25C", 0.6)
    assert (low.section, low.temp, low.signoff) == (NOMINAL.section, NOMINAL.temp, NOMINAL.signoff)


def test_r_is_rounded_to_three_significant_digits():
    steps = scales({1.2: 0.27, 0.6: 2.4624, 0.9: 0.5157, 1.15: 0.293})
    assert steps[1.2].scale == 1.0
    assert steps[0.6].scale == 9.12          # 9.1200
    assert steps[0.9].scale == 1.91          # 1.9100
    assert steps[1.15].scale == 1.09         # 1.0852
    assert rounded(0.0012345) == 0.00123 and rounded(9.1256) == 9.13
    with pytest.raises(SweepError):
        scales({0.6: 2.4})                   # no nominal delay
    with pytest.raises(SweepError):
        scales({1.2: 0.27, 0.6: -1.0})


def test_the_committed_steps_file_reads_and_falls_with_the_supply():
    steps = read_steps()
    assert sorted(steps) == list(VDDS)
    assert steps[1.2].scale == 1
    assert "Generated file" in STEPS_FILE.read_text()
    assert re.search(r"`plover scale[^`]*`", STEPS_FILE.read_text())


def write(tmp_path, steps):
    path = tmp_path / "steps.toml"
    path.write_text(steps_text(steps, "plover scale", (0.0966, 0.0234)))
    return path


def committed_like():
    return {vdd: Step(vdd, rounded((1.2 / vdd) ** 3), 0.27 * (1.2 / vdd) ** 3) for vdd in VDDS}


def test_a_missing_garbled_or_incomplete_steps_file_fails(tmp_path):
    good = committed_like()
    assert sorted(read_steps(write(tmp_path, good))) == list(VDDS)
    with pytest.raises(SweepError, match="no such file"):
        read_steps(tmp_path / "none.toml")
    path = tmp_path / "garbled.toml"
    path.write_text("[[step]\nvdd = 0.6\n")
    with pytest.raises(SweepError):
        read_steps(path)
    less = dict(good)
    del less[0.85]
    with pytest.raises(SweepError, match="no step at 0.85"):
        read_steps(write(tmp_path, less))
    text = write(tmp_path, good).read_text().replace("scale = 1\n", "scale = 1.01\n")
    path.write_text(text)
    with pytest.raises(SweepError, match="not 1"):
        read_steps(path)
    # two adjacent steps with r(V) equal, and then in the wrong order
    for pair in ((good[0.65].scale, good[0.65].scale), (good[0.65].scale, good[0.6].scale)):
        changed = dict(good)
        changed[0.6] = Step(0.6, pair[0], 1.0)
        changed[0.65] = Step(0.65, pair[1], 1.0)
        with pytest.raises(SweepError, match="does not fall"):
            read_steps(write(tmp_path, changed))


def test_a_new_measurement_more_than_1_percent_off_disagrees():
    committed = {1.2: Step(1.2, 1.0, 0.27), 0.6: Step(0.6, 9.0, 2.43)}
    for ratio, found in ((1.0099, 0), (1.0101, 1), (0.9899, 1), (0.9901, 0)):
        measured = {1.2: Step(1.2, 1.0, 0.27), 0.6: Step(0.6, 0.0, 0.27 * 9.0 * ratio)}
        assert len(disagreements(committed, measured)) == found, ratio
    measured = {1.2: Step(1.2, 1.0, 0.27), 0.65: Step(0.65, 0.0, 1.6)}
    assert disagreements(committed, measured) == ["0.65 V: not a committed step"]


# Design review, row V5: r(V) is measured again at 0.60 V and 0.90 V, and the committed values
# must hold within 1 %.
def test_r_measured_again_at_0p60_and_0p90_v_agrees_with_the_committed_steps(tmp_path, capsys):
    status = main(["scale", "--check", "--vdd", "0.6", "0.9", "--build", str(tmp_path),
                   "--jobs", "3"])
    out = capsys.readouterr()
    assert status == 0, out.err
    assert "0.60 V: clock-to-Q" in out.out and "0.90 V: clock-to-Q" in out.out
