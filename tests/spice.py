import os
import re
import shutil
import subprocess
from pathlib import Path

from plover.kit import Kit

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
NOMINAL_LIBRARY = ROOT / "lib" / "plover_typ_1p20V_25C.lib"


def run_case(name, folder):
    kit = Kit()
    shutil.copyfile(kit.spiceinit, Path(folder) / ".spiceinit")
    shutil.copyfile(CASES / name, Path(folder) / name)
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
