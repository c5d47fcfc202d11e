"""The package's layout: no import cycle (imports inside functions count), every arrow
points down (cli -> flows -> procedures -> spice, kit, liberty), and nothing in the
package reads files from tests/."""

import ast
from pathlib import Path

PKG = Path(__file__).resolve().parents[1] / "ensora"


def _modules() -> dict[str, Path]:
    out = {}
    for f in PKG.rglob("*.py"):
        name = ".".join(f.relative_to(PKG.parent).with_suffix("").parts)
        out[name[: -len(".__init__")] if name.endswith(".__init__") else name] = f
    return out


def _edges() -> dict[str, set[str]]:
    mods = _modules()
    edges = {m: set() for m in mods}
    for m, f in mods.items():
        for node in ast.walk(ast.parse(f.read_text())):
            if isinstance(node, ast.Import):
                targets = [a.name for a in node.names]
            elif isinstance(node, ast.ImportFrom) and node.module and node.level == 0:
                subs = [f"{node.module}.{a.name}" for a in node.names]
                targets = [t for t in subs if t in mods] or [node.module]
            else:
                continue
            edges[m] |= {t for t in targets if t in mods and t != m}
    return edges


def _cycles(edges: dict[str, set[str]]) -> list[list[str]]:
    """Strongly connected components of more than one module (Tarjan)."""
    index, low, stack, on, out, counter = {}, {}, [], set(), [], [0]

    def visit(v):
        index[v] = low[v] = counter[0]
        counter[0] += 1
        stack.append(v)
        on.add(v)
        for w in edges[v]:
            if w not in index:
                visit(w)
                low[v] = min(low[v], low[w])
            elif w in on:
                low[v] = min(low[v], index[w])
        if low[v] == index[v]:
            comp = []
            while True:
                w = stack.pop()
                on.discard(w)
                comp.append(w)
                if w == v:
                    break
            if len(comp) > 1:
                out.append(sorted(comp))

    for v in edges:
        if v not in index:
            visit(v)
    return out


def test_the_walk_finds_a_planted_cycle():
    assert _cycles({"a": {"b"}, "b": {"c"}, "c": {"a"}, "d": {"a"}}) == [["a", "b", "c"]], "Tarjan on a 3-cycle"


def test_no_import_cycle():
    assert _cycles(_edges()) == [], "import cycles in the package"


#: Layers from the top; a module may import only from its own layer's lower neighbours
#: and below (the foundation modules are importable from anywhere).
LAYERS = [("ensora.cli", "ensora.__main__"), ("ensora.flows",), ("ensora.procedures",),
          ("ensora.sta", "ensora.spice", "ensora.liberty.write", "ensora.liberty.compare"),
          ("ensora.kit",), ("ensora.liberty.read", "ensora.liberty.format")]
FOUNDATION = ("ensora.errors", "ensora.units", "ensora.bounds", "ensora.log", "ensora.files", "ensora.tools",
              "ensora.unmet", "ensora.fit", "ensora.elmore", "ensora")


def _layer(mod: str) -> int | None:
    for k, prefixes in enumerate(LAYERS):
        if any(mod == p or mod.startswith(p + ".") for p in prefixes):
            return k
    return None


def test_every_arrow_points_down():
    up = []
    for m, targets in _edges().items():
        lm = _layer(m)
        for t in targets:
            lt = _layer(t)
            if t in FOUNDATION or lm is None or lt is None:
                continue
            if lt < lm:
                up.append(f"{m} -> {t}")
    assert up == [], f"imports that point up: {up}"


def test_cli_imports_flows_only():
    allowed = ("ensora.flows", "ensora.errors", "ensora")
    bad = [t for t in _edges()["ensora.cli"] if not any(t == a or t.startswith(a + ".") for a in allowed)]
    assert bad == [], f"cli.py parses arguments only, but imports {bad}"


def test_package_reads_nothing_from_tests():
    hits = [str(f.relative_to(PKG.parent)) for f in PKG.rglob("*.py") if '"tests"' in f.read_text()]
    assert hits == [], f"package code that reads from tests/: {hits}"


def test_package_data_is_declared():
    text = (PKG.parent / "pyproject.toml").read_text()
    for pattern in ("decks/*.sp", "tcl/*.tcl", "data/check/*.toml", "data/paths/*.v", "data/paths/*.sdc"):
        assert pattern in text, f"pyproject.toml does not ship {pattern} as package data"
    assert (PKG / "data" / "check" / "sample.toml").is_file(), "the check's sample is package data"
