"""Import graph of the garvane package"""
import ast
import sys
from pathlib import Path

import pytest

PACKAGE = Path(__file__).resolve().parent.parent / "garvane"
DECK_RUNNERS = ("blocks", "looprun", "loopdeck", "ngspice", "ring", "standin")


def progress(text):
    print(f"test_imports: {text}", file=sys.stderr, flush=True)


def imported(tree, package, modules):
    """Modules of the package that a parsed file imports, at top level or inside functions."""
    found = set()
    for node in ast.walk(tree):
        if isinstance(node, ast.Import):
            for alias in node.names:
                parts = alias.name.split(".")
                if parts[0] == package and len(parts) > 1:
                    found.add(parts[1])
        elif isinstance(node, ast.ImportFrom):
            parts = (node.module or "").split(".") if node.module else []
            if node.level == 0 and (not parts or parts[0] != package):
                continue
            inside = parts[1:] if node.level == 0 else parts
            if inside:
                found.add(inside[0])
            else:
                found.update(alias.name for alias in node.names if alias.name in modules)
    return found & modules


def import_graph(folder):
    """Each module of the package folder against the package modules it imports; a file that does not parse fails."""
    files = sorted(Path(folder).glob("*.py"))
    if not files:
        raise FileNotFoundError(f"no Python files in {folder}")
    package = Path(folder).name
    modules = {path.stem for path in files} - {"__init__"}
    graph = {}
    for path in files:
        tree = ast.parse(path.read_text(), filename=str(path))
        graph[path.stem] = sorted(imported(tree, package, modules) - {path.stem})
    return graph


def find_cycle(graph):
    """One import cycle as a list of modules that ends where it starts, or None."""
    state = {}

    def visit(module, path):
        state[module] = "open"
        path.append(module)
        for target in graph.get(module, ()):
            if state.get(target) == "open":
                return path[path.index(target):] + [target]
            if target not in state:
                cycle = visit(target, path)
                if cycle:
                    return cycle
        path.pop()
        state[module] = "done"
        return None

    for module in sorted(graph):
        if module not in state:
            cycle = visit(module, [])
            if cycle:
                return cycle
    return None


def reachable(graph, start):
    seen, stack = set(), [start]
    while stack:
        for target in graph.get(stack.pop(), ()):
            if target not in seen:
                seen.add(target)
                stack.append(target)
    return seen


def write_package(root, files):
    folder = root / "pkg"
    folder.mkdir()
    for name, text in files.items():
        (folder / f"{name}.py").write_text(text)
    return folder


# Checks of the graph on a planted package

PLANTED = {
    "two-module cycle": ({
        "__init__": "",
        "first": "from pkg import second\n",
        "second": "import numpy\n\n\ndef late():\n    from pkg.first import value\n    return value\n",
        "third": "from pkg import first\n",
    }, {"__init__": [], "first": ["second"], "second": ["first"], "third": ["first"]}, ["first", "second", "first"]),
    "chain": ({
        "__init__": "",
        "top": "import pkg.middle\nfrom . import bottom\n",
        "middle": "from .bottom import value\n",
        "bottom": "import os\nvalue = 1\n",
    }, {"__init__": [], "top": ["bottom", "middle"], "middle": ["bottom"], "bottom": []}, None),
}


@pytest.mark.parametrize("name", PLANTED)
def test_a_planted_package_gives_its_known_graph_and_cycle(tmp_path, name):
    files, graph, cycle = PLANTED[name]
    found = import_graph(write_package(tmp_path, files))
    progress(f"planted {name}: {found}, cycle {find_cycle(found)}")
    assert found == graph
    assert find_cycle(found) == cycle


def test_an_unparseable_file_fails(tmp_path):
    folder = write_package(tmp_path, {"__init__": "", "good": "import os\n", "broken": "def broken(:\n"})
    with pytest.raises(SyntaxError):
        import_graph(folder)


def test_an_empty_folder_fails(tmp_path):
    (tmp_path / "pkg").mkdir()
    with pytest.raises(FileNotFoundError):
        import_graph(tmp_path / "pkg")


# The package itself

def test_garvane_has_no_import_cycle():
    graph = import_graph(PACKAGE)
    progress(f"{len(graph)} modules, {sum(len(targets) for targets in graph.values())} imports between them")
    assert {"blocks", "looprun", "model", "rules"} <= set(graph)
    assert find_cycle(graph) is None


def test_the_model_runs_no_transistor_deck():
    graph = import_graph(PACKAGE)
    progress(f"model reaches {sorted(reachable(graph, 'model'))}")
    assert "rules" in graph["model"]
    assert not reachable(graph, "model") & set(DECK_RUNNERS)
    assert "model" not in reachable(graph, "blocks")
