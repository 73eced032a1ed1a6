import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def fault_patches():
    found = set()
    for config in sorted((ROOT / "signoff").glob("*.toml")):
        for fault in tomllib.loads(config.read_text()).get("fault", []):
            found.add(fault["patch"])
    return sorted(found)


# A moved or edited source leaves a planted bug's patch behind, and signoff then fails the fault
# with a rejected hunk long after the change. Fuzz is not allowed, so the hunk lands exactly
# where it was written.
@pytest.mark.parametrize("patch", fault_patches())
def test_every_fault_patch_applies_exactly_and_says_what_it_is(patch):
    path = ROOT / patch
    assert path.read_text().startswith("Deliberate test bug")
    run = subprocess.run(["patch", "--dry-run", "--fuzz=0", "-p1", "-i", str(path)], cwd=ROOT,
                         capture_output=True, text=True)
    assert run.returncode == 0 and "offset" not in run.stdout, run.stdout + run.stderr


def test_a_patch_that_no_longer_fits_is_found(tmp_path):
    (tmp_path / "a.py").write_text("x = 1\ny = 2\n")
    (tmp_path / "fault.patch").write_text("Deliberate test bug: none.\n\n--- a/a.py\n+++ b/a.py\n"
                                          "@@ -1,2 +1,2 @@\n-x = 3\n+x = 4\n y = 2\n")
    run = subprocess.run(["patch", "--dry-run", "--fuzz=0", "-p1", "-i", "fault.patch"],
                         cwd=tmp_path, capture_output=True, text=True)
    assert run.returncode != 0


def test_there_are_faults_to_check():
    assert len(fault_patches()) >= 3
