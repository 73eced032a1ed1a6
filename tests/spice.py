import os
import re
import shutil
import subprocess
from pathlib import Path

from plover.kit import Kit

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
NOMINAL_LIBRARY = ROOT / "lib" / "plover_typ_1p20V_25C.lib"


# A case may hold @NAME@ marks, which take the values given here, so that a deck can be run at a
# figure read from the library.
def run_case(name, folder, **marks):
    kit = Kit()
    shutil.copyfile(kit.spiceinit, Path(folder) / ".spiceinit")
    text = (CASES / name).read_text()
    for mark, value in marks.items():
        if f"@{mark}@" not in text:
            raise KeyError(f"{name} has no mark @{mark}@")
        text = text.replace(f"@{mark}@", value)
    if re.search(r"@\w+@", text):
        raise KeyError(f"{name} keeps a mark with no value")
    (Path(folder) / name).write_text(text)
    env = dict(os.environ, PDK_ROOT=str(kit.pdk_root), PDK=kit.name, OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", name], cwd=folder, env=env, capture_output=True,
                            text=True, timeout=600, stdin=subprocess.DEVNULL)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    values = {}
    for line in result.stdout.splitlines():
        match = re.match(r"^(\w+) = (\S+)$", line.strip())
        if match:
            values[match.group(1)] = float(match.group(2))
    return values
