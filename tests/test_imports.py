import ast
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PACKAGE = ROOT / "shovek"


def module_name(path, root):
    parts = list(path.relative_to(root).with_suffix("").parts)
    return ".".join(parts[:-1] if parts[-1] == "__init__" else parts)


def imports(path, root, known):
    """The package's modules that a file imports anywhere in it, in a function body too."""
    name = module_name(path, root)
    package = name if path.name == "__init__.py" else name.rpartition(".")[0]
    found = set()
    for node in ast.walk(ast.parse(path.read_text(), str(path))):
        if isinstance(node, ast.Import):
            targets = [alias.name for alias in node.names]
        elif isinstance(node, ast.ImportFrom):
            base = node.module or ""
            if node.level:
                anchor = package.split(".")[:len(package.split(".")) - node.level + 1]
                base = ".".join(anchor + ([base] if base else []))
            targets = [f"{base}.{alias.name}" if f"{base}.{alias.name}" in known else base for alias in node.names]
        else:
            continue
        for target in targets:
            if target not in known:
                continue
            found.add(target)
            # importing a module of another package runs that package's __init__ first
            parent = target.rpartition(".")[0]
            while parent and parent in known and not name.startswith(parent + ".") and parent != name:
                found.add(parent)
                parent = parent.rpartition(".")[0]
    found.discard(name)
    return found


def graph(package_dir):
    root = package_dir.parent
    files = sorted(package_dir.rglob("*.py"))
    known = {module_name(path, root) for path in files}
    return {module_name(path, root): imports(path, root, known) for path in files}


def cycle(edges):
    """One import circle as a list of modules, or None."""
    state = {}

    def visit(node, trail):
        state[node] = "open"
        for target in sorted(edges.get(node, ())):
            if state.get(target) == "open":
                return trail[trail.index(target):] + [target]
            if target not in state:
                found = visit(target, trail + [target])
                if found:
                    return found
        state[node] = "done"
        return None

    for node in sorted(edges):
        if node not in state:
            found = visit(node, [node])
            if found:
                return found
    return None


def test_package_imports_form_no_circle():
    edges = graph(PACKAGE)
    assert {"shovek.cells", "shovek.size", "shovek.optable", "shovek.render", "shovek.netlist"} <= set(edges)
    assert cycle(edges) is None, " -> ".join(cycle(edges))


def test_paths_and_netlist_sit_below_their_users():
    edges = graph(PACKAGE)
    assert edges["shovek.paths"] == set()
    assert edges["shovek.netlist"] == set()
    assert "shovek.render" not in edges["shovek.optable"]
    assert "shovek.cells" not in edges["shovek.optable"] | edges["shovek.size"]


@pytest.mark.parametrize("layout", [
    {"a.py": "from pkg import b\n", "b.py": "def f():\n    from pkg.c import g\n", "c.py": "import pkg.a\n"},
    {"__init__.py": "from .inner import x\n", "inner/__init__.py": "", "inner/x.py": "from pkg import y\n",
     "y.py": "from pkg.inner import x\n"},
])
def test_a_circle_is_found_through_function_bodies_and_packages(tmp_path, layout):
    package = tmp_path / "pkg"
    for name, text in layout.items():
        (package / name).parent.mkdir(parents=True, exist_ok=True)
        (package / name).write_text(text)
    (package / "__init__.py").touch()
    assert cycle(graph(package)) is not None


def test_a_chain_without_a_circle_passes(tmp_path):
    package = tmp_path / "pkg"
    package.mkdir()
    (package / "__init__.py").touch()
    (package / "a.py").write_text("from pkg import b\n")
    (package / "b.py").write_text("def f():\n    from pkg import c\n")
    (package / "c.py").write_text("import os\n")
    assert cycle(graph(package)) is None


@pytest.mark.parametrize("module", sorted(graph(PACKAGE)))
def test_every_module_imports_alone_in_a_fresh_interpreter(module):
    result = subprocess.run([sys.executable, "-c", f"import {module}"], cwd=ROOT, capture_output=True, text=True,
                            timeout=120)
    assert result.returncode == 0, result.stderr[-2000:]
