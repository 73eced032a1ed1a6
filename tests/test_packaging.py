import fnmatch
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


# setuptools warns about every folder of the package that is not declared, and about data files
# that no package-data pattern names.
def test_every_folder_and_data_file_is_declared():
    config = tomllib.loads((ROOT / "pyproject.toml").read_text())["tool"]["setuptools"]
    packages = set(config["packages"])
    data = config.get("package-data", {})
    folders = [ROOT / "plover"] + sorted(path for path in (ROOT / "plover").rglob("*")
                                         if path.is_dir() and path.name != "__pycache__")
    for folder in folders:
        name = ".".join(folder.relative_to(ROOT).parts)
        assert name in packages, f"{name} is not in packages"
        for path in folder.iterdir():
            if path.is_file() and path.suffix != ".py":
                assert any(fnmatch.fnmatch(path.name, pattern) for pattern in data.get(name, [])), \
                    f"{path.relative_to(ROOT)} is in no package-data pattern"


# A flat layout mapped from the project root is installed through a plain .pth file, which
# setuptools does not warn about.
def test_editable_install_is_a_plain_path():
    config = tomllib.loads((ROOT / "pyproject.toml").read_text())["tool"]["setuptools"]
    assert config["package-dir"] == {"": "."}
