import fnmatch
import tomllib
from pathlib import Path

import pytest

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


# PINNED PACKAGES
def imported_packages(folders):
    """Top-level names of every package outside the standard library that the files import."""
    import ast
    import sys

    names = set()
    for folder in folders:
        for path in folder.rglob("*.py"):
            for node in ast.walk(ast.parse(path.read_text())):
                if isinstance(node, ast.Import):
                    names |= {alias.name.split(".")[0] for alias in node.names}
                elif isinstance(node, ast.ImportFrom) and node.module and not node.level:
                    names.add(node.module.split(".")[0])
    return sorted(names - set(sys.stdlib_module_names) - {"plover", "tests", "__future__"})


def pins(text):
    found = {}
    for line in text.splitlines():
        line = line.split("#")[0].strip()
        if not line:
            continue
        name, separator, version = line.partition("==")
        assert separator and version, f"'{line}' is not pinned to one version"
        found[name.strip().lower().replace("_", "-")] = version.strip()
    return found


def unpinned(modules, lock_text):
    """Distributions behind the modules that the lock does not pin, or pins to a version other
    than the installed one."""
    from importlib.metadata import packages_distributions, version

    locked = pins(lock_text)
    distributions = packages_distributions()
    problems = []
    for module in modules:
        for distribution in distributions.get(module, [module]):
            key = distribution.lower().replace("_", "-")
            if key not in locked:
                problems.append(f"{distribution} (imported as {module}) is not pinned")
            elif locked[key] != version(distribution):
                problems.append(f"{distribution} is pinned to {locked[key]} but "
                                f"{version(distribution)} is installed")
    return problems


def test_every_imported_package_is_pinned_and_installed_at_its_pin():
    modules = imported_packages([ROOT / "plover", ROOT / "tests"])
    assert {"numpy", "liberty", "pytest"} <= set(modules)
    assert unpinned(modules, (ROOT / "requirements.lock").read_text()) == []


def test_every_dependency_of_the_project_is_in_the_lock():
    declared = tomllib.loads((ROOT / "pyproject.toml").read_text())["project"]["dependencies"]
    locked = pins((ROOT / "requirements.lock").read_text())
    assert [name for name in declared if name.lower() not in locked] == []


def test_a_missing_or_other_pin_is_found():
    from importlib.metadata import version

    text = f"numpy=={version('numpy')}\npytest=={version('pytest')}\n"
    assert unpinned(["numpy", "pytest"], text) == []
    assert unpinned(["numpy", "pytest"], text.replace(f"=={version('numpy')}", "==0.0.1")) != []
    assert unpinned(["numpy", "pytest"], f"pytest=={version('pytest')}\n") == [
        "numpy (imported as numpy) is not pinned"]


def test_a_bare_name_in_the_lock_fails():
    with pytest.raises(AssertionError, match="not pinned"):
        pins("numpy\n")
