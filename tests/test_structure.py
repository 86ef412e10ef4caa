"""The package's shape: no import circle among ubmanch modules (every import statement, a
function-level one included), and no module of the characterisation engine (ubmanch/char/)
over ENGINE_LIMIT lines. Each check is also run on a planted case just past its limit."""
import ast
from pathlib import Path

from conftest import ROOT

PACKAGE = ROOT / "ubmanch"
ENGINE = PACKAGE / "char"
ENGINE_LIMIT = 600      # lines per engine module (the limit)


def module_name(rel):
    """'ubmanch/char/core.py' -> 'ubmanch.char.core'; a package's __init__.py -> the package."""
    parts = list(Path(rel).with_suffix("").parts)
    if parts[-1] == "__init__":
        parts.pop()
    return ".".join(parts)


def import_graph(sources):
    """{module: {modules of the same top package it imports}} from {relative path: source text}.
    Every Import / ImportFrom node counts, wherever it stands (module level, function, branch);
    `from X import y` is an edge to X.y where that is a module, else to X."""
    mods = {module_name(p): p for p in sources}
    tops = {m.split(".")[0] for m in mods}
    graph = {m: set() for m in mods}
    for m, rel in mods.items():
        pkg = m if Path(rel).name == "__init__.py" else m.rpartition(".")[0]
        for node in ast.walk(ast.parse(sources[rel], filename=str(rel))):
            targets = []
            if isinstance(node, ast.Import):
                targets = [a.name for a in node.names]
            elif isinstance(node, ast.ImportFrom):
                if node.level:
                    base = pkg.split(".")[:len(pkg.split(".")) - (node.level - 1)]
                    base = ".".join(base + ([node.module] if node.module else []))
                else:
                    base = node.module
                for a in node.names:
                    targets.append(f"{base}.{a.name}" if f"{base}.{a.name}" in mods else base)
            for t in targets:
                # `import a.b.c` names a module or, failing that, the nearest package holding it
                while t and t not in mods and "." in t:
                    t = t.rpartition(".")[0]
                if t in mods and t.split(".")[0] in tops and t != m:
                    graph[m].add(t)
                elif t == m:
                    graph[m].add(m)
    return graph


def components(graph):
    """The strongly connected components that hold a cycle, each a sorted list (Tarjan)."""
    index, low, stack, on, comps = {}, {}, [], set(), []

    def visit(v):
        index[v] = low[v] = len(index)
        stack.append(v)
        on.add(v)
        for w in sorted(graph.get(v, ())):
            if w not in index:
                visit(w)
                low[v] = min(low[v], low[w])
            elif w in on:
                low[v] = min(low[v], index[w])
        if low[v] == index[v]:
            comp = set()
            while True:
                w = stack.pop()
                on.discard(w)
                comp.add(w)
                if w == v:
                    break
            if len(comp) > 1 or v in graph.get(v, ()):
                comps.append(comp)

    for v in sorted(graph):
        if v not in index:
            visit(v)
    return sorted(sorted(c) for c in comps)


def cycles(graph):
    """One cycle ([a, b, ..., a]) per component of components(), from its first module."""
    return [_cycle_in(graph, set(c), c[0]) for c in components(graph)]


def _cycle_in(graph, comp, start):
    """A shortest cycle start -> ... -> start inside comp (breadth first)."""
    prev, todo = {start: None}, [start]
    while todo:
        nxt = []
        for v in todo:
            for w in sorted(graph[v] & comp):
                if w == start:
                    path = [v]
                    while prev[path[-1]] is not None:
                        path.append(prev[path[-1]])
                    return path[::-1] + [start]
                if w not in prev:
                    prev[w] = v
                    nxt.append(w)
        todo = nxt
    raise AssertionError(f"no cycle through {start} in {comp}")


def over_limit(text, limit=ENGINE_LIMIT):
    """True when `text` has more than `limit` lines."""
    return len(text.splitlines()) > limit


def package_sources():
    return {str(p.relative_to(ROOT)): p.read_text() for p in sorted(PACKAGE.rglob("*.py"))}


# ---------------------------------------------------------------- the package

def test_no_import_circle():
    graph = import_graph(package_sources())
    found = [f"{' -> '.join(cyc)} (modules in that circle: {', '.join(comp)})"
             for cyc, comp in zip(cycles(graph), components(graph))]
    assert not found, "import circles: " + "; ".join(found)


def test_engine_modules_within_limit():
    big = {str(p.relative_to(ROOT)): len(p.read_text().splitlines()) for p in sorted(ENGINE.glob("*.py"))
           if over_limit(p.read_text())}
    assert not big, f"engine modules over {ENGINE_LIMIT} lines: {big}"


# ---------------------------------------------------------------- planted cases

def test_planted_two_cycle_is_named():
    """a imports b at module level, b imports a inside a function: the circle is found and named;
    the same package without b's import has none."""
    src = {"pkg/__init__.py": "", "pkg/a.py": "from . import b\n",
           "pkg/b.py": "import os\n\n\ndef f():\n    from .a import g\n    return g\n",
           "pkg/c.py": "from .b import f\n"}
    assert cycles(import_graph(src)) == [["pkg.a", "pkg.b", "pkg.a"]]
    src["pkg/b.py"] = "import os\n\n\ndef f():\n    return os\n"
    assert cycles(import_graph(src)) == []


def test_planted_deep_cycle_is_named():
    """Absolute and nested-package imports: pkg.sub.x -> pkg.y -> pkg.sub (its __init__) -> pkg.sub.x."""
    src = {"pkg/__init__.py": "", "pkg/sub/__init__.py": "from .x import v\n",
           "pkg/sub/x.py": "import pkg.y\nv = 1\n", "pkg/y.py": "from pkg.sub import v\n"}
    assert cycles(import_graph(src)) == [["pkg.sub", "pkg.sub.x", "pkg.y", "pkg.sub"]]


def test_planted_line_limit():
    """601 lines are over the limit, 600 are not (with or without a final newline)."""
    assert over_limit("x = 1\n" * (ENGINE_LIMIT + 1))
    assert not over_limit("x = 1\n" * ENGINE_LIMIT)
    assert not over_limit(("x = 1\n" * ENGINE_LIMIT).rstrip("\n"))
