import ast
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

# Data flows one way, from the lowest row to the highest. A module imports only from its own row
# or a lower one.
LAYERS = (
    ("plover.liberty.reader", "plover.liberty.function", "plover.logic", "plover.criteria",
     "plover.table"),
    ("plover.cards", "plover.kit"),
    ("plover.deck",),
    ("plover.runner",),
    ("plover.measure",),
    ("plover.ccs", "plover.receiver", "plover.constraints"),
    ("plover.characterise", "plover.probes"),
    ("plover.liberty.writer", "plover.liberty.tables", "plover.provenance"),
    ("plover.refine", "plover.sweep", "plover.checks.*", "plover.report.*"),
    ("plover.cli", "plover.__main__"),
)


def module_name(path, root):
    parts = list(path.relative_to(root).with_suffix("").parts)
    if parts[-1] == "__init__":
        parts.pop()
    return ".".join(parts)


def import_graph(root, package="plover"):
    """module -> set of modules of the package that it imports anywhere in its text, inside
    functions too."""
    modules = {module_name(path, root): path for path in sorted((root / package).rglob("*.py"))}
    graph = {}
    for name, path in modules.items():
        found = set()
        for node in ast.walk(ast.parse(path.read_text(), str(path))):
            if isinstance(node, ast.Import):
                targets = [alias.name for alias in node.names]
            elif isinstance(node, ast.ImportFrom) and node.module and not node.level:
                targets = [f"{node.module}.{alias.name}" for alias in node.names] + [node.module]
            else:
                continue
            for target in targets:
                while target and target not in modules:
                    target = target.rpartition(".")[0]
                if target and target != name and target != package:
                    found.add(target)
        graph[name] = found
    return graph


def circles(graph):
    """Every strongly connected group of more than one module, each sorted."""
    index, low, stack, on_stack, groups = {}, {}, [], set(), []

    def visit(node):
        index[node] = low[node] = len(index)
        stack.append(node)
        on_stack.add(node)
        for target in sorted(graph.get(node, ())):
            if target not in index:
                visit(target)
                low[node] = min(low[node], low[target])
            elif target in on_stack:
                low[node] = min(low[node], index[target])
        if low[node] == index[node]:
            group = []
            while True:
                member = stack.pop()
                on_stack.discard(member)
                group.append(member)
                if member == node:
                    break
            if len(group) > 1:
                groups.append(sorted(group))

    for node in sorted(graph):
        if node not in index:
            visit(node)
    return sorted(groups)


def layer_of(module):
    for number, layer in enumerate(LAYERS):
        for pattern in layer:
            if module == pattern or (pattern.endswith(".*") and module.startswith(pattern[:-1])):
                return number
    return None


def upward_imports(graph):
    return sorted((module, target) for module, targets in graph.items() for target in targets
                  if layer_of(target) is not None and layer_of(module) is not None
                  and layer_of(target) > layer_of(module))


def write_package(root, files):
    for name, text in files.items():
        path = root / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)


# PLOVER
def test_plover_has_no_import_circle():
    assert circles(import_graph(ROOT)) == []


def test_every_module_has_a_layer():
    graph = import_graph(ROOT)
    assert [name for name in graph if layer_of(name) is None and "." in name
            and not name.endswith(("plover.checks", "plover.report", "plover.decks",
                                   "plover.sta", "plover.liberty"))] == []


def test_no_module_imports_from_a_higher_layer():
    assert upward_imports(import_graph(ROOT)) == []


def test_only_the_reader_reads_liberty_text():
    graph_root = ROOT / "plover"
    readers = []
    for path in sorted(graph_root.rglob("*.py")):
        for node in ast.walk(ast.parse(path.read_text())):
            names = ([alias.name for alias in node.names] if isinstance(node, ast.Import) else
                     [node.module or ""] if isinstance(node, ast.ImportFrom) else [])
            if any(name == "liberty" or name.startswith("liberty.") for name in names):
                readers.append(module_name(path, ROOT))
    assert sorted(set(readers)) == ["plover.liberty.reader"]


# THE WALKER ITSELF
def test_a_circle_through_a_function_import_is_found(tmp_path):
    write_package(tmp_path, {
        "pkg/__init__.py": "",
        "pkg/low.py": "def f():\n    from pkg.high import g\n",
        "pkg/high.py": "from pkg import low\n",
        "pkg/side.py": "import pkg.low\n",
    })
    graph = import_graph(tmp_path, "pkg")
    assert graph["pkg.high"] == {"pkg.low"} and graph["pkg.side"] == {"pkg.low"}
    assert circles(graph) == [["pkg.high", "pkg.low"]]


def test_a_chain_without_a_circle_passes(tmp_path):
    write_package(tmp_path, {
        "pkg/__init__.py": "",
        "pkg/low.py": "X = 1\n",
        "pkg/middle.py": "from pkg.low import X\n",
        "pkg/high.py": "from pkg.middle import X\nfrom pkg import low\n",
    })
    assert circles(import_graph(tmp_path, "pkg")) == []


@pytest.mark.parametrize("importer, imported, upward", [
    ("plover.deck", "plover.runner", True), ("plover.runner", "plover.deck", False),
    ("plover.checks.ccs", "plover.cli", True), ("plover.cli", "plover.checks.ccs", False)])
def test_an_upward_import_is_found_in_either_order(importer, imported, upward):
    assert bool(upward_imports({importer: {imported}})) == upward
