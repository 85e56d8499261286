"""erinf's modules import one way: no module imports, at any depth, one that imports it back."""

import ast
import re

import pytest

from conftest import ROOT


def modules(package):
    """Dotted name and file of every module in a package folder."""
    if not (package / "__init__.py").is_file():
        raise FileNotFoundError(f"{package} is not a package")
    found = {}
    for path in sorted(package.rglob("*.py")):
        parts = list(path.relative_to(package.parent).with_suffix("").parts)
        if parts[-1] == "__init__":
            parts.pop()
        found[".".join(parts)] = path
    return found


def imported(name, path, known):
    """The package's modules that one module imports, at its top or inside a function."""
    package = name if path.name == "__init__.py" else name.rpartition(".")[0]
    found = set()
    for node in ast.walk(ast.parse(path.read_text(), filename=str(path))):
        if isinstance(node, ast.Import):
            targets = [alias.name for alias in node.names]
        elif isinstance(node, ast.ImportFrom):
            base = node.module or ""
            if node.level:
                words = package.split(".")
                base = ".".join(words[:len(words) - node.level + 1] + ([node.module] if node.module else []))
            # from a package, a name is either its module or a name of the package itself
            targets = [f"{base}.{alias.name}" if f"{base}.{alias.name}" in known else base for alias in node.names]
        else:
            continue
        for target in targets:
            while target and target not in known:
                target = target.rpartition(".")[0]
            if target and target != name:
                found.add(target)
    return found


def graph(package):
    known = modules(package)
    return {name: imported(name, path, known) for name, path in known.items()}


def reach(edges, start):
    seen, frontier = set(), [start]
    while frontier:
        for target in edges[frontier.pop()]:
            if target not in seen:
                seen.add(target)
                frontier.append(target)
    return seen


def shortest_loop(edges, start, group):
    paths, frontier = {start: [start]}, [start]
    while frontier:
        following = []
        for name in frontier:
            for target in sorted(edges[name]):
                if target == start:
                    return paths[name] + [start]
                if target in group and target not in paths:
                    paths[target] = paths[name] + [target]
                    following.append(target)
        frontier = following
    raise AssertionError(f"{start} reaches itself but no loop was found")


def cycles(edges):
    """One shortest loop through each group of modules that reach each other."""
    reached = {name: reach(edges, name) for name in edges}
    found, placed = [], set()
    for start in sorted(edges):
        if start in placed or start not in reached[start]:
            continue
        group = {name for name in reached[start] if start in reached[name]}
        placed |= group
        found.append(shortest_loop(edges, start, group))
    return found


def assert_one_way(package):
    loops = cycles(graph(package))
    assert not loops, "import cycles: " + "; ".join(" -> ".join(loop) for loop in loops)


def test_erinf_imports_run_one_way():
    assert {"erinf.size", "erinf.device", "erinf.layout"} <= graph(ROOT / "src" / "erinf")["erinf.cli"]
    assert_one_way(ROOT / "src" / "erinf")


# a planted package

def package(folder, files):
    root = folder / "pkg"
    for name, text in {"__init__.py": "", **files}.items():
        path = root / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
    return root


def test_every_form_of_import_is_read(tmp_path):
    root = package(tmp_path, {
        "a.py": "import os\nfrom . import b\nfrom .c import value\n",
        "b.py": "def late():\n    from .sub import leaf\n",
        "c.py": "import pkg.d\nvalue = 1\n",
        "d.py": "from pkg import e\n",
        "e.py": "from .sub.leaf import thing\n",
        "sub/__init__.py": "from .. import a\n",
        "sub/leaf.py": "from ..c import value\nthing = 2\n",
    })
    assert graph(root) == {
        "pkg": set(), "pkg.a": {"pkg.b", "pkg.c"}, "pkg.b": {"pkg.sub.leaf"}, "pkg.c": {"pkg.d"},
        "pkg.d": {"pkg.e"}, "pkg.e": {"pkg.sub.leaf"}, "pkg.sub": {"pkg.a"}, "pkg.sub.leaf": {"pkg.c"},
    }


@pytest.mark.parametrize("files, loop", [
    ({"a.py": "from . import b\n", "b.py": "from . import a\n"}, ["pkg.a", "pkg.b", "pkg.a"]),
    ({"a.py": "from .b import x\n", "b.py": "def late():\n    from .a import y\n"}, ["pkg.a", "pkg.b", "pkg.a"]),
    ({"b.py": "from .a import y\n", "a.py": "def late():\n    from . import b\n"}, ["pkg.a", "pkg.b", "pkg.a"]),
    ({"a.py": "from .layout import run\n", "layout/__init__.py": "from .. import b\n", "b.py": "import pkg.a\n"},
     ["pkg.a", "pkg.layout", "pkg.b", "pkg.a"]),
])
def test_planted_cycle_fails_and_is_named(tmp_path, files, loop):
    root = package(tmp_path, files)
    assert cycles(graph(root)) == [loop]
    with pytest.raises(AssertionError, match=re.escape(" -> ".join(loop))):
        assert_one_way(root)


def test_planted_one_way_package_passes(tmp_path):
    root = package(tmp_path, {"a.py": "from . import b\n", "b.py": "from .c import x\n",
                              "c.py": "def late():\n    import os\n"})
    assert_one_way(root)


def test_garbled_module_fails(tmp_path):
    root = package(tmp_path, {"a.py": "from . import (b\n", "b.py": ""})
    with pytest.raises(SyntaxError):
        graph(root)


def test_missing_package_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        graph(tmp_path / "pkg")
