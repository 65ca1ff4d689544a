# ------------------------------------------------------------------------------
# test_layers.py -- import order of the kaza_quad modules
# ------------------------------------------------------------------------------

import ast
from pathlib import Path

import pytest

PACKAGE = Path(__file__).resolve().parent.parent / "kaza_quad"

# Each module imports only from layers below its own. The datasheet package's
# own modules import each other in one direction, which the circle test holds.
LAYERS = (
    ("constants",),
    ("measure",),
    ("decks",),
    ("search",),
    ("transient",),
    ("model",),
    ("trim", "osc", "agc", "powerup", "gmid", "logic", "flow"),
    ("results", "runtimes", "datasheet"),
    ("summary",),
)

# third-party imports that may wait until a function needs them
LAZY_ALLOWED = ("matplotlib",)


def module_name(path):
    parts = path.relative_to(PACKAGE.parent).with_suffix("").parts
    if parts[-1] == "__init__":
        parts = parts[:-1]
    return ".".join(parts)


def modules():
    return {module_name(path): path for path in sorted(PACKAGE.rglob("*.py"))}


def imported(node, name, is_package):
    """Modules named by one import statement, made absolute."""
    if isinstance(node, ast.Import):
        return [alias.name for alias in node.names]
    base = node.module or ""
    if node.level:
        anchor = name.split(".") if is_package else name.split(".")[:-1]
        anchor = anchor[:len(anchor) - node.level + 1]
        base = ".".join(anchor + ([base] if base else []))
    return [base] + [f"{base}.{alias.name}" for alias in node.names]


def imports_of(name, path):
    """(module level imports of kaza_quad, imports inside a function or class)."""
    tree = ast.parse(path.read_text(), filename=str(path))
    is_package = path.name == "__init__.py"
    top, nested = set(), []
    for node in ast.walk(tree):
        if not isinstance(node, (ast.Import, ast.ImportFrom)):
            continue
        names = imported(node, name, is_package)
        if node in tree.body:
            top.update(n for n in names if n.split(".")[0] == "kaza_quad")
        else:
            nested.append((node.lineno, names))
    known = modules()
    top = {n for n in top if n in known and n not in (name, "kaza_quad")}
    return top, nested


def layer_of(name):
    parts = name.split(".")
    if len(parts) < 2:
        return None
    for index, layer in enumerate(LAYERS):
        if parts[1] in layer:
            return index
    raise AssertionError(f"{name} is in no layer of this test")


GRAPH = {name: imports_of(name, path) for name, path in modules().items()}


@pytest.mark.parametrize("name", sorted(GRAPH))
def test_no_import_inside_a_function(name):
    nested = [(line, names) for line, names in GRAPH[name][1]
              if not all(n.split(".")[0] in LAZY_ALLOWED for n in names)]
    assert not nested, f"{name}: imports inside a function or class at lines {[line for line, _ in nested]}"


@pytest.mark.parametrize("name", sorted(GRAPH))
def test_imports_only_from_lower_layers(name):
    own = layer_of(name)
    if own is None:
        return
    for target in GRAPH[name][0]:
        other = layer_of(target)
        if target.split(".")[:2] == name.split(".")[:2]:
            continue
        assert other is not None and other < own, f"{name} imports {target}, which is not below it"


def find_circle(graph):
    """One import circle of graph ({module: set of modules}) as a list, or None."""
    state = {}

    def visit(name, trail):
        if state.get(name) == "done":
            return None
        if state.get(name) == "open":
            return trail[trail.index(name):] + [name]
        state[name] = "open"
        for target in sorted(graph.get(name, ())):
            circle = visit(target, trail + [name])
            if circle:
                return circle
        state[name] = "done"
        return None

    for name in sorted(graph):
        circle = visit(name, [])
        if circle:
            return circle
    return None


def test_no_import_circle():
    circle = find_circle({name: top for name, (top, _) in GRAPH.items()})
    assert circle is None, "import circle: " + " -> ".join(circle)


def test_every_module_is_read():
    assert {"kaza_quad.constants", "kaza_quad.decks", "kaza_quad.model", "kaza_quad.trim"} <= set(GRAPH)


def test_a_made_up_circle_is_found():
    graph = {"decks": {"measure"}, "measure": {"model"}, "model": {"decks"}, "trim": {"model"}}
    assert find_circle(graph) == ["decks", "measure", "model", "decks"]
    assert find_circle({"trim": {"model"}, "model": {"decks"}, "decks": set()}) is None


def test_an_import_inside_a_function_is_found(tmp_path):
    path = tmp_path / "decks.py"
    path.write_text("import os\n\n\ndef run():\n    from kaza_quad.model import model_search\n    return model_search\n")
    top, nested = imports_of("kaza_quad.decks", path)
    assert top == set()
    assert nested == [(5, ["kaza_quad.model", "kaza_quad.model.model_search"])]
