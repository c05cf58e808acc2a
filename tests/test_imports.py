# ----------------------------------------------------------------------------
# test_imports.py: the import graph of gimcap runs one way
# ----------------------------------------------------------------------------
# Read from the source with ast, not by importing, so that a module no test
# imports is judged too.

import ast
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

# modules that import only each other: reading and writing files, the kit
LOW = {"gimcap.pdk", "gimcap.spice", "gimcap.waves", "gimcap.gdsread", "gimcap.netlists", "gimcap.decks",
       "gimcap.geometry", "gimcap.views", "gimcap.magic", "gimcap.parasitics"}
# the blocks and their benches, below the build, the rules and the ADC's code
BLOCKS = ("gimcap.primitives", "gimcap.comparator", "gimcap.sar")
ABOVE_BLOCKS = ("gimcap.adc", "gimcap.rules", "gimcap.build")


def module_name(path: Path, root: Path) -> str:
    name = ".".join(path.relative_to(root).with_suffix("").parts)
    return name[:-len(".__init__")] if name.endswith(".__init__") else name


def graph(package: Path) -> dict[str, set[str]]:
    """Each module of the package and the modules of the package it imports."""
    root = package.parent
    modules = {module_name(p, root): p for p in package.rglob("*.py")}
    out = {}
    for name, path in modules.items():
        here = name if path.name == "__init__.py" else name.rpartition(".")[0]
        targets = set()
        for node in ast.walk(ast.parse(path.read_text(), str(path))):
            if isinstance(node, ast.Import):
                targets.update(a.name for a in node.names)
            elif isinstance(node, ast.ImportFrom):
                if node.level:
                    parts = here.split(".")
                    base = ".".join(parts[:len(parts) - node.level + 1])
                    origin = f"{base}.{node.module}" if node.module else base
                else:
                    origin = node.module or ""
                targets.add(origin)
                targets.update(f"{origin}.{a.name}" for a in node.names)
        out[name] = {t for t in targets if t in modules and t != name}
    return out


def cycles(edges: dict[str, set[str]]) -> list[list[str]]:
    """Groups of two or more modules that reach each other (Tarjan's components)."""
    index, low, stack, on, found = {}, {}, [], set(), []

    def visit(v):
        index[v] = low[v] = len(index)
        stack.append(v)
        on.add(v)
        for w in sorted(edges[v]):
            if w not in index:
                visit(w)
                low[v] = min(low[v], low[w])
            elif w in on:
                low[v] = min(low[v], index[w])
        if low[v] == index[v]:
            group = []
            while True:
                w = stack.pop()
                on.discard(w)
                group.append(w)
                if w == v:
                    break
            if len(group) > 1:
                found.append(sorted(group))

    for v in sorted(edges):
        if v not in index:
            visit(v)
    return found


def inside(name: str, packages) -> bool:
    return any(name == p or name.startswith(p + ".") for p in packages)


# ---- the package ---------------------------------------------------------------

@pytest.fixture(scope="module")
def edges():
    return graph(ROOT / "gimcap")


def test_no_module_imports_one_that_imports_it_back(edges):
    assert cycles(edges) == []


def test_the_blocks_import_nothing_of_the_build_the_rules_or_the_adc(edges):
    upward = sorted(f"{m} -> {t}" for m, ts in edges.items() if inside(m, BLOCKS)
                    for t in ts if inside(t, ABOVE_BLOCKS))
    assert upward == []


def test_the_low_modules_import_only_each_other(edges):
    # `from . import spice` also runs the package's own __init__, which imports nothing
    assert LOW <= set(edges)
    assert edges["gimcap"] == set()
    outward = sorted(f"{m} -> {t}" for m in LOW for t in edges[m] if t not in LOW | {"gimcap"})
    assert outward == []


def test_the_digest_reads_gds_without_the_rules(edges):
    assert "gimcap.gdsread" in edges["gimcap.digest"]
    assert not any(inside(t, ("gimcap.rules",)) for t in edges["gimcap.digest"])


# ---- the graph itself, on packages written here --------------------------------

def write(tmp_path: Path, files: dict[str, str]) -> Path:
    for name, text in files.items():
        path = tmp_path / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
    return tmp_path / "pkg"


def test_a_cycle_through_three_modules_is_found(tmp_path):
    package = write(tmp_path, {"pkg/__init__.py": "", "pkg/a.py": "from . import b\n",
                               "pkg/b.py": "from .sub import c\n", "pkg/sub/__init__.py": "",
                               "pkg/sub/c.py": "from ..a import thing\n"})
    assert cycles(graph(package)) == [["pkg.a", "pkg.b", "pkg.sub.c"]]


def test_a_chain_one_way_has_no_cycle(tmp_path):
    package = write(tmp_path, {"pkg/__init__.py": "", "pkg/a.py": "import pkg.b\n",
                               "pkg/b.py": "from pkg import c\n", "pkg/c.py": "import os\n"})
    edges = graph(package)
    assert edges["pkg.a"] == {"pkg.b"} and edges["pkg.b"] == {"pkg", "pkg.c"}
    assert cycles(edges) == []


def test_an_import_inside_a_function_counts(tmp_path):
    package = write(tmp_path, {"pkg/__init__.py": "", "pkg/a.py": "from . import b\n",
                               "pkg/b.py": "def f():\n    from . import a\n    return a\n"})
    assert cycles(graph(package)) == [["pkg.a", "pkg.b"]]


def test_an_unparsed_module_fails(tmp_path):
    package = write(tmp_path, {"pkg/__init__.py": "", "pkg/a.py": "from . import (\n"})
    with pytest.raises(SyntaxError):
        graph(package)
