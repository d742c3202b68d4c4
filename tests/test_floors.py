import ast

import pytest

from ringsizer import ROOT

PACKAGE = ROOT / "ringsizer"

# the floors of the tool, bottom up; a module may import its own floor and those below, and no circle
FLOORS = {
    "ground": ("__init__", "kit", "corners", "designfile", "waves", "aside"),
    "devices and benches": ("characterise", "wirecap", "draw", "transfer", "mismatch", "startup", "lock",
                            "passive", "supplystep"),
    "model": ("device", "model", "latchup"),
    "size": ("size", "predict", "grid", "loop"),
    "views": ("emit", "place", "loopcells", "replica"),
    "studies": ("ringsim", "pnratio", "ffratio", "relations", "vtmismatch", "cli"),
}


def imports(source, name="module"):
    """The package's modules that a source imports, anywhere in it, function bodies included."""
    try:
        tree = ast.parse(source, filename=name)
    except SyntaxError as error:
        raise AssertionError(f"{name}: not Python ({error.msg}, line {error.lineno})") from None
    found = set()
    for node in ast.walk(tree):
        if isinstance(node, ast.Import):
            for alias in node.names:
                parts = alias.name.split(".")
                if parts[0] == "ringsizer":
                    found.add(parts[1] if len(parts) > 1 else "__init__")
        elif isinstance(node, ast.ImportFrom) and node.module and node.module.split(".")[0] == "ringsizer":
            parts = node.module.split(".")
            if len(parts) > 1:
                found.add(parts[1])
            else:
                found |= {alias.name for alias in node.names}
        elif isinstance(node, ast.Call) and getattr(node.func, "attr", getattr(node.func, "id", "")) in (
                "import_module", "__import__"):
            raise AssertionError(f"{name}: imports by name at line {node.lineno}, which no floor can place")
    return found


def problems(sources, floors):
    """Every module without a floor, import up a floor and circle, as sentences."""
    level = {module: height for height, modules in enumerate(floors.values()) for module in modules}
    graph = {name: {other for other in imports(text, name) if other in sources or other in level}
             for name, text in sources.items()}
    found = [f"{name} stands on no floor" for name in sorted(sources) if name not in level]
    found += [f"{name} has no module" for name in sorted(level) if name not in sources]
    for name in sorted(graph):
        for other in sorted(graph[name]):
            if name in level and other in level and level[other] > level[name]:
                found.append(f"{name} imports {other}, a floor up")
    found += [f"{' -> '.join(circle)} closes a circle" for circle in circles(graph)]
    return found


def circles(graph):
    """One loop through each strongly connected group of modules, by Tarjan's algorithm."""
    index, low, stack, on_stack, groups = {}, {}, [], set(), []

    def visit(node):
        index[node] = low[node] = len(index)
        stack.append(node)
        on_stack.add(node)
        for other in sorted(graph.get(node, ())):
            if other not in graph:
                continue
            if other not in index:
                visit(other)
                low[node] = min(low[node], low[other])
            elif other in on_stack:
                low[node] = min(low[node], index[other])
        if low[node] == index[node]:
            group = []
            while True:
                other = stack.pop()
                on_stack.discard(other)
                group.append(other)
                if other == node:
                    break
            if len(group) > 1 or node in graph.get(node, ()):
                groups.append(sorted(group))

    for node in sorted(graph):
        if node not in index:
            visit(node)
    return [loop(graph, group) for group in groups]


def loop(graph, group):
    """A path that starts and ends at the group's first module, inside the group."""
    start, members = group[0], set(group)
    paths = [[start]]
    while paths:
        path = paths.pop(0)
        for other in sorted(graph[path[-1]] & members):
            if other == start:
                return path + [start]
            if other not in path:
                paths.append(path + [other])
    return group


def package():
    return {path.stem: path.read_text() for path in sorted(PACKAGE.glob("*.py"))}


def test_every_module_stands_on_its_floor_without_a_circle():
    assert problems(package(), FLOORS) == []


# planted cases

LOW_HIGH = {"low": ("kit",), "high": ("size",)}


def test_import_up_a_floor_fails():
    sources = {"kit": "from ringsizer import size\n", "size": "from ringsizer import kit\n"}
    found = problems(sources, LOW_HIGH)
    assert "kit imports size, a floor up" in found


def test_import_down_a_floor_passes():
    assert problems({"kit": "import json\n", "size": "from ringsizer import kit\n"}, LOW_HIGH) == []


@pytest.mark.parametrize("first, second", [("model", "latchup"), ("latchup", "model")])
def test_circle_on_one_floor_fails(first, second):
    sources = {first: f"from ringsizer.{second} import x\n", second: f"def f():\n    from ringsizer import {first}\n"}
    found = problems(sources, {"model": (first, second)})
    assert found == [f"{' -> '.join(sorted([first, second]) + [sorted([first, second])[0]])} closes a circle"]


def test_module_without_a_floor_fails():
    found = problems({"kit": "", "stray": "from ringsizer import kit\n"}, {"low": ("kit",)})
    assert found == ["stray stands on no floor"]


def test_import_by_name_fails():
    with pytest.raises(AssertionError, match="imports by name"):
        imports("import importlib\nimportlib.import_module('ringsizer.size')\n", "cli")


def test_garbled_module_fails():
    with pytest.raises(AssertionError, match="not Python"):
        problems({"kit": "def broken(:\n"}, {"low": ("kit",)})
