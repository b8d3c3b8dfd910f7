"""Import circles in the package."""
import ast

import pytest

from conftest import ROOT

PACKAGE = ROOT / "gesteer"


def modules(package=PACKAGE) -> dict:
    """{dotted name: (file, is a package)} of every module under the package."""
    found = {}
    for path in sorted(package.rglob("*.py")):
        parts = list(path.relative_to(package.parent).with_suffix("").parts)
        is_package = parts[-1] == "__init__"
        if is_package:
            parts.pop()
        found[".".join(parts)] = (path, is_package)
    return found


def imports(name: str, path, is_package: bool, known) -> set:
    """The modules of `known` that a module imports anywhere in its text, inside functions
    too. `from X import Y` counts X.Y when that is a module, else X."""
    here = name.split(".") if is_package else name.split(".")[:-1]
    found = set()
    for node in ast.walk(ast.parse(path.read_text(), str(path))):
        if isinstance(node, ast.Import):
            found.update(alias.name for alias in node.names if alias.name in known)
        elif isinstance(node, ast.ImportFrom):
            if node.level:
                if node.level > len(here):
                    raise ValueError(f"{path}: import above the package")
                base = here[: len(here) - node.level + 1]
                source = ".".join(base + ([node.module] if node.module else []))
            else:
                source = node.module or ""
            for alias in node.names:
                child = f"{source}.{alias.name}"
                if child in known:
                    found.add(child)
                elif source in known:
                    found.add(source)
    found.discard(name)
    return found


def graph(package=PACKAGE) -> dict:
    known = modules(package)
    return {name: imports(name, path, is_package, known)
            for name, (path, is_package) in known.items()}


def groups(edges: dict) -> list:
    """The groups of modules that import one another, each sorted, in order of their first
    module."""
    found, done = [], set()
    for start in sorted(edges):
        if start in done:
            continue
        reach = _reachable(edges, start)
        group = sorted(name for name in reach if start in _reachable(edges, name))
        done |= set(group) | {start}
        if group:
            found.append(group)
    return found


def circle(edges: dict, group: list) -> list:
    """A shortest circle from the group's first module back to it, the first repeated at
    the end."""
    start = group[0]
    paths, queue = {start: [start]}, [start]
    while queue:
        name = queue.pop(0)
        for target in sorted(edges[name] & set(group)):
            if target == start:
                return paths[name] + [start]
            if target not in paths:
                paths[target] = paths[name] + [target]
                queue.append(target)
    raise ValueError(f"{start} is in no circle")


def circles(edges: dict) -> list:
    return [circle(edges, group) for group in groups(edges)]


def _reachable(edges: dict, start: str) -> set:
    seen, stack = set(), [start]
    while stack:
        for target in edges[stack.pop()]:
            if target not in seen:
                seen.add(target)
                stack.append(target)
    return seen


def test_package_has_no_import_circle():
    edges = graph()
    print(f"{len(edges)} modules, {sum(map(len, edges.values()))} imports")
    assert {"gesteer", "gesteer.params", "gesteer.fit", "gesteer.circuits"} <= set(edges)
    assert edges["gesteer.fit"] >= {"gesteer.params", "gesteer.layout", "gesteer.circuits"}
    found = [f"{len(group)} modules ({', '.join(group)}), as "
             f"{' -> '.join(circle(edges, group))}" for group in groups(edges)]
    assert not found, "modules that import one another: " + "; ".join(found)


# the finder itself

def write(folder, files: dict):
    for name, text in files.items():
        path = folder / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
    return folder


def test_finds_a_circle_through_an_import_inside_a_function(tmp_path):
    package = write(tmp_path / "pkg", {
        "__init__.py": "",
        "low.py": "def f():\n    from . import high\n",
        "high.py": "from .low import f\n",
        "alone.py": "import os\n"})
    found = circles(graph(package))
    assert found == [["pkg.high", "pkg.low", "pkg.high"]]


def test_finds_a_circle_through_a_package_and_its_module(tmp_path):
    package = write(tmp_path / "pkg", {
        "__init__.py": "",
        "sub/__init__.py": "def make():\n    from . import part\n",
        "sub/part.py": "from . import Thing\n"})
    assert circles(graph(package)) == [["pkg.sub", "pkg.sub.part", "pkg.sub"]]


def test_finds_each_circle_once_in_either_order(tmp_path):
    package = write(tmp_path / "pkg", {
        "__init__.py": "",
        "a.py": "import pkg.b\n", "b.py": "from pkg import a\n",
        "c.py": "from . import d\n",
        "d.py": "from .c import x\n"})
    assert circles(graph(package)) == [["pkg.a", "pkg.b", "pkg.a"], ["pkg.c", "pkg.d", "pkg.c"]]


def test_no_circle_in_a_chain(tmp_path):
    package = write(tmp_path / "pkg", {
        "__init__.py": "", "a.py": "from . import b\n", "b.py": "from .c import x\n",
        "c.py": "import math\n"})
    edges = graph(package)
    assert edges["pkg.a"] == {"pkg.b"} and edges["pkg.b"] == {"pkg.c"}
    assert circles(edges) == []


def test_garbled_module_fails(tmp_path):
    package = write(tmp_path / "pkg", {"__init__.py": "", "a.py": "from . import (\n"})
    with pytest.raises(SyntaxError):
        graph(package)


def test_import_above_the_package_fails(tmp_path):
    package = write(tmp_path / "pkg", {"__init__.py": "", "a.py": "from ... import b\n"})
    with pytest.raises(ValueError, match="above the package"):
        graph(package)
